ingrot startup: supply ramp to a carrier at the commanded phase
* ---------------------------------------------------------------------------
* startup.sp : start-up time from a 10 ns supply ramp
* ---------------------------------------------------------------------------

.param code=21
.param trim=4
.param ramp=0

.include ingrot_ip.inc
.include divider_state.inc

* supply, reset and trim
* ramp=1 raises vdd from 0 V in 10 ns and releases reset at 90% of vdd.
vvdd vdd 0 pwl(0 {vdd*(1-ramp)} 10n {vdd})
vrst_n rst_n 0 pwl(0 0 {ramp > 0.5 ? 9n : 0.05n} 0 {ramp > 0.5 ? 9.05n : 0.1n} {vdd})
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}
vcode0 code0 0 {vdd*bit(code,0)}
vcode1 code1 0 {vdd*bit(code,1)}
vcode2 code2 0 {vdd*bit(code,2)}
vcode3 code3 0 {vdd*bit(code,3)}
vcode4 code4 0 {vdd*bit(code,4)}
vcode5 code5 0 {vdd*bit(code,5)}
vcode6 code6 0 {vdd*bit(code,6)}
vupd_clk upd_clk 0 pulse(0 {vdd} 0.175n 50p 50p 1.95n 4n)

.option method=gear reltol=1e-4
.save v(out) v(xdut.qp) v(xdut.qn)
.tran 2p 60n 0 4p

* a settled run from the held divider state, then the ramp from 0 V
.control
set wr_singlescale
set wr_vecnames
alterparam ramp = 0
reset
tran 2p 16n 0 4p
wrdata startup_settled.txt v(out) v(xdut.qp) v(xdut.qn)
alterparam ramp = 1
alterparam held = 0
reset
tran 2p 60n 0 4p
wrdata startup_ramp.txt v(out)
.endc
