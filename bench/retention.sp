URBAL retention bench, array supply dip to 0.3 V in sleep
* ----------------------------------------------------------------------------
* retention.sp  stored pattern through a VDDA dip
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include build/top/urbal_macro_top.sp
.include bench/stimulus/retention.sp

* A 1 Tohm shunt on every node lets the operating point converge at slow,
* where cold leakage leaves some device-internal nodes almost floating. It
* adds about 1 pA per node, so the hold bench runs without it.
.options rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and macro
* ----------------------------------------------------------------------------
* The macro's blocks sit at the bench's top level (make macro-top). Its pins
* are the bench's nets of the same names.

* VDDA dips to 0.3 V for 40 us while the clock is stopped
VDDA vdda 0 PWL(0 {vdd} {stop_start+20u} {vdd} {stop_start+30u} 0.3
+ {stop_start+70u} 0.3 {stop_start+80u} {vdd})
VDDP vddp 0 {vddp}
Vio  vio  0 {vddp}

* DOUT load, a standard-cell input and 40 um of wire per pin
Cdout0 dout0 0 10f
Cdout1 dout1 0 10f
Cdout2 dout2 0 10f
Cdout3 dout3 0 10f
Cdout4 dout4 0 10f
Cdout5 dout5 0 10f
Cdout6 dout6 0 10f
Cdout7 dout7 0 10f
Cdout8 dout8 0 10f
Cdout9 dout9 0 10f
Cdout10 dout10 0 10f
Cdout11 dout11 0 10f
Cdout12 dout12 0 10f
Cdout13 dout13 0 10f
Cdout14 dout14 0 10f
Cdout15 dout15 0 10f

.control
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddp vdda
tran 0.5u $&sim_end 0 0.5u
rusage totiter traniter tranpoints trantime
let vmin = -1
meas tran vmin min v(vdda)
let dip_mv = vmin * 1000
echo "dip_mv = $&dip_mv"
.endc

.include bench/measure/readback.sp
.end
