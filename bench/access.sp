URBAL access bench, read 0x0000 after 0xFFFF and back
* ----------------------------------------------------------------------------
* access.sp  read access time and column match
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq.sp
.include spice/urbal_macro.sp
.include bench/stimulus/access.sp

* A 1 Tohm shunt on every node lets the operating point converge at slow,
* where cold leakage leaves some device-internal nodes almost floating. It
* adds about 1 pA per node, so the hold bench runs without it.
.options rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and macro
* ----------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VDDP vddp 0 {vddp}
Vio  vio  0 {vddp}

Xmacro clk rst_n men wen ren addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdda vddp 0 urbal_macro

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
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xmacro.xcore.rbl0 xmacro.xcore.rbl1 xmacro.xcore.rbl2 xmacro.xcore.rbl3 xmacro.xcore.rbl4 xmacro.xcore.rbl5 xmacro.xcore.rbl6 xmacro.xcore.rbl7 xmacro.xcore.rbl8 xmacro.xcore.rbl9 xmacro.xcore.rbl10 xmacro.xcore.rbl11 xmacro.xcore.rbl12 xmacro.xcore.rbl13 xmacro.xcore.rbl14 xmacro.xcore.rbl15 vddp vdda
tran 0.1u $&sim_end 0 0.1u
rusage totiter traniter tranpoints trantime

* ----------------------------------------------------------------------------
* Access time of each read
* ----------------------------------------------------------------------------
* Reads: 1 gives 0xFFFF after reset, 2 gives 0x0000 after 0xFFFF, 3 gives
* 0xFFFF after 0x0000. Each DOUT pin is timed from the edge that sampled REN
* to its crossing of VDDP/2. A pin that never crosses fails the figure.

let half = v(vddp)[0] / 2
let k = 1
while k < 3
  let edge = read_edge$&k
  let worst = 0
  let b = 0
  while b < 16
    let tcross = -1
    meas tran tcross when v(dout$&b)=$&half td=$&edge cross=1
    if tcross < edge
      let worst = 1
    else
      let worst = max(worst, tcross - edge)
    end
    let b = b + 1
  end
  if k = 1
    let t_read0_us = worst * 1e6
  else
    let t_read1_us = worst * 1e6
  end
  let k = k + 1
end
let t_read_us = max(t_read0_us, t_read1_us)
echo "t_read0_us = $&t_read0_us"
echo "t_read1_us = $&t_read1_us"
echo "t_read_us = $&t_read_us"

* ----------------------------------------------------------------------------
* Column match
* ----------------------------------------------------------------------------
* Read-0 bitline delay of each column, from the sampling edge to RBL at
* VDDA/2, during the read of 0x0000.

let trip = v(vdda)[0] / 2
let edge = read_edge1
let slowest = 0
let fastest = 1
let total = 0
let c = 0
while c < 16
  let tcross = -1
  meas tran tcross when v(xmacro.xcore.rbl$&c)=$&trip td=$&edge fall=1
  if tcross < edge
    let delay = 1
  else
    let delay = tcross - edge
  end
  let slowest = max(slowest, delay)
  let fastest = min(fastest, delay)
  let total = total + delay
  let c = c + 1
end
let mean = total / 16
let column_spread_pct = 100 * (slowest - fastest) / mean
let t_bitline_ns = mean * 1e9
echo "t_bitline_ns = $&t_bitline_ns"
echo "column_spread_pct = $&column_spread_pct"
.endc

.include bench/readback.sp
.end
