URBAL hold current bench, retention with the clock stopped
* ----------------------------------------------------------------------------
* hold.sp  supply current in retention
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include build/top/urbal_macro_top.sp
.include bench/stimulus/hold.sp

* ----------------------------------------------------------------------------
* Supplies and macro
* ----------------------------------------------------------------------------
* The macro's blocks sit at the bench's top level (make macro-top). Its pins
* are the bench's nets of the same names.

VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
Vio  vio  0 {vddp}

* DOUT load, a standard-cell input and 40 um of wire per pin
Cdout0 dout0 0 10f
Cdout1 dout1 0 10f
Cdout2 dout2 0 10f
Cdout3 dout3 0 10f
Cdout4 dout4 0 10f
Cdout5 dout5 0 10f
Cdout6 dout6 0 10f
Cdout7 dout7 0 10f
Cdout8 dout8 0 10f
Cdout9 dout9 0 10f
Cdout10 dout10 0 10f
Cdout11 dout11 0 10f
Cdout12 dout12 0 10f
Cdout13 dout13 0 10f
Cdout14 dout14 0 10f
Cdout15 dout15 0 10f

* ----------------------------------------------------------------------------
* Supply terminals of the blocks
* ----------------------------------------------------------------------------
* Every instance on VDDA or VDDP is probed at that pin, so the blocks of each
* supply add up to its source. The blocks on the gated rails are probed as
* well, and share the current of their header's switch.

* VDDA
.probe I(Xcore,82) I(Xhead_a,2) I(Xls0,4) I(Xls1,4) I(Xls2,4) I(Xls3,4)
+ I(Xls4,4) I(Xls5,4) I(Xls6,4) I(Xls7,4) I(Xls8,4) I(Xls9,4) I(Xls10,4)
+ I(Xls11,4) I(Xls12,4) I(Xls13,4) I(Xls14,4) I(Xls15,4)

* VDDP
.probe I(Xseq,90) I(Xbuf_sleep,3) I(Xbuf_clamp,3) I(Xbuf_pch,3) I(Xbuf_wr,3)
+ I(Xbuf_rd,3) I(Xhead_p,2) I(Xhead_p,4) I(Xhead_a,4) I(Xls0,5) I(Xls1,5)
+ I(Xls2,5) I(Xls3,5) I(Xls4,5) I(Xls5,5) I(Xls6,5) I(Xls7,5) I(Xls8,5)
+ I(Xls9,5) I(Xls10,5) I(Xls11,5) I(Xls12,5) I(Xls13,5) I(Xls14,5) I(Xls15,5)

* gated rails
.probe I(Xdec_w,22) I(Xdec_r,22) I(Xrep,3) I(Xrep_rd,3) I(Xrep_rwl,4)
+ I(Xrwl_det,4) I(Xwwl0,4) I(Xwwl1,4) I(Xwwl2,4) I(Xwwl3,4) I(Xwwl4,4)
+ I(Xwwl5,4) I(Xwwl6,4) I(Xwwl7,4) I(Xwwl8,4) I(Xwwl9,4) I(Xwwl10,4)
+ I(Xwwl11,4) I(Xwwl12,4) I(Xwwl13,4) I(Xwwl14,4) I(Xwwl15,4) I(Xrwl0,4)
+ I(Xrwl1,4) I(Xrwl2,4) I(Xrwl3,4) I(Xrwl4,4) I(Xrwl5,4) I(Xrwl6,4) I(Xrwl7,4)
+ I(Xrwl8,4) I(Xrwl9,4) I(Xrwl10,4) I(Xrwl11,4) I(Xrwl12,4) I(Xrwl13,4)
+ I(Xrwl14,4) I(Xrwl15,4) I(Xwd0,4) I(Xwd1,4) I(Xwd2,4) I(Xwd3,4) I(Xwd4,4)
+ I(Xwd5,4) I(Xwd6,4) I(Xwd7,4) I(Xwd8,4) I(Xwd9,4) I(Xwd10,4) I(Xwd11,4)
+ I(Xwd12,4) I(Xwd13,4) I(Xwd14,4) I(Xwd15,4)

