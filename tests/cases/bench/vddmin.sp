* {title}
* VDDmin, re-measured (tests/bench_inv.py fills this template): {cell} driven by an
* extracted {load_cell} from an ideal ramp (edges {edge} ns, amplitude VDD), as stated,
* loaded by the inputs of {fanout} extracted {load_cell}, one vector per {period} ns (1 MHz);
* the output is sampled {before} ns before each next vector.
.lib {model_lib} {process}
.temp {temp}
{includes}
Vdd vdd 0 {v_top}
Vramp ramp 0 PWL({pwl})
Bin in_raw 0 V=v(ramp)*v(vdd)
{driver}
Xdut {dut_ports} {cell}
{loads}
{samples}
.control
set num_threads=1
* VDD from {v_top} V down in {step} V steps, {count} steps: a bounded loop
let k = 0
while k < {count}
  let v = {v_top} - k * {step}
  alter vdd dc = v
  echo bench_vdd = $&v
  tran {tstep} {tstop}
  destroy all
  let k = k + 1
end
echo BENCH_DONE
quit
.endc
.end
