* {title}
* The flip-flop bench, arcs (tests/bench_ff.py fills this template; nothing here
* comes from probefabric.liberty).  Models: {model_lib} section {process}.
* CLK rises at {e1}, {e2}, {e3} ns and falls at {f1}, {f2}, {f3} ns: windows of {window} ns,
* {window_slews} x the largest CLK slew of the clk->Q tables.  Instance t: D = 0, 1, 0 from
* 0, {t_d1}, {t_d2} ns, so a rising-edge flop captures 0, 1, 0 at e1, e2, e3 (a falling-edge
* one would change after f2 and f3 instead).  Instances c0, c1: D held at 0 or 1, so
* every edge after e1 leaves the outputs as they are: the CLK pin's own energy and charge.
* No initial condition: before e1 the latch may sit between the rails, and nothing
* before e1 is measured.
.lib {model_lib} {process}
.temp {temp}
.include {netlist}
{instances}
.control
set num_threads=1
option gmin={gmin} abstol={abstol}
tran {tstep}n {tstop}n
{meas}
echo BENCH_DONE
quit
.endc
.end
