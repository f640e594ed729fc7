ingrot chain: whole IP with its logic over one segment of the code sequence
* ---------------------------------------------------------------------------
* chain.sp : phase error and swing over 32 codes at the update rate
* ---------------------------------------------------------------------------

.param segment=0
.param trim=4

.include ingrot_ip.inc
.include ingrot_logic.inc
.include stimulus/chain_codes.inc
.include divider_state.inc

* supply and trim
vvdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

* 35 update edges: reset synchronizer, lead-in slot, 32 slots
.option method=trap reltol=1e-3
.save v(out) v(xdut.qp) v(xdut.qn) v(sign_i) v(sign_q) v(units_b) v(units_a)
.tran 2p 132.1375n 0 6p

.control
set wr_singlescale
set wr_vecnames
* XSPICE devices would cut trtol to 1 for the whole circuit
set xtrtol=7
run
wrdata chain.txt v(out) v(xdut.qp) v(xdut.qn) v(sign_i) v(sign_q) v(units_b) v(units_a)
quit
.endc
