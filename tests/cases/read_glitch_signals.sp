* ----------------------------------------------------------------------------
* read_glitch_signals.sp  DOUT waveforms with known glitches
* ----------------------------------------------------------------------------
* Reads of 0xFFFF, 0x0000 and 0x0000 from edges at 8, 10 and 12 us with a
* 2 us period. Every pin falls once at 10.3 us. DOUT3 and DOUT7 take their
* waveforms from the test (WAVE_3 and WAVE_7).

.csparam nreads=3
.csparam period=2u
.csparam read_edge0=8u read_word0=65535
.csparam read_edge1=10u read_word1=0
.csparam read_edge2=12u read_word2=0

VDDP vddp 0 1.2
Vdout0 dout0 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout1 dout1 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout2 dout2 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout3 dout3 0 PWL(WAVE_3)
Vdout4 dout4 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout5 dout5 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout6 dout6 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout7 dout7 0 PWL(WAVE_7)
Vdout8 dout8 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout9 dout9 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout10 dout10 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout11 dout11 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout12 dout12 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout13 dout13 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout14 dout14 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
Vdout15 dout15 0 PWL(0 1.2 10.29u 1.2 10.31u 0 16u 0)
