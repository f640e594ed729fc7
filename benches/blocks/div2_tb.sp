ingrot_div2 block testbench
* ----------------------------------------------------------------------------
* div2_tb.sp : divide-by-2 with bench clock, bias and loads
* ----------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_div2.sub
.option method=gear reltol=1e-4
.param trim=3
.csparam trim_code={trim}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vss     vss     0   0
vbias   vbias   0   {vdd}
ibias   vbias   ib  40u

* ----------------------------------------------------------------------------
* Clock, 5 GHz sine through 100 ohm per side
* ----------------------------------------------------------------------------
* Both sides cross at t = 0 with clk_p rising, so the coupling capacitors start
* at their settled charge.
vclkp   sourcep 0   sin({vdd-0.25}  0.25 5g 0 0 0)
vclkn   sourcen 0   sin({vdd-0.25} -0.25 5g 0 0 0)
rclkp   sourcep clk_p 100
rclkn   sourcen clk_n 100

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
vtrim0  trim0   0   {vdd*(trim-2*floor(trim/2))}
vtrim1  trim1   0   {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2  trim2   0   {vdd*floor(trim/4)}

* ----------------------------------------------------------------------------
* Divider and loads
* ----------------------------------------------------------------------------
xdiv    vdd vss clk_p clk_n trim0 trim1 trim2 ib ip in qp qn ingrot_div2

* Selector switches plus one interpolator pair gate, estimated at 25 fF a node
cload_ip ip vss 25f
cload_in in vss 25f
cload_qp qp vss 25f
cload_qn qn vss 25f

* Master drives I and is transparent while clk_p is high. The state below is
* the one that holds through the first half period, so the operating point is
* solved with I high and Q low.
.ic v(ip)={vdd} v(in)={vdd-0.3} v(qp)={vdd-0.3} v(qn)={vdd}

.save v(ip) v(in) v(qp) v(qn) v(clk_p) v(clk_n) i(vdd)
.save v(xdiv.tail_m) v(xdiv.track_m) v(xdiv.hold_m) v(xdiv.ckp) v(xdiv.ckn)
.save v(xdiv.tail_s) v(xdiv.track_s) v(xdiv.hold_s) v(ib) v(xdiv.shift)

.control
tran 0.5p 6n 0 0.5p
let clock = v(clk_p) - v(clk_n)
let i_diff = v(ip) - v(in)
let q_diff = v(qp) - v(qn)

* state at the first rising clock crossing after t = 0
meas tran clock_edge when clock=0 rise=1 td=10p
meas tran q_state find q_diff at=$&clock_edge
let state_ok = q_state gt 0

* supply and swing over the last two periods
meas tran supply_current avg i(vdd) from=5.2n to=6n
let divider_current = -supply_current
meas tran ip_max max v(ip) from=5.2n to=6n
meas tran ip_min min v(ip) from=5.2n to=6n
meas tran qp_max max v(qp) from=5.2n to=6n
meas tran qp_min min v(qp) from=5.2n to=6n
let i_swing = ip_max - ip_min
let q_swing = qp_max - qp_min

* lag of Q behind I, mean of rising and falling edges
meas tran i_rise when i_diff=0 rise=1 td=5n
meas tran i_fall when i_diff=0 fall=1 td=5n
meas tran i_next when i_diff=0 rise=2 td=5n
meas tran q_rise when q_diff=0 rise=1 td=$&i_rise
meas tran q_fall when q_diff=0 fall=1 td=$&i_fall
let period = i_next - i_rise
let lag_deg = 180*((q_rise - i_rise) + (q_fall - i_fall))/period
let i_duty = ((i_fall - i_rise) - floor((i_fall - i_rise)/period)*period)/period

print trim_code state_ok divider_current i_swing q_swing lag_deg i_duty period

* stack at the clk_p peak, master tracking and slave holding
meas tran ip_peak find v(ip) at=5.05n
meas tran in_peak find v(in) at=5.05n
meas tran qp_peak find v(qp) at=5.05n
meas tran qn_peak find v(qn) at=5.05n
meas tran track_m find v(xdiv.track_m) at=5.05n
meas tran tail_m find v(xdiv.tail_m) at=5.05n
meas tran hold_s find v(xdiv.hold_s) at=5.05n
meas tran tail_s find v(xdiv.tail_s) at=5.05n
meas tran clock_gate find v(xdiv.ckp) at=5.05n
let vds_data_m_ip = ip_peak - track_m
let vds_data_m_in = in_peak - track_m
let vds_clock_m = track_m - tail_m
let vds_tail_m = tail_m
let vds_hold_s_qp = qp_peak - hold_s
let vds_hold_s_qn = qn_peak - hold_s
let vds_clock_s = hold_s - tail_s
let vds_tail_s = tail_s
let tail_vgs = v(ib)[length(v(ib))-1]
let tail_vth = @n.xdiv.xmtm.nsg13_lv_nmos[vth]
let tail_vdsat = @n.xdiv.xmtm.nsg13_lv_nmos[vdss]
let tail_overdrive = tail_vgs - tail_vth
print clock_gate vds_data_m_ip vds_data_m_in vds_clock_m vds_tail_m
print vds_hold_s_qp vds_hold_s_qn vds_clock_s vds_tail_s
print tail_vgs tail_vth tail_overdrive tail_vdsat
.endc
.end
