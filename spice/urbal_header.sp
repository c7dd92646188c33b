* ----------------------------------------------------------------------------
* urbal_header.sp  PMOS supply header switch with slow gate
* ----------------------------------------------------------------------------

.subckt urbal_header SLEEP VIN VOUT VDDP VSS ng=8 l=0.13u

* ----------------------------------------------------------------------------
* Gate drive on VDDP
* ----------------------------------------------------------------------------
* The gate falls through a weak NMOS, so the switch opens over tens of ns
* and the gated rail charges with a limited inrush. It rises through a wide
* PMOS, so sleep cuts the rail within a nanosecond.
XMPI  SLEEPB SLEEP  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1  $ drives two small gates
XMNI  SLEEPB SLEEP  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ drives two small gates
XMPG  GATE   SLEEPB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1  $ switch off in under 1 ns
XMNG  GATE   SLEEPB VSS  VSS  sg13_lv_nmos w=0.15u l=8.00u ng=1  $ weak, sets the wake ramp

* ----------------------------------------------------------------------------
* Switch
* ----------------------------------------------------------------------------
* ng fingers of 2.5 um at length l, set per instance. The VDDPG switch
* sits between VDDP and its own gate in sleep, with Vgs at 0 V, so it takes
* a 0.5 um channel (the length sweep gives 1.4 pA against 8.0 pA at 0.13 um)
* and 16 fingers against the drive lost to the length. The VDDAG switch
* sees its gate 0.6 V above its source in sleep, is cut off hard at any
* length, and keeps the shortest channel for a low on-resistance.
XMP   VOUT   GATE   VIN  VIN  sg13_lv_pmos w={ng*2.5u} l={l} ng={ng}  $ per instance, see above

.ends urbal_header
