URBAL model bench, read of 0x0000 on the core with its read periphery
* ----------------------------------------------------------------------------
* core.sp  one read of word 0 on the extracted core
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include inputs.sp
.include edges.sp
.include array_ic.sp

* ----------------------------------------------------------------------------
* Supplies, one for each group whose charge is counted
* ----------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VLSA  vlsa  0 {vdd}
VLSP  vlsp  0 {vddp}
VDEC  vdec  0 {vddp}
VWL   vwl   0 {vddp}
VREP  vrep  0 {vddp}
VBUF  vbuf  0 {vddp}
VSEQ  vseq  0 {vddp}
VIO   vio   0 {vddp}
VCLMP clamp 0 0
VLOW  low   0 0

* ----------------------------------------------------------------------------
* Control edges as the sequencer's gates drive them
* ----------------------------------------------------------------------------
* edges.sp gives src_pch and src_rd. Each passes a kit gate on VIO, as the
* sequencer's output stage, then the macro's own buffer and wire.
XSPCH pch_b  src_pch vio 0 sg13g2_buf_1
XSRD  rd_en  src_rd  vio 0 sg13g2_buf_1
XBPCH pch_buf pch_b vbuf 0 sg13g2_buf_2
XBRD  rd_buf  rd_en vbuf 0 sg13g2_buf_2
CWPCH pch_buf 0 26f
CWRD  rd_en   0 4f

* ----------------------------------------------------------------------------
* Read decoder, word-line drivers and replica read word line
* ----------------------------------------------------------------------------
* ADDR 0 is held by the sequencer's address register.
VRAQ raq 0 0
XDEC raq raq raq raq rd_buf rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 vdec 0 urbal_decoder
XRWL0 rsel0 clamp rwl0 vwl 0 urbal_wl_driver
XRWL1 rsel1 clamp rwl1 vwl 0 urbal_wl_driver
XRWL2 rsel2 clamp rwl2 vwl 0 urbal_wl_driver
XRWL3 rsel3 clamp rwl3 vwl 0 urbal_wl_driver
XRWL4 rsel4 clamp rwl4 vwl 0 urbal_wl_driver
XRWL5 rsel5 clamp rwl5 vwl 0 urbal_wl_driver
XRWL6 rsel6 clamp rwl6 vwl 0 urbal_wl_driver
XRWL7 rsel7 clamp rwl7 vwl 0 urbal_wl_driver
XRWL8 rsel8 clamp rwl8 vwl 0 urbal_wl_driver
XRWL9 rsel9 clamp rwl9 vwl 0 urbal_wl_driver
XRWL10 rsel10 clamp rwl10 vwl 0 urbal_wl_driver
XRWL11 rsel11 clamp rwl11 vwl 0 urbal_wl_driver
XRWL12 rsel12 clamp rwl12 vwl 0 urbal_wl_driver
XRWL13 rsel13 clamp rwl13 vwl 0 urbal_wl_driver
XRWL14 rsel14 clamp rwl14 vwl 0 urbal_wl_driver
XRWL15 rsel15 clamp rwl15 vwl 0 urbal_wl_driver

XREPRD  rd_buf rep_rsel vrep 0 urbal_replica
XREPRWL rep_rsel clamp rwl_rep vrep 0 urbal_wl_driver
XRLOAD0 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD1 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD2 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD3 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD4 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD5 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD6 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD7 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD8 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD9 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD10 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD11 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD12 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD13 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD14 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD15 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XRLOAD16 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
CRLOAD rwl_rep 0 26f
XDET rwl_rep clamp rwl_busy vrep 0 urbal_rwl_detect
CBUSY rwl_busy 0 2f

