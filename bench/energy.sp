URBAL read energy bench, three read patterns at 500 kHz
* ----------------------------------------------------------------------------
* energy.sp  read energy per word, per block and per supply
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include build/top/urbal_macro_top.sp
.include bench/stimulus/energy.sp

* A 1 Tohm shunt on every node lets the operating point converge at slow,
* where cold leakage leaves some device-internal nodes almost floating. It
* adds about 1 pA per node, so the hold bench runs without it.
.options rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and macro
* ----------------------------------------------------------------------------
* The macro's blocks sit at the bench's top level (make macro-top), so that
* .probe can reach their supply terminals. Its pins are the bench's nets of
* the same names.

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
* The VDDPG blocks are counted at their own terminals and in total at the
* header's VDDP terminal, which also takes the rail's leakage.

.probe I(Xseq,90) I(Xbuf_sleep,3) I(Xbuf_clamp,3) I(Xbuf_pch,3) I(Xbuf_wr,3) I(Xbuf_rd,3)
+ I(Xhead_p,2) I(Xdec_w,22) I(Xdec_r,22) I(Xrep,3) I(Xrep_rd,3) I(Xrep_rwl,4)
+ I(Xwwl0,4) I(Xwwl1,4) I(Xwwl2,4) I(Xwwl3,4) I(Xwwl4,4) I(Xwwl5,4)
+ I(Xwwl6,4) I(Xwwl7,4) I(Xwwl8,4) I(Xwwl9,4) I(Xwwl10,4) I(Xwwl11,4)
+ I(Xwwl12,4) I(Xwwl13,4) I(Xwwl14,4) I(Xwwl15,4) I(Xrwl0,4) I(Xrwl1,4)
+ I(Xrwl2,4) I(Xrwl3,4) I(Xrwl4,4) I(Xrwl5,4) I(Xrwl6,4) I(Xrwl7,4)
+ I(Xrwl8,4) I(Xrwl9,4) I(Xrwl10,4) I(Xrwl11,4) I(Xrwl12,4) I(Xrwl13,4)
+ I(Xrwl14,4) I(Xrwl15,4) I(Xls0,5) I(Xls1,5) I(Xls2,5) I(Xls3,5)
+ I(Xls4,5) I(Xls5,5) I(Xls6,5) I(Xls7,5) I(Xls8,5) I(Xls9,5)
+ I(Xls10,5) I(Xls11,5) I(Xls12,5) I(Xls13,5) I(Xls14,5) I(Xls15,5)
.probe I(Xhead_a,2) I(Xcore,82) I(Xls0,4) I(Xls1,4) I(Xls2,4) I(Xls3,4)
+ I(Xls4,4) I(Xls5,4) I(Xls6,4) I(Xls7,4) I(Xls8,4) I(Xls9,4)
+ I(Xls10,4) I(Xls11,4) I(Xls12,4) I(Xls13,4) I(Xls14,4) I(Xls15,4)

.control
save i(VDDA) i(VDDP) vdda vddp dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
save xseq:vdd#branch xbuf_sleep:vdd#branch xbuf_clamp:vdd#branch xbuf_pch:vdd#branch
+ xbuf_wr:vdd#branch xbuf_rd:vdd#branch xhead_p:vin#branch xdec_w:vddpg#branch
+ xdec_r:vddpg#branch xrep:vddpg#branch xrep_rd:vddpg#branch xrep_rwl:vddpg#branch
+ xwwl0:vddpg#branch xwwl1:vddpg#branch xwwl2:vddpg#branch xwwl3:vddpg#branch
+ xwwl4:vddpg#branch xwwl5:vddpg#branch xwwl6:vddpg#branch xwwl7:vddpg#branch
+ xwwl8:vddpg#branch xwwl9:vddpg#branch xwwl10:vddpg#branch xwwl11:vddpg#branch
+ xwwl12:vddpg#branch xwwl13:vddpg#branch xwwl14:vddpg#branch xwwl15:vddpg#branch
+ xrwl0:vddpg#branch xrwl1:vddpg#branch xrwl2:vddpg#branch xrwl3:vddpg#branch
+ xrwl4:vddpg#branch xrwl5:vddpg#branch xrwl6:vddpg#branch xrwl7:vddpg#branch
+ xrwl8:vddpg#branch xrwl9:vddpg#branch xrwl10:vddpg#branch xrwl11:vddpg#branch
+ xrwl12:vddpg#branch xrwl13:vddpg#branch xrwl14:vddpg#branch xrwl15:vddpg#branch
+ xls0:vddp#branch xls1:vddp#branch xls2:vddp#branch xls3:vddp#branch
+ xls4:vddp#branch xls5:vddp#branch xls6:vddp#branch xls7:vddp#branch
+ xls8:vddp#branch xls9:vddp#branch xls10:vddp#branch xls11:vddp#branch
+ xls12:vddp#branch xls13:vddp#branch xls14:vddp#branch xls15:vddp#branch
+ xhead_a:vin#branch xcore:vdda#branch xls0:vdda#branch xls1:vdda#branch
+ xls2:vdda#branch xls3:vdda#branch xls4:vdda#branch xls5:vdda#branch
+ xls6:vdda#branch xls7:vdda#branch xls8:vdda#branch xls9:vdda#branch
+ xls10:vdda#branch xls11:vdda#branch xls12:vdda#branch xls13:vdda#branch
+ xls14:vdda#branch xls15:vdda#branch
tran 0.02u $&sim_end 0 0.02u
rusage totiter traniter tranpoints trantime

