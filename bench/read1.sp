URBAL read-1 bench, bitline margin over the sense trip with mismatch
* ----------------------------------------------------------------------------
* read1.sp  read-1 bitline margin over the sense trip
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
VSLP sleep 0 0

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Precharge is released at 0.5 us and word 0 is read 50 ns later.
VPCH pch_drive 0 pwl(0 0 500n 0 502n {vddp})
RPCH pch_drive pch_b 1k
VRWL0 rwl0_drive 0 pwl(0 0 550n 0 552n {vddp})
RRWL0 rwl0_drive rwl0 1k
* Word 1 is the discharging row of the trip sweep and stays idle in the transient.
VRWL1 rwl1_drive 0 0
RRWL1 rwl1_drive rwl1 1k
VWWL1 wwl1_drive 0 0
RWWL1 wwl1_drive wwl1 1k
VWLOW wl_low 0 0
RWWL0 wl_low wwl0 1k
RWWL2 wl_low wwl2 1k
RWWL3 wl_low wwl3 1k
RWWL4 wl_low wwl4 1k
RWWL5 wl_low wwl5 1k
RWWL6 wl_low wwl6 1k
RWWL7 wl_low wwl7 1k
RWWL8 wl_low wwl8 1k
RWWL9 wl_low wwl9 1k
RWWL10 wl_low wwl10 1k
RWWL11 wl_low wwl11 1k
RWWL12 wl_low wwl12 1k
RWWL13 wl_low wwl13 1k
RWWL14 wl_low wwl14 1k
RWWL15 wl_low wwl15 1k
RRWL2 wl_low rwl2 1k
RRWL3 wl_low rwl3 1k
RRWL4 wl_low rwl4 1k
RRWL5 wl_low rwl5 1k
RRWL6 wl_low rwl6 1k
RRWL7 wl_low rwl7 1k
RRWL8 wl_low rwl8 1k
RRWL9 wl_low rwl9 1k
RRWL10 wl_low rwl10 1k
RRWL11 wl_low rwl11 1k
RRWL12 wl_low rwl12 1k
RRWL13 wl_low rwl13 1k
RRWL14 wl_low rwl14 1k
RRWL15 wl_low rwl15 1k

* ----------------------------------------------------------------------------
* Write bitlines
* ----------------------------------------------------------------------------
* BL low and BLB high leak against the stored 1 of word 0, the worst case.
VBL  bl_hold 0 0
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

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
XCORE bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13
+ blb14 blb15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11
+ wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pch_b so0 so1 so2 so3 so4 so5 so6 so7
+ so8 so9 so10 so11 so12 so13 so14 so15 vdda 0 urbal_core

* sense loads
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
* Stored pattern: word 0 holds 0xFFFF, words 1 to 15 hold 0x0000
* ----------------------------------------------------------------------------
.include bench/stimulus/read1_states.sp

.options method=gear reltol=1e-4

.control
save v(vdda) v(vddp) v(pch_b) v(xcore.rbl0) v(xcore.rbl1) v(xcore.rbl2) v(xcore.rbl3) v(xcore.rbl4) v(xcore.rbl5) v(xcore.rbl6) v(xcore.rbl7) v(xcore.rbl8) v(xcore.rbl9) v(xcore.rbl10) v(xcore.rbl11) v(xcore.rbl12) v(xcore.rbl13) v(xcore.rbl14) v(xcore.rbl15) v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7) v(so8) v(so9) v(so10) v(so11) v(so12) v(so13) v(so14) v(so15)

* ----------------------------------------------------------------------------
* Read 1, lowest bitline over 5 us
* ----------------------------------------------------------------------------
* The bitline falls only by leakage after the release, so a 50 ns bound on
* the step gives the margin of a 5 ns bound to within 0.04 mV (four samples
* at fast) with a sixth of the time points.
tran 50n 5.6u
rusage totiter traniter tranpoints trantime
let vp = v(vddp)[0]
let half_p = vp/2
let t_rel = -1
meas tran t_rel when v(pch_b)=half_p rise=1
if t_rel < 0
  echo "error: precharge never released"
  quit 1
