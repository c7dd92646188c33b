URBAL level-up shifter bench, delays and currents
* ----------------------------------------------------------------------------
* level_shifter.sp  shifter delay and settled supply current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}

* input from a sense-sized inverter on VDDA, edges at 2 us and 6 us
VIN  in_drive 0 pwl(0 0 2u 0 2.002u {vdd} 6u {vdd} 6.002u 0)
RIN  in_drive in 1k
VSLP sleep 0 0

* ----------------------------------------------------------------------------
* Shifter and its load
* ----------------------------------------------------------------------------
XSHIFT in sleep out vdda vddp 0 urbal_level_shifter
* D input stage of the sequencer's sg13g2_dlhq_1 latch
XLP db out vddp vddp sg13_lv_pmos w=0.84u l=0.13u ng=1
XLN db out 0    0    sg13_lv_nmos w=0.55u l=0.13u ng=1
CWIRE out 0 5f $ wire estimate 25 um

* ----------------------------------------------------------------------------
* Second copy: VDDA absent, sleep asserted
* ----------------------------------------------------------------------------
VDDA0  vdda0 0 0
VDDP0  vddp0 0 {vddp}
VSLP0  sleep0 0 {vddp}
VIN0   in0 0 0
XSHIFT0 in0 sleep0 out0 vdda0 vddp0 0 urbal_level_shifter
XLP0 db0 out0 vddp0 vddp0 sg13_lv_pmos w=0.84u l=0.13u ng=1
XLN0 db0 out0 0     0     sg13_lv_nmos w=0.55u l=0.13u ng=1
CWIRE0 out0 0 5f $ wire estimate 25 um

.options method=gear reltol=1e-4
* MIR is left to the operating point. Started at VDDP it had not settled by
* the low-state window at tt, slow and sf, which then read 0.23 nA at tt
* against 1.97 nA settled.
.ic v(out)=0 v(xshift.y)=0 v(xshift.yb)={vddp}

.control
save v(in) v(out) v(vdda) v(vddp) i(vdda) i(vddp) i(vddp0) v(out0)
tran 2n 10u
let va = v(vdda)[0]
let vp = v(vddp)[0]
let half_a = va/2
let half_p = vp/2

* ----------------------------------------------------------------------------
* Delay both ways
* ----------------------------------------------------------------------------
let t_in_r = -1
let t_out_r = -1
let t_in_f = -1
let t_out_f = -1
meas tran t_in_r when v(in)=half_a rise=1
meas tran t_out_r when v(out)=half_p rise=1
meas tran t_in_f when v(in)=half_a fall=1
meas tran t_out_f when v(out)=half_p fall=1
if t_in_r < 0 or t_out_r < 0 or t_in_f < 0 or t_out_f < 0
  echo "error: missing shifter edge"
  quit 1
end
let t_up_ns = (t_out_r - t_in_r)*1e9
let t_down_ns = (t_out_f - t_in_f)*1e9
echo "t_up_ns = $&t_up_ns"
echo "t_down_ns = $&t_down_ns"

* ----------------------------------------------------------------------------
* Settled supply current, low state then high state
* ----------------------------------------------------------------------------
meas tran ip_low avg i(vddp) from=1.6u to=1.95u
meas tran ia_low avg i(vdda) from=1.6u to=1.95u
meas tran ip_high avg i(vddp) from=5.6u to=5.95u
meas tran ia_high avg i(vdda) from=5.6u to=5.95u
let i_vddp_low_na = -ip_low*1e9
let i_vdda_low_na = -ia_low*1e9
let i_vddp_high_na = -ip_high*1e9
let i_vdda_high_na = -ia_high*1e9
echo "i_vddp_low_na = $&i_vddp_low_na"
echo "i_vdda_low_na = $&i_vdda_low_na"
echo "i_vddp_high_na = $&i_vddp_high_na"
echo "i_vdda_high_na = $&i_vdda_high_na"

* ----------------------------------------------------------------------------
* VDDA at 0 V, sleep asserted
* ----------------------------------------------------------------------------
meas tran ip_off avg i(vddp0) from=9u to=10u
meas tran out_off avg v(out0) from=9u to=10u
let i_vddp_noa_na = -ip_off*1e9
let v_out_noa_mv = out_off*1000
echo "i_vddp_noa_na = $&i_vddp_noa_na"
echo "v_out_noa_mv = $&v_out_noa_mv"
.endc
.end
