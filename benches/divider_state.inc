* divider_state.inc
* ---------------------------------------------------------------------------
* divider_state.inc : divider latch state at the operating point
* ---------------------------------------------------------------------------

* The clock crosses zero rising at t=0, with the master holding I high and
* the slave Q low. held=0 takes the state away, for a start from 0 V.
.param held=1
.ic v(xdut.ip)={held*vdd} v(xdut.in)={held*(vdd-0.3)}
+ v(xdut.qp)={held*(vdd-0.3)} v(xdut.qn)={held*vdd}
