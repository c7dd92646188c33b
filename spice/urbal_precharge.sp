* ----------------------------------------------------------------------------
* urbal_precharge.sp  read bitline precharge
* ----------------------------------------------------------------------------

.subckt urbal_precharge PCH_B RBL VDDA

* PCH_B swings to VDDP, so when released the gate sits above the VDDA source
* and the device is cut off hard.
XMP RBL PCH_B VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u ng=1 $ restores RBL in 0.26 us at slow; shortest L, its gate cuts it off hard

.ends urbal_precharge
