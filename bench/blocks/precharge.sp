URBAL precharge bench, bitline restore
* ----------------------------------------------------------------------------
* precharge.sp  read bitline restore time
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and precharge edge
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VPCH pch_drive 0 pwl(0 {vddp} 100n {vddp} 102n 0)
RPCH pch_drive pch_b 1k

* ----------------------------------------------------------------------------
* Read bitline after a read 0
* ----------------------------------------------------------------------------
XPCH pch_b rbl vdda urbal_precharge
CRBL rbl 0 16f $ wire estimate 80 um
XSENSE rbl so vdda 0 urbal_sense
CSO so 0 2f

* read access drains of the 16 cells, word lines low
XA0  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA1  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA2  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA3  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA4  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA5  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA6  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA7  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA8  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA9  rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA10 rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA11 rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA12 rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA13 rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA14 rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XA15 rbl 0 vdda 0 sg13_lv_nmos w=0.30u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Off current against a bitline held at 0 V
* ----------------------------------------------------------------------------
VPOFF pch_off 0 {vddp}
VRLOW rbl_low 0 0
XOFF pch_off rbl_low vdda urbal_precharge

.options method=gear reltol=1e-4
.ic v(rbl)=0 v(so)={vdd}

.control
save v(rbl) v(pch_b) v(vdda) i(vrlow)
tran 1n 1.2u
let vd = v(vdda)[0]
let vp = v(pch_b)[0]
let level = 0.95*vd
let half_p = vp/2
let t_pch = -1
let t_rbl = -1
meas tran t_pch when v(pch_b)=half_p fall=1
meas tran t_rbl when v(rbl)=level rise=1
if t_pch < 0 or t_rbl < 0
  echo "error: bitline not restored to 95 % of VDDA"
  quit 1
end
let t_restore_ns = (t_rbl - t_pch)*1e9
echo "t_restore_ns = $&t_restore_ns"
meas tran i_off avg i(vrlow) from=1.0u to=1.2u
let i_off_pa = i_off*1e12
echo "i_off_pa = $&i_off_pa"
.endc
.end
