* ----------------------------------------------------------------------------
* readback_signals.sp  DOUT waveforms with known read-back errors
* ----------------------------------------------------------------------------
* Two reads of word 0x00FF, from edges at 0.5 us and 20.5 us with a 20 us
* period, sampled at 10 us and 30 us in the high phase and at 19.5 us and
* 39.5 us in the low phase. DOUT shows 0x00FF in the first and 0x80FE in the
* second, so the second read has exactly two wrong bits (bit 15 high and
* bit 0 low). DOUT1 drops to 0 at LOW_DROP, after the last sample unless a
* test moves it.

.csparam nreads=2
.csparam stop_end=1
.csparam period=20u
.csparam read_edge0=0.5u read_time0=10u read_word0=READ_WORD_0
.csparam read_edge1=20.5u read_time1=30u read_word1=READ_WORD_1

VDDP vddp 0 1.2
Vdout0 dout0 0 PWL(0 1.2 20u 1.2 20.1u 0 40u 0)
Vdout1 dout1 0 PWL(0 1.2 LOW_DROP 1.2 LOW_DROP_END 0 40u 0)
Vdout2 dout2 0 PWL(0 1.2 20u 1.2 20.1u 1.2 40u 1.2)
Vdout3 dout3 0 PWL(0 1.2 20u 1.2 20.1u 1.2 40u 1.2)
Vdout4 dout4 0 PWL(0 1.2 20u 1.2 20.1u 1.2 40u 1.2)
Vdout5 dout5 0 PWL(0 1.2 20u 1.2 20.1u 1.2 40u 1.2)
Vdout6 dout6 0 PWL(0 1.2 20u 1.2 20.1u 1.2 40u 1.2)
Vdout7 dout7 0 PWL(0 1.2 20u 1.2 20.1u 1.2 40u 1.2)
Vdout8 dout8 0 PWL(0 0 20u 0 20.1u 0 40u 0)
Vdout9 dout9 0 PWL(0 0 20u 0 20.1u 0 40u 0)
Vdout10 dout10 0 PWL(0 0 20u 0 20.1u 0 40u 0)
Vdout11 dout11 0 PWL(0 0 20u 0 20.1u 0 40u 0)
Vdout12 dout12 0 PWL(0 0 20u 0 20.1u 0 40u 0)
Vdout13 dout13 0 PWL(0 0 20u 0 20.1u 0 40u 0)
Vdout14 dout14 0 PWL(0 0 20u 0 20.1u 0 40u 0)
Vdout15 dout15 0 PWL(0 0 20u 0 20.1u 1.2 40u 1.2)
