* The buyer's-table bench, setup and hold: one transient of a candidate search
* (tests/bench_fftable.py fills this; nothing here comes from probefabric.fftable or
* probefabric.liberty).  {cell} at {vdd} V, {clock} clock, period {period} s.
* The clock at node clk rises through VDD/2 at (k + 1/2) T: edge 0 ({e0} s) sets the
* state opposite to the one under test, edge 1 ({e1} s) is the test edge.
* Each copy x<test>_<j> is one candidate: its own VDD source and its own D (PWL, linear
* ramps of {ramp} s 0-100 %), Q {q_load} F, QB {qb_load} F.
*   setup: D moves from the opposite value to the captured one, crossing VDD/2 x before edge 1.
*   hold:  D moves to the captured value at T, and back to the opposite value x after edge 1.
* {tests}.  Measured per copy: dq_ = clock (VDD/2, rising, edge 1) to Q's first VDD/2 crossing
* toward the captured value after edge 1; fq_ = Q at edge 1 + {sample_at} T.
Vclk clk 0 {clock_source}
{copies}
{meas}
