URBAL decoder bench, decode delay and replica margin
* ----------------------------------------------------------------------------
* decoder.sp  decoder and replica timing
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The decoder and the replica have sources of their own, so their charge is
* measured apart from the word-line drivers.
VP     vp    0  {vddp}
VDEC   vdec  0  {vddp}
VREP   vrep  0  {vddp}
VPG    vpg   0  {vddp}
VSLP   sleep 0  0

* ----------------------------------------------------------------------------
* Stimulus through kit buffers at VDDP
* ----------------------------------------------------------------------------
* Address and START change together at each rising clock edge. EN is held
* high over the first five edges to time the address path alone. After 220 ns
* EN is timed alone, and one access then runs as the sequencer orders it.
VA0    sa0   0  pwl(0 0 20n 0 21n {vddp} 60n {vddp} 61n 0 100n 0 101n {vddp} 140n {vddp} 141n 0 180n 0 181n {vddp} 260n {vddp} 261n 0 300n 0 301n {vddp})
VA1    sa1   0  pwl(0 0 20n 0 21n {vddp} 60n {vddp} 61n 0 140n 0 141n {vddp} 180n {vddp} 181n 0 260n 0 261n {vddp} 300n {vddp} 301n 0)
VA2    sa2   0  pwl(0 0 20n 0 21n {vddp} 60n {vddp} 61n 0 100n 0 101n {vddp} 140n {vddp} 141n 0 180n 0 181n {vddp} 260n {vddp} 261n 0 300n 0 301n {vddp})
VA3    sa3   0  pwl(0 0 20n 0 21n {vddp} 60n {vddp} 61n 0 140n 0 141n {vddp} 180n {vddp} 181n 0 260n 0 261n {vddp} 300n {vddp} 301n 0)
VST    sst   0  pwl(0 0 20n 0 21n {vddp} 40n {vddp} 41n 0 60n 0 61n {vddp} 80n {vddp} 81n 0 100n 0 101n {vddp} 120n {vddp} 121n 0 140n 0 141n {vddp} 160n {vddp} 161n 0 180n 0 181n {vddp} 200n {vddp} 201n 0 300n 0 301n {vddp} 320n {vddp} 321n 0)
VEN    sen   0  pwl(0 {vddp} 220n {vddp} 221n 0 230n 0 231n {vddp} 250n {vddp} 251n 0 310n 0 311n {vddp} 330n {vddp} 331n 0)
XBA0   a0  sa0 vp 0 sg13g2_buf_1
XBA1   a1  sa1 vp 0 sg13g2_buf_1
XBA2   a2  sa2 vp 0 sg13g2_buf_1
XBA3   a3  sa3 vp 0 sg13g2_buf_1
XBST   start sst vp 0 sg13g2_buf_1
XBEN   en    sen vp 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Decoder and replica
* ----------------------------------------------------------------------------
XDEC   a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdec 0 urbal_decoder
XREP   start done vrep 0 urbal_replica
XSEQ   seqin done vp 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Word-line drivers as decoder load
* ----------------------------------------------------------------------------
XWL0   wl0   sleep row0   vpg 0 urbal_wl_driver
XWL1   wl1   sleep row1   vpg 0 urbal_wl_driver
XWL2   wl2   sleep row2   vpg 0 urbal_wl_driver
XWL3   wl3   sleep row3   vpg 0 urbal_wl_driver
XWL4   wl4   sleep row4   vpg 0 urbal_wl_driver
XWL5   wl5   sleep row5   vpg 0 urbal_wl_driver
XWL6   wl6   sleep row6   vpg 0 urbal_wl_driver
XWL7   wl7   sleep row7   vpg 0 urbal_wl_driver
XWL8   wl8   sleep row8   vpg 0 urbal_wl_driver
XWL9   wl9   sleep row9   vpg 0 urbal_wl_driver
XWL10  wl10  sleep row10  vpg 0 urbal_wl_driver
XWL11  wl11  sleep row11  vpg 0 urbal_wl_driver
XWL12  wl12  sleep row12  vpg 0 urbal_wl_driver
XWL13  wl13  sleep row13  vpg 0 urbal_wl_driver
XWL14  wl14  sleep row14  vpg 0 urbal_wl_driver
XWL15  wl15  sleep row15  vpg 0 urbal_wl_driver
CROW0   row0   0 40f
CROW1   row1   0 40f
CROW2   row2   0 40f
CROW3   row3   0 40f
CROW4   row4   0 40f
CROW5   row5   0 40f
CROW6   row6   0 40f
CROW7   row7   0 40f
CROW8   row8   0 40f
CROW9   row9   0 40f
CROW10  row10  0 40f
CROW11  row11  0 40f
CROW12  row12  0 40f
CROW13  row13  0 40f
CROW14  row14  0 40f
CROW15  row15  0 40f

.tran 20p 360n
.save v(vp) v(a0) v(start) v(en) v(done) i(vdec) i(vrep) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

.control
run
let vpeak = v(vp)[0]
let vmid = vpeak/2
let vlo = 0.1*vpeak
let vhi = 0.9*vpeak
let total = v(wl0) + v(wl1) + v(wl2) + v(wl3) + v(wl4) + v(wl5) + v(wl6) + v(wl7) + v(wl8) + v(wl9) + v(wl10) + v(wl11) + v(wl12) + v(wl13) + v(wl14) + v(wl15)

