URBAL power-up bench, each supply first with the other held at 0 V
* ----------------------------------------------------------------------------
* powerup.sp  supply order and shifter clamps at power-up
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include build/top/urbal_macro_top.sp

.options rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies in both orders
* ----------------------------------------------------------------------------
* The first run brings VDDP up and holds VDDA at 0 V. The second brings
* VDDA up first and VDDP 40 us later (alterparam). Every input is held low
* through 10 kohm, RST_N included, as a system's power-on reset holds it.
*
* VDDA rising after VDDP is not simulated. In that order every cell sits
* balanced until VDDA is well up, whatever its start, and the run stopped
* while the array resolved (design notes 4.19).

.param vddp_rise=10u vdda_rise=1
VDDP vddp 0 PWL(0 0 {vddp_rise} 0 {vddp_rise+10u} {vddp})
VDDA vdda 0 PWL(0 0 {vdda_rise} 0 {vdda_rise+10u} {vdd})

Rtie_clk    clk    0 10k
Rtie_rst_n  rst_n  0 10k
Rtie_men    men    0 10k
Rtie_wen    wen    0 10k
Rtie_ren    ren    0 10k
Rtie_addr0  addr0  0 10k
Rtie_addr1  addr1  0 10k
Rtie_addr2  addr2  0 10k
Rtie_addr3  addr3  0 10k
Rtie_din0   din0   0 10k
Rtie_din1   din1   0 10k
Rtie_din2   din2   0 10k
Rtie_din3   din3   0 10k
Rtie_din4   din4   0 10k
Rtie_din5   din5   0 10k
Rtie_din6   din6   0 10k
Rtie_din7   din7   0 10k
Rtie_din8   din8   0 10k
Rtie_din9   din9   0 10k
Rtie_din10  din10  0 10k
Rtie_din11  din11  0 10k
Rtie_din12  din12  0 10k
Rtie_din13  din13  0 10k
Rtie_din14  din14  0 10k
Rtie_din15  din15  0 10k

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
* Power-up contents of the array
* ----------------------------------------------------------------------------
* With no mismatch every cell would sit balanced until VDDA is well up, and
* 256 cells resolving at once stopped the run (design notes 4.19). A 100 mV
* start on one node of each cell, from a fixed seed, stands in for the
* offset that decides a real cell.

.include bench/stimulus/powerup.sp

* ----------------------------------------------------------------------------
* Both supply orders
* ----------------------------------------------------------------------------
* The VDDP current is averaged over the last 30 us with VDDA absent (first
* run, 30 to 60 us) and over the last 15 us with both supplies up (second
* run, 65 to 80 us). The shifter outputs are judged over the same windows,
* and their peak during the ramp of VDDP with VDDA absent is printed as
* well. A failed measure, or a run that stopped before its window ended,
* leaves 1 A or 10 V, which fails the row.

.control
save i(VDDP) vddp vdda ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15
tran 0.2u 60u 0 0.2u
rusage totiter traniter tranpoints trantime

let i_absent = -1
meas tran i_absent avg i(VDDP) from=30u to=60u
let i_vddp_absent_ua = -i_absent * 1e6
let ls_max = -1
let ls_ramp = -1
let b = 0
while b < 16
  let top = 10
  let ramp = 10
  meas tran top max v(ls$&b) from=30u to=60u
  meas tran ramp max v(ls$&b) from=0 to=30u
  let ls_max = max(ls_max, top)
  let ls_ramp = max(ls_ramp, ramp)
  let b = b + 1
end

* ngspice measures a window past the last point as if it ended there, so a
* run that stopped early is failed here.
if time[length(time) - 1] < 60u
  let i_vddp_absent_ua = 1e6
  let ls_max = 10
end

* The second run starts a new plot, so the figures so far wait in variables.
set keep_absent = "$&i_vddp_absent_ua"
set keep_max = "$&ls_max"
set keep_ramp = "$&ls_ramp"

alterparam vddp_rise=50u
alterparam vdda_rise=10u
reset
tran 0.2u 80u 0 0.2u
rusage totiter traniter tranpoints trantime

let i_vddp_absent_ua = $keep_absent
let ls_max = $keep_max
let ls_ramp = $keep_ramp
let i_settled = -1
meas tran i_settled avg i(VDDP) from=65u to=80u
let i_vddp_settled_ua = -i_settled * 1e6
let i_vddp_ua = max(i_vddp_absent_ua, i_vddp_settled_ua)
let b = 0
while b < 16
  let top = 10
  meas tran top max v(ls$&b) from=65u to=80u
  let ls_max = max(ls_max, top)
  let b = b + 1
end
if time[length(time) - 1] < 80u
  let i_vddp_settled_ua = 1e6
  let i_vddp_ua = 1e6
  let ls_max = 10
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
