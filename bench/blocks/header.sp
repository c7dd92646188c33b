URBAL header bench, wake time and off current
* ----------------------------------------------------------------------------
* header.sp  header wake, droop and off current
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VP     vp    0  {vddp}
VA     va    0  {vdd}

* ----------------------------------------------------------------------------
* Sleep and data through kit buffers at VDDP
* ----------------------------------------------------------------------------
VSL    ssl   0  pwl(0 {vddp} 20n {vddp} 21n 0)
XBSL   sleep ssl vp 0 sg13g2_buf_8
VAD0   sa0  0  pwl(0 0 300n 0 301n {vddp})
XBA0   a0   sa0 vp 0 sg13g2_buf_1
VAD1   sa1  0  pwl(0 0 300n 0 301n {vddp})
XBA1   a1   sa1 vp 0 sg13g2_buf_1
VAD2   sa2  0  pwl(0 0 300n 0 301n {vddp})
XBA2   a2   sa2 vp 0 sg13g2_buf_1
VAD3   sa3  0  pwl(0 0 300n 0 301n {vddp})
XBA3   a3   sa3 vp 0 sg13g2_buf_1
VST    sst   0  pwl(0 0 300n 0 301n {vddp} 340n {vddp} 341n 0)
XBST   start sst vp 0 sg13g2_buf_1
VEN    sen   0  pwl(0 0 310n 0 311n {vddp} 330n {vddp} 331n 0)
XBEN   en    sen vp 0 sg13g2_buf_1
VIDLE  idle  0  0
VD     sd    0  pwl(0 0 400n 0 401n {vddp})
XBD    d     sd vp 0 sg13g2_buf_4
VWW    sww   0  pwl(0 0 410n 0 411n {vddp})
XBWW   wwl   sww vp 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Periphery header and its gated rail
* ----------------------------------------------------------------------------
* Rail load: two decoders, two replicas and 34 word-line drivers as
* transistors, each word line with 40 fF, and 400 um of rail wire.
* No decoupling capacitor is added.
XHP    sleep vp vpg vp 0 urbal_header ng=16 l=0.50u
CWPG   vpg   0  80f
XDEC0  a0 a1 a2 a3 en d0wl0 d0wl1 d0wl2 d0wl3 d0wl4 d0wl5 d0wl6 d0wl7 d0wl8 d0wl9 d0wl10 d0wl11 d0wl12 d0wl13 d0wl14 d0wl15 vpg 0 urbal_decoder
XREP0  start done0 vpg 0 urbal_replica
XWL0_0   d0wl0   sleep row0_0   vpg 0 urbal_wl_driver
CROW0_0  row0_0   0 40f
XWL0_1   d0wl1   sleep row0_1   vpg 0 urbal_wl_driver
CROW0_1  row0_1   0 40f
XWL0_2   d0wl2   sleep row0_2   vpg 0 urbal_wl_driver
CROW0_2  row0_2   0 40f
XWL0_3   d0wl3   sleep row0_3   vpg 0 urbal_wl_driver
CROW0_3  row0_3   0 40f
XWL0_4   d0wl4   sleep row0_4   vpg 0 urbal_wl_driver
CROW0_4  row0_4   0 40f
XWL0_5   d0wl5   sleep row0_5   vpg 0 urbal_wl_driver
CROW0_5  row0_5   0 40f
XWL0_6   d0wl6   sleep row0_6   vpg 0 urbal_wl_driver
CROW0_6  row0_6   0 40f
XWL0_7   d0wl7   sleep row0_7   vpg 0 urbal_wl_driver
CROW0_7  row0_7   0 40f
XWL0_8   d0wl8   sleep row0_8   vpg 0 urbal_wl_driver
CROW0_8  row0_8   0 40f
XWL0_9   d0wl9   sleep row0_9   vpg 0 urbal_wl_driver
CROW0_9  row0_9   0 40f
XWL0_10  d0wl10  sleep row0_10  vpg 0 urbal_wl_driver
CROW0_10 row0_10  0 40f
XWL0_11  d0wl11  sleep row0_11  vpg 0 urbal_wl_driver
CROW0_11 row0_11  0 40f
XWL0_12  d0wl12  sleep row0_12  vpg 0 urbal_wl_driver
CROW0_12 row0_12  0 40f
XWL0_13  d0wl13  sleep row0_13  vpg 0 urbal_wl_driver
CROW0_13 row0_13  0 40f
XWL0_14  d0wl14  sleep row0_14  vpg 0 urbal_wl_driver
CROW0_14 row0_14  0 40f
XWL0_15  d0wl15  sleep row0_15  vpg 0 urbal_wl_driver
CROW0_15 row0_15  0 40f
XDEC1  idle idle idle idle idle d1wl0 d1wl1 d1wl2 d1wl3 d1wl4 d1wl5 d1wl6 d1wl7 d1wl8 d1wl9 d1wl10 d1wl11 d1wl12 d1wl13 d1wl14 d1wl15 vpg 0 urbal_decoder
XREP1  idle done1 vpg 0 urbal_replica
XWL1_0   d1wl0   sleep row1_0   vpg 0 urbal_wl_driver
CROW1_0  row1_0   0 40f
XWL1_1   d1wl1   sleep row1_1   vpg 0 urbal_wl_driver
CROW1_1  row1_1   0 40f
XWL1_2   d1wl2   sleep row1_2   vpg 0 urbal_wl_driver
CROW1_2  row1_2   0 40f
XWL1_3   d1wl3   sleep row1_3   vpg 0 urbal_wl_driver
CROW1_3  row1_3   0 40f
XWL1_4   d1wl4   sleep row1_4   vpg 0 urbal_wl_driver
CROW1_4  row1_4   0 40f
XWL1_5   d1wl5   sleep row1_5   vpg 0 urbal_wl_driver
CROW1_5  row1_5   0 40f
XWL1_6   d1wl6   sleep row1_6   vpg 0 urbal_wl_driver
CROW1_6  row1_6   0 40f
XWL1_7   d1wl7   sleep row1_7   vpg 0 urbal_wl_driver
CROW1_7  row1_7   0 40f
XWL1_8   d1wl8   sleep row1_8   vpg 0 urbal_wl_driver
CROW1_8  row1_8   0 40f
XWL1_9   d1wl9   sleep row1_9   vpg 0 urbal_wl_driver
CROW1_9  row1_9   0 40f
XWL1_10  d1wl10  sleep row1_10  vpg 0 urbal_wl_driver
CROW1_10 row1_10  0 40f
XWL1_11  d1wl11  sleep row1_11  vpg 0 urbal_wl_driver
CROW1_11 row1_11  0 40f
XWL1_12  d1wl12  sleep row1_12  vpg 0 urbal_wl_driver
CROW1_12 row1_12  0 40f
XWL1_13  d1wl13  sleep row1_13  vpg 0 urbal_wl_driver
CROW1_13 row1_13  0 40f
XWL1_14  d1wl14  sleep row1_14  vpg 0 urbal_wl_driver
CROW1_14 row1_14  0 40f
XWL1_15  d1wl15  sleep row1_15  vpg 0 urbal_wl_driver
CROW1_15 row1_15  0 40f
XWLS0  idle sleep rows0 vpg 0 urbal_wl_driver
CROWS0 rows0 0 40f
XWLS1  idle sleep rows1 vpg 0 urbal_wl_driver
CROWS1 rows1 0 40f