* ----------------------------------------------------------------------------
* Block currents
* ----------------------------------------------------------------------------

let i_wwl = i(xwwl0:vddpg) + i(xwwl1:vddpg) + i(xwwl2:vddpg) + i(xwwl3:vddpg)
let i_wwl = i_wwl + i(xwwl4:vddpg) + i(xwwl5:vddpg) + i(xwwl6:vddpg) + i(xwwl7:vddpg)
let i_wwl = i_wwl + i(xwwl8:vddpg) + i(xwwl9:vddpg) + i(xwwl10:vddpg) + i(xwwl11:vddpg)
let i_wwl = i_wwl + i(xwwl12:vddpg) + i(xwwl13:vddpg) + i(xwwl14:vddpg) + i(xwwl15:vddpg)
let i_rwl = i(xrwl0:vddpg) + i(xrwl1:vddpg) + i(xrwl2:vddpg) + i(xrwl3:vddpg)
let i_rwl = i_rwl + i(xrwl4:vddpg) + i(xrwl5:vddpg) + i(xrwl6:vddpg) + i(xrwl7:vddpg)
let i_rwl = i_rwl + i(xrwl8:vddpg) + i(xrwl9:vddpg) + i(xrwl10:vddpg) + i(xrwl11:vddpg)
let i_rwl = i_rwl + i(xrwl12:vddpg) + i(xrwl13:vddpg) + i(xrwl14:vddpg) + i(xrwl15:vddpg)
let i_ls_vddp = i(xls0:vddp) + i(xls1:vddp) + i(xls2:vddp) + i(xls3:vddp)
let i_ls_vddp = i_ls_vddp + i(xls4:vddp) + i(xls5:vddp) + i(xls6:vddp) + i(xls7:vddp)
let i_ls_vddp = i_ls_vddp + i(xls8:vddp) + i(xls9:vddp) + i(xls10:vddp) + i(xls11:vddp)
let i_ls_vddp = i_ls_vddp + i(xls12:vddp) + i(xls13:vddp) + i(xls14:vddp) + i(xls15:vddp)
let i_ls_vdda = i(xls0:vdda) + i(xls1:vdda) + i(xls2:vdda) + i(xls3:vdda)
let i_ls_vdda = i_ls_vdda + i(xls4:vdda) + i(xls5:vdda) + i(xls6:vdda) + i(xls7:vdda)
let i_ls_vdda = i_ls_vdda + i(xls8:vdda) + i(xls9:vdda) + i(xls10:vdda) + i(xls11:vdda)
let i_ls_vdda = i_ls_vdda + i(xls12:vdda) + i(xls13:vdda) + i(xls14:vdda) + i(xls15:vdda)

* ----------------------------------------------------------------------------
* Energy of each read pattern by block
* ----------------------------------------------------------------------------
* Reads 1, 2 and 3 are 0x0000 after 0xFFFF, 0x0000 after 0x0000 and 0xFFFF
* after 0x0000, each over one bench clock cycle from the edge that samples
* REN. The VDDPG blocks are also counted together at the header, and what
* the listed blocks leave of each supply is printed as rest. The bench's own
* input buffers run from vio and are not counted.

