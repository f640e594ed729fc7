ingrot dnl: phase of codes 0 to 32, each a short transient of its own
* ---------------------------------------------------------------------------
* dnl.sp : held-code transients of the dnl bench
* ---------------------------------------------------------------------------

.param code=0
.param trim=4

.include ingrot_ip.inc
.include stimulus/code_table.inc
.param units={code_units(code)} sign_i_level={code_sign_i(code)} sign_q_level={code_sign_q(code)}
.include stimulus/static_lines.inc
.include divider_state.inc

* supply and trim
vvdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

.option method=trap reltol=1e-3
.save v(out) v(xdut.qp) v(xdut.qn)
.tran 2p 3.5n 0 4p

* The register's outputs are static sources, so each code restarts from an
* operating point that already holds it and no logic needs to act.
.control
set wr_singlescale
set wr_vecnames
let code = 0
while code <= 32
  alterparam code = $&code
  reset
  run
  wrdata dnl_{$&code}.txt v(out) v(xdut.qp) v(xdut.qn)
  let code = code + 1
end
quit
.endc
