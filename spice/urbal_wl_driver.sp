* ----------------------------------------------------------------------------
* urbal_wl_driver.sp  word-line buffer with sleep clamp
* ----------------------------------------------------------------------------

.subckt urbal_wl_driver IN SLEEP WL VDDPG VSS

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
XMP1  INB  IN    VDDPG VDDPG sg13_lv_pmos w=0.45u l=0.13u ng=1  $ light load on the decoder
XMN1  INB  IN    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ light load on the decoder
XMP2  WL   INB   VDDPG VDDPG sg13_lv_pmos w=1.00u l=0.13u ng=1  $ row load, 10 ns at slow
XMN2  WL   INB   VSS   VSS   sg13_lv_nmos w=0.50u l=0.13u ng=1  $ row load, fall as rise

* ----------------------------------------------------------------------------
* Sleep clamp
* ----------------------------------------------------------------------------
* SLEEP swings to VDDP, not VDDPG, so the clamp holds WL low while the
* gated rail is absent or still ramping.
XMNC  WL   SLEEP VSS   VSS   sg13_lv_nmos w=0.50u l=0.13u ng=1  $ outpulls output PMOS on a ramp

.ends urbal_wl_driver
