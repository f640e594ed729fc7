ingrot dnl: phase of codes 0 to 32, each a short transient of its own
* ---------------------------------------------------------------------------
* dnl.sp : phase DNL over one quadrant, logic in the loop
* ---------------------------------------------------------------------------

.param code=0
.param trim=4

.include ingrot_ip.inc
.include divider_state.inc
.include stimulus/quick_clock.inc

* supply, trim and a static code
vvdd vdd 0 {vdd}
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

.option method=gear reltol=1e-4
.save v(out) v(xdut.qp) v(xdut.qn)
.tran 2p 8.5n 0 4p

* one restart a code, each from the held divider state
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
.endc
