URBAL access bench, read 0x0000 after 0xFFFF and back
* ----------------------------------------------------------------------------
* access.sp  read access time and column match
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include build/top/urbal_macro_top.sp
.include bench/stimulus/access.sp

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
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xcore.rbl0 xcore.rbl1 xcore.rbl2 xcore.rbl3 xcore.rbl4 xcore.rbl5 xcore.rbl6 xcore.rbl7 xcore.rbl8 xcore.rbl9 xcore.rbl10 xcore.rbl11 xcore.rbl12 xcore.rbl13 xcore.rbl14 xcore.rbl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp vdda so0
tran 0.1u $&sim_end 0 0.1u
rusage totiter traniter tranpoints trantime

* Column 0 through the read of 0x0000, for the datasheet's read plot
wrdata read_wave.dat v(rwl2) v(xcore.rbl0) v(so0) v(dout0)

* ----------------------------------------------------------------------------
* Signals for the timing measures
* ----------------------------------------------------------------------------

let row = read_addr1
let rwl_sel = v(rwl$&row)
let c = 0
while c < 16
  let rbl$&c = v(xcore.rbl$&c)
  let c = c + 1
end
.endc

.include bench/measure/read_timing.sp
.include bench/measure/readback.sp
.end
