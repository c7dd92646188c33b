URBAL hold current bench, retention with the clock stopped
* ----------------------------------------------------------------------------
* hold.sp  supply current in retention
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include build/top/urbal_macro_top.sp
.include bench/stimulus/hold.sp

* ----------------------------------------------------------------------------
* Supplies and macro
* ----------------------------------------------------------------------------
* The macro's blocks sit at the bench's top level (make macro-top). Its pins
* are the bench's nets of the same names.

VDDA vdda 0 {vdd}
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
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddp vdda i(VDDA) i(VDDP)
tran 0.5u $&sim_end 0 0.5u
rusage totiter traniter tranpoints trantime

* ----------------------------------------------------------------------------
* Retention current
* ----------------------------------------------------------------------------
* Averaged over the last 40 us of the stopped clock, after the gated rails
* have decayed. A failed measure leaves a positive value and fails the row.

let to = stop_end
let from = stop_end - 40u
let i_vdda = 1
let i_vddp = 1
meas tran i_vdda avg i(VDDA) from=$&from to=$&to
meas tran i_vddp avg i(VDDP) from=$&from to=$&to
let i_vdda_na = -i_vdda * 1e9
let i_vddp_na = -i_vddp * 1e9
echo "i_vdda_na = $&i_vdda_na"
echo "i_vddp_na = $&i_vddp_na"
.endc

.include bench/readback.sp
.end
