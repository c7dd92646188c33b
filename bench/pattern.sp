URBAL pattern bench, checkerboard and inverse on words 0, 6, 9 and 15, the inverse read after sleep
* ----------------------------------------------------------------------------
* pattern.sp  whole-macro write and read-back of four words
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include build/top/urbal_macro_top.sp
.include bench/stimulus/pattern.sp

* A 1 Tohm shunt on every node lets the operating point converge at slow,
* where cold leakage leaves some device-internal nodes almost floating. It
* adds about 1 pA per node, so the hold bench runs without it.
.options rshunt=1e12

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

.control
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 raq0 raq1 raq2 raq3 waq0 waq1 waq2 waq3 pch_buf vddpg vddp vdda i(VDDP)
tran 0.5u $&sim_end 0 0.5u
rusage totiter traniter tranpoints trantime
.endc

.include bench/measure/readback.sp
.include bench/measure/races.sp
.include bench/measure/inrush.sp
.end