end
let t_end = t_rel + 5u
set t_rel_v = $&t_rel
set t_end_v = $&t_end
meas tran m0 min v(xcore.rbl0) from=$t_rel_v to=$t_end_v
set rmin0 = $&m0
meas tran m1 min v(xcore.rbl1) from=$t_rel_v to=$t_end_v
set rmin1 = $&m1
meas tran m2 min v(xcore.rbl2) from=$t_rel_v to=$t_end_v
set rmin2 = $&m2
meas tran m3 min v(xcore.rbl3) from=$t_rel_v to=$t_end_v
set rmin3 = $&m3
meas tran m4 min v(xcore.rbl4) from=$t_rel_v to=$t_end_v
set rmin4 = $&m4
meas tran m5 min v(xcore.rbl5) from=$t_rel_v to=$t_end_v
set rmin5 = $&m5
meas tran m6 min v(xcore.rbl6) from=$t_rel_v to=$t_end_v
set rmin6 = $&m6
meas tran m7 min v(xcore.rbl7) from=$t_rel_v to=$t_end_v
set rmin7 = $&m7
meas tran m8 min v(xcore.rbl8) from=$t_rel_v to=$t_end_v
set rmin8 = $&m8
meas tran m9 min v(xcore.rbl9) from=$t_rel_v to=$t_end_v
set rmin9 = $&m9
meas tran m10 min v(xcore.rbl10) from=$t_rel_v to=$t_end_v
set rmin10 = $&m10
meas tran m11 min v(xcore.rbl11) from=$t_rel_v to=$t_end_v
set rmin11 = $&m11
meas tran m12 min v(xcore.rbl12) from=$t_rel_v to=$t_end_v
set rmin12 = $&m12
meas tran m13 min v(xcore.rbl13) from=$t_rel_v to=$t_end_v
set rmin13 = $&m13
meas tran m14 min v(xcore.rbl14) from=$t_rel_v to=$t_end_v
set rmin14 = $&m14
meas tran m15 min v(xcore.rbl15) from=$t_rel_v to=$t_end_v
set rmin15 = $&m15
set vp_v = $&vp

* ----------------------------------------------------------------------------
* Trip of each column's own sense, same sample
* ----------------------------------------------------------------------------
* Word 1 pulls every bitline down while the precharge gate is swept, so each
* bitline passes slowly through its own sense trip in DC.
alter vwwl1 dc = $vp_v
alter vrwl1 dc = $vp_v
dc vpch 0 $vp_v 2m
let vd = v(vdda)[0]
let half_a = vd/2
let trip = vector(16)
let rbl_min = vector(16)
let t0 = -1
meas dc t0 find v(xcore.rbl0) when v(so0)=half_a rise=1
if t0 < 0
  echo "error: column 0 sense never tripped in the sweep"
  quit 1
end
let trip[0] = t0
let rbl_min[0] = $rmin0
let t1 = -1
meas dc t1 find v(xcore.rbl1) when v(so1)=half_a rise=1
if t1 < 0
  echo "error: column 1 sense never tripped in the sweep"
  quit 1
end
let trip[1] = t1
let rbl_min[1] = $rmin1
let t2 = -1
meas dc t2 find v(xcore.rbl2) when v(so2)=half_a rise=1
if t2 < 0
  echo "error: column 2 sense never tripped in the sweep"
  quit 1
end
let trip[2] = t2
let rbl_min[2] = $rmin2
let t3 = -1
meas dc t3 find v(xcore.rbl3) when v(so3)=half_a rise=1
if t3 < 0
  echo "error: column 3 sense never tripped in the sweep"
  quit 1
