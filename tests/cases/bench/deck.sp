* {title}
* Independent Liberty bench (tests/bench_inv.py fills this template); nothing here
* comes from probefabric.liberty.  Models: {model_lib} section {process}.
.lib {model_lib} {process}
.temp {temp}
.include {netlist}
{instances}
.control
set num_threads=1
* gmin {gmin} S across each junction: far below the smallest leakage current
* (at 1e-12 S, ngspice's default, gmin alone carries 2x the nfet's own leakage)
option gmin={gmin} abstol={abstol}
tran {tstep} {tstop}
* leakage: the operating point of the static instances
op
{prints}
echo BENCH_DONE
quit
.endc
.end
