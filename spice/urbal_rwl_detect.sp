* ----------------------------------------------------------------------------
* urbal_rwl_detect.sp  replica read word-line low detector
* ----------------------------------------------------------------------------

.subckt urbal_rwl_detect IN SLEEP BUSY VDDPG VSS

* ----------------------------------------------------------------------------
* Low-threshold input stage
* ----------------------------------------------------------------------------
* A long NMOS has the lower threshold on this kit, and against a weak
* PMOS it trips at about a quarter of VDDPG (0.28 V at tt, 0.33 V at slow,
* 0.21 V at fast in a DC sweep of the stage alone). BUSY then stays high
* until the word line is close to ground, and the weak PMOS adds its rise
* time before precharge may return.
XMN1  LOW   IN    VSS   VSS   sg13_lv_nmos w=1.00u l=0.50u ng=1  $ low threshold
XMP1  LOW   IN    VDDPG VDDPG sg13_lv_pmos w=0.15u l=4.00u ng=1  $ weak, pulls the trip point down

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
XMP2  BUSY  LOW   VDDPG VDDPG sg13_lv_pmos w=0.45u l=0.13u ng=1  $ one gate input of the sequencer
XMN2  BUSY  LOW   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one gate input of the sequencer

* ----------------------------------------------------------------------------
* Sleep clamp
* ----------------------------------------------------------------------------
* BUSY enters the always-on sequencer from VDDPG, so it is held low while
* the rail is off. IN is clamped low in sleep as well, so XMN2 never fights
* XMP2 here.
XMC   BUSY  SLEEP VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, only fights leakage

.ends urbal_rwl_detect
