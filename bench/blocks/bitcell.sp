URBAL bitcell bench, read current, leakage and write time
* ----------------------------------------------------------------------------
* bitcell.sp  read current, hold leakage and write time
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-4

VDDP  vddp 0 {vddp}

* ----------------------------------------------------------------------------
* Hold leakage, one cell in each state
* ----------------------------------------------------------------------------
* BL and BLB rest low in retention because the write driver supply is
* gated, which is also the worst case for the VDDA current.
VL0   vl0  0 {vdd}
VL1   vl1  0 {vdd}
XL0   0 0 0 0 vl0 vl0 vl0 0 urbal_bitcell
XL1   0 0 0 0 vl1 vl1 vl1 0 urbal_bitcell

* ----------------------------------------------------------------------------
* Read current, stored 0, RBL held at VDDA
* ----------------------------------------------------------------------------
VRD   vrd  0 {vdd}
VRBL  rblr 0 {vdd}
XR    0 0 0 vddp rblr 0 vrd 0 urbal_bitcell

* ----------------------------------------------------------------------------
* Write through small bitline drivers
* ----------------------------------------------------------------------------
VWR   vwr  0 {vdd}
VD    dsrc 0 pwl(0 0 100n 0 102n {vddp} 3u {vddp} 3.002u 0)
RD    dsrc d  1k
VWWL  wsrc 0 pwl(0 0 1u 0 1.002u {vddp} 2u {vddp} 2.002u 0
+                4u 0 4.002u {vddp} 5u {vddp} 5.002u 0)
RWWL  wsrc wwl 1k
CWWL  wwl  0 25.6f $ wire estimate 128 um

* bitline drivers: BL follows D, BLB is its complement
XDBN  db   d   0   0   sg13_lv_nmos w=0.30u l=0.13u ng=1
XDBP  db   d   vwr vwr sg13_lv_pmos w=0.30u l=0.13u ng=1
XBLN  bl   db  0   0   sg13_lv_nmos w=0.30u l=0.13u ng=1
XBLP  bl   db  vwr vwr sg13_lv_pmos w=0.30u l=0.13u ng=1
XBBN  blb  d   0   0   sg13_lv_nmos w=0.30u l=0.13u ng=1
XBBP  blb  d   vwr vwr sg13_lv_pmos w=0.30u l=0.13u ng=1
CBL   bl   0   16f $ wire estimate 80 um
CBLB  blb  0   16f $ wire estimate 80 um

XW    bl blb wwl 0 vwr vwr vwr 0 urbal_bitcell

* other cells of the column, word lines low
XW1   bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW2   bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW3   bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW4   bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW5   bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW6   bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW7   bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW8   bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW9   bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW10  bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW11  bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW12  bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW13  bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW14  bl blb 0 0 vwr vwr vwr 0 urbal_bitcell
XW15  bl blb 0 0 vwr vwr vwr 0 urbal_bitcell

* ----------------------------------------------------------------------------
* Initial states
* ----------------------------------------------------------------------------
.ic v(xl0.q)=0      v(xl0.qb)={vdd}
.ic v(xl1.q)={vdd}  v(xl1.qb)=0
.ic v(xr.q)=0       v(xr.qb)={vdd}
.ic v(xw.q)=0       v(xw.qb)={vdd}

.control
save i(vl0) i(vl1) i(vrbl) v(vwr) v(vddp) v(wwl) v(xw.q) v(xw.qb) v(bl) v(blb)
tran 2n 6u

* leakage and read current, settled before the first write
let leak0 = -i(vl0)
let leak1 = -i(vl1)
let cell_read = -i(vrbl)
let i0 = -1
let i1 = -1
let ird = -1
meas tran i0 avg leak0 from=0.8u to=0.9u >> meas.log
meas tran i1 avg leak1 from=0.8u to=0.9u >> meas.log
meas tran ird avg cell_read from=0.8u to=0.9u >> meas.log
let i_leak_pa = 1e12 * max(i0, i1)
let i_read_na = 1e9 * ird

* write 1 at the first pulse, write 0 at the second; the later node counts
let half = v(vwr)[0] / 2
let wl_start = v(vddp)[0] / 10
let tq1 = -1
let tqb1 = -1
let tq0 = -1
let tqb0 = -1
meas tran tq1  trig v(wwl) val=wl_start rise=1 targ v(xw.q)  val=half rise=1 >> meas.log
meas tran tqb1 trig v(wwl) val=wl_start rise=1 targ v(xw.qb) val=half fall=1 >> meas.log
meas tran tq0  trig v(wwl) val=wl_start rise=2 targ v(xw.q)  val=half fall=1 >> meas.log
meas tran tqb0 trig v(wwl) val=wl_start rise=2 targ v(xw.qb) val=half rise=1 >> meas.log
let t_first = min(min(tq1, tqb1), min(tq0, tqb0))
let t_write_ns = 1e9 * max(max(tq1, tqb1), max(tq0, tqb0))

if min(i0, i1) > 0 and ird > 0
  echo "i_read_na = $&i_read_na"
  echo "i_leak_pa = $&i_leak_pa"
else
  echo "bitcell: current measurement failed"
end
if t_first > 0
  echo "t_write_ns = $&t_write_ns"
else
  echo "bitcell: write did not complete"
end
.endc

.end
