URBAL pattern bench, checkerboard and inverse on words 0, 6, 9 and 15, the inverse read after sleep
* ----------------------------------------------------------------------------
* pattern.sp  whole-macro write and read-back of four words
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include spice/urbal_macro.sp
.include bench/stimulus/pattern.sp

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
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xmacro.wwl0 xmacro.wwl1 xmacro.wwl2 xmacro.wwl3 xmacro.wwl4 xmacro.wwl5 xmacro.wwl6 xmacro.wwl7 xmacro.wwl8 xmacro.wwl9 xmacro.wwl10 xmacro.wwl11 xmacro.wwl12 xmacro.wwl13 xmacro.wwl14 xmacro.wwl15 xmacro.rwl0 xmacro.rwl1 xmacro.rwl2 xmacro.rwl3 xmacro.rwl4 xmacro.rwl5 xmacro.rwl6 xmacro.rwl7 xmacro.rwl8 xmacro.rwl9 xmacro.rwl10 xmacro.rwl11 xmacro.rwl12 xmacro.rwl13 xmacro.rwl14 xmacro.rwl15 xmacro.bl0 xmacro.bl1 xmacro.bl2 xmacro.bl3 xmacro.bl4 xmacro.bl5 xmacro.bl6 xmacro.bl7 xmacro.bl8 xmacro.bl9 xmacro.bl10 xmacro.bl11 xmacro.bl12 xmacro.bl13 xmacro.bl14 xmacro.bl15 xmacro.raq0 xmacro.raq1 xmacro.raq2 xmacro.raq3 xmacro.waq0 xmacro.waq1 xmacro.waq2 xmacro.waq3 xmacro.pch_buf xmacro.vddpg vddp vdda i(VDDP)
tran 0.5u $&sim_end 0 0.5u
rusage totiter traniter tranpoints trantime
.endc

.include bench/readback.sp
.include bench/races.sp
.include bench/inrush.sp
.end
