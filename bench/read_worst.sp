URBAL worst-cell read bench, one column of 16 cells read as 0 with mismatch
* ----------------------------------------------------------------------------
* read_worst.sp  slowest read of 0 in one column
* ----------------------------------------------------------------------------

* Each sample is one column of 16 cells with its own precharge, sense and
* shifter, so the row's 16 samples read 256 cells. All cells write 0 at the
* start, then row r is read at 0.5 us + 2.1 us * r. The other 15 cells of a
* row are stood in for by their word-line load and their current into the
* row's VGND.

.csparam nrows=16
.csparam ncols=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
VSLP sleep 0 0

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
* Off from each row's start to 1.1 us later, on for the 1.0 us between rows.
* With 0.3 us a slow sample restored RBL to only 0.40 V, so the shifter
* stayed high into the next read.
VPCH pch_drive 0 pwl(0 0
+ 0.5u 0 0.502u {vddp} 1.6u {vddp} 1.602u 0
+ 2.6u 0 2.602u {vddp} 3.7u {vddp} 3.702u 0
+ 4.7u 0 4.702u {vddp} 5.8u {vddp} 5.802u 0
+ 6.8u 0 6.802u {vddp} 7.9u {vddp} 7.902u 0
+ 8.9u 0 8.902u {vddp} 10u {vddp} 10.002u 0
+ 11u 0 11.002u {vddp} 12.1u {vddp} 12.102u 0
+ 13.1u 0 13.102u {vddp} 14.2u {vddp} 14.202u 0
+ 15.2u 0 15.202u {vddp} 16.3u {vddp} 16.302u 0
+ 17.3u 0 17.302u {vddp} 18.4u {vddp} 18.402u 0
+ 19.4u 0 19.402u {vddp} 20.5u {vddp} 20.502u 0
+ 21.5u 0 21.502u {vddp} 22.6u {vddp} 22.602u 0
+ 23.6u 0 23.602u {vddp} 24.7u {vddp} 24.702u 0
+ 25.7u 0 25.702u {vddp} 26.8u {vddp} 26.802u 0
+ 27.8u 0 27.802u {vddp} 28.9u {vddp} 28.902u 0
+ 29.9u 0 29.902u {vddp} 31u {vddp} 31.002u 0
+ 32u 0 32.002u {vddp} 33.1u {vddp} 33.102u 0
+ )
RPCH pch_drive pch_b 1k $ 16 gates of a real pch_b line, 2 ns edges
XPCH pch_b rbl0 vdda urbal_precharge

* ----------------------------------------------------------------------------
* Write of 0
* ----------------------------------------------------------------------------
VBL  bl  0 0
VBLB blb 0 {vdd}
VWWL wwl_drive 0 pwl(0 0 50n 0 52n {vddp} 250n {vddp} 252n 0)
RWWL wwl_drive wwl 1k $ 16 access gates, 2 ns edges

* ----------------------------------------------------------------------------
* Read word lines
* ----------------------------------------------------------------------------
* Each row's own driver, fed 20 ns after precharge lets go, held 1.0 us. A
* cell slower than that never trips inside its window and fails the row.
VSEL0 sel0 0 pwl(0 0 0.52u 0 0.521u {vddp} 1.52u {vddp} 1.521u 0)
VSEL1 sel1 0 pwl(0 0 2.62u 0 2.621u {vddp} 3.62u {vddp} 3.621u 0)
VSEL2 sel2 0 pwl(0 0 4.72u 0 4.721u {vddp} 5.72u {vddp} 5.721u 0)
VSEL3 sel3 0 pwl(0 0 6.82u 0 6.821u {vddp} 7.82u {vddp} 7.821u 0)
VSEL4 sel4 0 pwl(0 0 8.92u 0 8.921u {vddp} 9.92u {vddp} 9.921u 0)
VSEL5 sel5 0 pwl(0 0 11.02u 0 11.021u {vddp} 12.02u {vddp} 12.021u 0)
VSEL6 sel6 0 pwl(0 0 13.12u 0 13.121u {vddp} 14.12u {vddp} 14.121u 0)
VSEL7 sel7 0 pwl(0 0 15.22u 0 15.221u {vddp} 16.22u {vddp} 16.221u 0)
VSEL8 sel8 0 pwl(0 0 17.32u 0 17.321u {vddp} 18.32u {vddp} 18.321u 0)
VSEL9 sel9 0 pwl(0 0 19.42u 0 19.421u {vddp} 20.42u {vddp} 20.421u 0)
VSEL10 sel10 0 pwl(0 0 21.52u 0 21.521u {vddp} 22.52u {vddp} 22.521u 0)
VSEL11 sel11 0 pwl(0 0 23.62u 0 23.621u {vddp} 24.62u {vddp} 24.621u 0)
VSEL12 sel12 0 pwl(0 0 25.72u 0 25.721u {vddp} 26.72u {vddp} 26.721u 0)
VSEL13 sel13 0 pwl(0 0 27.82u 0 27.821u {vddp} 28.82u {vddp} 28.821u 0)
VSEL14 sel14 0 pwl(0 0 29.92u 0 29.921u {vddp} 30.92u {vddp} 30.921u 0)
VSEL15 sel15 0 pwl(0 0 32.02u 0 32.021u {vddp} 33.02u {vddp} 33.021u 0)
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

