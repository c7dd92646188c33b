URBAL worst-cell read bench, all 256 cells of the core read as 0 with mismatch
* ----------------------------------------------------------------------------
* read_worst.sp  slowest read of 0 over the whole core
* ----------------------------------------------------------------------------

* Every cell of one mismatch draw is read once, so each sample holds the
* worst of the 256 cells that one macro carries. All 16 word lines write 0
* at the start, then row r is read at 0.5 us + 1.25 us * r.

.csparam nrows=16

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
VSLP sleep 0 0

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
* Off from each row's start to 1.1 us later, on for the 0.15 us between rows.
VPCH pch_drive 0 pwl(0 0
+ 0.5u 0 0.502u {vddp} 1.6u {vddp} 1.602u 0
+ 1.75u 0 1.752u {vddp} 2.85u {vddp} 2.852u 0
+ 3u 0 3.002u {vddp} 4.1u {vddp} 4.102u 0
+ 4.25u 0 4.252u {vddp} 5.35u {vddp} 5.352u 0
+ 5.5u 0 5.502u {vddp} 6.6u {vddp} 6.602u 0
+ 6.75u 0 6.752u {vddp} 7.85u {vddp} 7.852u 0
+ 8u 0 8.002u {vddp} 9.1u {vddp} 9.102u 0
+ 9.25u 0 9.252u {vddp} 10.35u {vddp} 10.352u 0
+ 10.5u 0 10.502u {vddp} 11.6u {vddp} 11.602u 0
+ 11.75u 0 11.752u {vddp} 12.85u {vddp} 12.852u 0
+ 13u 0 13.002u {vddp} 14.1u {vddp} 14.102u 0
+ 14.25u 0 14.252u {vddp} 15.35u {vddp} 15.352u 0
+ 15.5u 0 15.502u {vddp} 16.6u {vddp} 16.602u 0
+ 16.75u 0 16.752u {vddp} 17.85u {vddp} 17.852u 0
+ 18u 0 18.002u {vddp} 19.1u {vddp} 19.102u 0
+ 19.25u 0 19.252u {vddp} 20.35u {vddp} 20.352u 0
+ )
RPCH pch_drive pch_b 1k

* ----------------------------------------------------------------------------
* Write bitlines and word lines
* ----------------------------------------------------------------------------
* BL low and BLB high write 0 into every cell during the first 0.2 us, then
* hold that level, which leaks against the stored 0 the least.
VBL  bl_hold  0 0
VBLB blb_hold 0 {vdd}
RBL0 bl_hold bl0 10k
RBL1 bl_hold bl1 10k
RBL2 bl_hold bl2 10k
RBL3 bl_hold bl3 10k
RBL4 bl_hold bl4 10k
RBL5 bl_hold bl5 10k
RBL6 bl_hold bl6 10k
RBL7 bl_hold bl7 10k
RBL8 bl_hold bl8 10k
RBL9 bl_hold bl9 10k
RBL10 bl_hold bl10 10k
RBL11 bl_hold bl11 10k
RBL12 bl_hold bl12 10k
RBL13 bl_hold bl13 10k
RBL14 bl_hold bl14 10k
RBL15 bl_hold bl15 10k
RBLB0 blb_hold blb0 10k
RBLB1 blb_hold blb1 10k
RBLB2 blb_hold blb2 10k
RBLB3 blb_hold blb3 10k
RBLB4 blb_hold blb4 10k
RBLB5 blb_hold blb5 10k
RBLB6 blb_hold blb6 10k
RBLB7 blb_hold blb7 10k
RBLB8 blb_hold blb8 10k
RBLB9 blb_hold blb9 10k
RBLB10 blb_hold blb10 10k
RBLB11 blb_hold blb11 10k
RBLB12 blb_hold blb12 10k
RBLB13 blb_hold blb13 10k
RBLB14 blb_hold blb14 10k
RBLB15 blb_hold blb15 10k
VWWL wwl_drive 0 pwl(0 0 50n 0 52n {vddp} 250n {vddp} 252n 0)
RWWL0 wwl_drive wwl0 1k
RWWL1 wwl_drive wwl1 1k
RWWL2 wwl_drive wwl2 1k
RWWL3 wwl_drive wwl3 1k
RWWL4 wwl_drive wwl4 1k
RWWL5 wwl_drive wwl5 1k
RWWL6 wwl_drive wwl6 1k
RWWL7 wwl_drive wwl7 1k
RWWL8 wwl_drive wwl8 1k
RWWL9 wwl_drive wwl9 1k
RWWL10 wwl_drive wwl10 1k
RWWL11 wwl_drive wwl11 1k
RWWL12 wwl_drive wwl12 1k
RWWL13 wwl_drive wwl13 1k
RWWL14 wwl_drive wwl14 1k
RWWL15 wwl_drive wwl15 1k

