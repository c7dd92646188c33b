URBAL read energy bench, 0x0000 after 0xFFFF at 500 kHz
* ----------------------------------------------------------------------------
* energy.sp  read energy per word from both supplies
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include spice/urbal_macro.sp
.include bench/stimulus/energy.sp

* A 1 Tohm shunt on every node lets the operating point converge at slow,
* where cold leakage leaves some device-internal nodes almost floating. It
* adds about 1 pA per node, so the hold bench runs without it.
.options rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and macro
* ----------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
Vio  vio  0 {vddp}

Xmacro clk rst_n men wen ren addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdda vddp 0 urbal_macro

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

.control
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddp vdda i(VDDA) i(VDDP)
tran 0.02u $&sim_end 0 0.02u
rusage totiter traniter tranpoints trantime

* ----------------------------------------------------------------------------
* Energy of the read of 0x0000
* ----------------------------------------------------------------------------
* One bench clock cycle from the edge that samples REN. The bench's own
* input buffers run from vio and are not counted.

let from = read_edge1
let to = read_edge1 + period
let q_vdda = 1
let q_vddp = 1
meas tran q_vdda integ i(VDDA) from=$&from to=$&to
meas tran q_vddp integ i(VDDP) from=$&from to=$&to
let e_vdda_pj = -q_vdda * v(vdda)[0] * 1e12
let e_vddp_pj = -q_vddp * v(vddp)[0] * 1e12
let read_pj = e_vdda_pj + e_vddp_pj
echo "e_vdda_pj = $&e_vdda_pj"
echo "e_vddp_pj = $&e_vddp_pj"
echo "read_pj = $&read_pj"
.endc

.include bench/readback.sp
.end
