URBAL core read bench, a 0 written into word 0 and read through RWL0
* ----------------------------------------------------------------------------
* core_read.sp  write and read of one word on the core alone
* ----------------------------------------------------------------------------

.include spice/urbal_level_shifter.sp

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
VSLP sleep 0 0

* Word 0 is written from 20 to 220 ns, precharge is released at 300 ns
* and word 0 is read from 320 ns.
VWWL0 wwl0_drive 0 pwl(0 0 20n 0 22n {vddp} 220n {vddp} 222n 0)
RWWL0 wwl0_drive wwl0 1k $ driver output resistance
VPCH pch_drive 0 pwl(0 0 300n 0 302n {vddp})
RPCH pch_drive pch_b 1k $ driver output resistance
VRWL0 rwl0_drive 0 pwl(0 0 320n 0 322n {vddp})
RRWL0 rwl0_drive rwl0 1k $ driver output resistance
VWLOW wl_low 0 0
RWWL1 wl_low wwl1 1k $ driver output resistance
RWWL2 wl_low wwl2 1k $ driver output resistance
RWWL3 wl_low wwl3 1k $ driver output resistance
RWWL4 wl_low wwl4 1k $ driver output resistance
RWWL5 wl_low wwl5 1k $ driver output resistance
RWWL6 wl_low wwl6 1k $ driver output resistance
RWWL7 wl_low wwl7 1k $ driver output resistance
RWWL8 wl_low wwl8 1k $ driver output resistance
RWWL9 wl_low wwl9 1k $ driver output resistance
RWWL10 wl_low wwl10 1k $ driver output resistance
RWWL11 wl_low wwl11 1k $ driver output resistance
RWWL12 wl_low wwl12 1k $ driver output resistance
RWWL13 wl_low wwl13 1k $ driver output resistance
RWWL14 wl_low wwl14 1k $ driver output resistance
RWWL15 wl_low wwl15 1k $ driver output resistance
RRWL1 wl_low rwl1 1k $ driver output resistance
RRWL2 wl_low rwl2 1k $ driver output resistance
RRWL3 wl_low rwl3 1k $ driver output resistance
RRWL4 wl_low rwl4 1k $ driver output resistance
RRWL5 wl_low rwl5 1k $ driver output resistance
RRWL6 wl_low rwl6 1k $ driver output resistance
RRWL7 wl_low rwl7 1k $ driver output resistance
RRWL8 wl_low rwl8 1k $ driver output resistance
RRWL9 wl_low rwl9 1k $ driver output resistance
RRWL10 wl_low rwl10 1k $ driver output resistance
RRWL11 wl_low rwl11 1k $ driver output resistance
RRWL12 wl_low rwl12 1k $ driver output resistance
RRWL13 wl_low rwl13 1k $ driver output resistance
RRWL14 wl_low rwl14 1k $ driver output resistance
RRWL15 wl_low rwl15 1k $ driver output resistance

* ----------------------------------------------------------------------------
* Write bitlines, 0x0000
* ----------------------------------------------------------------------------
VBL  bl_drive  0 0
VBLB blb_drive 0 {vdd}
RBL0 bl_drive bl0 1k $ driver output resistance
RBL1 bl_drive bl1 1k $ driver output resistance
RBL2 bl_drive bl2 1k $ driver output resistance
RBL3 bl_drive bl3 1k $ driver output resistance
RBL4 bl_drive bl4 1k $ driver output resistance
RBL5 bl_drive bl5 1k $ driver output resistance
RBL6 bl_drive bl6 1k $ driver output resistance
RBL7 bl_drive bl7 1k $ driver output resistance
RBL8 bl_drive bl8 1k $ driver output resistance
RBL9 bl_drive bl9 1k $ driver output resistance
RBL10 bl_drive bl10 1k $ driver output resistance
RBL11 bl_drive bl11 1k $ driver output resistance
RBL12 bl_drive bl12 1k $ driver output resistance
RBL13 bl_drive bl13 1k $ driver output resistance
RBL14 bl_drive bl14 1k $ driver output resistance
RBL15 bl_drive bl15 1k $ driver output resistance
RBLB0 blb_drive blb0 1k $ driver output resistance
RBLB1 blb_drive blb1 1k $ driver output resistance
RBLB2 blb_drive blb2 1k $ driver output resistance
RBLB3 blb_drive blb3 1k $ driver output resistance
RBLB4 blb_drive blb4 1k $ driver output resistance
RBLB5 blb_drive blb5 1k $ driver output resistance
RBLB6 blb_drive blb6 1k $ driver output resistance
RBLB7 blb_drive blb7 1k $ driver output resistance
RBLB8 blb_drive blb8 1k $ driver output resistance
RBLB9 blb_drive blb9 1k $ driver output resistance
RBLB10 blb_drive blb10 1k $ driver output resistance
RBLB11 blb_drive blb11 1k $ driver output resistance
RBLB12 blb_drive blb12 1k $ driver output resistance
RBLB13 blb_drive blb13 1k $ driver output resistance
RBLB14 blb_drive blb14 1k $ driver output resistance
RBLB15 blb_drive blb15 1k $ driver output resistance