* ----------------------------------------------------------------------------
* Write side at rest
* ----------------------------------------------------------------------------
* Write word lines low, BL low and BLB at VDDA, as the write drivers hold
* them for a stored 0, each through a driver's output resistance.
VBLB blb_drive 0 {vdd}
RWWL0 low wwl0 1k
RWWL1 low wwl1 1k
RWWL2 low wwl2 1k
RWWL3 low wwl3 1k
RWWL4 low wwl4 1k
RWWL5 low wwl5 1k
RWWL6 low wwl6 1k
RWWL7 low wwl7 1k
RWWL8 low wwl8 1k
RWWL9 low wwl9 1k
RWWL10 low wwl10 1k
RWWL11 low wwl11 1k
RWWL12 low wwl12 1k
RWWL13 low wwl13 1k
RWWL14 low wwl14 1k
RWWL15 low wwl15 1k
RBL0 low bl0 1k
RBL1 low bl1 1k
RBL2 low bl2 1k
RBL3 low bl3 1k
RBL4 low bl4 1k
RBL5 low bl5 1k
RBL6 low bl6 1k
RBL7 low bl7 1k
RBL8 low bl8 1k
RBL9 low bl9 1k
RBL10 low bl10 1k
RBL11 low bl11 1k
RBL12 low bl12 1k
RBL13 low bl13 1k
RBL14 low bl14 1k
RBL15 low bl15 1k
RBLB0 blb_drive blb0 1k
RBLB1 blb_drive blb1 1k
RBLB2 blb_drive blb2 1k
RBLB3 blb_drive blb3 1k
RBLB4 blb_drive blb4 1k
RBLB5 blb_drive blb5 1k
RBLB6 blb_drive blb6 1k
RBLB7 blb_drive blb7 1k
RBLB8 blb_drive blb8 1k
RBLB9 blb_drive blb9 1k
RBLB10 blb_drive blb10 1k
RBLB11 blb_drive blb11 1k
RBLB12 blb_drive blb12 1k
RBLB13 blb_drive blb13 1k
RBLB14 blb_drive blb14 1k
RBLB15 blb_drive blb15 1k

* ----------------------------------------------------------------------------
* Core, shifters and the sequencer's first gates as their load
* ----------------------------------------------------------------------------
XCORE bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pch_buf so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15 vdda 0 urbal_core

CWSO0 so0 0 1.6f
CWSO1 so1 0 1.6f
CWSO2 so2 0 1.6f
CWSO3 so3 0 1.6f
CWSO4 so4 0 1.6f
CWSO5 so5 0 1.6f
CWSO6 so6 0 1.6f
CWSO7 so7 0 1.6f
CWSO8 so8 0 1.6f
CWSO9 so9 0 1.6f
CWSO10 so10 0 1.6f
CWSO11 so11 0 1.6f
CWSO12 so12 0 1.6f
CWSO13 so13 0 1.6f
CWSO14 so14 0 1.6f
CWSO15 so15 0 1.6f

XLS0 so0 clamp ls0 vlsa vlsp 0 urbal_level_shifter
XLS1 so1 clamp ls1 vlsa vlsp 0 urbal_level_shifter
XLS2 so2 clamp ls2 vlsa vlsp 0 urbal_level_shifter
XLS3 so3 clamp ls3 vlsa vlsp 0 urbal_level_shifter
XLS4 so4 clamp ls4 vlsa vlsp 0 urbal_level_shifter
XLS5 so5 clamp ls5 vlsa vlsp 0 urbal_level_shifter
XLS6 so6 clamp ls6 vlsa vlsp 0 urbal_level_shifter
XLS7 so7 clamp ls7 vlsa vlsp 0 urbal_level_shifter
XLS8 so8 clamp ls8 vlsa vlsp 0 urbal_level_shifter
XLS9 so9 clamp ls9 vlsa vlsp 0 urbal_level_shifter
XLS10 so10 clamp ls10 vlsa vlsp 0 urbal_level_shifter
XLS11 so11 clamp ls11 vlsa vlsp 0 urbal_level_shifter
XLS12 so12 clamp ls12 vlsa vlsp 0 urbal_level_shifter
XLS13 so13 clamp ls13 vlsa vlsp 0 urbal_level_shifter
XLS14 so14 clamp ls14 vlsa vlsp 0 urbal_level_shifter
XLS15 so15 clamp ls15 vlsa vlsp 0 urbal_level_shifter

CWLS0 ls0 0 1.6f
CWLS1 ls1 0 1.6f
CWLS2 ls2 0 1.6f
CWLS3 ls3 0 1.6f
CWLS4 ls4 0 1.6f
CWLS5 ls5 0 1.6f
CWLS6 ls6 0 1.6f
CWLS7 ls7 0 1.6f
CWLS8 ls8 0 1.6f
CWLS9 ls9 0 1.6f
CWLS10 ls10 0 1.6f
CWLS11 ls11 0 1.6f
CWLS12 ls12 0 1.6f
CWLS13 ls13 0 1.6f
CWLS14 ls14 0 1.6f
CWLS15 ls15 0 1.6f

