* ----------------------------------------------------------------------------
* worst_read.sp  slowest and fastest cell read
* ----------------------------------------------------------------------------
* Included after a bench's own .control section has run the transient, which
* sets nrows and ncols. Row r is read once by rwl<r>, and ls<c> is column c's
* shifter output. The delay runs from the read word line rising through
* VDDP/2 to the shifter output rising through VDDP/2 while that word line is
* still high. A row whose word line never rises, or a column that never trips
* inside the window, gives 1000 us.

.control
let half = v(vddp)[0] / 2
let t_worst_us = 0
let t_best_us = 1e3
let worst_row = -1
let worst_column = -1
let r = 0
while r < nrows
  let t_on = -1
  let t_off = -1
  meas tran t_on when v(rwl$&r)=$&half rise=1
  meas tran t_off when v(rwl$&r)=$&half fall=1
  let c = 0
  while c < ncols
    let delay = 1e3
    if t_on > 0 & t_off > t_on
      let t_ls = -1
      meas tran t_ls when v(ls$&c)=$&half rise=1 td=$&t_on
      if t_ls > t_on & t_ls < t_off
        let delay = (t_ls - t_on) * 1e6
      end
    end
    if delay > t_worst_us
      let t_worst_us = delay
      let worst_row = r
      let worst_column = c
    end
    let t_best_us = min(t_best_us, delay)
    let c = c + 1
  end
  let r = r + 1
end
echo "t_worst_us = $&t_worst_us"
echo "t_best_us = $&t_best_us"
echo "worst_row = $&worst_row"
echo "worst_column = $&worst_column"
.endc
