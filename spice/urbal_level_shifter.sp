* ----------------------------------------------------------------------------
* urbal_level_shifter.sp  regenerative Wilson-mirror level-up shifter
* ----------------------------------------------------------------------------
* Starting points: "A Subthreshold to Above-Threshold Level Shifter
* Comprising a Wilson Current Mirror" (Luetkemeier and Rueckert, IEEE
* Transactions on Circuits and Systems II, 2010) and "A Wide-Range Level
* Shifter Using a Modified Wilson Current Mirror Hybrid Buffer" (Luo, Huang
* and Chu, IEEE Transactions on Circuits and Systems I, 2014).

.subckt urbal_level_shifter IN SLEEP OUT VDDA VDDP VSS

* ----------------------------------------------------------------------------
* Input complements on VDDA
* ----------------------------------------------------------------------------
XMPI INB  IN    VDDA VDDA sg13_lv_pmos w=0.50u l=0.50u ng=1 $ raises INB at 0.5 V gate drive, slow corner
XMNI INB  IN    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ minimum L, the lowest VDDA leakage at fast
XMPJ INBB INB   VDDA VDDA sg13_lv_pmos w=0.15u l=0.50u ng=1 $ drives one gate only
XMNJ INBB INB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* ----------------------------------------------------------------------------
* Pull-downs
* ----------------------------------------------------------------------------
* L of 0.20 um gives five times the current of 0.13 um at a 0.5 V gate at
* slow, for three times the off leakage at fast.
XMN1 SINK IN    VSS  VSS  sg13_lv_nmos w=0.30u l=0.20u ng=1 $ twice XMN2, outruns the SINK holder at sf
XMN2 Y    INB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.20u ng=1 $ minimum W, its leakage sets the high-state current

* At slow INB rises only once IN is near 0 V, well after XMN1 has let go of
* SINK. XMNK holds SINK low until INB is up, so SINK is never left floating
* while XMN2 pulls Y against the mirror. Left floating, SINK was pulled
* below 0 V by the falling mirror, and a column read at slow stopped there
* with a time step too small.
XMNK SINK INBB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds only, minimum for the lowest leakage

* ----------------------------------------------------------------------------
* Wilson mirror
* ----------------------------------------------------------------------------
* On a rise XMN1 pulls SINK down and XMP3 charges Y from the diode XMP2,
* whose current XMP1 returns to SINK, so Y is driven until it reaches VDDP
* and the current then dies by itself. On a fall XMN2 draws its current
* through the same diode and pulls MIR and Y down with it. Once XMNK lets
* go, XMP1 lifts SINK and XMP3 lets Y go. Both edges are driven by devices
* that are on, with no switch on the branch.
XMP2 MIR  MIR   VDDP VDDP sg13_lv_pmos w=0.15u l=0.50u ng=1 $ diode, ratio 1 with XMP1
XMP1 SINK MIR   VDDP VDDP sg13_lv_pmos w=0.15u l=0.50u ng=1 $ equal to the diode, so a fall lifts SINK quickly
XMP3 Y    SINK  MIR  VDDP sg13_lv_pmos w=0.15u l=0.25u ng=1 $ drives Y, L 0.25 um for low leakage in the low state

* ----------------------------------------------------------------------------
* Holders
* ----------------------------------------------------------------------------
* MIR rests on a long PMOS whose gate is VDDA in either state, and SINK
* does in the low state, so neither is left to leakage. Their gate drive is
* VDDP - VDDA, 0.38 to 0.82 V, so they stay weaker than the pull-down that
* overrides them. XMPS opens the SINK holder once OUT is high, which ends
* the fight with XMN1.
XMPB MIR  VDDA  VDDP VDDP sg13_lv_pmos w=0.15u l=8.00u ng=1 $ about 0.3 uA at sf, below XMN2
XMPH HOLD VDDA  VDDP VDDP sg13_lv_pmos w=0.15u l=16.0u ng=1 $ about 0.16 uA at sf, below XMN1
XMPS SINK OUT   HOLD VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch only, minimum

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XMP6 YB   Y     VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, Y is driven both ways
XMN6 YB   Y     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XMP7 OUT  YB    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ drives a latch input and 5 fF
XMN7 OUT  YB    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, the NMOS is the stronger device

* ----------------------------------------------------------------------------
* Sleep clamps
* ----------------------------------------------------------------------------
* With VDDA at 0 V neither pull-down is on, so Y is clamped. XMPH and XMPB
* then have their full gate drive and hold SINK and MIR at VDDP, so XMP3
* stays off. OUT is clamped as well, because the buffer cannot hold it once
* the shifter's own supply is gated off. Precharge holds RBL high in sleep,
* so IN is low and neither clamp fights a driven node.
XMCY Y    SLEEP VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, only fights leakage
XMCO OUT  SLEEP VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, OUT is already low

.ends urbal_level_shifter
