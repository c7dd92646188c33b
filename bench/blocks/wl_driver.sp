URBAL word-line driver bench, delays and sleep clamp
* ----------------------------------------------------------------------------
* wl_driver.sp  word-line driver timing and sleep clamp
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VP     vp    0  {vddp}
VPG    vpg   0  {vddp}
VA     va    0  {vdd}
VRAMP  vramp 0  pwl(0 0 10n 0 110n {vddp} 200n {vddp})
VSLP   sleep 0  0
VHOLD  hold  0  {vddp}

* ----------------------------------------------------------------------------
* Stimulus through a kit buffer on the gated rail
* ----------------------------------------------------------------------------
VIN    src   0  pwl(0 0 5n 0 6n {vddp} 45n {vddp} 46n 0)
XBUF   in    src vpg 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Write word line: 32 access gates and 128 um of wire
* ----------------------------------------------------------------------------
* Access devices are taken as 0.3 um by 0.13 um, at or above the cell's own.
XWWL   in sleep wwl vpg 0 urbal_wl_driver
CWWWL  wwl 0 26f
XGW0  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW1  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW2  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW3  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW4  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW5  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW6  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW7  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW8  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW9  0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW10 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW11 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW12 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW13 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW14 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW15 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW16 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW17 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW18 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW19 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW20 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW21 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW22 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW23 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW24 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW25 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW26 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW27 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW28 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW29 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW30 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGW31 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Read word line: 16 read-access gates, VGND driver and 128 um of wire
* ----------------------------------------------------------------------------
* The VGND driver input is taken as a 1.0 um NMOS and a 0.3 um PMOS gate.
XRWL   in sleep rwl vpg 0 urbal_wl_driver
CWRWL  rwl 0 26f
XGR0  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR1  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR2  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR3  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR4  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR5  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR6  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR7  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR8  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR9  0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR10 0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR11 0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR12 0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR13 0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR14 0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGR15 0 rwl 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
XGVN  vgnd rwl 0  0  sg13_lv_nmos w=1.00u l=0.13u ng=1
XGVP  vgnd rwl va va sg13_lv_pmos w=0.30u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Clamp during a gated-rail ramp, IN low and SLEEP high
* ----------------------------------------------------------------------------
XRMP   0 hold wlr vramp 0 urbal_wl_driver
CWRMP  wlr 0 26f

.tran 20p 200n
.save v(vp) v(in) v(wwl) v(rwl) v(wlr) v(vramp)

.control
run
let vpeak = v(vp)[0]
let vmid = vpeak/2
let vhi = 0.9*vpeak
let vlo = 0.1*vpeak
meas tran tr_w trig v(in) val=vmid rise=1 targ v(wwl) val=vhi rise=1
meas tran tf_w trig v(in) val=vmid fall=1 targ v(wwl) val=vlo fall=1
meas tran tr_r trig v(in) val=vmid rise=1 targ v(rwl) val=vhi rise=1
meas tran tf_r trig v(in) val=vmid fall=1 targ v(rwl) val=vlo fall=1
meas tran wlmax max v(wlr) from=0 to=200n
let t_rise_wwl_ns = tr_w*1e9
let t_fall_wwl_ns = tf_w*1e9
let t_rise_rwl_ns = tr_r*1e9
let t_fall_rwl_ns = tf_r*1e9
let wl_peak_mv = wlmax*1e3
echo "t_rise_wwl_ns = $&t_rise_wwl_ns"
echo "t_fall_wwl_ns = $&t_fall_wwl_ns"
echo "t_rise_rwl_ns = $&t_rise_rwl_ns"
echo "t_fall_rwl_ns = $&t_fall_rwl_ns"
echo "wl_peak_mv = $&wl_peak_mv"
.endc
.end
