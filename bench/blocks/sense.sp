URBAL sense bench, trip point and delay
* ----------------------------------------------------------------------------
* sense.sp  read sense trip and delay
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
VDDP vddp 0 {vddp}
VSLP sleep 0 0

* ----------------------------------------------------------------------------
* Read bitline
* ----------------------------------------------------------------------------
* RBL falls at 0.25 V/us after 2 us at VDDA, the slow-corner read-0 slope.
.param ramp = {vdd/0.25e6}
VRBL drive 0 pwl(0 {vdd} 2u {vdd} {2u+ramp} 0)
RRBL drive rbl 1k
CRBL rbl 0 16f $ wire estimate 80 um

* ----------------------------------------------------------------------------
* Sense and its load
* ----------------------------------------------------------------------------
XSENSE rbl so vdds 0 urbal_sense
XSHIFT so sleep out vdda vddp 0 urbal_level_shifter
* D input stage of the sequencer's sg13g2_dlhq_1 latch
XLP db out vddp vddp sg13_lv_pmos w=0.84u l=0.13u ng=1
XLN db out 0    0    sg13_lv_nmos w=0.55u l=0.13u ng=1
CWIRE out 0 5f $ wire estimate 25 um

.options method=gear reltol=1e-4
.ic v(so)=0

.control
save v(rbl) v(so) v(vdda) i(vdds)

* ----------------------------------------------------------------------------
* Trip from a DC sweep
* ----------------------------------------------------------------------------
dc vrbl 0 0.75 0.5m
let vd = v(vdda)[0]
let half = vd/2
let trip = -1
meas dc trip when v(so)=half fall=1
if trip < 0
  echo "error: sense output never crossed VDDA/2"
  quit 1
end
let trip_mv = trip*1000
let trip_frac = trip/vd
echo "trip_mv = $&trip_mv"
echo "trip_frac = $&trip_frac"
set trip_v = $&trip
set half_v = $&half

* ----------------------------------------------------------------------------
* Delay on a slow falling bitline
* ----------------------------------------------------------------------------
tran 2n 6u
let t_rbl = -1
let t_so = -1
meas tran t_rbl when v(rbl)=$trip_v fall=1
meas tran t_so when v(so)=$half_v rise=1
if t_rbl < 0 or t_so < 0
  echo "error: no sense edge"
  quit 1
end
let t_sense_ns = (t_so - t_rbl)*1e9
echo "t_sense_ns = $&t_sense_ns"

* ----------------------------------------------------------------------------
* Idle sense current, RBL high
* ----------------------------------------------------------------------------
meas tran i_idle avg i(vdds) from=1.5u to=1.9u
let i_idle_pa = -i_idle*1e12
echo "i_idle_pa = $&i_idle_pa"
.endc
.end
