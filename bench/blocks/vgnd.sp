URBAL VGND driver bench, drop with a full row reading
* ----------------------------------------------------------------------------
* vgnd.sp  VGND drop with a full row reading 0
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-4

VDDA  vdda 0 {vdd}
VDDP  vddp 0 {vddp}

* ----------------------------------------------------------------------------
* Row reading 0, every RBL held at VDDA
* ----------------------------------------------------------------------------
* Holding the bitlines at VDDA keeps every read current at its largest,
* so the drop is the worst the row can see.
VRWL  rsrc 0 pwl(0 0 100n 0 102n {vddp})
RRWL  rsrc rwl 1k
CRWL  rwl  0 25.6f $ wire estimate 128 um
CVG   vgnd 0 25.6f $ wire estimate 128 um
VRBL  rbl  0 {vdd}
XV    rwl vgnd vdda 0 urbal_vgnd_driver
XC0   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC1   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC2   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC3   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC4   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC5   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC6   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC7   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC8   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC9   0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC10  0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC11  0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC12  0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC13  0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC14  0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell
XC15  0 0 0 rwl rbl vgnd vdda 0 urbal_bitcell

* ----------------------------------------------------------------------------
* Driver leakage in hold, VGND at VDDA
* ----------------------------------------------------------------------------
VLK   vlk  0 {vdd}
XVL   0 vgndl vlk 0 urbal_vgnd_driver
CVGL  vgndl 0 25.6f $ wire estimate 128 um

* ----------------------------------------------------------------------------
* Initial states, every cell stores 0
* ----------------------------------------------------------------------------
.include bench/stimulus/vgnd_states.sp

.control
save v(vgnd) i(vlk) i(vrbl)
tran 2n 1u

let leak = -i(vlk)
let row_read = -i(vrbl)
let drop = -1
let ilk = -1
let irow = -1
meas tran drop avg v(vgnd) from=0.8u to=0.9u >> meas.log
meas tran ilk avg leak from=0.8u to=0.9u >> meas.log
meas tran irow avg row_read from=0.8u to=0.9u >> meas.log
let drop_mv = 1e3 * drop
let i_leak_pa = 1e12 * ilk
let i_row_ua = 1e6 * irow
if drop > 0 and ilk > 0 and irow > 0
  echo "drop_mv = $&drop_mv"
  echo "i_row_ua = $&i_row_ua"
  echo "i_leak_pa = $&i_leak_pa"
else
  echo "vgnd: measurement failed"
end
.endc

.end