end
let trip[3] = t3
let rbl_min[3] = $rmin3
let t4 = -1
meas dc t4 find v(xcore.rbl4) when v(so4)=half_a rise=1
if t4 < 0
  echo "error: column 4 sense never tripped in the sweep"
  quit 1
end
let trip[4] = t4
let rbl_min[4] = $rmin4
let t5 = -1
meas dc t5 find v(xcore.rbl5) when v(so5)=half_a rise=1
if t5 < 0
  echo "error: column 5 sense never tripped in the sweep"
  quit 1
end
let trip[5] = t5
let rbl_min[5] = $rmin5
let t6 = -1
meas dc t6 find v(xcore.rbl6) when v(so6)=half_a rise=1
if t6 < 0
  echo "error: column 6 sense never tripped in the sweep"
  quit 1
end
let trip[6] = t6
let rbl_min[6] = $rmin6
let t7 = -1
meas dc t7 find v(xcore.rbl7) when v(so7)=half_a rise=1
if t7 < 0
  echo "error: column 7 sense never tripped in the sweep"
  quit 1
end
let trip[7] = t7
let rbl_min[7] = $rmin7
let t8 = -1
meas dc t8 find v(xcore.rbl8) when v(so8)=half_a rise=1
if t8 < 0
  echo "error: column 8 sense never tripped in the sweep"
  quit 1
end
let trip[8] = t8
let rbl_min[8] = $rmin8
let t9 = -1
meas dc t9 find v(xcore.rbl9) when v(so9)=half_a rise=1
if t9 < 0
  echo "error: column 9 sense never tripped in the sweep"
  quit 1
end
let trip[9] = t9
let rbl_min[9] = $rmin9
let t10 = -1
meas dc t10 find v(xcore.rbl10) when v(so10)=half_a rise=1
if t10 < 0
  echo "error: column 10 sense never tripped in the sweep"
  quit 1
end
let trip[10] = t10
let rbl_min[10] = $rmin10
let t11 = -1
meas dc t11 find v(xcore.rbl11) when v(so11)=half_a rise=1
if t11 < 0
  echo "error: column 11 sense never tripped in the sweep"
  quit 1
end
let trip[11] = t11
let rbl_min[11] = $rmin11
let t12 = -1
meas dc t12 find v(xcore.rbl12) when v(so12)=half_a rise=1
if t12 < 0
  echo "error: column 12 sense never tripped in the sweep"
  quit 1
end
let trip[12] = t12
let rbl_min[12] = $rmin12
let t13 = -1
meas dc t13 find v(xcore.rbl13) when v(so13)=half_a rise=1
if t13 < 0
  echo "error: column 13 sense never tripped in the sweep"
  quit 1
end
let trip[13] = t13
let rbl_min[13] = $rmin13
let t14 = -1
meas dc t14 find v(xcore.rbl14) when v(so14)=half_a rise=1
if t14 < 0
  echo "error: column 14 sense never tripped in the sweep"
  quit 1
end
let trip[14] = t14
let rbl_min[14] = $rmin14
let t15 = -1
meas dc t15 find v(xcore.rbl15) when v(so15)=half_a rise=1
if t15 < 0
  echo "error: column 15 sense never tripped in the sweep"
  quit 1
end
let trip[15] = t15
let rbl_min[15] = $rmin15

* ----------------------------------------------------------------------------
* Worst column
* ----------------------------------------------------------------------------
let margin = rbl_min - trip
let worst = 0
let k = 1
while k < 16
  if margin[k] < margin[worst]
    let worst = k
  end
  let k = k + 1
end
let margin_mv = margin[worst]*1000
let rbl_min_mv = rbl_min[worst]*1000
let trip_mv = trip[worst]*1000
echo "margin_mv = $&margin_mv"
echo "rbl_min_mv = $&rbl_min_mv"
echo "trip_mv = $&trip_mv"
echo "worst_column = $&worst"
.endc
.end
