* ----------------------------------------------------------------------------
* readback.sp  DOUT check against the stimulus read schedule
* ----------------------------------------------------------------------------
* Included after a bench's own .control section has run the transient. The
* schedule (nreads, read_edge<k>, read_time<k>, read_word<k>, period) comes
* from the stimulus file. Each bit is sampled in the high phase and again
* just before the next rising edge, and counts once if either is wrong, so
* DOUT must also hold through the low phase. Reads after a stopped clock
* (stop_end) are also counted as wake errors.

.control

* A failed measure keeps its old value, so the level is reset to -1 first.
let half = v(vddp)[0] / 2
let errors = 0
let wake_errors = 0
let k = 0
while k < nreads
  let t = read_time$&k
  let t_low = read_edge$&k + 0.95 * period
  let rest = read_word$&k
  let b = 0
  while b < 16
    let expect = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let wrong = 0
    let phase = 0
    while phase < 2
      let level = -1
      if phase = 0
        meas tran level find v(dout$&b) at=$&t
      else
        meas tran level find v(dout$&b) at=$&t_low
      end
      let got = 0
      if level > half
        let got = 1
      end
      if level < 0
        let wrong = 1
      else
        if got <> expect
          let wrong = 1
        end
      end
      let phase = phase + 1
    end
    let errors = errors + wrong
    if t > stop_end
      let wake_errors = wake_errors + wrong
    end
    let b = b + 1
  end
  let k = k + 1
end

let bits = 16 * nreads
echo "bits = $&bits"
echo "errors = $&errors"
echo "wake_errors = $&wake_errors"
.endc
