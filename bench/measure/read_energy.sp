* ----------------------------------------------------------------------------
* read_energy.sp  read energy of each data pattern and the worst
* ----------------------------------------------------------------------------
* Included after a bench's own .control section has run the transient. The
* bench provides the sources VDDA and VDDP, the sequencer included in VDDP,
* and the read schedule (read_edge<k>, period). Reads 1, 2 and 3 are 0x0000
* after 0xFFFF, 0x0000 after 0x0000 and 0xFFFF after 0x0000, each counted
* over one clock cycle from the edge that samples REN.

.control

let v_a = v(vdda)[0]
let v_p = v(vddp)[0]
let read_pj = 0
let broken = 0
let k = 1
while k < 4
  let from = read_edge$&k
  let to = read_edge$&k + period
  let q_vdda = 0
  let q_vddp = 0
  meas tran q_vdda integ i(VDDA) from=$&from to=$&to
  meas tran q_vddp integ i(VDDP) from=$&from to=$&to
  let e_vdda_pj = -q_vdda * v_a * 1e12
  let e_vddp_pj = -q_vddp * v_p * 1e12
  let e_read_pj = e_vdda_pj + e_vddp_pj

  * A supply that was not measured leaves a zero, which must not pass.
  if e_vdda_pj <= 0
    let broken = 1
  end
  if e_vddp_pj <= 0
    let broken = 1
  end

  if k = 1
    let read_0_after_1_pj = e_read_pj
  end
  if k = 2
    let read_0_after_0_pj = e_read_pj
  end
  if k = 3
    let read_1_after_0_pj = e_read_pj
  end
  if e_read_pj > read_pj
    let read_pj = e_read_pj
    let worst_read = k
    let worst_vdda_pj = e_vdda_pj
    let worst_vddp_pj = e_vddp_pj
  end
  let k = k + 1
end

if broken = 1
  let read_pj = 1000
end
echo "read_0_after_1_pj = $&read_0_after_1_pj"
echo "read_0_after_0_pj = $&read_0_after_0_pj"
echo "read_1_after_0_pj = $&read_1_after_0_pj"
echo "worst_read = $&worst_read"
echo "e_vdda_pj = $&worst_vdda_pj"
echo "e_vddp_pj = $&worst_vddp_pj"
echo "read_pj = $&read_pj"
.endc
