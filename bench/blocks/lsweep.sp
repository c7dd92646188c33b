URBAL off-current sweep against channel length and width
* ----------------------------------------------------------------------------
* lsweep.sp  off current against channel length and width
* ----------------------------------------------------------------------------

.param wfix = 0.30u

VDD  vdd 0 {vdd}

* ----------------------------------------------------------------------------
* NMOS, gate at source, drain at VDDA
* ----------------------------------------------------------------------------
VN130  vdd dn130  0
VN180  vdd dn180  0
VN250  vdd dn250  0
VN350  vdd dn350  0
VN500  vdd dn500  0
VN1000 vdd dn1000 0
XN130  dn130  0 0 0 sg13_lv_nmos w={wfix} l=0.13u ng=1
XN180  dn180  0 0 0 sg13_lv_nmos w={wfix} l=0.18u ng=1
XN250  dn250  0 0 0 sg13_lv_nmos w={wfix} l=0.25u ng=1
XN350  dn350  0 0 0 sg13_lv_nmos w={wfix} l=0.35u ng=1
XN500  dn500  0 0 0 sg13_lv_nmos w={wfix} l=0.50u ng=1
XN1000 dn1000 0 0 0 sg13_lv_nmos w={wfix} l=1.00u ng=1

* ----------------------------------------------------------------------------
* PMOS, gate and body at VDDA, drain at ground
* ----------------------------------------------------------------------------
VP130  dp130  0 0
VP180  dp180  0 0
VP250  dp250  0 0
VP350  dp350  0 0
VP500  dp500  0 0
VP1000 dp1000 0 0
XP130  dp130  vdd vdd vdd sg13_lv_pmos w={wfix} l=0.13u ng=1
XP180  dp180  vdd vdd vdd sg13_lv_pmos w={wfix} l=0.18u ng=1
XP250  dp250  vdd vdd vdd sg13_lv_pmos w={wfix} l=0.25u ng=1
XP350  dp350  vdd vdd vdd sg13_lv_pmos w={wfix} l=0.35u ng=1
XP500  dp500  vdd vdd vdd sg13_lv_pmos w={wfix} l=0.50u ng=1
XP1000 dp1000 vdd vdd vdd sg13_lv_pmos w={wfix} l=1.00u ng=1

* ----------------------------------------------------------------------------
* Width at fixed length, NMOS at 0.13 um and PMOS at 0.50 um
* ----------------------------------------------------------------------------
* Narrow devices leak more than their width predicts, so the width is swept
* as well.
VNW150 vdd dnw150 0
VNW220 vdd dnw220 0
VNW600 vdd dnw600 0
XNW150 dnw150 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XNW220 dnw220 0 0 0 sg13_lv_nmos w=0.22u l=0.13u ng=1
XNW600 dnw600 0 0 0 sg13_lv_nmos w=0.60u l=0.13u ng=1
VPW150 dpw150 0 0
VPW220 dpw220 0 0
XPW150 dpw150 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.50u ng=1
XPW220 dpw220 vdd vdd vdd sg13_lv_pmos w=0.22u l=0.50u ng=1

.control
op
let scale = 1e12
let n130  = i(vn130)*scale
let n180  = i(vn180)*scale
let n250  = i(vn250)*scale
let n350  = i(vn350)*scale
let n500  = i(vn500)*scale
let n1000 = i(vn1000)*scale
let p130  = i(vp130)*scale
let p180  = i(vp180)*scale
let p250  = i(vp250)*scale
let p350  = i(vp350)*scale
let p500  = i(vp500)*scale
let p1000 = i(vp1000)*scale
let nw150 = i(vnw150)*scale
let nw220 = i(vnw220)*scale
let nw600 = i(vnw600)*scale
let pw150 = i(vpw150)*scale
let pw220 = i(vpw220)*scale
echo "ioff_n_l130_pa = $&n130"
echo "ioff_n_l180_pa = $&n180"
echo "ioff_n_l250_pa = $&n250"
echo "ioff_n_l350_pa = $&n350"
echo "ioff_n_l500_pa = $&n500"
echo "ioff_n_l1000_pa = $&n1000"
echo "ioff_p_l130_pa = $&p130"
echo "ioff_p_l180_pa = $&p180"
echo "ioff_p_l250_pa = $&p250"
echo "ioff_p_l350_pa = $&p350"
echo "ioff_p_l500_pa = $&p500"
echo "ioff_p_l1000_pa = $&p1000"
echo "ioff_n_w150_pa = $&nw150"
echo "ioff_n_w220_pa = $&nw220"
echo "ioff_n_w600_pa = $&nw600"
echo "ioff_p_w150_pa = $&pw150"
echo "ioff_p_w220_pa = $&pw220"
.endc
.end
