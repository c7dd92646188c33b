* ----------------------------------------------------------------------------
* dc_path_blocks.sp  small blocks with known DC paths
* ----------------------------------------------------------------------------

* inverter, every node driven
.subckt clean_inverter IN OUT VDD VSS
XMP OUT IN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends clean_inverter

* GATE reaches two gates and a capacitor and nothing else
.subckt gate_only IN OUT VDD VSS
XMP OUT IN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPG VDD GATE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMNG VSS GATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
CG GATE VSS 2f
.ends gate_only

* MID sits between two devices that are both off, so leakage alone sets it
.subckt off_stack IN OUT VDD VSS
XMP OUT IN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPO MID VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMNO MID VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends off_stack
