* ----------------------------------------------------------------------------
* urbal_sense.sp  skewed-inverter read sense
* ----------------------------------------------------------------------------

.subckt urbal_sense RBL SO VDDA VSS

* skewed inverter
* L of 0.5 um on both devices gave about the smallest trip spread over the
* five corners in a sweep of L from 0.13 to 8 um, and the wide PMOS centres
* it. The trip still falls to 0.40 VDDA at fs, because a plain inverter
* tracks the NMOS to PMOS strength ratio.
XMP SO RBL VDDA VDDA sg13_lv_pmos w=2.40u l=0.50u ng=1 $ P/N 16, trip near VDDA/2
XMN SO RBL VSS  VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1 $ minimum W, L as the PMOS

.ends urbal_sense