.control
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddp vdda i(VDDA) i(VDDP)
save xcore:vdda#branch xhead_a:vin#branch xls0:vdda#branch xls1:vdda#branch
+ xls2:vdda#branch xls3:vdda#branch xls4:vdda#branch xls5:vdda#branch
+ xls6:vdda#branch xls7:vdda#branch xls8:vdda#branch xls9:vdda#branch
+ xls10:vdda#branch xls11:vdda#branch xls12:vdda#branch xls13:vdda#branch
+ xls14:vdda#branch xls15:vdda#branch xseq:vdd#branch xbuf_sleep:vdd#branch
+ xbuf_clamp:vdd#branch xbuf_pch:vdd#branch xbuf_wr:vdd#branch
+ xbuf_rd:vdd#branch xhead_p:vin#branch xhead_p:vddp#branch
+ xhead_a:vddp#branch xls0:vddp#branch xls1:vddp#branch xls2:vddp#branch
+ xls3:vddp#branch xls4:vddp#branch xls5:vddp#branch xls6:vddp#branch
+ xls7:vddp#branch xls8:vddp#branch xls9:vddp#branch xls10:vddp#branch
+ xls11:vddp#branch xls12:vddp#branch xls13:vddp#branch xls14:vddp#branch
+ xls15:vddp#branch xdec_w:vddpg#branch xdec_r:vddpg#branch xrep:vddpg#branch
+ xrep_rd:vddpg#branch xrep_rwl:vddpg#branch xrwl_det:vddpg#branch
+ xwwl0:vddpg#branch xwwl1:vddpg#branch xwwl2:vddpg#branch xwwl3:vddpg#branch
+ xwwl4:vddpg#branch xwwl5:vddpg#branch xwwl6:vddpg#branch xwwl7:vddpg#branch
+ xwwl8:vddpg#branch xwwl9:vddpg#branch xwwl10:vddpg#branch
+ xwwl11:vddpg#branch xwwl12:vddpg#branch xwwl13:vddpg#branch
+ xwwl14:vddpg#branch xwwl15:vddpg#branch xrwl0:vddpg#branch
+ xrwl1:vddpg#branch xrwl2:vddpg#branch xrwl3:vddpg#branch xrwl4:vddpg#branch
+ xrwl5:vddpg#branch xrwl6:vddpg#branch xrwl7:vddpg#branch xrwl8:vddpg#branch
+ xrwl9:vddpg#branch xrwl10:vddpg#branch xrwl11:vddpg#branch
+ xrwl12:vddpg#branch xrwl13:vddpg#branch xrwl14:vddpg#branch
+ xrwl15:vddpg#branch xwd0:vddag#branch xwd1:vddag#branch xwd2:vddag#branch
+ xwd3:vddag#branch xwd4:vddag#branch xwd5:vddag#branch xwd6:vddag#branch
+ xwd7:vddag#branch xwd8:vddag#branch xwd9:vddag#branch xwd10:vddag#branch
+ xwd11:vddag#branch xwd12:vddag#branch xwd13:vddag#branch xwd14:vddag#branch
+ xwd15:vddag#branch
tran 0.5u $&sim_end 0 0.5u
rusage totiter traniter tranpoints trantime

* ----------------------------------------------------------------------------
* Retention current
* ----------------------------------------------------------------------------
* Averaged over the last 40 us of the stopped clock, after the gated rails
* have decayed. A failed measure leaves 1 A drawn, which fails the row.

let to = stop_end
let from = stop_end - 40u
let i_vdda = -1
let i_vddp = -1
meas tran i_vdda avg i(VDDA) from=$&from to=$&to
meas tran i_vddp avg i(VDDP) from=$&from to=$&to
let i_vdda_na = -i_vdda * 1e9
let i_vddp_na = -i_vddp * 1e9
echo "i_vdda_na = $&i_vdda_na"
echo "i_vddp_na = $&i_vddp_na"

* ----------------------------------------------------------------------------
* Retention current by block
* ----------------------------------------------------------------------------
* Probe currents flow into the block. A failed measure prints 1e9 nA.

