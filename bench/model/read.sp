URBAL model bench, one read of 0x0000 on the whole macro
* ----------------------------------------------------------------------------
* read.sp  wake and one read on transistors, extracted core
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include build/seq/urbal_seq.sp
.include build/top/urbal_macro_top.sp
.include inputs.sp
.include edges.sp
.include array_ic.sp

* A 1 Tohm shunt on every node lets the operating point converge at slow, as
* in the access bench. It adds about 1 pA a node to the retention currents.
.options rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and macro
* ----------------------------------------------------------------------------
* The macro's blocks sit at the bench's top level (make macro-top). Its pins
* are the bench's nets of the same names. WEN, ADDR and DIN stay low, so
* the read is of word 0, which starts at 0x0000.
VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
Vio  vio  0 {vddp}

XDCLK clk   src_clk   vio 0 sg13g2_buf_2
XDRST rst_n src_rst_n vio 0 sg13g2_buf_2
XDMEN men   src_men   vio 0 sg13g2_buf_2
XDREN ren   src_ren   vio 0 sg13g2_buf_2
VQUIET src_quiet 0 0
XDWEN wen src_quiet vio 0 sg13g2_buf_2
XDA0 addr0 src_quiet vio 0 sg13g2_buf_2
XDA1 addr1 src_quiet vio 0 sg13g2_buf_2
XDA2 addr2 src_quiet vio 0 sg13g2_buf_2
XDA3 addr3 src_quiet vio 0 sg13g2_buf_2
XDD0 din0 src_quiet vio 0 sg13g2_buf_2
XDD1 din1 src_quiet vio 0 sg13g2_buf_2
XDD2 din2 src_quiet vio 0 sg13g2_buf_2
XDD3 din3 src_quiet vio 0 sg13g2_buf_2
XDD4 din4 src_quiet vio 0 sg13g2_buf_2
XDD5 din5 src_quiet vio 0 sg13g2_buf_2
XDD6 din6 src_quiet vio 0 sg13g2_buf_2
XDD7 din7 src_quiet vio 0 sg13g2_buf_2
XDD8 din8 src_quiet vio 0 sg13g2_buf_2
XDD9 din9 src_quiet vio 0 sg13g2_buf_2
XDD10 din10 src_quiet vio 0 sg13g2_buf_2
XDD11 din11 src_quiet vio 0 sg13g2_buf_2
XDD12 din12 src_quiet vio 0 sg13g2_buf_2
XDD13 din13 src_quiet vio 0 sg13g2_buf_2
XDD14 din14 src_quiet vio 0 sg13g2_buf_2
XDD15 din15 src_quiet vio 0 sg13g2_buf_2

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
set wr_singlescale
set wr_vecnames
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ rep_start rep_done rd_buf rwl0 pch_buf xcore.rbl0 xcore.rbl1 xcore.rbl2 xcore.rbl3 xcore.rbl4 xcore.rbl5 xcore.rbl6 xcore.rbl7 xcore.rbl8 xcore.rbl9 xcore.rbl10 xcore.rbl11 xcore.rbl12 xcore.rbl13 xcore.rbl14 xcore.rbl15
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15 i(VDDA) i(VDDP)
tran 0.1n $&t_stop 0 $&t_max
rusage totiter traniter tranpoints trantime
wrdata read.dat clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ rep_start rep_done rd_buf rwl0 pch_buf xcore.rbl0 xcore.rbl1 xcore.rbl2 xcore.rbl3 xcore.rbl4 xcore.rbl5 xcore.rbl6 xcore.rbl7 xcore.rbl8 xcore.rbl9 xcore.rbl10 xcore.rbl11 xcore.rbl12 xcore.rbl13 xcore.rbl14 xcore.rbl15
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15 i(VDDA) i(VDDP)
.endc
.end