* Load of the other 15 cells' read access gates and the 128 um row wire
CRWL0 rwl0 0 35f
CRWL1 rwl1 0 35f
CRWL2 rwl2 0 35f
CRWL3 rwl3 0 35f
CRWL4 rwl4 0 35f
CRWL5 rwl5 0 35f
CRWL6 rwl6 0 35f
CRWL7 rwl7 0 35f
CRWL8 rwl8 0 35f
CRWL9 rwl9 0 35f
CRWL10 rwl10 0 35f
CRWL11 rwl11 0 35f
CRWL12 rwl12 0 35f
CRWL13 rwl13 0 35f
CRWL14 rwl14 0 35f
CRWL15 rwl15 0 35f

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
XC0 bl blb wwl rwl0 rbl0 vgnd0 vdda 0 urbal_bitcell
XC1 bl blb wwl rwl1 rbl0 vgnd1 vdda 0 urbal_bitcell
XC2 bl blb wwl rwl2 rbl0 vgnd2 vdda 0 urbal_bitcell
XC3 bl blb wwl rwl3 rbl0 vgnd3 vdda 0 urbal_bitcell
XC4 bl blb wwl rwl4 rbl0 vgnd4 vdda 0 urbal_bitcell
XC5 bl blb wwl rwl5 rbl0 vgnd5 vdda 0 urbal_bitcell
XC6 bl blb wwl rwl6 rbl0 vgnd6 vdda 0 urbal_bitcell
XC7 bl blb wwl rwl7 rbl0 vgnd7 vdda 0 urbal_bitcell
XC8 bl blb wwl rwl8 rbl0 vgnd8 vdda 0 urbal_bitcell
XC9 bl blb wwl rwl9 rbl0 vgnd9 vdda 0 urbal_bitcell
XC10 bl blb wwl rwl10 rbl0 vgnd10 vdda 0 urbal_bitcell
XC11 bl blb wwl rwl11 rbl0 vgnd11 vdda 0 urbal_bitcell
XC12 bl blb wwl rwl12 rbl0 vgnd12 vdda 0 urbal_bitcell
XC13 bl blb wwl rwl13 rbl0 vgnd13 vdda 0 urbal_bitcell
XC14 bl blb wwl rwl14 rbl0 vgnd14 vdda 0 urbal_bitcell
XC15 bl blb wwl rwl15 rbl0 vgnd15 vdda 0 urbal_bitcell
XV0 rwl0 vgnd0 vdda 0 urbal_vgnd_driver
XV1 rwl1 vgnd1 vdda 0 urbal_vgnd_driver
XV2 rwl2 vgnd2 vdda 0 urbal_vgnd_driver
XV3 rwl3 vgnd3 vdda 0 urbal_vgnd_driver
XV4 rwl4 vgnd4 vdda 0 urbal_vgnd_driver
XV5 rwl5 vgnd5 vdda 0 urbal_vgnd_driver
XV6 rwl6 vgnd6 vdda 0 urbal_vgnd_driver
XV7 rwl7 vgnd7 vdda 0 urbal_vgnd_driver
XV8 rwl8 vgnd8 vdda 0 urbal_vgnd_driver
XV9 rwl9 vgnd9 vdda 0 urbal_vgnd_driver
XV10 rwl10 vgnd10 vdda 0 urbal_vgnd_driver
XV11 rwl11 vgnd11 vdda 0 urbal_vgnd_driver
XV12 rwl12 vgnd12 vdda 0 urbal_vgnd_driver
XV13 rwl13 vgnd13 vdda 0 urbal_vgnd_driver
XV14 rwl14 vgnd14 vdda 0 urbal_vgnd_driver
XV15 rwl15 vgnd15 vdda 0 urbal_vgnd_driver
CRBL rbl0 0 15.3f $ read bitline wire of the drawn core, from its extraction
XSENSE rbl0 so0 vdda 0 urbal_sense
XLS0 so0 sleep ls0 vdda vddp 0 urbal_level_shifter
CLS0 ls0 0 5f $ wire estimate 25 um

