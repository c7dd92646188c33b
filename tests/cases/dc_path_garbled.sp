* ----------------------------------------------------------------------------
* dc_path_garbled.sp  a block whose device lines are cut short
* ----------------------------------------------------------------------------

.subckt clean_inverter IN OUT VDD VSS
XMP OUT IN VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN OUT IN VSS VSS no_such_model w=0.15u l=0.13u ng=1
.ends clean_inverter
