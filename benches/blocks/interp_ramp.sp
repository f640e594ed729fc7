ingrot_interp in the whole IP: unit-tail line after a supply ramp
* ---------------------------------------------------------------------------
* interp_ramp.sp : unit-tail line and carrier start from a supply ramp
* ---------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_bias.sub
.include $ROOT/build/xschem/ingrot_div2.sub
.include $ROOT/build/xschem/ingrot_sel.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub
.include $ROOT/benches/ingrot_ip.inc
.include $ROOT/benches/stimulus/code_table.inc
.include $ROOT/benches/stimulus/static_lines.inc
.include $ROOT/benches/divider_state.inc
.param held=0
.param trim=4 code=21
.param units={code_units(code)} sign_i_level={code_sign_i(code)} sign_q_level={code_sign_q(code)}
.option method=trap reltol=1e-3
.csparam vdd_level={vdd}

* ---------------------------------------------------------------------------
* Supply ramp and trim
* ---------------------------------------------------------------------------
vvdd   vdd   0 pwl(0 0 10n {vdd})
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

.save v(out) v(xdut.ip) v(xdut.in) v(xdut.ib_unit) v(xdut.xinterp.mirror_gate)
+ v(xdut.xinterp.tail_bias)
.tran 2p 60n 0 6p

.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(out) v(xdut.ip) v(xdut.in) v(xdut.ib_unit) v(xdut.xinterp.mirror_gate) v(xdut.xinterp.tail_bias)

* ---------------------------------------------------------------------------
* Figures per carrier period
* ---------------------------------------------------------------------------
* Each 400 ps period from t=0 gets the means of the two bias lines, the I
* latch swing, the output's extremes and the time of its rising vdd/2 crossing.
linearize v(out) v(xdut.ip) v(xdut.in) v(xdut.ib_unit) v(xdut.xinterp.tail_bias)
let carrier = 400e-12
let sample = time[1] - time[0]
let width = floor(carrier/sample + 0.5)
let periods = floor((length(time) - 1)/width)
let out_wave = v(out)
let i_wave = v(xdut.ip) - v(xdut.in)
let input_wave = v(xdut.ib_unit)
let line_wave = v(xdut.xinterp.tail_bias)
let half = vdd_level/2
let position = vector(width - 1)
let input_mean = vector(periods)
let line_mean = vector(periods)
let i_swing = vector(periods)
let out_high = vector(periods)
let out_low = vector(periods)
let edges = vector(periods)
let edge_time = vector(periods)

let k = 0
while k < periods
  let first = k*width
  let last = first + width - 1
  let input_mean[k] = mean(input_wave[first,last])
  let line_mean[k] = mean(line_wave[first,last])
  let i_swing[k] = vecmax(i_wave[first,last]) - vecmin(i_wave[first,last])
  let out_high[k] = vecmax(out_wave[first,last])
  let out_low[k] = vecmin(out_wave[first,last])
  let below = out_wave[first,last - 1] lt half
  let above = out_wave[first + 1,last] ge half
  let rising = below*above
  let edges[k] = floor(mean(rising)*(width - 1) + 0.5)
  if edges[k] = 1
    let index = first + floor(mean(rising*position)*(width - 1) + 0.5)
    let fraction = (half - out_wave[index])/(out_wave[index + 1] - out_wave[index])
    let edge_time[k] = time[index] + fraction*sample
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Start of the last unbroken run of good periods
* ---------------------------------------------------------------------------
* Both lines are within 2 mV and then 0.5 mV of their final means, the latch
* divides with 80% of its final swing, and the carrier has one rising edge and
* full swing, with its phase held within 1 LSB of the last edge, modulo 200 ps
* because the divider may start in either state.
let final = periods - 1
let final_phase = edge_time[final] - 200e-12*floor(edge_time[final]/200e-12)
let input_good = abs(input_mean - input_mean[final]) lt 2e-3
let line_good = abs(line_mean - line_mean[final]) lt 2e-3
let line_fine = abs(line_mean - line_mean[final]) lt 0.5e-3
let divide_good = i_swing gt 0.8*i_swing[final]
let carrier_good = (edges eq 1)*(out_high gt 0.9*vdd_level)*(out_low lt 0.1*vdd_level)
let offset = edge_time - final_phase
let offset = offset - 200e-12*floor(offset/200e-12 + 0.5)
let phase_good = carrier_good*(abs(offset) lt 3.125e-12)

let count = vector(periods) + 1
let input_ns = 0.4*vecmax(count*(1 - input_good))
let line_ns = 0.4*vecmax(count*(1 - line_good))
let line_fine_ns = 0.4*vecmax(count*(1 - line_fine))
let divide_ns = 0.4*vecmax(count*(1 - divide_good))
let carrier_ns = 0.4*vecmax(count*(1 - carrier_good))
let phase_ns = 0.4*vecmax(count*(1 - phase_good))

let input_final_v = input_mean[final]
let line_final_v = line_mean[final]
let phase_final_deg = 360*final_phase/carrier
print input_final_v line_final_v phase_final_deg
print input_ns line_ns line_fine_ns divide_ns carrier_ns phase_ns
if carrier_good[final] = 0
  echo "ERROR: no carrier at the end of the ramp run"
  quit 1
end
quit
.endc
.end
