* ----------------------------------------------------------------------------
* urbal_header.sp  PMOS supply header switch
* ----------------------------------------------------------------------------

.subckt urbal_header SLEEP VIN VOUT ng=8

* The switch is ng fingers of 2.5 um. The VDDPG instance takes 8 and the
* VDDAG instance 16.
XMP  VOUT SLEEP VIN VIN sg13_lv_pmos w={ng*2.5u} l=0.13u ng={ng}  $ shortest L, least leakage

.ends urbal_header
