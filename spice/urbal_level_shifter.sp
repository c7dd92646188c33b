* ----------------------------------------------------------------------------
* urbal_level_shifter.sp  current-mirror level-up shifter
* ----------------------------------------------------------------------------

.subckt urbal_level_shifter IN SLEEP OUT VDDA VDDP VSS

* ----------------------------------------------------------------------------
* Input complement on VDDA
* ----------------------------------------------------------------------------
XMPI INB  IN    VDDA VDDA sg13_lv_pmos w=0.50u l=0.50u ng=1 $ L 0.5u for drive at slow
XMNI INB  IN    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ minimum L keeps the idle VDDA leakage low

* ----------------------------------------------------------------------------
* Pull-down pair
* ----------------------------------------------------------------------------
XMN1 CUT  IN    STK  VSS  sg13_lv_nmos w=1.00u l=1.00u ng=1 $ long L for low Vth, sets the slow delay
XMN0 STK  IN    VSS  VSS  sg13_lv_nmos w=1.00u l=1.00u ng=1 $ stacked to cut the leakage the mirror copies
XMN2 Y    INB   VSS  VSS  sg13_lv_nmos w=0.50u l=1.00u ng=1 $ long L for low Vth, overrides the keeper

* ----------------------------------------------------------------------------
* Mirror and keeper
* ----------------------------------------------------------------------------
* XMP5 passes the XMN1 current into the diode only while Y is low, so the
* mirror stops once Y has risen, and the weak keeper XMPK then holds Y high.
* Neither state leaves a DC path from VDDP.
*
* With Y high the diode carries no current, and at slow MIR was held only by
* leakage, 90 mV below VDDP. XMPR ties it to VDDP once the buffer has tripped.
XMP3 MIR  MIR   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 $ mirror diode, minimum W, so most of the branch charge reaches Y
XMP4 Y    MIR   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 $ mirror gain 4
XMP5 MIR  Y     CUT  VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ branch switch
XMPR MIR  YB    VDDP VDDP sg13_lv_pmos w=0.15u l=2.00u ng=1 $ weak, only holds MIR against leakage and stops the mirror early
XMPK Y    YB    KEEP VDDP sg13_lv_pmos w=0.15u l=2.00u ng=1 $ keeper, weak against XMN2 at sf
XMPL KEEP YB    VDDP VDDP sg13_lv_pmos w=0.15u l=2.00u ng=1 $ stacked with XMPK to weaken it

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XMP6 YB   Y     VDDP VDDP sg13_lv_pmos w=0.15u l=0.50u ng=1 $ weak, trip well below VDDP/2
XMN6 YB   Y     VSS  VSS  sg13_lv_nmos w=0.30u l=0.25u ng=1 $ trips before XMP5 starves the mirror, half the gate area on Y
XMP7 OUT  YB    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 $ drives a latch input and 5 fF
XMN7 OUT  YB    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ as XMP7

* ----------------------------------------------------------------------------
* Sleep clamps
* ----------------------------------------------------------------------------
* Y is clamped as well as OUT because with VDDA at 0 V neither pull-down is
* on, and a floating Y would leave the buffer conducting from VDDP. XMCY
* would fight XMP4 if IN were high in sleep. Precharge holds RBL high in
* sleep, so IN is low there.
XMCY Y    SLEEP VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, only fights leakage
XMCO OUT  SLEEP VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, OUT is already low

.ends urbal_level_shifter
