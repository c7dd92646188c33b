* ----------------------------------------------------------------------------
* urbal_replica.sp  decoder replica timing path
* ----------------------------------------------------------------------------

.subckt urbal_replica START DONE VDDPG VSS

* Every copied stage and its load are half the width of the decoder's own,
* which keeps the delay and halves the charge drawn on each access.

* ----------------------------------------------------------------------------
* Input inversion
* ----------------------------------------------------------------------------
* The copied path starts at a complement line, so the replica row output
* rises through the slowest decoder path (inverter, NAND2, driver, NAND3,
* inverter).
XMP0  SB   START VDDPG VDDPG sg13_lv_pmos w=0.45u  l=0.13u ng=1  $ as an address complement
XMN0  SB   START VSS   VSS   sg13_lv_nmos w=0.30u  l=0.13u ng=1  $ as an address complement

* ----------------------------------------------------------------------------
* Address complement copy
* ----------------------------------------------------------------------------
XMP1  R1   SB    VDDPG VDDPG sg13_lv_pmos w=0.225u l=0.13u ng=1  $ half decoder complement
XMN1  R1   SB    VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ half decoder complement

* second predecode input on the complement line
XMD1P VDDPG R1   VDDPG VDDPG sg13_lv_pmos w=0.15u  l=0.13u ng=1  $ load, half predecode pull-up
XMD1N VSS   R1   VSS   VSS   sg13_lv_nmos w=0.225u l=0.13u ng=1  $ load, half predecode stack

* ----------------------------------------------------------------------------
* Predecode gate copy
* ----------------------------------------------------------------------------
XMP2A R2   R1    VDDPG VDDPG sg13_lv_pmos w=0.15u  l=0.13u ng=1  $ half predecode NAND2
XMP2B R2   VDDPG VDDPG VDDPG sg13_lv_pmos w=0.15u  l=0.13u ng=1  $ half predecode NAND2, off
XMN2A R2   R1    S2    VSS   sg13_lv_nmos w=0.225u l=0.13u ng=1  $ half predecode NAND2
XMN2B S2   VDDPG VSS   VSS   sg13_lv_nmos w=0.225u l=0.13u ng=1  $ half predecode NAND2, on
XMP3  R3   R2    VDDPG VDDPG sg13_lv_pmos w=0.30u  l=0.13u ng=1  $ half predecode driver
XMN3  R3   R2    VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ half predecode driver

* three more row gates on the predecode line
XMD3P VDDPG R3   VDDPG VDDPG sg13_lv_pmos w=0.45u  l=0.13u ng=1  $ load, three half row pull-ups
XMD3N VSS   R3   VSS   VSS   sg13_lv_nmos w=0.45u  l=0.13u ng=1  $ load, three half row stacks

* wire estimate, 40 um dummy line, half the predecode line
CW3   R3   VSS   8f

* ----------------------------------------------------------------------------
* Row gate copy
* ----------------------------------------------------------------------------
* The switching input is placed at the bottom of the stack, its slowest position.
XMP4A R4   R3    VDDPG VDDPG sg13_lv_pmos w=0.15u  l=0.13u ng=1  $ half row NAND3
XMP4B R4   VDDPG VDDPG VDDPG sg13_lv_pmos w=0.15u  l=0.13u ng=1  $ half row NAND3, off
XMP4C R4   VDDPG VDDPG VDDPG sg13_lv_pmos w=0.15u  l=0.13u ng=1  $ half row NAND3, off
XMN4A R4   VDDPG S4A   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ half row NAND3, on
XMN4B S4A  VDDPG S4B   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ half row NAND3, on
XMN4C S4B  R3    VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ half row NAND3
XMP5  R5   R4    VDDPG VDDPG sg13_lv_pmos w=0.30u  l=0.13u ng=1  $ half row output
XMN5  R5   R4    VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ half row output

* half word-line driver input as load
XMP6  R6   R5    VDDPG VDDPG sg13_lv_pmos w=0.225u l=0.13u ng=1  $ half driver input stage
XMN6  R6   R5    VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ half driver input stage

* ----------------------------------------------------------------------------
* Margin delay
* ----------------------------------------------------------------------------
XMP7  R7   R6    VDDPG VDDPG sg13_lv_pmos w=0.225u l=0.13u ng=1  $ small, adds margin
XMN7  R7   R6    VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ small, adds margin
XMP8  R8   R7    VDDPG VDDPG sg13_lv_pmos w=0.225u l=0.13u ng=1  $ small, adds margin
XMN8  R8   R7    VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ small, adds margin
XMP9  R9   R8    VDDPG VDDPG sg13_lv_pmos w=0.225u l=0.13u ng=1  $ small, adds margin
XMN9  R9   R8    VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ small, adds margin
XMP10 R10  R9    VDDPG VDDPG sg13_lv_pmos w=0.225u l=0.13u ng=1  $ small, adds margin
XMN10 R10  R9    VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ small, adds margin
XMP11 R11  R10   VDDPG VDDPG sg13_lv_pmos w=0.225u l=0.13u ng=1  $ small, adds margin
XMN11 R11  R10   VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ small, adds margin
XMP12 R12  R11   VDDPG VDDPG sg13_lv_pmos w=0.225u l=0.13u ng=1  $ small, adds margin
XMN12 R12  R11   VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ small, adds margin
XMP13 R13  R12   VDDPG VDDPG sg13_lv_pmos w=0.225u l=0.13u ng=1  $ small, adds margin
XMN13 R13  R12   VSS   VSS   sg13_lv_nmos w=0.15u  l=0.13u ng=1  $ small, adds margin

* ----------------------------------------------------------------------------
* Done gate
* ----------------------------------------------------------------------------
* DONE is START and R13, so DONE falls two gates after START falls, without
* waiting for the replica path to return.
XMPDA DB   START VDDPG VDDPG sg13_lv_pmos w=0.30u  l=0.13u ng=1  $ fast release path
XMPDB DB   R13   VDDPG VDDPG sg13_lv_pmos w=0.30u  l=0.13u ng=1  $ small
XMNDA DB   R13   SD    VSS   sg13_lv_nmos w=0.45u  l=0.13u ng=1  $ two-high stack
XMNDB SD   START VSS   VSS   sg13_lv_nmos w=0.45u  l=0.13u ng=1  $ two-high stack
XMPO  DONE DB    VDDPG VDDPG sg13_lv_pmos w=0.90u  l=0.13u ng=1  $ one standard-cell input
XMNO  DONE DB    VSS   VSS   sg13_lv_nmos w=0.45u  l=0.13u ng=1  $ one standard-cell input

.ends urbal_replica
