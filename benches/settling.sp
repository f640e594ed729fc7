ingrot settling: phase settling after code steps, logic in the loop
* ---------------------------------------------------------------------------
* settling.sp : settling time of full-quadrant code steps
* ---------------------------------------------------------------------------

.param trim=4

.include ingrot_ip.inc
.include ingrot_logic.inc
.include stimulus/settling_codes.inc
.include divider_state.inc

* supply and trim
vvdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

* nine codes of two updates each after the reset synchronizer
.option method=trap reltol=1e-3
.save v(out) v(xdut.qp) v(xdut.qn) v(sign_i) v(sign_q) v(units_b) v(units_a)
.tran 2p 72.55n 0 6p

.control
set wr_singlescale
set wr_vecnames
* XSPICE devices would cut trtol to 1 for the whole circuit
set xtrtol=7
run
wrdata settling.txt v(out) v(xdut.qp) v(xdut.qn) v(sign_i) v(sign_q) v(units_b) v(units_a)
quit
.endc
