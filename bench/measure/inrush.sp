* ----------------------------------------------------------------------------
* inrush.sp  wake inrush current and gated-rail wake time
* ----------------------------------------------------------------------------
* Included after a bench's own .control section has run the transient. The
* wake schedule (nwakes, wake_edge<k>) and period come from the stimulus
* file, and the bench saves i(VDDP) and vddpg.

.control

* Worst over the wakes, from each wake edge to a quarter period after it,
* while the header charges VDDPG and the clamps still hold. The wake time
* runs from the edge to VDDPG reaching 90 % of VDDP. A wake that is not
* found, or a rail that never gets there, fails both figures.

let ready = 0.9 * v(vddp)[0]
let wake_peak_ma = 0
let wake_ns = 0
let k = 0
while k < nwakes
  let edge = wake_edge$&k
  let to = edge + period / 4
  let ipeak = 1
  let tready = -1
  meas tran ipeak min i(VDDP) from=$&edge to=$&to
  meas tran tready when v(vddpg)=$&ready td=$&edge rise=1
  if ipeak >= 0
    let wake_peak_ma = -1
  end
  if tready < edge
    let wake_ns = -1
  end
  if wake_peak_ma >= 0
    let wake_peak_ma = max(wake_peak_ma, -ipeak * 1e3)
  end
  if wake_ns >= 0
    let wake_ns = max(wake_ns, (tready - edge) * 1e9)
  end
  let k = k + 1
end
if nwakes < 1
  let wake_peak_ma = -1
  let wake_ns = -1
end
echo "wake_peak_ma = $&wake_peak_ma"
echo "wake_ns = $&wake_ns"
.endc