* ----------------------------------------------------------------------------
* Core with its sense loads
* ----------------------------------------------------------------------------
XCORE bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13
+ blb14 blb15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11
+ wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_b so0 so1 so2 so3 so4 so5 so6 so7
+ so8 so9 so10 so11 so12 so13 so14 so15 vdda 0 urbal_core

XLS0  so0  sleep ls0  vdda vddp 0 urbal_level_shifter
XLS1  so1  sleep ls1  vdda vddp 0 urbal_level_shifter
XLS2  so2  sleep ls2  vdda vddp 0 urbal_level_shifter
XLS3  so3  sleep ls3  vdda vddp 0 urbal_level_shifter
XLS4  so4  sleep ls4  vdda vddp 0 urbal_level_shifter
XLS5  so5  sleep ls5  vdda vddp 0 urbal_level_shifter
XLS6  so6  sleep ls6  vdda vddp 0 urbal_level_shifter
XLS7  so7  sleep ls7  vdda vddp 0 urbal_level_shifter
XLS8  so8  sleep ls8  vdda vddp 0 urbal_level_shifter
XLS9  so9  sleep ls9  vdda vddp 0 urbal_level_shifter
XLS10 so10 sleep ls10 vdda vddp 0 urbal_level_shifter
XLS11 so11 sleep ls11 vdda vddp 0 urbal_level_shifter
XLS12 so12 sleep ls12 vdda vddp 0 urbal_level_shifter
XLS13 so13 sleep ls13 vdda vddp 0 urbal_level_shifter
XLS14 so14 sleep ls14 vdda vddp 0 urbal_level_shifter
XLS15 so15 sleep ls15 vdda vddp 0 urbal_level_shifter
CLS0  ls0  0 5f $ wire estimate 25 um
CLS1  ls1  0 5f $ wire estimate 25 um
CLS2  ls2  0 5f $ wire estimate 25 um
CLS3  ls3  0 5f $ wire estimate 25 um
CLS4  ls4  0 5f $ wire estimate 25 um
CLS5  ls5  0 5f $ wire estimate 25 um
CLS6  ls6  0 5f $ wire estimate 25 um
CLS7  ls7  0 5f $ wire estimate 25 um
CLS8  ls8  0 5f $ wire estimate 25 um
CLS9  ls9  0 5f $ wire estimate 25 um
CLS10 ls10 0 5f $ wire estimate 25 um
CLS11 ls11 0 5f $ wire estimate 25 um
CLS12 ls12 0 5f $ wire estimate 25 um
CLS13 ls13 0 5f $ wire estimate 25 um
CLS14 ls14 0 5f $ wire estimate 25 um
CLS15 ls15 0 5f $ wire estimate 25 um