* ----------------------------------------------------------------------------
* Read word lines
* ----------------------------------------------------------------------------
* Each row's own driver, fed 20 ns after precharge lets go, held 1.0 us. A
* cell slower than that never trips inside its window and fails the row.
VSEL0 sel0 0 pwl(0 0 0.52u 0 0.521u {vddp} 1.52u {vddp} 1.521u 0)
VSEL1 sel1 0 pwl(0 0 1.77u 0 1.771u {vddp} 2.77u {vddp} 2.771u 0)
VSEL2 sel2 0 pwl(0 0 3.02u 0 3.021u {vddp} 4.02u {vddp} 4.021u 0)
VSEL3 sel3 0 pwl(0 0 4.27u 0 4.271u {vddp} 5.27u {vddp} 5.271u 0)
VSEL4 sel4 0 pwl(0 0 5.52u 0 5.521u {vddp} 6.52u {vddp} 6.521u 0)
VSEL5 sel5 0 pwl(0 0 6.77u 0 6.771u {vddp} 7.77u {vddp} 7.771u 0)
VSEL6 sel6 0 pwl(0 0 8.02u 0 8.021u {vddp} 9.02u {vddp} 9.021u 0)
VSEL7 sel7 0 pwl(0 0 9.27u 0 9.271u {vddp} 10.27u {vddp} 10.271u 0)
VSEL8 sel8 0 pwl(0 0 10.52u 0 10.521u {vddp} 11.52u {vddp} 11.521u 0)
VSEL9 sel9 0 pwl(0 0 11.77u 0 11.771u {vddp} 12.77u {vddp} 12.771u 0)
VSEL10 sel10 0 pwl(0 0 13.02u 0 13.021u {vddp} 14.02u {vddp} 14.021u 0)
VSEL11 sel11 0 pwl(0 0 14.27u 0 14.271u {vddp} 15.27u {vddp} 15.271u 0)
VSEL12 sel12 0 pwl(0 0 15.52u 0 15.521u {vddp} 16.52u {vddp} 16.521u 0)
VSEL13 sel13 0 pwl(0 0 16.77u 0 16.771u {vddp} 17.77u {vddp} 17.771u 0)
VSEL14 sel14 0 pwl(0 0 18.02u 0 18.021u {vddp} 19.02u {vddp} 19.021u 0)
VSEL15 sel15 0 pwl(0 0 19.27u 0 19.271u {vddp} 20.27u {vddp} 20.271u 0)
XRWL0 sel0 sleep rwl0 vddp 0 urbal_wl_driver
XRWL1 sel1 sleep rwl1 vddp 0 urbal_wl_driver
XRWL2 sel2 sleep rwl2 vddp 0 urbal_wl_driver
XRWL3 sel3 sleep rwl3 vddp 0 urbal_wl_driver
XRWL4 sel4 sleep rwl4 vddp 0 urbal_wl_driver
XRWL5 sel5 sleep rwl5 vddp 0 urbal_wl_driver
XRWL6 sel6 sleep rwl6 vddp 0 urbal_wl_driver
XRWL7 sel7 sleep rwl7 vddp 0 urbal_wl_driver
XRWL8 sel8 sleep rwl8 vddp 0 urbal_wl_driver
XRWL9 sel9 sleep rwl9 vddp 0 urbal_wl_driver
XRWL10 sel10 sleep rwl10 vddp 0 urbal_wl_driver
XRWL11 sel11 sleep rwl11 vddp 0 urbal_wl_driver
XRWL12 sel12 sleep rwl12 vddp 0 urbal_wl_driver
XRWL13 sel13 sleep rwl13 vddp 0 urbal_wl_driver
XRWL14 sel14 sleep rwl14 vddp 0 urbal_wl_driver
XRWL15 sel15 sleep rwl15 vddp 0 urbal_wl_driver

