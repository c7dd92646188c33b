URBAL hold SNM bench, butterfly of one cell
* ----------------------------------------------------------------------------
* snm.sp  hold butterfly of one bitcell
* ----------------------------------------------------------------------------

* Both curves come from the same instance, so they share one mismatch draw.
* The node under test is forced through 1 mohm and the other one is left
* free behind 1 Tohm, and alter swaps the two between the sweeps.

XDUT bl blb wwl rwl rbl vgnd vdda 0 urbal_bitcell

* supplies and hold bias
VDDA  vdda  0 {vdd}
VWL   wl0   0 0
RWWL  wl0   wwl  1k
RRWL  wl0   rwl  1k
RBL   vdda  bl   1k
RBLB  vdda  blb  1k
RRBL  vdda  rbl  1k
RVGND vdda  vgnd 1k

* forcing sources on the storage nodes
VQ    sq    0 0
VQB   sqb   0 0
RFQ   sq    xdut.q  1m
RFQB  sqb   xdut.qb 1T

.control
set wr_singlescale
op
let top = v(vdda)
set top = $&top

dc vq 0 $top 2m
wrdata snm_forward.dat v(xdut.qb)

alter rfq  1T
alter rfqb 1m
dc vqb 0 $top 2m
wrdata snm_backward.dat v(xdut.q)
.endc

.end
