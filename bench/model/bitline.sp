URBAL model bench, read current and bitline capacitance of the core
* ----------------------------------------------------------------------------
* bitline.sp  read current and read bitline capacitance, extracted core
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include inputs.sp
.include array_nodeset.sp

* ----------------------------------------------------------------------------
* Supplies and core
* ----------------------------------------------------------------------------
* Word 0 holds 0x0000 and its read word line is held at VDDP, with the
* precharge off, as during a read of 0. Write word lines are low, BL at 0 V
* and BLB at VDDA, as the write drivers hold them for a stored 0.
VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
VRWL rwl0 0 {vddp}

XCORE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddp so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15 vdda 0 urbal_core

* sense outputs, wire and shifter input
CSO0 so0 0 2.5f
CSO1 so1 0 2.5f
CSO2 so2 0 2.5f
CSO3 so3 0 2.5f
CSO4 so4 0 2.5f
CSO5 so5 0 2.5f
CSO6 so6 0 2.5f
CSO7 so7 0 2.5f
CSO8 so8 0 2.5f
CSO9 so9 0 2.5f
CSO10 so10 0 2.5f
CSO11 so11 0 2.5f
CSO12 so12 0 2.5f
CSO13 so13 0 2.5f
CSO14 so14 0 2.5f
CSO15 so15 0 2.5f

* ----------------------------------------------------------------------------
* Read bitlines held by one source
* ----------------------------------------------------------------------------
* Every column moves together, as in a read of 0x0000, so the coupling
* between read bitlines carries no current. Each column has its own
* ammeter on its net inside the core.
VRBL rbl 0 DC {vdd} AC 1
VM0 rbl xcore.rbl0 0
VM1 rbl xcore.rbl1 0
VM2 rbl xcore.rbl2 0
VM3 rbl xcore.rbl3 0
VM4 rbl xcore.rbl4 0
VM5 rbl xcore.rbl5 0
VM6 rbl xcore.rbl6 0
VM7 rbl xcore.rbl7 0
VM8 rbl xcore.rbl8 0
VM9 rbl xcore.rbl9 0
VM10 rbl xcore.rbl10 0
VM11 rbl xcore.rbl11 0
VM12 rbl xcore.rbl12 0
VM13 rbl xcore.rbl13 0
VM14 rbl xcore.rbl14 0
VM15 rbl xcore.rbl15 0

.control
set wr_singlescale
set wr_vecnames

* read current over the swing
dc vrbl 0 0.75 5m
wrdata bitline_dc.dat i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15)

* capacitance over the upper half of the swing
* Near the trip the sense gate's Miller charge belongs to the sense delay,
* so the capacitance is taken from VDDA down to halfway to the trip.
alter vrbl dc = $&v_top
ac lin 1 1meg 1meg
let k = 0
while k < 16
  let c_ff = imag(i(vm$&k)) / (2 * pi * 1meg) * 1e15
  echo "capacitance 0 $&k $&c_ff"
  let k = k + 1
end
alter vrbl dc = $&v_upper
ac lin 1 1meg 1meg
let k = 0
while k < 16
  let c_ff = imag(i(vm$&k)) / (2 * pi * 1meg) * 1e15
  echo "capacitance 1 $&k $&c_ff"
  let k = k + 1
end
alter vrbl dc = $&v_half
ac lin 1 1meg 1meg
let k = 0
while k < 16
  let c_ff = imag(i(vm$&k)) / (2 * pi * 1meg) * 1e15
  echo "capacitance 2 $&k $&c_ff"
  let k = k + 1
end
.endc
.end
