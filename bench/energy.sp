URBAL read energy bench, 0x0000 after 0xFFFF at 500 kHz
* ----------------------------------------------------------------------------
* energy.sp  read energy per word from both supplies
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq_xspice.sp
.include build/seq/urbal_seq_gates.sp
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

* ----------------------------------------------------------------------------
* Sequencer as transistors, for its own energy
* ----------------------------------------------------------------------------
* The macro holds the d_cosim form, so the sequencer's gates run beside it
* on their own supply, fed by the same inputs. Their read data follow the
* macro's DOUT, and their replica returns come through kit delay cells.

VSEQ vseq 0 {vddp}
Xseq_gates clk rst_n men wen ren addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ gdout0 gdout1 gdout2 gdout3 gdout4 gdout5 gdout6 gdout7 gdout8 gdout9 gdout10 gdout11 gdout12 gdout13 gdout14 gdout15
+ gdone grwl gls0 gls1 gls2 gls3 gls4 gls5 gls6 gls7 gls8 gls9 gls10 gls11 gls12 gls13 gls14 gls15
+ gaq0 gaq1 gaq2 gaq3 gdq0 gdq1 gdq2 gdq3 gdq4 gdq5 gdq6 gdq7 gdq8 gdq9 gdq10 gdq11 gdq12 gdq13 gdq14 gdq15
+ gstart gwr grd gpch gsleep gclamp vseq 0 urbal_seq_gates
Xgdone gdone gstart vio 0 sg13g2_dlygate4sd3_1
Xgrwl  grwl  grd    vio 0 sg13g2_dlygate4sd3_1
Xgls0 gls0 dout0 vio 0 sg13g2_inv_1
Xgls1 gls1 dout1 vio 0 sg13g2_inv_1
Xgls2 gls2 dout2 vio 0 sg13g2_inv_1
Xgls3 gls3 dout3 vio 0 sg13g2_inv_1
Xgls4 gls4 dout4 vio 0 sg13g2_inv_1
Xgls5 gls5 dout5 vio 0 sg13g2_inv_1
Xgls6 gls6 dout6 vio 0 sg13g2_inv_1
Xgls7 gls7 dout7 vio 0 sg13g2_inv_1
Xgls8 gls8 dout8 vio 0 sg13g2_inv_1
Xgls9 gls9 dout9 vio 0 sg13g2_inv_1
Xgls10 gls10 dout10 vio 0 sg13g2_inv_1
Xgls11 gls11 dout11 vio 0 sg13g2_inv_1
Xgls12 gls12 dout12 vio 0 sg13g2_inv_1
Xgls13 gls13 dout13 vio 0 sg13g2_inv_1
Xgls14 gls14 dout14 vio 0 sg13g2_inv_1
Xgls15 gls15 dout15 vio 0 sg13g2_inv_1
Cgdout0 gdout0 0 10f
Cgdout1 gdout1 0 10f
Cgdout2 gdout2 0 10f
Cgdout3 gdout3 0 10f
Cgdout4 gdout4 0 10f
Cgdout5 gdout5 0 10f
Cgdout6 gdout6 0 10f
Cgdout7 gdout7 0 10f
Cgdout8 gdout8 0 10f
Cgdout9 gdout9 0 10f
Cgdout10 gdout10 0 10f
Cgdout11 gdout11 0 10f
Cgdout12 gdout12 0 10f
Cgdout13 gdout13 0 10f
Cgdout14 gdout14 0 10f
Cgdout15 gdout15 0 10f

.control
save i(VSEQ) dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddp vdda i(VDDA) i(VDDP)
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
let q_seq = 1
meas tran q_vdda integ i(VDDA) from=$&from to=$&to
meas tran q_vddp integ i(VDDP) from=$&from to=$&to
meas tran q_seq integ i(VSEQ) from=$&from to=$&to
let e_vdda_pj = -q_vdda * v(vdda)[0] * 1e12
let e_vddp_pj = -q_vddp * v(vddp)[0] * 1e12
let e_seq_pj = -q_seq * v(vddp)[0] * 1e12
let read_pj = e_vdda_pj + e_vddp_pj + e_seq_pj
echo "e_vdda_pj = $&e_vdda_pj"
echo "e_vddp_pj = $&e_vddp_pj"
echo "e_seq_pj = $&e_seq_pj"
echo "read_pj = $&read_pj"
.endc

.include bench/readback.sp
.end