* ----------------------------------------------------------------------------
* Array header and 16 write drivers
* ----------------------------------------------------------------------------
* Each column carries 80 um of wire on each bitline, the cell being written
* and the drains of the 15 other access devices, lumped as one 15-finger
* NMOS of 0.3 um fingers. The write word line is held low in sleep and rises
* 10 ns after D, as in a write access. A word line held high in sleep lets
* the cells back-drive VDDAG through the driver PMOS.
XHA    sleep va vag vp 0 urbal_header ng=16
XWD0   d bl0   blb0   vag 0 urbal_write_driver
CBL0   bl0   0 16f
CBLB0  blb0   0 16f
XC0    bl0   blb0   wwl 0 va va va 0 urbal_bitcell
XJL0   bl0   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR0   blb0   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD1   d bl1   blb1   vag 0 urbal_write_driver
CBL1   bl1   0 16f
CBLB1  blb1   0 16f
XC1    bl1   blb1   wwl 0 va va va 0 urbal_bitcell
XJL1   bl1   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR1   blb1   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD2   d bl2   blb2   vag 0 urbal_write_driver
CBL2   bl2   0 16f
CBLB2  blb2   0 16f
XC2    bl2   blb2   wwl 0 va va va 0 urbal_bitcell
XJL2   bl2   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR2   blb2   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD3   d bl3   blb3   vag 0 urbal_write_driver
CBL3   bl3   0 16f
CBLB3  blb3   0 16f
XC3    bl3   blb3   wwl 0 va va va 0 urbal_bitcell
XJL3   bl3   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR3   blb3   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD4   d bl4   blb4   vag 0 urbal_write_driver
CBL4   bl4   0 16f
CBLB4  blb4   0 16f
XC4    bl4   blb4   wwl 0 va va va 0 urbal_bitcell
XJL4   bl4   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR4   blb4   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD5   d bl5   blb5   vag 0 urbal_write_driver
CBL5   bl5   0 16f
CBLB5  blb5   0 16f
XC5    bl5   blb5   wwl 0 va va va 0 urbal_bitcell
XJL5   bl5   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR5   blb5   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD6   d bl6   blb6   vag 0 urbal_write_driver
CBL6   bl6   0 16f
CBLB6  blb6   0 16f
XC6    bl6   blb6   wwl 0 va va va 0 urbal_bitcell
XJL6   bl6   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR6   blb6   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD7   d bl7   blb7   vag 0 urbal_write_driver
CBL7   bl7   0 16f
CBLB7  blb7   0 16f
XC7    bl7   blb7   wwl 0 va va va 0 urbal_bitcell
XJL7   bl7   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR7   blb7   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD8   d bl8   blb8   vag 0 urbal_write_driver
CBL8   bl8   0 16f
CBLB8  blb8   0 16f
XC8    bl8   blb8   wwl 0 va va va 0 urbal_bitcell
XJL8   bl8   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR8   blb8   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD9   d bl9   blb9   vag 0 urbal_write_driver
CBL9   bl9   0 16f
CBLB9  blb9   0 16f
XC9    bl9   blb9   wwl 0 va va va 0 urbal_bitcell
XJL9   bl9   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR9   blb9   0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD10  d bl10  blb10  vag 0 urbal_write_driver
CBL10  bl10  0 16f
CBLB10 blb10  0 16f
XC10   bl10  blb10  wwl 0 va va va 0 urbal_bitcell
XJL10  bl10  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR10  blb10  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD11  d bl11  blb11  vag 0 urbal_write_driver
CBL11  bl11  0 16f
CBLB11 blb11  0 16f
XC11   bl11  blb11  wwl 0 va va va 0 urbal_bitcell
XJL11  bl11  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR11  blb11  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD12  d bl12  blb12  vag 0 urbal_write_driver
CBL12  bl12  0 16f
CBLB12 blb12  0 16f
XC12   bl12  blb12  wwl 0 va va va 0 urbal_bitcell
XJL12  bl12  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR12  blb12  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD13  d bl13  blb13  vag 0 urbal_write_driver
CBL13  bl13  0 16f
CBLB13 blb13  0 16f
XC13   bl13  blb13  wwl 0 va va va 0 urbal_bitcell
XJL13  bl13  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR13  blb13  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD14  d bl14  blb14  vag 0 urbal_write_driver
CBL14  bl14  0 16f
CBLB14 blb14  0 16f
XC14   bl14  blb14  wwl 0 va va va 0 urbal_bitcell
XJL14  bl14  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR14  blb14  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XWD15  d bl15  blb15  vag 0 urbal_write_driver
CBL15  bl15  0 16f
CBLB15 blb15  0 16f
XC15   bl15  blb15  wwl 0 va va va 0 urbal_bitcell
XJL15  bl15  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XJR15  blb15  0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15

