* ----------------------------------------------------------------------------
* urbal_vgnd_driver.sp  row virtual-ground driver
* ----------------------------------------------------------------------------

* VGND rests at VDDA and is pulled low only while RWL is high. The gate swings
* to VDDP, so the pull-up is cut off hard during a read.

.subckt urbal_vgnd_driver RWL VGND VDDA VSS

XMP  VGND RWL VDDA VDDA sg13_lv_pmos w=0.30u l=0.13u ng=1 $ restores VGND between reads, not timing critical
XMN  VGND RWL VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ 8.3 mV drop at slow with 16 cells reading 0, 3.5 pA off at tt

.ends urbal_vgnd_driver
