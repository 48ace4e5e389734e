* {title}
* The glitch figures, re-measured (tests/bench_glitch.py fills this template): per case,
* CLK and D from ideal sources (PULSE / DC, edges {edge} ns) through extracted {drv_cell},
* one extracted {drv_cell} input on each output of {cell}; at each VDD, with its clock
* period P, the clock rises at P/2 and 3P/2 and falls at P and 2P; the waveforms are
* written out and judged in Python.  One session: each VDD in turn, its sources altered.
.lib {model_lib} {process}
.temp {temp}
{includes}
.option reltol={reltol}
Vdd vdd 0 {vdd}
{cases}
.control
set num_threads=1
set wr_singlescale
{runs}
echo BENCH_DONE
quit
.endc
.end
