# sky130_fd_sc_hd__dfxtp_1 on the buyer's bench definitions, copied from
# /work/shared/notes/kit-baseline.md ("The kit's own cells on our bench definitions",
# Results table, rows "1"): the kit's schematic netlist, tt, 1.8 V, 27 C, 200 MHz,
# 30 fF on Q, 50 ps 20-80 % slew on CLK (square) and D, power over cycles 2-18.
# Keys are probefabric.fftable condition keys; values in the units the key names.
# probefabric.fftable.baseline() reads this file; tests/test_fftable.py checks
# dfxtp_1 from our bench against it (probefabric.fftable.BASELINE_* tolerances).

[1v80_square]
tcq_rise_ps = 404.5         # "clk->Q rise, square clock"
tcq_fall_ps = 270.9         # "clk->Q fall, square clock"
setup_rise_ps = 35.6        # "Setup, D rising (bisection, 10 % clk->Q push-out)"
setup_fall_ps = 82.6        # "Setup, D falling"
hold_rise_ps = -27.1        # "Hold, D rising after the edge (captures 0)"
hold_fall_ps = -54.2        # "Hold, D falling after the edge (captures 1)"

[1v80_square.power_uw]
"0101" = 17.75              # "Power, pattern 0101 (activity 1), square clock"
"0011" = 10.57              # "Power, pattern 0011 (activity 0.5)"
"00001111" = 6.97           # "Power, pattern 00001111 (activity 0.25)"
"0" = 3.37                  # "Power, D constant (activity 0, clock only)"

[1v80_sine]
tcq_rise_ps = 499.3         # "clk->Q rise / fall, sine clock, 200 MHz single phase"
tcq_fall_ps = 356.7

[1v80_sine.power_uw]
"0101" = 17.88              # "sine clock: 17.88 uW" (and the two rows below it)
"0011" = 10.71
"00001111" = 7.12
