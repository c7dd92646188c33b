* ----------------------------------------------------------------------------
* readback_signals.sp  DOUT waveforms with known read-back errors
* ----------------------------------------------------------------------------
* Two reads of word 0x00FF at 10 us and 30 us. DOUT shows 0x00FF at the
* first and 0x80FE at the second, so the second read has exactly two wrong
* bits (bit 15 high and bit 0 low).

.csparam nreads=2
.csparam stop_end=1
.csparam read_time0=10u read_word0=READ_WORD_0
.csparam read_time1=30u read_word1=READ_WORD_1

VDDP vddp 0 1.2
Vdout0 dout0 0 PWL(0 1.2 20u 1.2 20.1u 0 40u 0)
Vdout1 dout1 0 PWL(0 1.2 20u 1.2 20.1u 1.2 40u 1.2)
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
