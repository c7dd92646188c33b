* ----------------------------------------------------------------------------
* read_glitch.sp  DOUT pins that move more than once per read
* ----------------------------------------------------------------------------
* Included after a bench's own .control section has run the transient. The
* read schedule (nreads, read_edge<k>, read_word<k>, period) comes from the
* stimulus file. From the second read on, a pin whose bit keeps its value
* must not cross VDDP/2 in the read's cycle, and a pin whose bit changes
* must cross once. Each extra crossing pair is a glitch through a wrong
* level. A pin that is not in the run counts 16 glitches, so it can't pass.

.control

let half = v(vddp)[0] / 2
let glitch_bits = 0
let k = 1
while k < nreads
  let from = read_edge$&k
  let to = from + period
  let before = k - 1
  let rest = read_word$&k
  let rest_before = read_word$&before
  let b = 0
  while b < 16
    let expect = rest - 2 * floor(rest / 2)
    let expect_before = rest_before - 2 * floor(rest_before / 2)
    let rest = floor(rest / 2)
    let rest_before = floor(rest_before / 2)
    let moves = abs(expect - expect_before)

    * A failed measure keeps its old value, so each one starts from -1.
    let level = -1
    meas tran level find v(dout$&b) at=$&from
    if level < -0.5
      let glitch_bits = glitch_bits + 16
    end
    let extra = moves + 1
    let tglitch = -1
    meas tran tglitch when v(dout$&b)=$&half td=$&from cross=$&extra
    if tglitch > from
      if tglitch < to
        let glitch_bits = glitch_bits + 1
      end
    end
    let b = b + 1
  end
  let k = k + 1
end
echo "glitch_bits = $&glitch_bits"
.endc
