URBAL race bench, back-to-back writes and a read
* ----------------------------------------------------------------------------
* race.sp  word-line fall against decoder and bitline moves
* ----------------------------------------------------------------------------

.include build/seq/urbal_seq_xspice.sp
.include spice/urbal_macro.sp
.include bench/stimulus/race.sp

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
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xmacro.wwl0 xmacro.wwl1 xmacro.wwl2 xmacro.wwl3 xmacro.wwl4 xmacro.wwl5 xmacro.wwl6 xmacro.wwl7 xmacro.wwl8 xmacro.wwl9 xmacro.wwl10 xmacro.wwl11 xmacro.wwl12 xmacro.wwl13 xmacro.wwl14 xmacro.wwl15 xmacro.rwl0 xmacro.rwl1 xmacro.rwl2 xmacro.rwl3 xmacro.rwl4 xmacro.rwl5 xmacro.rwl6 xmacro.rwl7 xmacro.rwl8 xmacro.rwl9 xmacro.rwl10 xmacro.rwl11 xmacro.rwl12 xmacro.rwl13 xmacro.rwl14 xmacro.rwl15 xmacro.bl0 xmacro.bl1 xmacro.bl2 xmacro.bl3 xmacro.bl4 xmacro.bl5 xmacro.bl6 xmacro.bl7 xmacro.bl8 xmacro.bl9 xmacro.bl10 xmacro.bl11 xmacro.bl12 xmacro.bl13 xmacro.bl14 xmacro.bl15 xmacro.aq0 xmacro.aq1 xmacro.aq2 xmacro.aq3 xmacro.pch_buf vddp vdda
tran 0.1u $&sim_end 0 0.1u
rusage totiter traniter tranpoints trantime

* ----------------------------------------------------------------------------
* Word line down before the next access moves anything
* ----------------------------------------------------------------------------
* For each access followed by another, the gap runs from its word line
* falling through 10 % of VDDP to the first decoder input (at VDDP/2) or
* bitline (at VDDA/2) crossing. A pair in which nothing moves, or a word
* line that never falls, fails the figure.

let half = v(vddp)[0] / 2
let low = v(vddp)[0] / 10
let trip = v(vdda)[0] / 2
let gap_us = 1e3
let pch_margin_ns = 1e6
let k = 0
while k < naccess - 1
  let edge = access_edge$&k
  let kind = access_kind$&k
  let row = access_addr$&k
  let tfall = -1
  if kind = 1
    meas tran tfall when v(xmacro.wwl$&row)=$&low td=$&edge fall=1
  else
    meas tran tfall when v(xmacro.rwl$&row)=$&low td=$&edge fall=1
  end
  if tfall < edge
    let gap_us = -1
  else
    let first = 1
    let i = 0
    while i < 4
      let tmove = 1
      meas tran tmove when v(xmacro.aq$&i)=$&half td=$&tfall cross=1
      let first = min(first, tmove)
      let i = i + 1
    end
    let c = 0
    while c < 16
      let tmove = 1
      meas tran tmove when v(xmacro.bl$&c)=$&trip td=$&tfall cross=1
      let first = min(first, tmove)
      let c = c + 1
    end
    if first = 1
      let gap_us = -1
    else
      let gap_us = min(gap_us, (first - tfall) * 1e6)
    end
    if kind = 2
      let ton = -1
      meas tran ton when v(xmacro.pch_buf)=$&half td=$&edge fall=1
      let pch_margin_ns = min(pch_margin_ns, (ton - tfall) * 1e9)
    end
  end
  let k = k + 1
end
echo "gap_us = $&gap_us"
echo "pch_margin_ns = $&pch_margin_ns"
.endc

.include bench/readback.sp
.end