XNOR0 nls0 ls0 vseq vseq 0 sg13g2_nor2b_1
XNOR1 nls1 ls1 vseq vseq 0 sg13g2_nor2b_1
XNOR2 nls2 ls2 vseq vseq 0 sg13g2_nor2b_1
XNOR3 nls3 ls3 vseq vseq 0 sg13g2_nor2b_1
XNOR4 nls4 ls4 vseq vseq 0 sg13g2_nor2b_1
XNOR5 nls5 ls5 vseq vseq 0 sg13g2_nor2b_1
XNOR6 nls6 ls6 vseq vseq 0 sg13g2_nor2b_1
XNOR7 nls7 ls7 vseq vseq 0 sg13g2_nor2b_1
XNOR8 nls8 ls8 vseq vseq 0 sg13g2_nor2b_1
XNOR9 nls9 ls9 vseq vseq 0 sg13g2_nor2b_1
XNOR10 nls10 ls10 vseq vseq 0 sg13g2_nor2b_1
XNOR11 nls11 ls11 vseq vseq 0 sg13g2_nor2b_1
XNOR12 nls12 ls12 vseq vseq 0 sg13g2_nor2b_1
XNOR13 nls13 ls13 vseq vseq 0 sg13g2_nor2b_1
XNOR14 nls14 ls14 vseq vseq 0 sg13g2_nor2b_1
XNOR15 nls15 ls15 vseq vseq 0 sg13g2_nor2b_1

* D input stage of each DOUT latch
XDP0 dlb0 nls0 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN0 dlb0 nls0 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP1 dlb1 nls1 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN1 dlb1 nls1 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP2 dlb2 nls2 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN2 dlb2 nls2 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP3 dlb3 nls3 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN3 dlb3 nls3 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP4 dlb4 nls4 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN4 dlb4 nls4 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP5 dlb5 nls5 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN5 dlb5 nls5 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP6 dlb6 nls6 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN6 dlb6 nls6 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP7 dlb7 nls7 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN7 dlb7 nls7 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP8 dlb8 nls8 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN8 dlb8 nls8 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP9 dlb9 nls9 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN9 dlb9 nls9 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP10 dlb10 nls10 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN10 dlb10 nls10 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP11 dlb11 nls11 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN11 dlb11 nls11 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP12 dlb12 nls12 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN12 dlb12 nls12 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP13 dlb13 nls13 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN13 dlb13 nls13 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP14 dlb14 nls14 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN14 dlb14 nls14 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XDP15 dlb15 nls15 vseq vseq sg13_lv_pmos w=0.84u l=0.13u ng=1
XDN15 dlb15 nls15 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1

.control
set wr_singlescale
set wr_vecnames
save rd_buf rwl0 pch_buf xcore.rbl0 xcore.rbl1 xcore.rbl2 xcore.rbl3 xcore.rbl4 xcore.rbl5 xcore.rbl6 xcore.rbl7 xcore.rbl8 xcore.rbl9 xcore.rbl10 xcore.rbl11 xcore.rbl12 xcore.rbl13 xcore.rbl14 xcore.rbl15
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15
+ i(vdda) i(vlsa) i(vlsp) i(vdec) i(vwl) i(vrep) i(vbuf) i(vseq)
tran 0.1n $&t_stop 0 $&t_max
rusage totiter traniter tranpoints trantime
wrdata core.dat rd_buf rwl0 pch_buf xcore.rbl0 xcore.rbl1 xcore.rbl2 xcore.rbl3 xcore.rbl4 xcore.rbl5 xcore.rbl6 xcore.rbl7 xcore.rbl8 xcore.rbl9 xcore.rbl10 xcore.rbl11 xcore.rbl12 xcore.rbl13 xcore.rbl14 xcore.rbl15
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15
+ i(vdda) i(vlsa) i(vlsp) i(vdec) i(vwl) i(vrep) i(vbuf) i(vseq)
.endc
.end