let v_a = v(vdda)[0]
let v_p = v(vddp)[0]
let k = 1
while k < 4
  let from = read_edge$&k
  let to = read_edge$&k + period
  let q_b = 0
  meas tran q_b integ i(VDDA) from=$&from to=$&to
  let e_vdda_rest_pj = -q_b * v_a * 1e12
  let q_b = 0
  meas tran q_b integ i(VDDP) from=$&from to=$&to
  let e_vddp_rest_pj = -q_b * v_p * 1e12
  let q_b = 0
  meas tran q_b integ i(xhead_p:vin) from=$&from to=$&to
  let e_vddpg_leak_pj = q_b * v_p * 1e12
  echo
  echo "read $&k by block, pJ"
  let q_b = 0
  meas tran q_b integ i(xseq:vdd) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  echo "  vddp  seq         $&e_b"
  let q_b = 0
  meas tran q_b integ i(xbuf_sleep:vdd) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  echo "  vddp  buf_sleep   $&e_b"
  let q_b = 0
  meas tran q_b integ i(xbuf_clamp:vdd) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  echo "  vddp  buf_clamp   $&e_b"
  let q_b = 0
  meas tran q_b integ i(xbuf_pch:vdd) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  echo "  vddp  buf_pch     $&e_b"
  let q_b = 0
  meas tran q_b integ i(xbuf_wr:vdd) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  echo "  vddp  buf_wr      $&e_b"
  let q_b = 0
  meas tran q_b integ i(xbuf_rd:vdd) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  echo "  vddp  buf_rd      $&e_b"
  let q_b = 0
  meas tran q_b integ i(xdec_w:vddpg) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  let e_vddpg_leak_pj = e_vddpg_leak_pj - e_b
  echo "  vddp  dec_w       $&e_b"
  let q_b = 0
  meas tran q_b integ i(xdec_r:vddpg) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  let e_vddpg_leak_pj = e_vddpg_leak_pj - e_b
  echo "  vddp  dec_r       $&e_b"
  let q_b = 0
  meas tran q_b integ i(xrep:vddpg) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  let e_vddpg_leak_pj = e_vddpg_leak_pj - e_b
  echo "  vddp  rep         $&e_b"
  let q_b = 0
  meas tran q_b integ i(xrep_rd:vddpg) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  let e_vddpg_leak_pj = e_vddpg_leak_pj - e_b
  echo "  vddp  rep_rd      $&e_b"
  let q_b = 0
  meas tran q_b integ i(xrep_rwl:vddpg) from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  let e_vddpg_leak_pj = e_vddpg_leak_pj - e_b
  echo "  vddp  rep_rwl     $&e_b"
  let q_b = 0
  meas tran q_b integ i_wwl from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  let e_vddpg_leak_pj = e_vddpg_leak_pj - e_b
  echo "  vddp  wwl         $&e_b"
  let q_b = 0
  meas tran q_b integ i_rwl from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  let e_vddpg_leak_pj = e_vddpg_leak_pj - e_b
  echo "  vddp  rwl         $&e_b"
  let q_b = 0
  meas tran q_b integ i_ls_vddp from=$&from to=$&to
  let e_b = q_b * v_p * 1e12
  let e_vddp_rest_pj = e_vddp_rest_pj - e_b
  echo "  vddp  ls_vddp     $&e_b"
  let q_b = 0
  meas tran q_b integ i(xcore:vdda) from=$&from to=$&to
  let e_b = q_b * v_a * 1e12
  let e_vdda_rest_pj = e_vdda_rest_pj - e_b
  echo "  vdda  core        $&e_b"
  let q_b = 0
  meas tran q_b integ i(xhead_a:vin) from=$&from to=$&to
  let e_b = q_b * v_a * 1e12
  let e_vdda_rest_pj = e_vdda_rest_pj - e_b
  echo "  vdda  wd          $&e_b"
  let q_b = 0
  meas tran q_b integ i_ls_vdda from=$&from to=$&to
  let e_b = q_b * v_a * 1e12
  let e_vdda_rest_pj = e_vdda_rest_pj - e_b
  echo "  vdda  ls_vdda     $&e_b"
  let e_vddp_rest_pj = e_vddp_rest_pj - e_vddpg_leak_pj
  echo "  vddp  vddpg_leak  $&e_vddpg_leak_pj"
  echo "  vddp  rest        $&e_vddp_rest_pj"
  echo "  vdda  rest        $&e_vdda_rest_pj"
  let k = k + 1
end
echo
.endc

.include bench/measure/read_energy.sp
.include bench/measure/read_glitch.sp
.include bench/measure/readback.sp
.end