* ----------------------------------------------------------------------------
* Other cells of each row
* ----------------------------------------------------------------------------
* 15 reads of 0 at the nominal 219 nA of a cell at slow, held through the
* whole window, into the row's VGND. Real bitlines stop drawing once they
* are low, so this lifts VGND more than the array does.
IROW0 vdda vgnd0 pwl(0 0 0.52u 0 0.53u 3.3u 1.52u 3.3u 1.53u 0)
IROW1 vdda vgnd1 pwl(0 0 2.62u 0 2.63u 3.3u 3.62u 3.3u 3.63u 0)
IROW2 vdda vgnd2 pwl(0 0 4.72u 0 4.73u 3.3u 5.72u 3.3u 5.73u 0)
IROW3 vdda vgnd3 pwl(0 0 6.82u 0 6.83u 3.3u 7.82u 3.3u 7.83u 0)
IROW4 vdda vgnd4 pwl(0 0 8.92u 0 8.93u 3.3u 9.92u 3.3u 9.93u 0)
IROW5 vdda vgnd5 pwl(0 0 11.02u 0 11.03u 3.3u 12.02u 3.3u 12.03u 0)
IROW6 vdda vgnd6 pwl(0 0 13.12u 0 13.13u 3.3u 14.12u 3.3u 14.13u 0)
IROW7 vdda vgnd7 pwl(0 0 15.22u 0 15.23u 3.3u 16.22u 3.3u 16.23u 0)
IROW8 vdda vgnd8 pwl(0 0 17.32u 0 17.33u 3.3u 18.32u 3.3u 18.33u 0)
IROW9 vdda vgnd9 pwl(0 0 19.42u 0 19.43u 3.3u 20.42u 3.3u 20.43u 0)
IROW10 vdda vgnd10 pwl(0 0 21.52u 0 21.53u 3.3u 22.52u 3.3u 22.53u 0)
IROW11 vdda vgnd11 pwl(0 0 23.62u 0 23.63u 3.3u 24.62u 3.3u 24.63u 0)
IROW12 vdda vgnd12 pwl(0 0 25.72u 0 25.73u 3.3u 26.72u 3.3u 26.73u 0)
IROW13 vdda vgnd13 pwl(0 0 27.82u 0 27.83u 3.3u 28.82u 3.3u 28.83u 0)
IROW14 vdda vgnd14 pwl(0 0 29.92u 0 29.93u 3.3u 30.92u 3.3u 30.93u 0)
IROW15 vdda vgnd15 pwl(0 0 32.02u 0 32.03u 3.3u 33.02u 3.3u 33.03u 0)

* ----------------------------------------------------------------------------
* Cell contents
* ----------------------------------------------------------------------------
.include bench/stimulus/read_worst_states.sp

.options method=gear reltol=1e-4

.control
save v(vdda) v(vddp) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(ls0)
tran 5n 34.1u
rusage totiter traniter tranpoints trantime
.endc

.include bench/measure/worst_read.sp
.end
