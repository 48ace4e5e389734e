* {title}
* The flip-flop bench, setup and hold (tests/bench_ff.py fills this template; nothing
* here comes from probefabric.liberty).  Models: {model_lib} section {process}.
* Time unit u = {unit} ns: the slowest clk->Q of the arcs session, at least {unit_ramps}
* input ramps.  Instances s* (setup: D rises / falls before the CLK edge) and h* (hold:
* D rises / falls after it), each tested on the CLK edge at {c2} ns.  Those tagged r or f
* capture their start value on a CLK edge at {c1} ns (no initial condition: nothing before
* it is judged); those tagged rs or fs start settled, from an initial condition on the
* outputs with CLK low until the tested edge.  The offset of D's threshold crossing from CLK's (positive = away from the
* edge) is bisected between {lo} ns (fails) and {hi} ns (passes).  Pass: every output
* crosses {q_pct} % of VDD toward the captured value within {push} x its own reference
* clk->Q (run 0, D at {hi} ns), and at {c_stop} ns is within {end_pct} % of VDD of that rail.
.lib {model_lib} {process}
.temp {temp}
.include {netlist}
{instances}
.control
set num_threads=1
option gmin={gmin} abstol={abstol}
* Vectors that outlive a run are made here, in the const plot; in `let`, > and < would
* be redirections: comparisons are written gt / lt.
{init}
* run 0: each instance at its safe end, which gives its reference clk->Q
tran {tstep}n {tstop}n
{ref}
{judge}
{first}
destroy all
* runs 1 .. {steps}: a fixed count of halvings
let k = 0
while k < {steps}
{step}
  tran {tstep}n {tstop}n
{judge}
  destroy all
  let k = k + 1
end
{report}
echo BENCH_DONE
quit
.endc
.end
