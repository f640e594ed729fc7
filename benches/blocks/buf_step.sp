ingrot_buf in the whole IP: output phase after a step from code 16 to 48
* ---------------------------------------------------------------------------
* buf_step.sp : edge settling of the buffer after a sign flip
* ---------------------------------------------------------------------------

.param trim=4
.param units=32 sign_i_level=0 sign_q_level=0
.param sample=8n stop=16n
.csparam sample_edge={sample}
.csparam window_stop={stop}
.csparam supply={vdd}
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

.save v(vdd) v(out) v(sign_i)
.tran 1p {stop} 0 4p

* Code 16 and code 48 both hold 32 units on pair B, so only sign_i moves. It
* switches with a 50 ps edge 0.9 ns after the notional upd_clk sampling edge,
* the logic's clock-to-output delay.
.control
let period = 400p
let lsb    = period/128
let change = sample_edge + 0.9n
let change_end = change + 50p
alter @vsign_i[pwl] = [ 0 0 $&change 0 $&change_end $&supply ]
run
let period = 400p
let lsb    = period/128
let change = sample_edge + 0.9n
let half   = supply/2

* Edges from one period before the change to the end
let limit = 48
let rises = vector(limit)*0
let falls = vector(limit)*0
let count_rise = 0
let mark = change - period
while count_rise < limit
  let t_edge = 0
  meas tran t_edge when v(out)=$&half rise=1 from=$&mark
  if t_edge < mark
    break
  end
  let rises[count_rise] = t_edge
  let count_rise = count_rise + 1
  let mark = t_edge + 10p
end
let count_fall = 0
let mark = change - period
while count_fall < limit
  let t_edge = 0
  meas tran t_edge when v(out)=$&half fall=1 from=$&mark
  if t_edge < mark
    break
  end
  let falls[count_fall] = t_edge
  let count_fall = count_fall + 1
  let mark = t_edge + 10p
end

* Final phases from the last four edges of each kind
let final_rise = 0
let final_fall = 0
let k = count_rise - 4
while k < count_rise
  let final_rise = final_rise + (rises[k] - period*floor(rises[k]/period))/4
  let k = k + 1
end
let k = count_fall - 4
while k < count_fall
  let final_fall = final_fall + (falls[k] - period*floor(falls[k]/period))/4
  let k = k + 1
end

* Errors against the final phases, wrapped into half a period
let rise_error = vector(count_rise)*0
let k = 0
while k < count_rise
  let offset = rises[k] - final_rise
  let rise_error[k] = offset - period*floor(offset/period + 0.5)
  let k = k + 1
end
let fall_error = vector(count_fall)*0
let k = 0
while k < count_fall
  let offset = falls[k] - final_fall
  let fall_error[k] = offset - period*floor(offset/period + 0.5)
  let k = k + 1
end

* Rising edge at 3.3 ns after the sampling edge, and the last edge beyond 1 LSB
let target = sample_edge + 3.3n
let error_at_target_ps = 0
let edge_at_target_ns = 0
let k = 0
while k < count_rise
  if rises[k] ge target
    let error_at_target_ps = 1e12*rise_error[k]
    let edge_at_target_ns = 1e9*(rises[k] - sample_edge)
    break
  end
  let k = k + 1
end
let last_out = change
let k = 0
while k < count_rise
  if abs(rise_error[k]) > lsb
    if rises[k] > last_out
      let last_out = rises[k]
    end
  end
  let k = k + 1
end
let k = 0
while k < count_fall
  if abs(fall_error[k]) > lsb
    if falls[k] > last_out
      let last_out = falls[k]
    end
  end
  let k = k + 1
end
let settle_1lsb_ns = 1e9*(last_out - sample_edge)
let error_at_target_lsb = error_at_target_ps/(1e12*lsb)
print edge_at_target_ns error_at_target_ps error_at_target_lsb settle_1lsb_ns

echo "rising edges: ns after the sampling edge, error in ps"
let k = 0
while k < count_rise
  let edge_ns = 1e9*(rises[k] - sample_edge)
  let error_ps = 1e12*rise_error[k]
  echo "$&edge_ns $&error_ps"
  let k = k + 1
end
echo "falling edges: ns after the sampling edge, error in ps"
let k = 0
while k < count_fall
  let edge_ns = 1e9*(falls[k] - sample_edge)
  let error_ps = 1e12*fall_error[k]
  echo "$&edge_ns $&error_ps"
  let k = k + 1
end
quit
.endc
.end
