ingrot_buf in the whole IP: duty, delay and harmonics at static codes
* ---------------------------------------------------------------------------
* buf_code.sp : buffer behind the real interpolator, codes 0, 16 and 32
* ---------------------------------------------------------------------------

.param code=0 trim=4
.param stop=10n span=2.4n
.csparam window_stop={stop}
.csparam window_span={span}
.option method=gear reltol=1e-4

.include $ROOT/build/xschem/ingrot_bias.sub
.include $ROOT/build/xschem/ingrot_div2.sub
.include $ROOT/build/xschem/ingrot_sel.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub
.include $ROOT/benches/ingrot_ip.inc
.include $ROOT/benches/stimulus/code_table.inc
.param units={code_units(code)} sign_i_level={code_sign_i(code)} sign_q_level={code_sign_q(code)}
.include $ROOT/benches/stimulus/static_lines.inc
.include $ROOT/benches/divider_state.inc

* ---------------------------------------------------------------------------
* Supply and trim
* ---------------------------------------------------------------------------
vvdd   vdd   0 {vdd}
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

.save v(vdd) v(out) i(vvdd) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xbuf.gp) v(xdut.xbuf.gn)
.tran 1p {stop} 0 4p

* The carrier settles from the operating point, where the held divider leaves
* the summing node unbalanced, so only the last six periods are measured.
* Each run makes a new plot, so constants are set again after it.
.control
foreach value 0 16 32
  alterparam code = $value
  reset
  run
  let period = 400p
  let edges  = 5
  let half  = mean(v(vdd))/2
  let start = window_stop - window_span
  let wt    = 2*pi*time/period

  * Fourier sums over whole periods
  let sum     = v(xdut.sum_p) - v(xdut.sum_n)
  let limiter = v(xdut.xbuf.gp) - v(xdut.xbuf.gn)
  let prod = sum*cos(wt)
  meas tran sum_c1 integ prod from=$&start to=$&window_stop
  let prod = sum*sin(wt)
  meas tran sum_s1 integ prod from=$&start to=$&window_stop
  let prod = sum*cos(3*wt)
  meas tran sum_c3 integ prod from=$&start to=$&window_stop
  let prod = sum*sin(3*wt)
  meas tran sum_s3 integ prod from=$&start to=$&window_stop
  let prod = limiter*cos(wt)
  meas tran lim_c1 integ prod from=$&start to=$&window_stop
  let prod = limiter*sin(wt)
  meas tran lim_s1 integ prod from=$&start to=$&window_stop
  let prod = limiter*cos(3*wt)
  meas tran lim_c3 integ prod from=$&start to=$&window_stop
  let prod = limiter*sin(3*wt)
  meas tran lim_s3 integ prod from=$&start to=$&window_stop
  let sum_h1      = 2*sqrt(sum_c1^2 + sum_s1^2)/window_span
  let sum_h3_pct  = 100*sqrt(sum_c3^2 + sum_s3^2)/sqrt(sum_c1^2 + sum_s1^2)
  let lim_h1      = 2*sqrt(lim_c1^2 + lim_s1^2)/window_span
  let lim_h3_pct  = 100*sqrt(lim_c3^2 + lim_s3^2)/sqrt(lim_c1^2 + lim_s1^2)

  * Rising zero crossings of the summing and limiter fundamentals
  let sum_phase = atan(sum_s1/sum_c1) + pi*(sum_c1 lt 0)
  let sum_rise  = period*(sum_phase/(2*pi) - 0.25)
  let lim_phase = atan(lim_s1/lim_c1) + pi*(lim_c1 lt 0)
  let lim_rise  = period*(lim_phase/(2*pi) - 0.25)

  * Output edges: duty, phase and delay from the summing node
  let duties = vector(edges)*0
  let delays = vector(edges)*0
  let limiter_delays = vector(edges)*0
  let phases = vector(edges)*0
  let mark = start
  let k = 0
  while k < edges
    meas tran t_rise when v(out)=$&half rise=1 from=$&mark
    meas tran t_fall when v(out)=$&half fall=1 from=$&t_rise
    meas tran t_next when v(out)=$&half rise=1 from=$&t_fall
    let duties[k] = (t_fall - t_rise)/(t_next - t_rise)
    let cycles = (t_rise - sum_rise)/period
    let delays[k] = period*(cycles - floor(cycles))
    let cycles = (t_rise - lim_rise)/period
    let limiter_delays[k] = period*(cycles - floor(cycles))
    let cycles = t_rise/period
    let phases[k] = period*(cycles - floor(cycles))
    let mark = t_next - 10p
    let k = k + 1
  end
  let duty_pct   = 100*mean(duties)
  let duty_spread_pct = 100*(vecmax(duties) - vecmin(duties))
  let delay_ps   = 1e12*mean(delays)
  let limiter_delay_ps = 1e12*mean(limiter_delays)
  let phase_ps   = 1e12*mean(phases)
  let drift_ps   = 1e12*(vecmax(delays) - vecmin(delays))

  meas tran out_high max v(out) from=$&start to=$&window_stop
  meas tran out_low min v(out) from=$&start to=$&window_stop
  meas tran ip_current avg i(vvdd) from=$&start to=$&window_stop
  let swing_pct  = 100*(out_high - out_low)/(2*half)
  let ip_ma      = -1e3*ip_current

  echo "code $value"
  print duty_pct duty_spread_pct swing_pct
  print delay_ps limiter_delay_ps drift_ps phase_ps
  print sum_h1 sum_h3_pct lim_h1 lim_h3_pct ip_ma
  set delay_{$value} = "$&delay_ps"
  set limiter_delay_{$value} = "$&limiter_delay_ps"
end

* AM-PM: codes 0 and 32 carry the full amplitude, code 16 0.707 of it. The
* first figure runs from the summing node, the last from the limiter input.
* Delays are taken modulo the period, so each difference is wrapped into
* half a period.
let ampm_ps = $delay_16 - $delay_0
let ampm_ps = ampm_ps - 400*floor(ampm_ps/400 + 0.5)
let ampm_32_ps = $delay_16 - $delay_32
let ampm_32_ps = ampm_32_ps - 400*floor(ampm_32_ps/400 + 0.5)
let limiter_ampm_ps = $limiter_delay_16 - $limiter_delay_0
let limiter_ampm_ps = limiter_ampm_ps - 400*floor(limiter_ampm_ps/400 + 0.5)
print ampm_ps ampm_32_ps limiter_ampm_ps
quit
.endc
.end
