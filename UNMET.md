# Figures not yet met

One row per figure the library does not meet yet. `.ci/run` prints this list; no release is cut while it holds a row.

| figure | measured | wanted | test |
|---|---|---|---|
| saff_nand_1 area / dfxtp_1 area | 1.258 (23 sites, 25.18 um2) | <= 0.80 (16.02 um2, 14 sites) | tests/test_docs.py::test_area_aims |
| saff_ccmos_1 VDDmin, tt, 1 MHz, FO4 | 0.51 V (the VDD sweep; 0.50 V passes alone, fails beside the 30 fF bench: no margin) | <= 0.50 V | tests/test_vddmin.py::test_flip_flop_vddmin_as_stated |
| cell cfglat_1 (static configuration latch with write enable, pfet_01v8_hvt pull-ups; a central cell) | not built | a folder through every sign-off step | - |
| cell mux4_1 (transmission-gate LUT mux stage; a central cell) | not built | a folder through every sign-off step | - |
| cells tiehi and tielo | not built | a folder each through every sign-off step; the block's resizer needs them | - |
| cell fill_2 | not built | a folder through every sign-off step | - |
| routing cells sw_tg_1, sw_tri_2, mux2_1 and dly_1 | not built | a folder each through every sign-off step | - |
| macro: inverter ring oscillator with its divider of the library's cells | not built (inv_1's 11-stage ring is simulated only, in the datasheet) | its own macro, DRC and LVS clean | - |
| macros: a ring through sw_tg_1 stages and a ring through a LUT mux path, each with its divider | not built | their own macros | - |
| macro: a chain of 16 saff_ccmos_1 wired as a shift register | inside the routed block only, not its own macro | its own macro | - |
| macro: an addressable cfglat_1 array with row and column select and readback | not built | its own macro | - |
| planted faults: cfglat_1's data and write-enable pins swapped; mux4_1's S0 and S1 swapped | not built (the cells are not built) | each caught by CI | - |
| next release: SAFF variants with preset and clear; a dual-edge SAFF with a dual pulse generator and conditional precharge; lut4 and switch-box tiles; a connection-box cell | not built | cells of their own | - |
| next release: -40 C and 125 C corners from a make target | not built (Liberty at tt 1.8 V and tt 0.5 V, 25 C) | Liberty and checks at both temperatures | - |
| yield under the kit's tt_mm mismatch near 0.5 V, every cell | not stated | each cell's yield at 0.5 V in its datasheet | - |
| flip-flop setup and hold from the state a running clock leaves | the Liberty's constraints start from a .nodeset (CLK low, no earlier edge) | constraints after a real earlier capture | - |
| LVS of the subcircuit port order | not checked: netgen pairs pins by name, and the extracted order differs from the schematic's | one stated port order, checked in the hdl21 netlist, the extraction and the Verilog model | - |
| Liberty setup and hold: the same figure from another deck | with each flip-flop in a deck of its own instead of both in one, saff_nand_1's setup rise_constraint[0][0] at 0.5 V moves from -19.58 to -21.11 ns (7.2 x the gate) and its hold fall_constraint[0][1] at 1.8 V from 0.1621 to 0.1604 ns (1.08 x); every other figure moves by less than 0.11 of its gate | the characterization's numerical error well inside the 1 % / 0.5 ps regeneration gate, whatever the deck holds | - |
| CI time on 2 cores (`taskset -c 0,1`, fresh clone, empty HOME) | 3499 s at 7608117, whose stage builds ran one rule at a time (nproc obeyed the exported OMP_NUM_THREADS=1; fixed at 2c4a08e, not yet timed on 2 cores; on the six other cores, `taskset -c 2-7`, 2c4a08e took 1384 s); about 4970 CPU-seconds in all, of them the Liberty's regeneration 2000 (its four constraint sessions 1180) and the independent benches test_bench 770 and test_fftable_bench 630 | 1800 s or less for today's library (half of the specification's 60 minutes, leaving the other half for the cells and macros to come) | .ci/run |
