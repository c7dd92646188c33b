URBAL power-up bench, each supply first with the other held at 0 V
* ----------------------------------------------------------------------------
* powerup.sp  supply order and shifter clamps at power-up
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include spice/urbal_macro.sp

* ----------------------------------------------------------------------------
* Supplies in both orders
* ----------------------------------------------------------------------------
* Instance p gets VDDP first and VDDA 100 us later, instance a the reverse.
* Every input is held low through 10 kohm, RST_N included, as a system's
* power-on reset holds it.

VDDP_p vddp_p 0 PWL(0 0 10u 0 20u {vddp})
VDDA_p vdda_p 0 PWL(0 0 110u 0 120u {vdd})
VDDA_a vdda_a 0 PWL(0 0 10u 0 20u {vdd})
VDDP_a vddp_a 0 PWL(0 0 110u 0 120u {vddp})

Xmacro_p clk_p rst_p men_p wen_p ren_p addr0_p addr1_p addr2_p addr3_p
+ din0_p din1_p din2_p din3_p din4_p din5_p din6_p din7_p din8_p din9_p din10_p din11_p din12_p din13_p din14_p din15_p
+ dout0_p dout1_p dout2_p dout3_p dout4_p dout5_p dout6_p dout7_p dout8_p dout9_p dout10_p dout11_p dout12_p dout13_p dout14_p dout15_p
+ vdda_p vddp_p 0 urbal_macro
Rtie_clk_p clk_p 0 10k
Rtie_rst_p rst_p 0 10k
Rtie_men_p men_p 0 10k
Rtie_wen_p wen_p 0 10k
Rtie_ren_p ren_p 0 10k
Rtie_addr0_p addr0_p 0 10k
Rtie_addr1_p addr1_p 0 10k
Rtie_addr2_p addr2_p 0 10k
Rtie_addr3_p addr3_p 0 10k
Rtie_din0_p din0_p 0 10k
Rtie_din1_p din1_p 0 10k
Rtie_din2_p din2_p 0 10k
Rtie_din3_p din3_p 0 10k
Rtie_din4_p din4_p 0 10k
Rtie_din5_p din5_p 0 10k
Rtie_din6_p din6_p 0 10k
Rtie_din7_p din7_p 0 10k
Rtie_din8_p din8_p 0 10k
Rtie_din9_p din9_p 0 10k
Rtie_din10_p din10_p 0 10k
Rtie_din11_p din11_p 0 10k
Rtie_din12_p din12_p 0 10k
Rtie_din13_p din13_p 0 10k
Rtie_din14_p din14_p 0 10k
Rtie_din15_p din15_p 0 10k
Cdout0_p dout0_p 0 10f
Cdout1_p dout1_p 0 10f
Cdout2_p dout2_p 0 10f
Cdout3_p dout3_p 0 10f
Cdout4_p dout4_p 0 10f
Cdout5_p dout5_p 0 10f
Cdout6_p dout6_p 0 10f
Cdout7_p dout7_p 0 10f
Cdout8_p dout8_p 0 10f
Cdout9_p dout9_p 0 10f
Cdout10_p dout10_p 0 10f
Cdout11_p dout11_p 0 10f
Cdout12_p dout12_p 0 10f
Cdout13_p dout13_p 0 10f
Cdout14_p dout14_p 0 10f
Cdout15_p dout15_p 0 10f

