interp_chk : pair drivers and interpolator in the whole IP at one count
* ---------------------------------------------------------------------------
* interp_chk.sp : pair drivers, pair law and harmonics in the whole IP
* ---------------------------------------------------------------------------
.param count=16 sign_i_level=0 sign_q_level=0 trim=3
.param units={count}
.param start=1.4n stop=3.4n
.csparam count={count}
.csparam window_start={start}
.csparam window_stop={stop}
.option method=gear reltol=1e-4

.include $ROOT/build/xschem/ingrot_bias.sub
.include $ROOT/build/xschem/ingrot_div2.sub
.include $ROOT/build/xschem/ingrot_sel.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub
.include $ROOT/benches/ingrot_ip.inc
.include $ROOT/benches/stimulus/static_lines.inc
.include $ROOT/benches/divider_state.inc

* ---------------------------------------------------------------------------
* Supply and trim
* ---------------------------------------------------------------------------
vvdd   vdd   0 {vdd}
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

* ---------------------------------------------------------------------------
* Saved nodes
* ---------------------------------------------------------------------------
.save v(out) i(vvdd) v(xdut.ip) v(xdut.in) v(xdut.ap) v(xdut.an)
.save v(xdut.xinterp.gap) v(xdut.xinterp.gan) v(xdut.xinterp.gbp) v(xdut.xinterp.gbn)
.save v(xdut.sum_p) v(xdut.sum_n) v(xdut.xbuf.gp) v(xdut.xbuf.gn)
.save @n.xdut.xinterp.xmap0.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmap1.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmap2.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmap3.nsg13_lv_nmos[ids]
+ @n.xdut.xinterp.xmap4.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmap5.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmap6.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmap7.nsg13_lv_nmos[ids]
.save @n.xdut.xinterp.xman0.nsg13_lv_nmos[ids] @n.xdut.xinterp.xman1.nsg13_lv_nmos[ids] @n.xdut.xinterp.xman2.nsg13_lv_nmos[ids] @n.xdut.xinterp.xman3.nsg13_lv_nmos[ids]
+ @n.xdut.xinterp.xman4.nsg13_lv_nmos[ids] @n.xdut.xinterp.xman5.nsg13_lv_nmos[ids] @n.xdut.xinterp.xman6.nsg13_lv_nmos[ids] @n.xdut.xinterp.xman7.nsg13_lv_nmos[ids]
.save @n.xdut.xinterp.xmbp0.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbp1.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbp2.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbp3.nsg13_lv_nmos[ids]
+ @n.xdut.xinterp.xmbp4.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbp5.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbp6.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbp7.nsg13_lv_nmos[ids]
.save @n.xdut.xinterp.xmbn0.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbn1.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbn2.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbn3.nsg13_lv_nmos[ids]
+ @n.xdut.xinterp.xmbn4.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbn5.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbn6.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmbn7.nsg13_lv_nmos[ids]
.save @n.xdut.xinterp.xmdat.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmdbt.nsg13_lv_nmos[ids]

.control
tran 1p $&window_stop 0 4p

* ---------------------------------------------------------------------------
* Pair currents and the two differential nodes
* ---------------------------------------------------------------------------
let ap_ids = @n.xdut.xinterp.xmap0.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmap1.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmap2.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmap3.nsg13_lv_nmos[ids]
let ap_ids = ap_ids + @n.xdut.xinterp.xmap4.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmap5.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmap6.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmap7.nsg13_lv_nmos[ids]
let an_ids = @n.xdut.xinterp.xman0.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xman1.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xman2.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xman3.nsg13_lv_nmos[ids]
let an_ids = an_ids + @n.xdut.xinterp.xman4.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xman5.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xman6.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xman7.nsg13_lv_nmos[ids]
let bp_ids = @n.xdut.xinterp.xmbp0.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbp1.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbp2.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbp3.nsg13_lv_nmos[ids]
let bp_ids = bp_ids + @n.xdut.xinterp.xmbp4.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbp5.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbp6.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbp7.nsg13_lv_nmos[ids]
let bn_ids = @n.xdut.xinterp.xmbn0.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbn1.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbn2.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbn3.nsg13_lv_nmos[ids]
let bn_ids = bn_ids + @n.xdut.xinterp.xmbn4.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbn5.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbn6.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmbn7.nsg13_lv_nmos[ids]
let pair_a  = ap_ids - an_ids
let pair_b  = bp_ids - bn_ids
let total_a = ap_ids + an_ids
let total_b = bp_ids + bn_ids
let driver  = @n.xdut.xinterp.xmdat.nsg13_lv_nmos[ids] + @n.xdut.xinterp.xmdbt.nsg13_lv_nmos[ids]
let sum     = v(xdut.sum_p) - v(xdut.sum_n)
let limiter = v(xdut.xbuf.gp) - v(xdut.xbuf.gn)