* ----------------------------------------------------------------------------
* Off current, output held at ground
* ----------------------------------------------------------------------------
XOFP   vp vp ofp vp 0 urbal_header ng=16 l=0.50u
VOFP   ofp   0  0
XOFA   vp va ofa vp 0 urbal_header ng=16
VOFA   ofa   0  0

* ----------------------------------------------------------------------------
* On resistance
* ----------------------------------------------------------------------------
XRNP   0 vp rnp vp 0 urbal_header ng=16 l=0.50u
IRNP   rnp   0  1m
XRNA   0 va rna vp 0 urbal_header ng=16
IRNA   rna   0  10u

.ic v(vpg)=0 v(vag)=0 v(xc0.q)=0 v(xc1.q)=0 v(xc2.q)=0 v(xc3.q)=0
.ic v(xc4.q)=0 v(xc5.q)=0 v(xc6.q)=0 v(xc7.q)=0 v(xc8.q)=0 v(xc9.q)=0
.ic v(xc10.q)=0 v(xc11.q)=0 v(xc12.q)=0 v(xc13.q)=0 v(xc14.q)=0 v(xc15.q)=0

.tran 0.1n 1400n
.save i(vp) v(vp) v(va) v(sleep) v(start) v(d) v(vpg) v(vag) v(rnp) v(rna) i(vofp) i(vofa) v(xc0.q)