* address windows, EN high
* An output set has settled once the summed error of all 16 outputs against
* their final levels stays below 10 % of VDDP.
let t_decode_ns = 0
let done_rise_ns = 0
let done_fall_ns = 0
let miss1 = total - 2*v(wl15) + vpeak
meas tran ta1 when v(a0)=vmid cross=1 from=20n to=35n
meas tran ts1 when miss1=vlo cross=last from=20n to=39n
meas tran td1 when v(done)=vmid rise=1 from=20n to=39n
meas tran tsr1 when v(start)=vmid rise=1 from=20n to=39n
meas tran tsf1 when v(start)=vmid fall=1 from=39n to=59n
meas tran tdf1 when v(done)=vmid fall=1 from=39n to=59n
let t_decode_ns = max(t_decode_ns, (ts1 - ta1)*1e9)
let margin_ns = (td1 - ts1)*1e9
let done_rise_ns = max(done_rise_ns, (td1 - tsr1)*1e9)
let done_fall_ns = max(done_fall_ns, (tdf1 - tsf1)*1e9)
let miss2 = total - 2*v(wl0) + vpeak
meas tran ta2 when v(a0)=vmid cross=1 from=60n to=75n
meas tran ts2 when miss2=vlo cross=last from=60n to=79n
meas tran td2 when v(done)=vmid rise=1 from=60n to=79n
meas tran tsr2 when v(start)=vmid rise=1 from=60n to=79n
meas tran tsf2 when v(start)=vmid fall=1 from=79n to=99n
meas tran tdf2 when v(done)=vmid fall=1 from=79n to=99n
let t_decode_ns = max(t_decode_ns, (ts2 - ta2)*1e9)
let margin_ns = min(margin_ns, (td2 - ts2)*1e9)
let done_rise_ns = max(done_rise_ns, (td2 - tsr2)*1e9)
let done_fall_ns = max(done_fall_ns, (tdf2 - tsf2)*1e9)
let miss3 = total - 2*v(wl5) + vpeak
meas tran ta3 when v(a0)=vmid cross=1 from=100n to=115n
meas tran ts3 when miss3=vlo cross=last from=100n to=119n
meas tran td3 when v(done)=vmid rise=1 from=100n to=119n
meas tran tsr3 when v(start)=vmid rise=1 from=100n to=119n
meas tran tsf3 when v(start)=vmid fall=1 from=119n to=139n
meas tran tdf3 when v(done)=vmid fall=1 from=119n to=139n
let t_decode_ns = max(t_decode_ns, (ts3 - ta3)*1e9)
let margin_ns = min(margin_ns, (td3 - ts3)*1e9)
let done_rise_ns = max(done_rise_ns, (td3 - tsr3)*1e9)
let done_fall_ns = max(done_fall_ns, (tdf3 - tsf3)*1e9)
let miss4 = total - 2*v(wl10) + vpeak
meas tran ta4 when v(a0)=vmid cross=1 from=140n to=155n
meas tran ts4 when miss4=vlo cross=last from=140n to=159n
meas tran td4 when v(done)=vmid rise=1 from=140n to=159n
meas tran tsr4 when v(start)=vmid rise=1 from=140n to=159n
meas tran tsf4 when v(start)=vmid fall=1 from=159n to=179n
meas tran tdf4 when v(done)=vmid fall=1 from=159n to=179n
let t_decode_ns = max(t_decode_ns, (ts4 - ta4)*1e9)
let margin_ns = min(margin_ns, (td4 - ts4)*1e9)
let done_rise_ns = max(done_rise_ns, (td4 - tsr4)*1e9)
let done_fall_ns = max(done_fall_ns, (tdf4 - tsf4)*1e9)
let miss5 = total - 2*v(wl5) + vpeak
meas tran ta5 when v(a0)=vmid cross=1 from=180n to=195n
meas tran ts5 when miss5=vlo cross=last from=180n to=199n
meas tran td5 when v(done)=vmid rise=1 from=180n to=199n
meas tran tsr5 when v(start)=vmid rise=1 from=180n to=199n
meas tran tsf5 when v(start)=vmid fall=1 from=199n to=219n
meas tran tdf5 when v(done)=vmid fall=1 from=199n to=219n
let t_decode_ns = max(t_decode_ns, (ts5 - ta5)*1e9)
let margin_ns = min(margin_ns, (td5 - ts5)*1e9)
let done_rise_ns = max(done_rise_ns, (td5 - tsr5)*1e9)
let done_fall_ns = max(done_fall_ns, (tdf5 - tsf5)*1e9)

* enable alone, address 5
meas tran tenr when v(en)=vmid rise=1 from=225n to=245n
meas tran twr when v(wl5)=vhi rise=1 from=225n to=245n
meas tran tenf when v(en)=vmid fall=1 from=245n to=260n
meas tran twf when v(wl5)=vlo fall=1 from=245n to=260n
let t_en_rise_ns = (twr - tenr)*1e9
let t_en_fall_ns = (twf - tenf)*1e9
let t_decode_ns = max(t_decode_ns, max(t_en_rise_ns, t_en_fall_ns))

* one access from 300 ns: address change with EN low, then EN after DONE
meas tran glitch max total from=295n to=309n
meas tran charge integ i(vdec) from=295n to=345n
meas tran charge_rep integ i(vrep) from=295n to=345n
let glitch_mv = glitch*1e3
let e_decoder_pj = -charge*vpeak*1e12
let e_replica_pj = -charge_rep*vpeak*1e12
echo "t_decode_ns = $&t_decode_ns"
echo "t_en_rise_ns = $&t_en_rise_ns"
echo "t_en_fall_ns = $&t_en_fall_ns"
echo "margin_ns = $&margin_ns"
echo "done_rise_ns = $&done_rise_ns"
echo "done_fall_ns = $&done_fall_ns"
echo "glitch_mv = $&glitch_mv"
echo "e_decoder_pj = $&e_decoder_pj"
echo "e_replica_pj = $&e_replica_pj"
.endc
.end
