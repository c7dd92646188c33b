* ----------------------------------------------------------------------------
* edge_crossings_signals.sp  shifter output with known crossings
* ----------------------------------------------------------------------------
* Input edges at 2 us (rise) and 6 us (fall) on a 1.2 V VDDP. The output
* takes its waveform from the test (WAVE_OUT).

.csparam edge_rise=2u
.csparam edge_fall=6u

VDDP vddp 0 1.2
Vout out 0 PWL(WAVE_OUT)