* ---------------------------------------------------------------------------
* Fourier sums over five carrier periods, against the clock's t = 0
* ---------------------------------------------------------------------------
let span = window_stop - window_start
let wt   = 2*pi*2.5e9*time
let prod = sum*cos(wt)
meas tran sum_c1 integ prod from=$&window_start to=$&window_stop
let prod = sum*sin(wt)
meas tran sum_s1 integ prod from=$&window_start to=$&window_stop
let prod = sum*cos(3*wt)
meas tran sum_c3 integ prod from=$&window_start to=$&window_stop
let prod = sum*sin(3*wt)
meas tran sum_s3 integ prod from=$&window_start to=$&window_stop
let prod = limiter*cos(wt)
meas tran lim_c1 integ prod from=$&window_start to=$&window_stop
let prod = limiter*sin(wt)
meas tran lim_s1 integ prod from=$&window_start to=$&window_stop
let prod = limiter*cos(3*wt)
meas tran lim_c3 integ prod from=$&window_start to=$&window_stop
let prod = limiter*sin(3*wt)
meas tran lim_s3 integ prod from=$&window_start to=$&window_stop
let prod = pair_a*cos(wt)
meas tran a_c1 integ prod from=$&window_start to=$&window_stop
let prod = pair_a*sin(wt)
meas tran a_s1 integ prod from=$&window_start to=$&window_stop
let prod = pair_b*cos(wt)
meas tran b_c1 integ prod from=$&window_start to=$&window_stop
let prod = pair_b*sin(wt)
meas tran b_s1 integ prod from=$&window_start to=$&window_stop
meas tran pair_a_avg avg total_a from=$&window_start to=$&window_stop
meas tran pair_b_avg avg total_b from=$&window_start to=$&window_stop
meas tran driver_avg avg driver  from=$&window_start to=$&window_stop
meas tran supply_avg avg i(vvdd) from=$&window_start to=$&window_stop

* ---------------------------------------------------------------------------
* Swings and pair-gate edges
* ---------------------------------------------------------------------------
meas tran gate_max   max v(xdut.xinterp.gap) from=$&window_start to=$&window_stop
meas tran gate_min   min v(xdut.xinterp.gap) from=$&window_start to=$&window_stop
meas tran gate_b_max max v(xdut.xinterp.gbp) from=$&window_start to=$&window_stop
meas tran gate_b_min min v(xdut.xinterp.gbp) from=$&window_start to=$&window_stop
meas tran latch_max  max v(xdut.ip) from=$&window_start to=$&window_stop
meas tran latch_min  min v(xdut.ip) from=$&window_start to=$&window_stop
meas tran select_max max v(xdut.ap) from=$&window_start to=$&window_stop
meas tran select_min min v(xdut.ap) from=$&window_start to=$&window_stop
let gate_swing = gate_max - gate_min
let gate_10 = gate_min + 0.1*gate_swing
let gate_90 = gate_min + 0.9*gate_swing
meas tran rise_10 when v(xdut.xinterp.gap)=$&gate_10 rise=1 td=$&window_start
meas tran rise_90 when v(xdut.xinterp.gap)=$&gate_90 rise=1 td=$&rise_10
meas tran fall_90 when v(xdut.xinterp.gap)=$&gate_90 fall=1 td=$&window_start
meas tran fall_10 when v(xdut.xinterp.gap)=$&gate_10 fall=1 td=$&fall_90

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* An empty pair is divided by one unit, so its leakage reads as a fraction of a unit.
let units_a = 64 - count + (count eq 64)
let units_b = count + (count eq 0)
let sum_h1_mv         = 1e3*2/span*sqrt(sum_c1^2 + sum_s1^2)
let sum_third_pct     = 100*sqrt(sum_c3^2 + sum_s3^2)/sqrt(sum_c1^2 + sum_s1^2)
let sum_phase_deg     = 180/pi*ph(sum_c1 + j(sum_s1))
let lim_h1_mv         = 1e3*2/span*sqrt(lim_c1^2 + lim_s1^2)
let limiter_third_pct = 100*sqrt(lim_c3^2 + lim_s3^2)/sqrt(lim_c1^2 + lim_s1^2)
let lim_phase_deg     = 180/pi*ph(lim_c1 + j(lim_s1))
let law_deg           = 180/pi*ph(64 - count + j(count))
let pair_a_h1_unit_ua = 1e6*2/span*sqrt(a_c1^2 + a_s1^2)/units_a
let pair_b_h1_unit_ua = 1e6*2/span*sqrt(b_c1^2 + b_s1^2)/units_b
let pair_a_phase_deg  = 180/pi*ph(a_c1 + j(a_s1))
let pair_b_phase_deg  = 180/pi*ph(b_c1 + j(b_s1))
let pair_a_ratio      = 1e6*pair_a_avg/(units_a*15.625)
let pair_b_ratio      = 1e6*pair_b_avg/(units_b*15.625)
let driver_ma         = 1e3*driver_avg/2
let supply_ma         = -1e3*supply_avg
let gate_swing_v      = gate_swing
let gate_b_swing_v    = gate_b_max - gate_b_min
let latch_swing_v     = latch_max - latch_min
let select_swing_v    = select_max - select_min
let rise_ps           = 1e12*(rise_90 - rise_10)
let fall_ps           = 1e12*(fall_10 - fall_90)
print count sum_h1_mv sum_third_pct sum_phase_deg law_deg
print lim_h1_mv limiter_third_pct lim_phase_deg
print pair_a_h1_unit_ua pair_b_h1_unit_ua pair_a_phase_deg pair_b_phase_deg pair_a_ratio pair_b_ratio
print driver_ma supply_ma gate_swing_v gate_b_swing_v gate_max gate_min rise_ps fall_ps
print latch_swing_v select_swing_v
wrdata waves.txt v(xdut.ip) v(xdut.ap) v(xdut.xinterp.gap) v(xdut.xinterp.gan) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xbuf.gp) v(out)
quit
.endc
.end
