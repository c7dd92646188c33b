* ----------------------------------------------------------------------------
* urbal_write_driver.sp  bitline pair write driver
* ----------------------------------------------------------------------------

.subckt urbal_write_driver D BL BLB VDDAG VSS

* D swings to VDDP. Its high level cuts the VDDAG pull-ups off hard and
* drives the pull-downs with full overdrive, so D needs no level shifter.

* ----------------------------------------------------------------------------
* Complement
* ----------------------------------------------------------------------------
XMP1  DB   D     VDDAG VDDAG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ drives one gate pair
XMN1  DB   D     VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1  $ drives one gate pair

* ----------------------------------------------------------------------------
* Bitline drivers
* ----------------------------------------------------------------------------
* XMN3 sees only VDDAG on its gate, so BL falling is the slow edge.
XMP2  BLB  D     VDDAG VDDAG sg13_lv_pmos w=1.00u l=0.13u ng=1  $ bitline rise at 0.5 V
XMN2  BLB  D     VSS   VSS   sg13_lv_nmos w=0.50u l=0.13u ng=1  $ overpowers cell pull-up
XMP3  BL   DB    VDDAG VDDAG sg13_lv_pmos w=1.00u l=0.13u ng=1  $ bitline rise at 0.5 V
XMN3  BL   DB    VSS   VSS   sg13_lv_nmos w=0.50u l=0.13u ng=1  $ overpowers cell pull-up

.ends urbal_write_driver
