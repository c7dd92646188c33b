* ----------------------------------------------------------------------------
* edge_crossings.sp  output crossings of VDDP/2 per input edge
* ----------------------------------------------------------------------------
* Included after a bench's own .control section has run the transient. The
* bench provides v(out), v(vddp) and the input edge times edge_rise and
* edge_fall. Each edge owns the time up to the next edge, or to the end of
* the run. A clean edge gives 1. A missing waveform or edge time stops the
* run with an error, so it never reads as a count.

.control

let level = -1
let out_start = -1000
meas tran level find v(vddp) at=0
meas tran out_start find v(out) at=0
if level <= 0 or out_start < -100
  echo "error: edge_crossings needs v(out) and v(vddp)"
  quit 1
end
* A vector that does not exist leaves the flags at 0.
let has_rise = 0
let has_fall = 0
let has_rise = edge_rise > 0
let has_fall = edge_fall > 0
if has_rise = 0 or has_fall = 0
  echo "error: edge_crossings needs the input edge times"
  quit 1
end
if edge_rise = edge_fall
  echo "error: edge_crossings needs two distinct input edges"
  quit 1
end
let half = level / 2
let stop = time[length(time) - 1]

* ----------------------------------------------------------------------------
* Count per window
* ----------------------------------------------------------------------------
* Counting stops at 50 crossings, far past any pass or fail.

let k = 0
while k < 2
  if k = 0
    let from = edge_rise
    let other = edge_fall
  else
    let from = edge_fall
    let other = edge_rise
  end
  let to = stop
  if other > from
    let to = other
  end
  let count = 0
  let n = 1
  while n <= 50
    * A failed measure keeps its old value, so each one starts from -1.
    let tcross = -1
    meas tran tcross when v(out)=$&half cross=$&n from=$&from to=$&to
    if tcross < from
      break
    end
    let count = n
    let n = n + 1
  end
  if k = 0
    let cross_rise = count
  else
    let cross_fall = count
  end
  let k = k + 1
end
echo "cross_rise = $&cross_rise"
echo "cross_fall = $&cross_fall"
.endc
