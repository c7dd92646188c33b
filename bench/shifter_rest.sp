URBAL shifter rest bench, read-0 output held high across an unrelated edge
* ----------------------------------------------------------------------------
* shifter_rest.sp  level shifter resting high through a VDDP edge
* ----------------------------------------------------------------------------
* The whole macro stopped at slow on the falling edge after a read of 0. The
* shifter starts low, a discharged bitline takes it high, and a kit buffer on
* the same VDDP then makes a 1 ns edge. The run must finish, the output must
* stay high, and the mirror node must be held at VDDP, not left to leakage.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
VSLP sleep 0 0

* ----------------------------------------------------------------------------
* Read bitline, sense inverter and shifter
* ----------------------------------------------------------------------------
* RBL falls at 1 us as a cell reading 0 pulls it down, through 100 kohm,
* about the on resistance of the read stack at slow.
VRBL rbl_drive 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
RRBL rbl_drive rbl 100k
CRBL rbl 0 20f $ bitline wire and 16 access drains

XSENSE rbl so vdda 0 urbal_sense
XSHIFT so sleep out vdda vddp 0 urbal_level_shifter

* D input stage of the sequencer's sg13g2_dlhq_1 latch, and 25 um of wire
XLP db out vddp vddp sg13_lv_pmos w=0.84u l=0.13u ng=1
XLN db out 0    0    sg13_lv_nmos w=0.55u l=0.13u ng=1
CWIRE out 0 5f

* ----------------------------------------------------------------------------
* Unrelated edge on VDDP
* ----------------------------------------------------------------------------
VEDGE edge_drive 0 pwl(0 0 3u 0 3.001u {vddp} 3.5u {vddp} 3.501u 0)
REDGE edge_drive edge_in 1k
XEDGE edge_out edge_in vddp 0 sg13g2_buf_2
CEDGE edge_out 0 20f

.options method=gear reltol=1e-4

.control
save v(out) v(so) v(rbl) v(edge_out) v(vddp) v(xshift.mir)
tran 2n 4u 0 20n
rusage totiter traniter tranpoints trantime

let vp = v(vddp)[0]
let t_end = 3.99e-6
let high = -1
meas tran high find v(out) at=$&t_end
let mir = -1
meas tran mir find v(xshift.mir) at=$&t_end
let half = vp / 2
let edge_seen = -1
meas tran edge_seen when v(edge_out)=$&half rise=1
if edge_seen < 3e-6
  echo "error: the unrelated edge did not run"
  quit 1
end
let out_high_pct = 100 * high / vp
let mir_drop_mv = 1000 * (vp - mir)
echo "out_high_pct = $&out_high_pct"
echo "mir_drop_mv = $&mir_drop_mv"
.endc
.end
