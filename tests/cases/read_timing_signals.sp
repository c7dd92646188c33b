* ----------------------------------------------------------------------------
* read_timing_signals.sp  DOUT, RWL and RBL waveforms with known timing
* ----------------------------------------------------------------------------
* Read 1 at 10 us (0x0000 after 0xFFFF) and read 2 at 30 us (0xFFFF after
* 0x0000), period 20 us. In read 1 DOUT5 dips at 10.1 us, comes back at
* 10.2 us and is final at FALL_LAST, the other pins fall at 10.3 us. In read 2
* DOUT3 rises at RISE_LAST and the other pins at 30.2 us, DOUT0 leaving 0 at
* RISE_FIRST. RWL rises through VDDP/2 at 10.05 us, RBL9 falls through VDDA/2
* at 10.16 us and every other RBL at 10.15 us.

.csparam period=20u
.csparam read_edge1=10u
.csparam read_edge2=30u

VDDP vddp 0 1.2
VDDA vdda 0 0.6
Vrwl rwl_sel 0 PWL(0 0 10.04u 0 10.06u 1.2 19u 1.2 19.02u 0)

Vdout0 dout0 0 PWL(0 1.2 10.29u 1.2 10.31u 0 RISE_FIRST 0 RISE_FIRST_END 1.2 40u 1.2)
Vdout1 dout1 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout2 dout2 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout3 dout3 0 PWL(0 1.2 10.29u 1.2 10.31u 0 RISE_LAST 0 RISE_LAST_END 1.2 40u 1.2)
Vdout4 dout4 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout5 dout5 0 PWL(0 1.2 10.09u 1.2 10.11u 0 10.19u 0 10.21u 1.2 FALL_LAST 1.2 FALL_LAST_END 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout6 dout6 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout7 dout7 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout8 dout8 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout9 dout9 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout10 dout10 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout11 dout11 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout12 dout12 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout13 dout13 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout14 dout14 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)
Vdout15 dout15 0 PWL(0 1.2 10.29u 1.2 10.31u 0 30.19u 0 30.21u 1.2 40u 1.2)

Vrbl0 rbl0 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl1 rbl1 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl2 rbl2 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl3 rbl3 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl4 rbl4 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl5 rbl5 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl6 rbl6 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl7 rbl7 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl8 rbl8 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl9 rbl9 0 PWL(0 0.6 10.11u 0.6 10.21u 0 19.5u 0 19.6u 0.6)
Vrbl10 rbl10 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl11 rbl11 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl12 rbl12 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl13 rbl13 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl14 rbl14 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
Vrbl15 rbl15 0 PWL(0 0.6 10.1u 0.6 10.2u 0 19.5u 0 19.6u 0.6)
