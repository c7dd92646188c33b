URBAL model bench, cell flip time on a write
* ----------------------------------------------------------------------------
* write.sp  write of 0 into a row holding 0xFFFF
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include inputs.sp
.include edges.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VAG  vag  0 {vdd}
VPG  vpg  0 {vddp}
VLOW low  0 0

* ----------------------------------------------------------------------------
* Write word line from the write decoder's output stage
* ----------------------------------------------------------------------------
* edges.sp gives src_wsel, a decoder output edge through a kit gate on the
* gated rail.
XDSEL wsel src_wsel vpg 0 sg13g2_buf_1
XWWL wsel low wwl vpg 0 urbal_wl_driver
CWWWL wwl 0 26f

* ----------------------------------------------------------------------------
* Row of 16 cells, each on a driven bitline pair
* ----------------------------------------------------------------------------
* The drivers hold D low from the start, so the bitlines have settled
* before the word line rises, as after a write edge. The read port rests
* with RWL low and RBL and VGND at VDDA.
XWD0 low bl0 blb0 vag 0 urbal_write_driver
XWD1 low bl1 blb1 vag 0 urbal_write_driver
XWD2 low bl2 blb2 vag 0 urbal_write_driver
XWD3 low bl3 blb3 vag 0 urbal_write_driver
XWD4 low bl4 blb4 vag 0 urbal_write_driver
XWD5 low bl5 blb5 vag 0 urbal_write_driver
XWD6 low bl6 blb6 vag 0 urbal_write_driver
XWD7 low bl7 blb7 vag 0 urbal_write_driver
XWD8 low bl8 blb8 vag 0 urbal_write_driver
XWD9 low bl9 blb9 vag 0 urbal_write_driver
XWD10 low bl10 blb10 vag 0 urbal_write_driver
XWD11 low bl11 blb11 vag 0 urbal_write_driver
XWD12 low bl12 blb12 vag 0 urbal_write_driver
XWD13 low bl13 blb13 vag 0 urbal_write_driver
XWD14 low bl14 blb14 vag 0 urbal_write_driver
XWD15 low bl15 blb15 vag 0 urbal_write_driver
CBL0 bl0 0 16f
CBLB0 blb0 0 16f
CBL1 bl1 0 16f
CBLB1 blb1 0 16f
CBL2 bl2 0 16f
CBLB2 blb2 0 16f
CBL3 bl3 0 16f
CBLB3 blb3 0 16f
CBL4 bl4 0 16f
CBLB4 blb4 0 16f
CBL5 bl5 0 16f
CBLB5 blb5 0 16f
CBL6 bl6 0 16f
CBLB6 blb6 0 16f
CBL7 bl7 0 16f
CBLB7 blb7 0 16f
CBL8 bl8 0 16f
CBLB8 blb8 0 16f
CBL9 bl9 0 16f
CBLB9 blb9 0 16f
CBL10 bl10 0 16f
CBLB10 blb10 0 16f
CBL11 bl11 0 16f
CBLB11 blb11 0 16f
CBL12 bl12 0 16f
CBLB12 blb12 0 16f
CBL13 bl13 0 16f
CBLB13 blb13 0 16f
CBL14 bl14 0 16f
CBLB14 blb14 0 16f
CBL15 bl15 0 16f
CBLB15 blb15 0 16f
XC0 bl0 blb0 wwl low vdda vdda vdda 0 urbal_bitcell
XC1 bl1 blb1 wwl low vdda vdda vdda 0 urbal_bitcell
XC2 bl2 blb2 wwl low vdda vdda vdda 0 urbal_bitcell
XC3 bl3 blb3 wwl low vdda vdda vdda 0 urbal_bitcell
XC4 bl4 blb4 wwl low vdda vdda vdda 0 urbal_bitcell
XC5 bl5 blb5 wwl low vdda vdda vdda 0 urbal_bitcell
XC6 bl6 blb6 wwl low vdda vdda vdda 0 urbal_bitcell
XC7 bl7 blb7 wwl low vdda vdda vdda 0 urbal_bitcell
XC8 bl8 blb8 wwl low vdda vdda vdda 0 urbal_bitcell
XC9 bl9 blb9 wwl low vdda vdda vdda 0 urbal_bitcell
XC10 bl10 blb10 wwl low vdda vdda vdda 0 urbal_bitcell
XC11 bl11 blb11 wwl low vdda vdda vdda 0 urbal_bitcell
XC12 bl12 blb12 wwl low vdda vdda vdda 0 urbal_bitcell
XC13 bl13 blb13 wwl low vdda vdda vdda 0 urbal_bitcell
XC14 bl14 blb14 wwl low vdda vdda vdda 0 urbal_bitcell
XC15 bl15 blb15 wwl low vdda vdda vdda 0 urbal_bitcell

.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)={vdd} v(xc15.qb)=0

.control
set wr_singlescale
set wr_vecnames
save wwl xc0.q xc0.qb xc1.q xc1.qb xc2.q xc2.qb xc3.q xc3.qb xc4.q xc4.qb xc5.q xc5.qb xc6.q xc6.qb xc7.q xc7.qb xc8.q xc8.qb xc9.q xc9.qb xc10.q xc10.qb xc11.q xc11.qb xc12.q xc12.qb xc13.q xc13.qb xc14.q xc14.qb xc15.q xc15.qb
tran 0.01n $&t_stop 0 $&t_max
rusage totiter traniter tranpoints trantime
wrdata write.dat wwl xc0.q xc0.qb xc1.q xc1.qb xc2.q xc2.qb xc3.q xc3.qb xc4.q xc4.qb xc5.q xc5.qb xc6.q xc6.qb xc7.q xc7.qb xc8.q xc8.qb xc9.q xc9.qb xc10.q xc10.qb xc11.q xc11.qb xc12.q xc12.qb xc13.q xc13.qb xc14.q xc14.qb xc15.q xc15.qb
.endc
.end