* ----------------------------------------------------------------------------
* Core and its loads
* ----------------------------------------------------------------------------
XCORE bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pch_b so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15 vdda 0 urbal_core

XLS0 so0 sleep ls0 vdda vddp 0 urbal_level_shifter
XLS1 so1 sleep ls1 vdda vddp 0 urbal_level_shifter
XLS2 so2 sleep ls2 vdda vddp 0 urbal_level_shifter
XLS3 so3 sleep ls3 vdda vddp 0 urbal_level_shifter
XLS4 so4 sleep ls4 vdda vddp 0 urbal_level_shifter
XLS5 so5 sleep ls5 vdda vddp 0 urbal_level_shifter
XLS6 so6 sleep ls6 vdda vddp 0 urbal_level_shifter
XLS7 so7 sleep ls7 vdda vddp 0 urbal_level_shifter
XLS8 so8 sleep ls8 vdda vddp 0 urbal_level_shifter
XLS9 so9 sleep ls9 vdda vddp 0 urbal_level_shifter
XLS10 so10 sleep ls10 vdda vddp 0 urbal_level_shifter
XLS11 so11 sleep ls11 vdda vddp 0 urbal_level_shifter
XLS12 so12 sleep ls12 vdda vddp 0 urbal_level_shifter
XLS13 so13 sleep ls13 vdda vddp 0 urbal_level_shifter
XLS14 so14 sleep ls14 vdda vddp 0 urbal_level_shifter
XLS15 so15 sleep ls15 vdda vddp 0 urbal_level_shifter
CLS0 ls0 0 5f $ wire estimate 25 um
CLS1 ls1 0 5f $ wire estimate 25 um
CLS2 ls2 0 5f $ wire estimate 25 um
CLS3 ls3 0 5f $ wire estimate 25 um
CLS4 ls4 0 5f $ wire estimate 25 um
CLS5 ls5 0 5f $ wire estimate 25 um
CLS6 ls6 0 5f $ wire estimate 25 um
CLS7 ls7 0 5f $ wire estimate 25 um
CLS8 ls8 0 5f $ wire estimate 25 um
CLS9 ls9 0 5f $ wire estimate 25 um
CLS10 ls10 0 5f $ wire estimate 25 um
CLS11 ls11 0 5f $ wire estimate 25 um
CLS12 ls12 0 5f $ wire estimate 25 um
CLS13 ls13 0 5f $ wire estimate 25 um
CLS14 ls14 0 5f $ wire estimate 25 um
CLS15 ls15 0 5f $ wire estimate 25 um

.options method=gear reltol=1e-4

.control
save v(vdda) v(vddp) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(ls0) v(ls1) v(ls2) v(ls3) v(ls4) v(ls5) v(ls6) v(ls7) v(ls8) v(ls9) v(ls10) v(ls11) v(ls12) v(ls13) v(ls14) v(ls15)
tran 5n 20.5u
rusage totiter traniter tranpoints trantime
.endc

.include bench/worst_read.sp
.end
