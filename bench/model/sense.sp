URBAL model bench, sense trip and resting current
* ----------------------------------------------------------------------------
* sense.sp  sense trip and idle current for the model
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDS vdds 0 {vdd}
VDDP vddp 0 {vddp}
VSLP sleep 0 0

* ----------------------------------------------------------------------------
* Sense on its bitline, loaded by a shifter and a latch input
* ----------------------------------------------------------------------------
VRBL drive 0 {vdd}
RRBL drive rbl 1k
XSENSE rbl so vdds 0 urbal_sense
CSO so 0 1.6f
XSHIFT so sleep out vdda vddp 0 urbal_level_shifter
CLS out 0 1.6f
XNOR nout out vddp vddp 0 sg13g2_nor2b_1
XLAT dout nout 0 vddp 0 sg13g2_dlhq_1

.control
set wr_singlescale
set wr_vecnames
op
let i_rest_na = -i(vdds) * 1e9
echo "i_rest_na = $&i_rest_na"
dc vrbl 0 0.75 0.5m
wrdata sense_dc.dat v(so) v(vdda)
.endc
.end
