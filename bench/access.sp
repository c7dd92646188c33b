URBAL access bench, read 0x0000 after 0xFFFF and back
* ----------------------------------------------------------------------------
* access.sp  read access time and column match
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include spice/urbal_macro.sp
.include bench/stimulus/access.sp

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
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xmacro.xcore.rbl0 xmacro.xcore.rbl1 xmacro.xcore.rbl2 xmacro.xcore.rbl3 xmacro.xcore.rbl4 xmacro.xcore.rbl5 xmacro.xcore.rbl6 xmacro.xcore.rbl7 xmacro.xcore.rbl8 xmacro.xcore.rbl9 xmacro.xcore.rbl10 xmacro.xcore.rbl11 xmacro.xcore.rbl12 xmacro.xcore.rbl13 xmacro.xcore.rbl14 xmacro.xcore.rbl15 xmacro.rwl0 xmacro.rwl1 xmacro.rwl2 xmacro.rwl3 xmacro.rwl4 xmacro.rwl5 xmacro.rwl6 xmacro.rwl7 xmacro.rwl8 xmacro.rwl9 xmacro.rwl10 xmacro.rwl11 xmacro.rwl12 xmacro.rwl13 xmacro.rwl14 xmacro.rwl15 vddp vdda
tran 0.1u $&sim_end 0 0.1u
rusage totiter traniter tranpoints trantime

* ----------------------------------------------------------------------------
* Signals for the timing measures
* ----------------------------------------------------------------------------

let row = read_addr1
let rwl_sel = v(xmacro.rwl$&row)
let c = 0
while c < 16
  let rbl$&c = v(xmacro.xcore.rbl$&c)
  let c = c + 1
end
.endc

.include bench/read_timing.sp
.include bench/readback.sp
.end