let vdda_core      = i(xcore:vdda)
let vdda_head_a    = i(xhead_a:vin)
let vddp_seq       = i(xseq:vdd)
let vddp_buf_sleep = i(xbuf_sleep:vdd)
let vddp_buf_clamp = i(xbuf_clamp:vdd)
let vddp_buf_pch   = i(xbuf_pch:vdd)
let vddp_buf_wr    = i(xbuf_wr:vdd)
let vddp_buf_rd    = i(xbuf_rd:vdd)
let vddp_head_p    = i(xhead_p:vin) + i(xhead_p:vddp)
let vddp_head_a    = i(xhead_a:vddp)
let vddpg_dec_w    = i(xdec_w:vddpg)
let vddpg_dec_r    = i(xdec_r:vddpg)
let vddpg_rep      = i(xrep:vddpg) + i(xrep_rd:vddpg)
let vddpg_det      = i(xrwl_det:vddpg)
let vdda_ls = i(xls0:vdda) + i(xls1:vdda) + i(xls2:vdda) + i(xls3:vdda)
let vdda_ls = vdda_ls + i(xls4:vdda) + i(xls5:vdda) + i(xls6:vdda) + i(xls7:vdda)
let vdda_ls = vdda_ls + i(xls8:vdda) + i(xls9:vdda) + i(xls10:vdda) + i(xls11:vdda)
let vdda_ls = vdda_ls + i(xls12:vdda) + i(xls13:vdda) + i(xls14:vdda) + i(xls15:vdda)
let vddp_ls = i(xls0:vddp) + i(xls1:vddp) + i(xls2:vddp) + i(xls3:vddp)
let vddp_ls = vddp_ls + i(xls4:vddp) + i(xls5:vddp) + i(xls6:vddp) + i(xls7:vddp)
let vddp_ls = vddp_ls + i(xls8:vddp) + i(xls9:vddp) + i(xls10:vddp) + i(xls11:vddp)
let vddp_ls = vddp_ls + i(xls12:vddp) + i(xls13:vddp) + i(xls14:vddp) + i(xls15:vddp)
let vddpg_wl = i(xrep_rwl:vddpg) + i(xwwl0:vddpg) + i(xwwl1:vddpg) + i(xwwl2:vddpg)
let vddpg_wl = vddpg_wl + i(xwwl3:vddpg) + i(xwwl4:vddpg) + i(xwwl5:vddpg) + i(xwwl6:vddpg)
let vddpg_wl = vddpg_wl + i(xwwl7:vddpg) + i(xwwl8:vddpg) + i(xwwl9:vddpg) + i(xwwl10:vddpg)
let vddpg_wl = vddpg_wl + i(xwwl11:vddpg) + i(xwwl12:vddpg) + i(xwwl13:vddpg) + i(xwwl14:vddpg)
let vddpg_wl = vddpg_wl + i(xwwl15:vddpg) + i(xrwl0:vddpg) + i(xrwl1:vddpg) + i(xrwl2:vddpg)
let vddpg_wl = vddpg_wl + i(xrwl3:vddpg) + i(xrwl4:vddpg) + i(xrwl5:vddpg) + i(xrwl6:vddpg)
let vddpg_wl = vddpg_wl + i(xrwl7:vddpg) + i(xrwl8:vddpg) + i(xrwl9:vddpg) + i(xrwl10:vddpg)
let vddpg_wl = vddpg_wl + i(xrwl11:vddpg) + i(xrwl12:vddpg) + i(xrwl13:vddpg) + i(xrwl14:vddpg)
let vddpg_wl = vddpg_wl + i(xrwl15:vddpg)
let vddag_wd = i(xwd0:vddag) + i(xwd1:vddag) + i(xwd2:vddag) + i(xwd3:vddag)
let vddag_wd = vddag_wd + i(xwd4:vddag) + i(xwd5:vddag) + i(xwd6:vddag) + i(xwd7:vddag)
let vddag_wd = vddag_wd + i(xwd8:vddag) + i(xwd9:vddag) + i(xwd10:vddag) + i(xwd11:vddag)
let vddag_wd = vddag_wd + i(xwd12:vddag) + i(xwd13:vddag) + i(xwd14:vddag) + i(xwd15:vddag)
let vdda_blocks = vdda_core + vdda_ls + vdda_head_a
let vddp_blocks = vddp_seq + vddp_buf_sleep + vddp_buf_clamp + vddp_buf_pch + vddp_buf_wr
let vddp_blocks = vddp_blocks + vddp_buf_rd + vddp_head_p + vddp_head_a + vddp_ls

foreach block vdda_core vdda_ls vdda_head_a vdda_blocks vddp_seq vddp_buf_sleep
+ vddp_buf_clamp vddp_buf_pch vddp_buf_wr vddp_buf_rd vddp_head_p vddp_head_a
+ vddp_ls vddp_blocks vddpg_dec_w vddpg_dec_r vddpg_rep vddpg_wl vddpg_det vddag_wd
  let i_b = 1
  meas tran i_b avg $block from=$&from to=$&to
  let i_b_na = i_b * 1e9
  echo "i_{$block}_na = $&i_b_na"
end
.endc

.include bench/measure/readback.sp
.end
