* ----------------------------------------------------------------------------
* races.sp  word-line fall against decoder, bitline and precharge moves
* ----------------------------------------------------------------------------
* Included after a bench's own .control section has run the transient. The
* access schedule (naccess, access_edge<k>, access_kind<k>, access_addr<k>)
* comes from the stimulus file. The bench saves wwl*, rwl*,
* bl*, raq*, waq* and pch_buf.

.control

* For each access followed by another, the gap runs from its word line
* falling through 10 % of VDDP to the first decoder input (at VDDP/2) or
* bitline (at VDDA/2) crossing after the access's falling clock edge. A move
* before the word line has fallen gives a negative gap. A pair in which
* nothing moves, or a word line that never falls, gives -1000.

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
  let tclk = -1
  meas tran tclk when v(clk)=$&half td=$&edge fall=1
  let tfall = -1
  if kind = 1
    meas tran tfall when v(wwl$&row)=$&low td=$&edge fall=1
  else
    meas tran tfall when v(rwl$&row)=$&low td=$&edge fall=1
  end
  if tfall < edge | tclk < edge
    let gap_us = -1e3
  else
    let first = 1
    let i = 0
    while i < 4
      let tmove = 1
      meas tran tmove when v(raq$&i)=$&half td=$&tclk cross=1
      let first = min(first, tmove)
      let tmove = 1
      meas tran tmove when v(waq$&i)=$&half td=$&tclk cross=1
      let first = min(first, tmove)
      let i = i + 1
    end
    let c = 0
    while c < 16
      let tmove = 1
      meas tran tmove when v(bl$&c)=$&trip td=$&tclk cross=1
      let first = min(first, tmove)
      let c = c + 1
    end
    if first = 1
      let gap_us = -1e3
    else
      let gap_us = min(gap_us, (first - tfall) * 1e6)
    end
  if kind = 2
      let ton = -1
      meas tran ton when v(pch_buf)=$&half td=$&edge fall=1
      let pch_margin_ns = min(pch_margin_ns, (ton - tfall) * 1e9)
    end
  end
  let k = k + 1
end
echo "gap_us = $&gap_us"
echo "pch_margin_ns = $&pch_margin_ns"
.endc