.control
run
let vddp = v(vp)[0]
let vdda = v(va)[0]
let vmid = vddp/2
let p_ready = 0.95*vddp
let a_ready = 0.95*vdda

* wake from the SLEEP edge
meas tran tsl when v(sleep)=vmid fall=1
meas tran tpg when v(vpg)=p_ready rise=1
meas tran tag when v(vag)=a_ready rise=1
let t_wake_ns = (tpg - tsl)*1e9
let t_wake_vddag_ns = (tag - tsl)*1e9
meas tran ipeak min i(vp) from=15n to=290n
let i_rush_ma = -ipeak*1e3

* rail droop during a decoder access and a 16-column write
meas tran pgmin min v(vpg) from=295n to=395n
meas tran agmin min v(vag) from=395n to=1400n
meas tran q0 find v(xc0.q) at=1390n
let droop_vddpg_mv = (vddp - pgmin)*1e3
let droop_vddag_mv = (vdda - agmin)*1e3
let q_written_mv = q0*1e3

* off current and on resistance
meas tran iofp avg i(vofp) from=1300n to=1400n
meas tran iofa avg i(vofa) from=1300n to=1400n
meas tran vrnp avg v(rnp) from=1300n to=1400n
meas tran vrna avg v(rna) from=1300n to=1400n
let i_off_vddp_na = iofp*1e9
let i_off_vdda_na = iofa*1e9
let r_on_vddp_ohm = (vddp - vrnp)/1m
let r_on_vdda_ohm = (vdda - vrna)/10u
echo "t_wake_ns = $&t_wake_ns"
echo "t_wake_vddag_ns = $&t_wake_vddag_ns"
echo "i_rush_ma = $&i_rush_ma"
echo "droop_vddpg_mv = $&droop_vddpg_mv"
echo "droop_vddag_mv = $&droop_vddag_mv"
echo "q_written_mv = $&q_written_mv"
echo "i_off_vddp_na = $&i_off_vddp_na"
echo "i_off_vdda_na = $&i_off_vdda_na"
echo "r_on_vddp_ohm = $&r_on_vddp_ohm"
echo "r_on_vdda_ohm = $&r_on_vdda_ohm"
.endc
.end
