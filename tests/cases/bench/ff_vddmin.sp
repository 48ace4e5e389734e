* {title}
* A flip-flop's VDDmin, re-checked over a window (tests/bench_ff_vddmin.py fills this
* template): one circuit per load, each on its own supply, swept over its own window in
* the same steps.  CLK and {data_pin} from ideal sources (a PULSE and a PWL of 0..1, times
* the circuit's VDD, edges {edge} ns) through extracted {drv_cell}; on each output the inputs
* of {fanout} extracted {drv_cell}, or a capacitor where the load says so; the clock rises at
* k x {period} + {half} ns and falls at (k + 1) x {period} ns, the data takes bit k at
* k x {period} ns; every output is sampled {before} ns before each next rising edge.
.lib {model_lib} {process}
.temp {temp}
{includes}
.option reltol={reltol}
* the drivers invert: each source carries the complement of its pin
Vck ck_raw 0 PULSE(1 0 {half}n {edge}n {edge}n {high}n {period}n)
Vd d_raw 0 PWL({data_pwl})
{circuits}
.control
set num_threads=1
* each supply from the top of its window down in {step} V steps, {count} steps: a bounded loop
let k = 0
while k < {count}
{alters}
  echo bench_step = $&k
  tran {tstep}n {tstop}n 0 {tstep}n
  destroy all
  let k = k + 1
end
echo BENCH_DONE
quit
.endc
.end
