* {title}
* The flip-flop bench, leakage (tests/bench_ff.py fills this template; nothing here
* comes from probefabric.liberty).  Models: {model_lib} section {process}.
* Every instance s<CLK><D><Q> reaches its state by its own CLK and D edges, with no
* initial condition (at power-up the latch may sit between the rails: a rising CLK
* edge sets it): CLK rises at {e1} ns and captures Q; for CLK = 0 it falls at
* {f1} ns; D moves at {t_d} ns where it differs from Q.  Then it sits; its supply
* current is read at {leak_early} s and at {leak_end} s, which must agree (the slow
* internal nodes have settled).
.lib {model_lib} {process}
.temp {temp}
.include {netlist}
{instances}
.control
set num_threads=1
* gmin {gmin} S across each junction: far below the smallest leakage current
option gmin={gmin} abstol={abstol}
* Gear integration: the trapezoidal rule rings in the supply current over long steps
option method=gear
tran {tstep} {tstop}
{meas}
echo BENCH_DONE
quit
.endc
.end
