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
.include bench/stimulus/core_read_states.sp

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
