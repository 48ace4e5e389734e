* {title}
* The ring-oscillator bench (tests/bench_inv.py fills this template; nothing here
* comes from probefabric.ring or probefabric.spice): {stages} extracted {cell} in a
* ring, stage k driving node ring<k> -> ring<k+1> and the last driving ring1, every
* supply and well pin on the ideal source Vdd or on ground, {temp} C, process {process}.
* Start: no initial condition.  The operating point is the ring's one DC solution
* (every node at the switching threshold); a current pulse then pulls {kick_c} fF x VDD
* out of {kick_node} ({kick_ps} ps wide at {kick_at_ps} ps) and one edge sets off round the ring.
* Measured on {meas_node}, {meas_stages} stages on from the kicked node.
.lib {model_lib} {process}
.temp {temp}
.include {netlist}
Vdd vdd 0 {v_first}
{instances}
Vkick kick_shape 0 PWL(0 0 {kick_t0}p 0 {kick_t1}p 1 {kick_t2}p 1 {kick_t3}p 0)
Bkick {kick_node} 0 I={kick_s_per_v}*v(vdd)*v(kick_shape)
.control
set num_threads=1
* Per VDD point (in the order given, VDD going down):
*  pilots: at most {max_pilots} runs of {pilot_span} estimated periods ({pilot_steps} steps per
*    estimated period); one with at least {pilot_rises} rising VDD/2 crossings on {meas_node}
*    gives the estimate (their span / their count less one), one with fewer multiplies
*    the estimate by {escalate}.  The first point starts from {first_estimate} s, each later one
*    from the period before x {carry}.
*  the measuring run: {span} estimated periods at {steps} steps per estimated period; on
*    {meas_node}, rising crossings {r_first} to {r_last} span the {cycles} measured cycles.
* Vectors that outlive a run are made here, in the const plot; in `let`, > and < would
* be redirections: comparisons are written gt / ge / lt.
compose bench_vdds values {vdds}
let v = 0
let vh = 0
let est = {first_estimate}
let pilots = 0
let found = 0
let rises = 0
let tfirst = 0
let tlast = 0
let ts = 0
let tstop = 0
let k = 0
while k < {count}
  let v = bench_vdds[k]
  let vh = v / 2
  alter vdd dc = v
  echo bench_vdd = $&v
  let pilots = 0
  let found = 0
  while pilots < {max_pilots}
    let pilots = pilots + 1
    let ts = est / {pilot_steps}
    let tstop = est * {pilot_span}
    tran $&ts $&tstop
    let above = v({meas_node}) gt vh
    let n = length(above)
    let up = (above[1,n-1] - above[0,n-2]) gt 0
    let rises = mean(up) * (n - 1)
    let t_up = time[1,n-1]
    let tfirst = vecmin(t_up * up + tstop * (1 - up))
    let tlast = vecmax(t_up * up)
    if rises ge {pilot_rises}
      let found = 1
      let est = (tlast - tfirst) / (rises - 1)
    else
      let est = est * {escalate}
    end
    destroy all
    if found gt 0
      break
    end
  end
  echo bench_pilots = $&pilots
  if found gt 0
    echo bench_estimate = $&est
    let ts = est / {steps}
    let tstop = est * {span}
    tran $&ts $&tstop
    meas tran t_first when v({meas_node})=$&vh rise={r_first}
    meas tran t_before_last when v({meas_node})=$&vh rise={r_before_last}
    meas tran t_last when v({meas_node})=$&vh rise={r_last}
    meas tran q_vdd integ i(vdd) from=$&t_first to=$&t_last
{swing}
    let est = (t_last - t_first) / {cycles} * {carry}
    destroy all
  else
    echo bench_estimate = -1
  end
  let k = k + 1
end
echo BENCH_DONE
quit
.endc
.end
