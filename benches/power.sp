ingrot power: supply and bias power with the code changing at every update
* ---------------------------------------------------------------------------
* power.sp : average power over 20 ns of code updates
* ---------------------------------------------------------------------------

.param trim=4

.include ingrot_ip.inc
.include ingrot_logic.inc
.include stimulus/power_codes.inc
.include divider_state.inc

* supply and trim
* The bias source hangs from vdd, so i(vvdd) carries the ibias current too.
vvdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

.option method=trap reltol=1e-3
.save i(vvdd) v(sign_i) v(sign_q) v(units_b) v(units_a)
.tran 2p 24.55n 0 6p

* edges 3 to 8 launch five new codes inside the window
.meas tran supply_current avg i(vvdd) from=4.5n to=24.5n
.meas tran power_mw param='-supply_current*vdd*1e3'

.control
set wr_singlescale
set wr_vecnames
* XSPICE devices would cut trtol to 1 for the whole circuit
set xtrtol=7
run
wrdata power.txt v(sign_i) v(sign_q) v(units_b) v(units_a)
quit
.endc
