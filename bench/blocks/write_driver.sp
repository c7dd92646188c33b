URBAL write driver bench, bitline settling
* ----------------------------------------------------------------------------
* write_driver.sp  bitline pair write and settling
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VP     vp    0  {vddp}
VAG    vag   0  {vdd}
VLK    vlk   0  {vdd}
VA     va    0  {vdd}

* ----------------------------------------------------------------------------
* Data through a kit buffer at VDDP
* ----------------------------------------------------------------------------
VD     sd    0  pwl(0 0 100n 0 101n {vddp} 2100n {vddp} 2101n 0)
XBD    d     sd vp 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Driver on a 16-cell column
* ----------------------------------------------------------------------------
XWD    d bl blb vag 0 urbal_write_driver
* wire estimate, 80 um bitline
CWBL   bl    0  16f
CWBLB  blb   0  16f
* Word 0 is written with its write word line held at VDDP, so the cell
* fights the driver from the first edge. The other cells hold mixed data.
XC0    bl blb vp 0 va va va 0 urbal_bitcell
XC1    bl blb 0  0 va va va 0 urbal_bitcell
XC2    bl blb 0  0 va va va 0 urbal_bitcell
XC3    bl blb 0  0 va va va 0 urbal_bitcell
XC4    bl blb 0  0 va va va 0 urbal_bitcell
XC5    bl blb 0  0 va va va 0 urbal_bitcell
XC6    bl blb 0  0 va va va 0 urbal_bitcell
XC7    bl blb 0  0 va va va 0 urbal_bitcell
XC8    bl blb 0  0 va va va 0 urbal_bitcell
XC9    bl blb 0  0 va va va 0 urbal_bitcell
XC10   bl blb 0  0 va va va 0 urbal_bitcell
XC11   bl blb 0  0 va va va 0 urbal_bitcell
XC12   bl blb 0  0 va va va 0 urbal_bitcell
XC13   bl blb 0  0 va va va 0 urbal_bitcell
XC14   bl blb 0  0 va va va 0 urbal_bitcell
XC15   bl blb 0  0 va va va 0 urbal_bitcell

* ----------------------------------------------------------------------------
* Unloaded driver for leakage
* ----------------------------------------------------------------------------
XLK    d lbl lblb vlk 0 urbal_write_driver
CLBL   lbl   0  16f
CLBLB  lblb  0  16f

.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0

.tran 0.2n 4100n
.save v(vp) v(va) v(d) v(bl) v(blb) v(xc0.q) i(vlk)

.control
run
let vdda = v(va)[0]
let vmid = v(vp)[0]/2
let near_high = 0.95*vdda
let near_low = 0.05*vdda

* rising D: BL to VDDAG, BLB to ground
meas tran tdr when v(d)=vmid rise=1
meas tran tblr when v(bl)=near_high cross=last from=100n to=2100n
meas tran tbbf when v(blb)=near_low cross=last from=100n to=2100n
meas tran q1 find v(xc0.q) at=2000n

* falling D
meas tran tdf when v(d)=vmid fall=1
meas tran tblf when v(bl)=near_low cross=last from=2100n to=4100n
meas tran tbbr when v(blb)=near_high cross=last from=2100n to=4100n
meas tran q0 find v(xc0.q) at=4000n

* static supply current of the unloaded driver
meas tran ihigh avg i(vlk) from=1500n to=2000n
meas tran ilow avg i(vlk) from=3500n to=4000n

let t_settle_ns = max(max(tblr, tbbf) - tdr, max(tblf, tbbr) - tdf)*1e9
let q_write1_mv = q1*1e3
let q_write0_mv = q0*1e3
let i_leak_d1_pa = -ihigh*1e12
let i_leak_d0_pa = -ilow*1e12
echo "t_settle_ns = $&t_settle_ns"
echo "q_write1_mv = $&q_write1_mv"
echo "q_write0_mv = $&q_write0_mv"
echo "i_leak_d1_pa = $&i_leak_d1_pa"
echo "i_leak_d0_pa = $&i_leak_d0_pa"
.endc
.end