Xmacro_a clk_a rst_a men_a wen_a ren_a addr0_a addr1_a addr2_a addr3_a
+ din0_a din1_a din2_a din3_a din4_a din5_a din6_a din7_a din8_a din9_a din10_a din11_a din12_a din13_a din14_a din15_a
+ dout0_a dout1_a dout2_a dout3_a dout4_a dout5_a dout6_a dout7_a dout8_a dout9_a dout10_a dout11_a dout12_a dout13_a dout14_a dout15_a
+ vdda_a vddp_a 0 urbal_macro
Rtie_clk_a clk_a 0 10k
Rtie_rst_a rst_a 0 10k
Rtie_men_a men_a 0 10k
Rtie_wen_a wen_a 0 10k
Rtie_ren_a ren_a 0 10k
Rtie_addr0_a addr0_a 0 10k
Rtie_addr1_a addr1_a 0 10k
Rtie_addr2_a addr2_a 0 10k
Rtie_addr3_a addr3_a 0 10k
Rtie_din0_a din0_a 0 10k
Rtie_din1_a din1_a 0 10k
Rtie_din2_a din2_a 0 10k
Rtie_din3_a din3_a 0 10k
Rtie_din4_a din4_a 0 10k
Rtie_din5_a din5_a 0 10k
Rtie_din6_a din6_a 0 10k
Rtie_din7_a din7_a 0 10k
Rtie_din8_a din8_a 0 10k
Rtie_din9_a din9_a 0 10k
Rtie_din10_a din10_a 0 10k
Rtie_din11_a din11_a 0 10k
Rtie_din12_a din12_a 0 10k
Rtie_din13_a din13_a 0 10k
Rtie_din14_a din14_a 0 10k
Rtie_din15_a din15_a 0 10k
Cdout0_a dout0_a 0 10f
Cdout1_a dout1_a 0 10f
Cdout2_a dout2_a 0 10f
Cdout3_a dout3_a 0 10f
Cdout4_a dout4_a 0 10f
Cdout5_a dout5_a 0 10f
Cdout6_a dout6_a 0 10f
Cdout7_a dout7_a 0 10f
Cdout8_a dout8_a 0 10f
Cdout9_a dout9_a 0 10f
Cdout10_a dout10_a 0 10f
Cdout11_a dout11_a 0 10f
Cdout12_a dout12_a 0 10f
Cdout13_a dout13_a 0 10f
Cdout14_a dout14_a 0 10f
Cdout15_a dout15_a 0 10f

.control
save i(VDDP_p) i(VDDP_a) xmacro_p.ls0 xmacro_a.ls0 xmacro_p.ls1 xmacro_a.ls1 xmacro_p.ls2 xmacro_a.ls2 xmacro_p.ls3 xmacro_a.ls3 xmacro_p.ls4 xmacro_a.ls4 xmacro_p.ls5 xmacro_a.ls5 xmacro_p.ls6 xmacro_a.ls6 xmacro_p.ls7 xmacro_a.ls7 xmacro_p.ls8 xmacro_a.ls8 xmacro_p.ls9 xmacro_a.ls9 xmacro_p.ls10 xmacro_a.ls10 xmacro_p.ls11 xmacro_a.ls11 xmacro_p.ls12 xmacro_a.ls12 xmacro_p.ls13 xmacro_a.ls13 xmacro_p.ls14 xmacro_a.ls14 xmacro_p.ls15 xmacro_a.ls15
tran 0.05u 160u 0 0.05u
rusage totiter traniter tranpoints trantime

* ----------------------------------------------------------------------------
* VDDP current and shifter outputs
* ----------------------------------------------------------------------------
* Currents are averaged over the last 50 us with VDDA absent (instance p,
* 60 to 110 us) and the last 30 us with both supplies up (instance a, 130
* to 160 us). The shifter outputs are judged over the same windows, once
* the first supply has settled, and their peak during the first ramp is
* printed as well. The
* maximum step is 50 ns, because longer steps stopped ngspice at the first
* supply ramp.

let i_absent = 1
let i_settled = 1
meas tran i_absent avg i(VDDP_p) from=60u to=110u
meas tran i_settled avg i(VDDP_a) from=130u to=160u
let i_vddp_absent_ua = -i_absent * 1e6
let i_vddp_settled_ua = -i_settled * 1e6
let i_vddp_ua = max(i_vddp_absent_ua, i_vddp_settled_ua)

let ls_max = -1
let ls_ramp = -1
let b = 0
while b < 16
  let top_p = -1
  let top_a = -1
  let ramp_p = -1
  meas tran top_p max v(xmacro_p.ls$&b) from=30u to=110u
  meas tran top_a max v(xmacro_a.ls$&b) from=130u to=160u
  meas tran ramp_p max v(xmacro_p.ls$&b) from=0 to=30u
  let ls_max = max(ls_max, max(top_p, top_a))
  let ls_ramp = max(ls_ramp, ramp_p)
  let b = b + 1
end
let ls_max_mv = ls_max * 1000
let ls_ramp_mv = ls_ramp * 1000
echo "i_vddp_absent_ua = $&i_vddp_absent_ua"
echo "i_vddp_settled_ua = $&i_vddp_settled_ua"
echo "i_vddp_ua = $&i_vddp_ua"
echo "ls_max_mv = $&ls_max_mv"
echo "ls_ramp_mv = $&ls_ramp_mv"
.endc
.end