* ----------------------------------------------------------------------------
* Stored pattern: word 0 holds 0xFFFF before the write, the rest 0x0000
* ----------------------------------------------------------------------------
.ic v(xcore.xarray.xc0_0.q)={vdd} v(xcore.xarray.xc0_0.qb)=0
+ v(xcore.xarray.xc0_1.q)={vdd} v(xcore.xarray.xc0_1.qb)=0
+ v(xcore.xarray.xc0_2.q)={vdd} v(xcore.xarray.xc0_2.qb)=0
+ v(xcore.xarray.xc0_3.q)={vdd} v(xcore.xarray.xc0_3.qb)=0
+ v(xcore.xarray.xc0_4.q)={vdd} v(xcore.xarray.xc0_4.qb)=0
+ v(xcore.xarray.xc0_5.q)={vdd} v(xcore.xarray.xc0_5.qb)=0
+ v(xcore.xarray.xc0_6.q)={vdd} v(xcore.xarray.xc0_6.qb)=0
+ v(xcore.xarray.xc0_7.q)={vdd} v(xcore.xarray.xc0_7.qb)=0
+ v(xcore.xarray.xc0_8.q)={vdd} v(xcore.xarray.xc0_8.qb)=0
+ v(xcore.xarray.xc0_9.q)={vdd} v(xcore.xarray.xc0_9.qb)=0
+ v(xcore.xarray.xc0_10.q)={vdd} v(xcore.xarray.xc0_10.qb)=0
+ v(xcore.xarray.xc0_11.q)={vdd} v(xcore.xarray.xc0_11.qb)=0
+ v(xcore.xarray.xc0_12.q)={vdd} v(xcore.xarray.xc0_12.qb)=0
+ v(xcore.xarray.xc0_13.q)={vdd} v(xcore.xarray.xc0_13.qb)=0
+ v(xcore.xarray.xc0_14.q)={vdd} v(xcore.xarray.xc0_14.qb)=0
+ v(xcore.xarray.xc0_15.q)={vdd} v(xcore.xarray.xc0_15.qb)=0
.ic v(xcore.xarray.xc1_0.q)=0 v(xcore.xarray.xc1_0.qb)={vdd}
+ v(xcore.xarray.xc1_1.q)=0 v(xcore.xarray.xc1_1.qb)={vdd}
+ v(xcore.xarray.xc1_2.q)=0 v(xcore.xarray.xc1_2.qb)={vdd}
+ v(xcore.xarray.xc1_3.q)=0 v(xcore.xarray.xc1_3.qb)={vdd}
+ v(xcore.xarray.xc1_4.q)=0 v(xcore.xarray.xc1_4.qb)={vdd}
+ v(xcore.xarray.xc1_5.q)=0 v(xcore.xarray.xc1_5.qb)={vdd}
+ v(xcore.xarray.xc1_6.q)=0 v(xcore.xarray.xc1_6.qb)={vdd}
+ v(xcore.xarray.xc1_7.q)=0 v(xcore.xarray.xc1_7.qb)={vdd}
+ v(xcore.xarray.xc1_8.q)=0 v(xcore.xarray.xc1_8.qb)={vdd}
+ v(xcore.xarray.xc1_9.q)=0 v(xcore.xarray.xc1_9.qb)={vdd}
+ v(xcore.xarray.xc1_10.q)=0 v(xcore.xarray.xc1_10.qb)={vdd}
+ v(xcore.xarray.xc1_11.q)=0 v(xcore.xarray.xc1_11.qb)={vdd}
+ v(xcore.xarray.xc1_12.q)=0 v(xcore.xarray.xc1_12.qb)={vdd}
+ v(xcore.xarray.xc1_13.q)=0 v(xcore.xarray.xc1_13.qb)={vdd}
+ v(xcore.xarray.xc1_14.q)=0 v(xcore.xarray.xc1_14.qb)={vdd}
+ v(xcore.xarray.xc1_15.q)=0 v(xcore.xarray.xc1_15.qb)={vdd}
.ic v(xcore.xarray.xc2_0.q)=0 v(xcore.xarray.xc2_0.qb)={vdd}
+ v(xcore.xarray.xc2_1.q)=0 v(xcore.xarray.xc2_1.qb)={vdd}
+ v(xcore.xarray.xc2_2.q)=0 v(xcore.xarray.xc2_2.qb)={vdd}
+ v(xcore.xarray.xc2_3.q)=0 v(xcore.xarray.xc2_3.qb)={vdd}
+ v(xcore.xarray.xc2_4.q)=0 v(xcore.xarray.xc2_4.qb)={vdd}
+ v(xcore.xarray.xc2_5.q)=0 v(xcore.xarray.xc2_5.qb)={vdd}
+ v(xcore.xarray.xc2_6.q)=0 v(xcore.xarray.xc2_6.qb)={vdd}
+ v(xcore.xarray.xc2_7.q)=0 v(xcore.xarray.xc2_7.qb)={vdd}
+ v(xcore.xarray.xc2_8.q)=0 v(xcore.xarray.xc2_8.qb)={vdd}
+ v(xcore.xarray.xc2_9.q)=0 v(xcore.xarray.xc2_9.qb)={vdd}
+ v(xcore.xarray.xc2_10.q)=0 v(xcore.xarray.xc2_10.qb)={vdd}
+ v(xcore.xarray.xc2_11.q)=0 v(xcore.xarray.xc2_11.qb)={vdd}
+ v(xcore.xarray.xc2_12.q)=0 v(xcore.xarray.xc2_12.qb)={vdd}
+ v(xcore.xarray.xc2_13.q)=0 v(xcore.xarray.xc2_13.qb)={vdd}
+ v(xcore.xarray.xc2_14.q)=0 v(xcore.xarray.xc2_14.qb)={vdd}
+ v(xcore.xarray.xc2_15.q)=0 v(xcore.xarray.xc2_15.qb)={vdd}
.ic v(xcore.xarray.xc3_0.q)=0 v(xcore.xarray.xc3_0.qb)={vdd}
+ v(xcore.xarray.xc3_1.q)=0 v(xcore.xarray.xc3_1.qb)={vdd}
+ v(xcore.xarray.xc3_2.q)=0 v(xcore.xarray.xc3_2.qb)={vdd}
+ v(xcore.xarray.xc3_3.q)=0 v(xcore.xarray.xc3_3.qb)={vdd}
+ v(xcore.xarray.xc3_4.q)=0 v(xcore.xarray.xc3_4.qb)={vdd}
+ v(xcore.xarray.xc3_5.q)=0 v(xcore.xarray.xc3_5.qb)={vdd}
+ v(xcore.xarray.xc3_6.q)=0 v(xcore.xarray.xc3_6.qb)={vdd}
+ v(xcore.xarray.xc3_7.q)=0 v(xcore.xarray.xc3_7.qb)={vdd}
+ v(xcore.xarray.xc3_8.q)=0 v(xcore.xarray.xc3_8.qb)={vdd}
+ v(xcore.xarray.xc3_9.q)=0 v(xcore.xarray.xc3_9.qb)={vdd}
+ v(xcore.xarray.xc3_10.q)=0 v(xcore.xarray.xc3_10.qb)={vdd}
+ v(xcore.xarray.xc3_11.q)=0 v(xcore.xarray.xc3_11.qb)={vdd}
+ v(xcore.xarray.xc3_12.q)=0 v(xcore.xarray.xc3_12.qb)={vdd}
+ v(xcore.xarray.xc3_13.q)=0 v(xcore.xarray.xc3_13.qb)={vdd}
+ v(xcore.xarray.xc3_14.q)=0 v(xcore.xarray.xc3_14.qb)={vdd}
+ v(xcore.xarray.xc3_15.q)=0 v(xcore.xarray.xc3_15.qb)={vdd}
.ic v(xcore.xarray.xc4_0.q)=0 v(xcore.xarray.xc4_0.qb)={vdd}
+ v(xcore.xarray.xc4_1.q)=0 v(xcore.xarray.xc4_1.qb)={vdd}
+ v(xcore.xarray.xc4_2.q)=0 v(xcore.xarray.xc4_2.qb)={vdd}
+ v(xcore.xarray.xc4_3.q)=0 v(xcore.xarray.xc4_3.qb)={vdd}
+ v(xcore.xarray.xc4_4.q)=0 v(xcore.xarray.xc4_4.qb)={vdd}
+ v(xcore.xarray.xc4_5.q)=0 v(xcore.xarray.xc4_5.qb)={vdd}
+ v(xcore.xarray.xc4_6.q)=0 v(xcore.xarray.xc4_6.qb)={vdd}
+ v(xcore.xarray.xc4_7.q)=0 v(xcore.xarray.xc4_7.qb)={vdd}
+ v(xcore.xarray.xc4_8.q)=0 v(xcore.xarray.xc4_8.qb)={vdd}
+ v(xcore.xarray.xc4_9.q)=0 v(xcore.xarray.xc4_9.qb)={vdd}
+ v(xcore.xarray.xc4_10.q)=0 v(xcore.xarray.xc4_10.qb)={vdd}
+ v(xcore.xarray.xc4_11.q)=0 v(xcore.xarray.xc4_11.qb)={vdd}
+ v(xcore.xarray.xc4_12.q)=0 v(xcore.xarray.xc4_12.qb)={vdd}
+ v(xcore.xarray.xc4_13.q)=0 v(xcore.xarray.xc4_13.qb)={vdd}
+ v(xcore.xarray.xc4_14.q)=0 v(xcore.xarray.xc4_14.qb)={vdd}
+ v(xcore.xarray.xc4_15.q)=0 v(xcore.xarray.xc4_15.qb)={vdd}
.ic v(xcore.xarray.xc5_0.q)=0 v(xcore.xarray.xc5_0.qb)={vdd}
+ v(xcore.xarray.xc5_1.q)=0 v(xcore.xarray.xc5_1.qb)={vdd}
+ v(xcore.xarray.xc5_2.q)=0 v(xcore.xarray.xc5_2.qb)={vdd}
+ v(xcore.xarray.xc5_3.q)=0 v(xcore.xarray.xc5_3.qb)={vdd}
+ v(xcore.xarray.xc5_4.q)=0 v(xcore.xarray.xc5_4.qb)={vdd}
+ v(xcore.xarray.xc5_5.q)=0 v(xcore.xarray.xc5_5.qb)={vdd}
+ v(xcore.xarray.xc5_6.q)=0 v(xcore.xarray.xc5_6.qb)={vdd}
+ v(xcore.xarray.xc5_7.q)=0 v(xcore.xarray.xc5_7.qb)={vdd}
+ v(xcore.xarray.xc5_8.q)=0 v(xcore.xarray.xc5_8.qb)={vdd}
+ v(xcore.xarray.xc5_9.q)=0 v(xcore.xarray.xc5_9.qb)={vdd}
+ v(xcore.xarray.xc5_10.q)=0 v(xcore.xarray.xc5_10.qb)={vdd}
+ v(xcore.xarray.xc5_11.q)=0 v(xcore.xarray.xc5_11.qb)={vdd}
+ v(xcore.xarray.xc5_12.q)=0 v(xcore.xarray.xc5_12.qb)={vdd}
+ v(xcore.xarray.xc5_13.q)=0 v(xcore.xarray.xc5_13.qb)={vdd}
+ v(xcore.xarray.xc5_14.q)=0 v(xcore.xarray.xc5_14.qb)={vdd}
+ v(xcore.xarray.xc5_15.q)=0 v(xcore.xarray.xc5_15.qb)={vdd}
.ic v(xcore.xarray.xc6_0.q)=0 v(xcore.xarray.xc6_0.qb)={vdd}
+ v(xcore.xarray.xc6_1.q)=0 v(xcore.xarray.xc6_1.qb)={vdd}
+ v(xcore.xarray.xc6_2.q)=0 v(xcore.xarray.xc6_2.qb)={vdd}
+ v(xcore.xarray.xc6_3.q)=0 v(xcore.xarray.xc6_3.qb)={vdd}
+ v(xcore.xarray.xc6_4.q)=0 v(xcore.xarray.xc6_4.qb)={vdd}
+ v(xcore.xarray.xc6_5.q)=0 v(xcore.xarray.xc6_5.qb)={vdd}
+ v(xcore.xarray.xc6_6.q)=0 v(xcore.xarray.xc6_6.qb)={vdd}
+ v(xcore.xarray.xc6_7.q)=0 v(xcore.xarray.xc6_7.qb)={vdd}
+ v(xcore.xarray.xc6_8.q)=0 v(xcore.xarray.xc6_8.qb)={vdd}
+ v(xcore.xarray.xc6_9.q)=0 v(xcore.xarray.xc6_9.qb)={vdd}
+ v(xcore.xarray.xc6_10.q)=0 v(xcore.xarray.xc6_10.qb)={vdd}
+ v(xcore.xarray.xc6_11.q)=0 v(xcore.xarray.xc6_11.qb)={vdd}
+ v(xcore.xarray.xc6_12.q)=0 v(xcore.xarray.xc6_12.qb)={vdd}
+ v(xcore.xarray.xc6_13.q)=0 v(xcore.xarray.xc6_13.qb)={vdd}
+ v(xcore.xarray.xc6_14.q)=0 v(xcore.xarray.xc6_14.qb)={vdd}
+ v(xcore.xarray.xc6_15.q)=0 v(xcore.xarray.xc6_15.qb)={vdd}
.ic v(xcore.xarray.xc7_0.q)=0 v(xcore.xarray.xc7_0.qb)={vdd}
+ v(xcore.xarray.xc7_1.q)=0 v(xcore.xarray.xc7_1.qb)={vdd}
+ v(xcore.xarray.xc7_2.q)=0 v(xcore.xarray.xc7_2.qb)={vdd}
+ v(xcore.xarray.xc7_3.q)=0 v(xcore.xarray.xc7_3.qb)={vdd}
+ v(xcore.xarray.xc7_4.q)=0 v(xcore.xarray.xc7_4.qb)={vdd}
+ v(xcore.xarray.xc7_5.q)=0 v(xcore.xarray.xc7_5.qb)={vdd}
+ v(xcore.xarray.xc7_6.q)=0 v(xcore.xarray.xc7_6.qb)={vdd}
+ v(xcore.xarray.xc7_7.q)=0 v(xcore.xarray.xc7_7.qb)={vdd}
+ v(xcore.xarray.xc7_8.q)=0 v(xcore.xarray.xc7_8.qb)={vdd}
+ v(xcore.xarray.xc7_9.q)=0 v(xcore.xarray.xc7_9.qb)={vdd}
+ v(xcore.xarray.xc7_10.q)=0 v(xcore.xarray.xc7_10.qb)={vdd}
+ v(xcore.xarray.xc7_11.q)=0 v(xcore.xarray.xc7_11.qb)={vdd}
+ v(xcore.xarray.xc7_12.q)=0 v(xcore.xarray.xc7_12.qb)={vdd}
+ v(xcore.xarray.xc7_13.q)=0 v(xcore.xarray.xc7_13.qb)={vdd}
+ v(xcore.xarray.xc7_14.q)=0 v(xcore.xarray.xc7_14.qb)={vdd}
+ v(xcore.xarray.xc7_15.q)=0 v(xcore.xarray.xc7_15.qb)={vdd}
.ic v(xcore.xarray.xc8_0.q)=0 v(xcore.xarray.xc8_0.qb)={vdd}
+ v(xcore.xarray.xc8_1.q)=0 v(xcore.xarray.xc8_1.qb)={vdd}
+ v(xcore.xarray.xc8_2.q)=0 v(xcore.xarray.xc8_2.qb)={vdd}
+ v(xcore.xarray.xc8_3.q)=0 v(xcore.xarray.xc8_3.qb)={vdd}
+ v(xcore.xarray.xc8_4.q)=0 v(xcore.xarray.xc8_4.qb)={vdd}
+ v(xcore.xarray.xc8_5.q)=0 v(xcore.xarray.xc8_5.qb)={vdd}
+ v(xcore.xarray.xc8_6.q)=0 v(xcore.xarray.xc8_6.qb)={vdd}
+ v(xcore.xarray.xc8_7.q)=0 v(xcore.xarray.xc8_7.qb)={vdd}
+ v(xcore.xarray.xc8_8.q)=0 v(xcore.xarray.xc8_8.qb)={vdd}
+ v(xcore.xarray.xc8_9.q)=0 v(xcore.xarray.xc8_9.qb)={vdd}
+ v(xcore.xarray.xc8_10.q)=0 v(xcore.xarray.xc8_10.qb)={vdd}
+ v(xcore.xarray.xc8_11.q)=0 v(xcore.xarray.xc8_11.qb)={vdd}
+ v(xcore.xarray.xc8_12.q)=0 v(xcore.xarray.xc8_12.qb)={vdd}
+ v(xcore.xarray.xc8_13.q)=0 v(xcore.xarray.xc8_13.qb)={vdd}
+ v(xcore.xarray.xc8_14.q)=0 v(xcore.xarray.xc8_14.qb)={vdd}
+ v(xcore.xarray.xc8_15.q)=0 v(xcore.xarray.xc8_15.qb)={vdd}
.ic v(xcore.xarray.xc9_0.q)=0 v(xcore.xarray.xc9_0.qb)={vdd}
+ v(xcore.xarray.xc9_1.q)=0 v(xcore.xarray.xc9_1.qb)={vdd}
+ v(xcore.xarray.xc9_2.q)=0 v(xcore.xarray.xc9_2.qb)={vdd}
+ v(xcore.xarray.xc9_3.q)=0 v(xcore.xarray.xc9_3.qb)={vdd}
+ v(xcore.xarray.xc9_4.q)=0 v(xcore.xarray.xc9_4.qb)={vdd}
+ v(xcore.xarray.xc9_5.q)=0 v(xcore.xarray.xc9_5.qb)={vdd}
+ v(xcore.xarray.xc9_6.q)=0 v(xcore.xarray.xc9_6.qb)={vdd}
+ v(xcore.xarray.xc9_7.q)=0 v(xcore.xarray.xc9_7.qb)={vdd}
+ v(xcore.xarray.xc9_8.q)=0 v(xcore.xarray.xc9_8.qb)={vdd}
+ v(xcore.xarray.xc9_9.q)=0 v(xcore.xarray.xc9_9.qb)={vdd}
+ v(xcore.xarray.xc9_10.q)=0 v(xcore.xarray.xc9_10.qb)={vdd}
+ v(xcore.xarray.xc9_11.q)=0 v(xcore.xarray.xc9_11.qb)={vdd}
+ v(xcore.xarray.xc9_12.q)=0 v(xcore.xarray.xc9_12.qb)={vdd}
+ v(xcore.xarray.xc9_13.q)=0 v(xcore.xarray.xc9_13.qb)={vdd}
+ v(xcore.xarray.xc9_14.q)=0 v(xcore.xarray.xc9_14.qb)={vdd}
+ v(xcore.xarray.xc9_15.q)=0 v(xcore.xarray.xc9_15.qb)={vdd}
.ic v(xcore.xarray.xc10_0.q)=0 v(xcore.xarray.xc10_0.qb)={vdd}
+ v(xcore.xarray.xc10_1.q)=0 v(xcore.xarray.xc10_1.qb)={vdd}
+ v(xcore.xarray.xc10_2.q)=0 v(xcore.xarray.xc10_2.qb)={vdd}
+ v(xcore.xarray.xc10_3.q)=0 v(xcore.xarray.xc10_3.qb)={vdd}
+ v(xcore.xarray.xc10_4.q)=0 v(xcore.xarray.xc10_4.qb)={vdd}
+ v(xcore.xarray.xc10_5.q)=0 v(xcore.xarray.xc10_5.qb)={vdd}
+ v(xcore.xarray.xc10_6.q)=0 v(xcore.xarray.xc10_6.qb)={vdd}
+ v(xcore.xarray.xc10_7.q)=0 v(xcore.xarray.xc10_7.qb)={vdd}
+ v(xcore.xarray.xc10_8.q)=0 v(xcore.xarray.xc10_8.qb)={vdd}
+ v(xcore.xarray.xc10_9.q)=0 v(xcore.xarray.xc10_9.qb)={vdd}
+ v(xcore.xarray.xc10_10.q)=0 v(xcore.xarray.xc10_10.qb)={vdd}
+ v(xcore.xarray.xc10_11.q)=0 v(xcore.xarray.xc10_11.qb)={vdd}
+ v(xcore.xarray.xc10_12.q)=0 v(xcore.xarray.xc10_12.qb)={vdd}
+ v(xcore.xarray.xc10_13.q)=0 v(xcore.xarray.xc10_13.qb)={vdd}
+ v(xcore.xarray.xc10_14.q)=0 v(xcore.xarray.xc10_14.qb)={vdd}
+ v(xcore.xarray.xc10_15.q)=0 v(xcore.xarray.xc10_15.qb)={vdd}
.ic v(xcore.xarray.xc11_0.q)=0 v(xcore.xarray.xc11_0.qb)={vdd}
+ v(xcore.xarray.xc11_1.q)=0 v(xcore.xarray.xc11_1.qb)={vdd}
+ v(xcore.xarray.xc11_2.q)=0 v(xcore.xarray.xc11_2.qb)={vdd}
+ v(xcore.xarray.xc11_3.q)=0 v(xcore.xarray.xc11_3.qb)={vdd}
+ v(xcore.xarray.xc11_4.q)=0 v(xcore.xarray.xc11_4.qb)={vdd}
+ v(xcore.xarray.xc11_5.q)=0 v(xcore.xarray.xc11_5.qb)={vdd}
+ v(xcore.xarray.xc11_6.q)=0 v(xcore.xarray.xc11_6.qb)={vdd}
+ v(xcore.xarray.xc11_7.q)=0 v(xcore.xarray.xc11_7.qb)={vdd}
+ v(xcore.xarray.xc11_8.q)=0 v(xcore.xarray.xc11_8.qb)={vdd}
+ v(xcore.xarray.xc11_9.q)=0 v(xcore.xarray.xc11_9.qb)={vdd}
+ v(xcore.xarray.xc11_10.q)=0 v(xcore.xarray.xc11_10.qb)={vdd}
+ v(xcore.xarray.xc11_11.q)=0 v(xcore.xarray.xc11_11.qb)={vdd}
+ v(xcore.xarray.xc11_12.q)=0 v(xcore.xarray.xc11_12.qb)={vdd}
+ v(xcore.xarray.xc11_13.q)=0 v(xcore.xarray.xc11_13.qb)={vdd}
+ v(xcore.xarray.xc11_14.q)=0 v(xcore.xarray.xc11_14.qb)={vdd}
+ v(xcore.xarray.xc11_15.q)=0 v(xcore.xarray.xc11_15.qb)={vdd}
.ic v(xcore.xarray.xc12_0.q)=0 v(xcore.xarray.xc12_0.qb)={vdd}
+ v(xcore.xarray.xc12_1.q)=0 v(xcore.xarray.xc12_1.qb)={vdd}
+ v(xcore.xarray.xc12_2.q)=0 v(xcore.xarray.xc12_2.qb)={vdd}
+ v(xcore.xarray.xc12_3.q)=0 v(xcore.xarray.xc12_3.qb)={vdd}
+ v(xcore.xarray.xc12_4.q)=0 v(xcore.xarray.xc12_4.qb)={vdd}
+ v(xcore.xarray.xc12_5.q)=0 v(xcore.xarray.xc12_5.qb)={vdd}
+ v(xcore.xarray.xc12_6.q)=0 v(xcore.xarray.xc12_6.qb)={vdd}
+ v(xcore.xarray.xc12_7.q)=0 v(xcore.xarray.xc12_7.qb)={vdd}
+ v(xcore.xarray.xc12_8.q)=0 v(xcore.xarray.xc12_8.qb)={vdd}
+ v(xcore.xarray.xc12_9.q)=0 v(xcore.xarray.xc12_9.qb)={vdd}
+ v(xcore.xarray.xc12_10.q)=0 v(xcore.xarray.xc12_10.qb)={vdd}
+ v(xcore.xarray.xc12_11.q)=0 v(xcore.xarray.xc12_11.qb)={vdd}
+ v(xcore.xarray.xc12_12.q)=0 v(xcore.xarray.xc12_12.qb)={vdd}
+ v(xcore.xarray.xc12_13.q)=0 v(xcore.xarray.xc12_13.qb)={vdd}
+ v(xcore.xarray.xc12_14.q)=0 v(xcore.xarray.xc12_14.qb)={vdd}
+ v(xcore.xarray.xc12_15.q)=0 v(xcore.xarray.xc12_15.qb)={vdd}
.ic v(xcore.xarray.xc13_0.q)=0 v(xcore.xarray.xc13_0.qb)={vdd}
+ v(xcore.xarray.xc13_1.q)=0 v(xcore.xarray.xc13_1.qb)={vdd}
+ v(xcore.xarray.xc13_2.q)=0 v(xcore.xarray.xc13_2.qb)={vdd}
+ v(xcore.xarray.xc13_3.q)=0 v(xcore.xarray.xc13_3.qb)={vdd}
+ v(xcore.xarray.xc13_4.q)=0 v(xcore.xarray.xc13_4.qb)={vdd}
+ v(xcore.xarray.xc13_5.q)=0 v(xcore.xarray.xc13_5.qb)={vdd}
+ v(xcore.xarray.xc13_6.q)=0 v(xcore.xarray.xc13_6.qb)={vdd}
+ v(xcore.xarray.xc13_7.q)=0 v(xcore.xarray.xc13_7.qb)={vdd}
+ v(xcore.xarray.xc13_8.q)=0 v(xcore.xarray.xc13_8.qb)={vdd}
+ v(xcore.xarray.xc13_9.q)=0 v(xcore.xarray.xc13_9.qb)={vdd}
+ v(xcore.xarray.xc13_10.q)=0 v(xcore.xarray.xc13_10.qb)={vdd}
+ v(xcore.xarray.xc13_11.q)=0 v(xcore.xarray.xc13_11.qb)={vdd}
+ v(xcore.xarray.xc13_12.q)=0 v(xcore.xarray.xc13_12.qb)={vdd}
+ v(xcore.xarray.xc13_13.q)=0 v(xcore.xarray.xc13_13.qb)={vdd}
+ v(xcore.xarray.xc13_14.q)=0 v(xcore.xarray.xc13_14.qb)={vdd}
+ v(xcore.xarray.xc13_15.q)=0 v(xcore.xarray.xc13_15.qb)={vdd}
.ic v(xcore.xarray.xc14_0.q)=0 v(xcore.xarray.xc14_0.qb)={vdd}
+ v(xcore.xarray.xc14_1.q)=0 v(xcore.xarray.xc14_1.qb)={vdd}
+ v(xcore.xarray.xc14_2.q)=0 v(xcore.xarray.xc14_2.qb)={vdd}
+ v(xcore.xarray.xc14_3.q)=0 v(xcore.xarray.xc14_3.qb)={vdd}
+ v(xcore.xarray.xc14_4.q)=0 v(xcore.xarray.xc14_4.qb)={vdd}
+ v(xcore.xarray.xc14_5.q)=0 v(xcore.xarray.xc14_5.qb)={vdd}
+ v(xcore.xarray.xc14_6.q)=0 v(xcore.xarray.xc14_6.qb)={vdd}
+ v(xcore.xarray.xc14_7.q)=0 v(xcore.xarray.xc14_7.qb)={vdd}
+ v(xcore.xarray.xc14_8.q)=0 v(xcore.xarray.xc14_8.qb)={vdd}
+ v(xcore.xarray.xc14_9.q)=0 v(xcore.xarray.xc14_9.qb)={vdd}
+ v(xcore.xarray.xc14_10.q)=0 v(xcore.xarray.xc14_10.qb)={vdd}
+ v(xcore.xarray.xc14_11.q)=0 v(xcore.xarray.xc14_11.qb)={vdd}
+ v(xcore.xarray.xc14_12.q)=0 v(xcore.xarray.xc14_12.qb)={vdd}
+ v(xcore.xarray.xc14_13.q)=0 v(xcore.xarray.xc14_13.qb)={vdd}
+ v(xcore.xarray.xc14_14.q)=0 v(xcore.xarray.xc14_14.qb)={vdd}
+ v(xcore.xarray.xc14_15.q)=0 v(xcore.xarray.xc14_15.qb)={vdd}
.ic v(xcore.xarray.xc15_0.q)=0 v(xcore.xarray.xc15_0.qb)={vdd}
+ v(xcore.xarray.xc15_1.q)=0 v(xcore.xarray.xc15_1.qb)={vdd}
+ v(xcore.xarray.xc15_2.q)=0 v(xcore.xarray.xc15_2.qb)={vdd}
+ v(xcore.xarray.xc15_3.q)=0 v(xcore.xarray.xc15_3.qb)={vdd}
+ v(xcore.xarray.xc15_4.q)=0 v(xcore.xarray.xc15_4.qb)={vdd}
+ v(xcore.xarray.xc15_5.q)=0 v(xcore.xarray.xc15_5.qb)={vdd}
+ v(xcore.xarray.xc15_6.q)=0 v(xcore.xarray.xc15_6.qb)={vdd}
+ v(xcore.xarray.xc15_7.q)=0 v(xcore.xarray.xc15_7.qb)={vdd}
+ v(xcore.xarray.xc15_8.q)=0 v(xcore.xarray.xc15_8.qb)={vdd}
+ v(xcore.xarray.xc15_9.q)=0 v(xcore.xarray.xc15_9.qb)={vdd}
+ v(xcore.xarray.xc15_10.q)=0 v(xcore.xarray.xc15_10.qb)={vdd}
+ v(xcore.xarray.xc15_11.q)=0 v(xcore.xarray.xc15_11.qb)={vdd}
+ v(xcore.xarray.xc15_12.q)=0 v(xcore.xarray.xc15_12.qb)={vdd}
+ v(xcore.xarray.xc15_13.q)=0 v(xcore.xarray.xc15_13.qb)={vdd}
+ v(xcore.xarray.xc15_14.q)=0 v(xcore.xarray.xc15_14.qb)={vdd}
+ v(xcore.xarray.xc15_15.q)=0 v(xcore.xarray.xc15_15.qb)={vdd}

.control
save v(vdda) v(vddp) v(rwl0) v(xcore.rbl0) v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7) v(so8) v(so9) v(so10) v(so11) v(so12) v(so13) v(so14) v(so15)
tran 2n 1.5u
rusage totiter traniter tranpoints trantime
let half_p = v(vddp)[0]/2
let half_a = v(vdda)[0]/2

* ----------------------------------------------------------------------------
* Slowest column from RWL0 to its sense output
* ----------------------------------------------------------------------------
let worst = 0
let low = 1
let k = 0
while k < 16
  let t = -1
  meas tran t trig v(rwl0) val=half_p rise=1 targ v(so$&k) val=half_a rise=1
  if t <= 0
    echo "error: the sense of column $&k never tripped"
    quit 1
  end
  if t > worst
    let worst = t
  end
  let last = v(so$&k)[length(v(so$&k)) - 1]/v(vdda)[0]
  if last < low
    let low = last
  end
  let k = k + 1
end
let t_trip_ns = worst*1e9
let so_pct = low*100
echo "t_trip_ns = $&t_trip_ns"
echo "so_pct = $&so_pct"
.endc
.end
