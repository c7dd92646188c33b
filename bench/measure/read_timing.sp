* ----------------------------------------------------------------------------
* read_timing.sp  read access, output hold and column match
* ----------------------------------------------------------------------------
* Included after a bench's own .control section has run the transient. The
* bench provides dout0..15, rbl0..15 and rwl_sel (the read word line of
* read 1) as nodes or vectors, and the read schedule (read_edge<k>, period)
* from the stimulus file. Read 1 is 0x0000 after 0xFFFF and read 2 0xFFFF
* after 0x0000, so every bit moves in both.

.control

* ----------------------------------------------------------------------------
* Access time
* ----------------------------------------------------------------------------
* Each DOUT pin is timed from the edge that sampled REN to its last crossing
* of VDDP/2 within the high phase, when the word is final. A pin that never
* crosses in the high phase fails the figure with 1 s.

let half = v(vddp)[0] / 2
let k = 1
while k < 3
  let edge = read_edge$&k
  let close = edge + period / 2
  let worst = 0
  let b = 0
  while b < 16
    let last = -1
    meas tran last when v(dout$&b)=$&half from=$&edge to=$&close cross=last
    if last < edge
      let worst = 1
    else
      let worst = max(worst, last - edge)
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
* Output hold
* ----------------------------------------------------------------------------
* DOUT keeps the previous word from a read's edge until the first pin
* leaves it, by 10 % of VDDP: falling in read 1, rising in read 2. No pin
* leaving gives -1.

let high = 0.9 * v(vddp)[0]
let low = 0.1 * v(vddp)[0]
let hold = 1
let k = 1
while k < 3
  let edge = read_edge$&k
  let b = 0
  while b < 16
    let tleave = -1
    if k = 1
      meas tran tleave when v(dout$&b)=$&high td=$&edge fall=1
    else
      meas tran tleave when v(dout$&b)=$&low td=$&edge rise=1
    end
    if tleave > edge
      let hold = min(hold, tleave - edge)
    end
    let b = b + 1
  end
  let k = k + 1
end
if hold = 1
  let t_hold_ns = -1
else
  let t_hold_ns = hold * 1e9
end
echo "t_hold_ns = $&t_hold_ns"

* ----------------------------------------------------------------------------
* Column match
* ----------------------------------------------------------------------------
* Read-0 bitline delay of each column in read 1, from the selected read
* word line rising through VDDP/2 to RBL falling through VDDA/2, so the
* common decode and word-line delay stay out of the spread. A word line or
* bitline that never crosses fails the figure with 1000 %.

let trip = v(vdda)[0] / 2
let edge = read_edge1
let missing = 0
let twl = -1
meas tran twl when v(rwl_sel)=$&half td=$&edge rise=1
if twl < edge
  let missing = 1
end
let slowest = 0
let fastest = 1
let total = 0
let c = 0
while c < 16
  let tcross = -1
  meas tran tcross when v(rbl$&c)=$&trip td=$&edge fall=1
  if tcross < twl
    let missing = 1
  end
  let delay = tcross - twl
  let slowest = max(slowest, delay)
  let fastest = min(fastest, delay)
  let total = total + delay
  let c = c + 1
end
let mean = total / 16
if missing = 1
  let column_spread_pct = 1000
else
  let column_spread_pct = 100 * (slowest - fastest) / mean
end
let t_bitline_ns = mean * 1e9
echo "t_bitline_ns = $&t_bitline_ns"
echo "column_spread_pct = $&column_spread_pct"
.endc
