ingrot_buf in the whole IP: phase of a held code against run length
* ---------------------------------------------------------------------------
* buf_hold.sp : output phase recovery from the operating point
* ---------------------------------------------------------------------------

.param code=16 trim=4 stop=8n
.csparam window_stop={stop}
.csparam supply={vdd}
.option method=trap reltol=1e-3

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

.save v(out) v(xdut.qp) v(xdut.qn) v(xdut.sum_p) v(xdut.sum_n)
+ v(xdut.xbuf.l4p) v(xdut.xbuf.l4n) v(xdut.xbuf.ya) v(xdut.xbuf.z1)
.tran 2p {stop} 0 4p

* A held-code run of any length up to the stop time is the start of this one,
* so the phase in the 0.8 ns window that ends at each length stands for a run
* of that length.
.control
run
let period = 400p
let lsb    = period/128
let half   = supply/2

* Divider state 60 ps after the first clock edge, as set by the .ic
let q_diff = v(xdut.qp) - v(xdut.qn)
meas tran q_first find q_diff at=260p
let divider_held = q_first ge 0.05
print q_first divider_held
if divider_held eq 0
  echo "divider state wrong at its first clock edge"
end

* Window ends
let ends   = vector(4)
let ends[0] = 2.5n
let ends[1] = 3n
let ends[2] = 3.5n
let ends[3] = window_stop
let phases = vector(4)*0

* Circular mean of the rising crossings in each window
let w = 0
while w < 4
  let stop_time = ends[w]
  let mark = stop_time - 0.8n
  let sine = 0
  let cosine = 0
  while mark < stop_time
    let t_edge = 0
    meas tran t_edge when v(out)=$&half rise=1 from=$&mark
    if t_edge < mark
      break
    end
    if t_edge > stop_time
      break
    end
    let angle = 2*pi*t_edge/period
    let sine = sine + sin(angle)
    let cosine = cosine + cos(angle)
    let mark = t_edge + 10p
  end
  let phases[w] = period*(atan(sine/cosine) + pi*(cosine lt 0))/(2*pi)
  let w = w + 1
end

* Differences to the full run, wrapped into half a period
let offset = phases - phases[3]
let offset = offset - period*floor(offset/period + 0.5)
let phase_ps = 1e12*(phases[3] - period*floor(phases[3]/period))
let error_2p5_lsb = offset[0]/lsb
let error_3_lsb   = offset[1]/lsb
let error_3p5_lsb = offset[2]/lsb
print phase_ps error_2p5_lsb error_3_lsb error_3p5_lsb

set wr_singlescale
set wr_vecnames
wrdata hold.txt v(out) v(xdut.qp) v(xdut.qn) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xbuf.l4p) v(xdut.xbuf.l4n) v(xdut.xbuf.ya) v(xdut.xbuf.z1)
quit
.endc
.end
