# Every gate at its limits

Each check that CI runs is fed a case just past its limit, on each side and for each
kind of figure it judges, which must fail and name the check that failed, and a case
just inside, which must pass. Most cases feed the check a scaled, shifted or edited
input instead of re-running a flow, so they cost seconds. The limits themselves live
in the code named in the second column; this page names them and does not restate them.

| gate | limit (where it lives) | just past: must fail | just inside: must pass | tests |
|---|---|---|---|---|
| Build artifacts, as read | `artifacts.require` / `read_json` / `build.read_results` / `build.read_function` / `flow.load_report`: the file there, not empty, JSON, with its keys and a list of {step, ok, figure} | each of the function, LVS, XOR verdicts and the block's report missing, empty, garbled (cut, a brace added), a key renamed; a verdict that says FAIL | the built file | `test_sim.py::test_a_damaged_function_artifact_fails`, `test_lvs.py::test_a_damaged_lvs_artifact_fails`, `test_xor.py::test_a_damaged_xor_artifact_fails`, `test_block.py::test_a_damaged_block_report_fails` |
| The build graph | each rule's prerequisites in make's own database (`make -p`); `make -q` after a build | a stick file of one cell reaching another cell's artifact (only the driver's extraction reaches the others' function verdicts); a stage out of date | the graph as written; the stage just built | `test_build.py` |
| A build step's write | `artifacts.atomic_write`: a temporary name, then a rename | a writer interrupted half-way: no file, no temporary left | | `test_build.py::test_an_interrupted_write_leaves_nothing` |
| A step that cannot run | `kit.check_kit`, `cells.folder` | the kit named nokit; an unknown cell: exit 2 naming the file or cell, the artifact untouched | | `test_build.py`, `test_nokit.py` |
| Cost table | `cost.read`: four tab-separated fields a line | a line with a field that is not a number, a line short of a field, an empty line | | `test_build.py::test_a_cost_line_that_does_not_parse_is_named` |
| Liberty, committed vs regenerated | `liberty.REL_TOL` (1 %), or `liberty.ABS_TOL_PS` (0.5 ps) for time figures | every table kind (cell_rise, cell_fall, rise/fall_transition, rise/fall_power) and every scalar kind (capacitance, rise/fall_capacitance, cell_leakage_power, leakage per state) x1.012 and x0.988, at both corners; the smallest delay and transition +-0.6 ps; a changed timing_sense, timing_type or function; the regenerated file (build/lib, from make) missing, empty, cut in half, not Liberty: an error naming it; short of inv_1: each of inv_1's figures named | x1.008 and x0.992; +-0.4 ps; the regenerated file as built | `test_liberty.py::test_compare_*`, `test_liberty.py::test_regenerated_figures_equal_committed`, `test_liberty.py::test_a_damaged_regenerated_library_fails_the_compare` |
| Liberty assembly from its pieces | every piece present and whole, of its corner and its cell (or constraint session), on the library's grid, with cell.toml's arcs and every figure (`liberty.read_piece`, `liberty.read_constraints`) | a piece missing, empty, cut short, of the other corner, a grid point short, an arc's sense changed, a flip-flop's without arcs or written as combinational, without leakage; the setup session missing; the hold session of the other corner, a figure short, a pulse width short: an error naming the piece, nothing written | the pieces as built assemble into the regenerated file, byte for byte | `test_liberty.py::test_a_damaged_piece_fails_the_assembly_naming_it`, `test_liberty.py::test_the_pieces_assemble_into_the_regenerated_library` |
| Off-grid re-simulation | `liberty.RESIM_REL` (5 %) or `liberty.RESIM_ABS_PS` (2 ps), whichever is larger | +-6 % on the 0.5 V tables; +-2.4 ps on the 1.8 V smallest grid cell | +-4 %; +-1.6 ps | `test_liberty.py::test_resimulation_*` |
| Independent bench vs Liberty | the bench's tolerances (`tests/bench_inv.py`, each with its reason) | each tolerance's relative part and floor at 1.01x, both sides; damaged copies: rise/fall tables swapped, transitions swapped, timing_sense flipped, a capacitance doubled, a power table halved, leakage states swapped, cell_leakage_power written as the min | 0.99x | `test_bench.py` |
| Full swing | `sim.HIGH`, `sim.LOW` (within 10 % of each rail) | an output stopping at 88 % of VDD; a low at 12 % | 92 %; 8 % | `test_sim.py::test_full_swing_*` |
| DC test of no-logic cells | `sim.LEAK_BOUND_A` | 1.02 x the bound (a resistor in ngspice, and the verdict at each VDD) | 0.98 x | `test_sim.py` |
| VDDmin, stated vs measured | one `vddmin.V_STEP` | stated two steps above or below the measured (FO4, and a flip-flop's 30 fF on Q) | one step off; equal | `test_vddmin.py::test_stated_value_*` |
| VDDmin of the flip-flops, re-measured by their independent bench (CI) | `ABOVE` / `BELOW` steps around the stated value in `tests/bench_ff_vddmin.py` (the same definition, its own deck and judge); each sample within `SWING` (10 % of VDD) of its rail | the window fails one step above the stated value; it still passes two steps below; a sample of a 1 at 88.8 % of VDD, of a 0 at 11.2 % | it stops passing one step above, at, or one step below; 91.2 % and 8.8 % | `test_vddmin.py::test_ff_bench_window_at_its_limits`, `test_vddmin.py::test_ff_bench_sample_at_its_limit` |
| VDDmin sweep's build result, as read | `vddmin.read_sweeps`: the file, today's bench, every load of the cell, each VDDmin and first failing step a VDD one step apart | the result missing, empty, cut short, a load missing or extra, a step count that is a string, another corner or bench; a built netlist missing or empty: the sign-off step fails naming the file, `make lib` writes nothing | the result as written | `test_vddmin.py::test_sweep_result_*`, `test_vddmin.py::test_build_steps_need_the_built_netlists` |
| VDDmin, statement of work | `vddmin.REQUIRED` (0.50 V at tt, FO4 load); a miss passes only as a UNMET.md row with the measured value | measured one step above 0.50 V at tt and not listed, or listed with another value; 0.50 V but still listed | 0.50 V; one step above and listed with it; the 30 fF figure and ss are not judged by it | `test_vddmin.py::test_required_half_volt_at_tt` |
| Flip-flop function check | each captured bit of Q and QB equals the Verilog model's, with `sim.HIGH` / `sim.LOW` swing | D and CLK crossed inside the netlist (as if swapped at the instance); QB tied to VGND; one sample of Q or of QB at 88 % (a 1) or 12 % (a 0) of VDD | the cell as drawn at tt and ss, 1.8 V and 0.5 V; 92 % and 8 % | `test_sim.py::test_damaged_flip_flop_fails_the_function_check`, `test_sim.py::test_each_output_of_a_flip_flop_is_judged_at_each_sample` |
| Flip-flop glitch test, CI (the independent bench) | `HIGH` in `tests/bench_glitch.py` (= `glitch.THRESHOLD` = `sim.HIGH`, 90 % of VDD): the deepest V(Q) (case "Q high") or V(QB) ("QB high") from the re-capturing clock edge to the end of the clock's return edge, and the output before the edge | a dip or a level before the edge at 88.8 % of VDD; saff_ccmos_1 without its guard NMOS, schematic and layout (LVS of the one against the other matches), at tt and ss | 91.2 %; the flip-flops as drawn, extracted, and saff_ccmos_1's schematic, at tt and ss, 1.8 V and 0.5 V | `test_glitch.py::test_bench_verdict_at_its_limit`, `test_glitch.py::test_flip_flop_passes_the_glitch_test`, `test_glitch.py::test_guard_removed_*` |
| Flip-flop glitch test, sign-off step (`make`) | `glitch.THRESHOLD`, judged on the build step's result; the output at or above it before the edge, else the case is refused | a dip to 88.8 % of VDD, Q and QB case, at 1.8 V and 0.5 V; the output at 0 % or 88.8 % before the edge (refused, naming the case) | 91.2 % | `test_glitch.py::test_dip_at_its_limit`, `test_glitch.py::test_output_not_high_before_the_edge_is_refused`, `test_glitch.py::test_step_judges_the_threshold` |
| Glitch build result, as read | `glitch.read_result`: the file, today's bench and threshold, every case once at each VDD, each level a fraction of VDD, the precondition met | the result missing, empty, cut short, a point missing or twice, a dip that is a string, a window missing or backwards, an output low before the edge, another bench, threshold or corner; a built netlist missing: the sign-off step fails naming the file, `make lib` writes nothing; the bench's netlists missing, empty, without their .subckt or not text | the result as written | `test_glitch.py::test_result_*`, `test_glitch.py::test_build_step_needs_the_built_netlists`, `test_glitch.py::test_bench_needs_the_built_netlists` |
| Glitch figures, build result vs stated (sign-off step) | `glitch.RERUN_TOL` (0.002 of VDD) | a dip 1.1 x the tolerance above or below the stated one; a case not measured | 0.9 x the tolerance either way | `test_glitch.py::test_rerun_tolerance_at_its_limit`, `test_glitch.py::test_step_judges_the_stated_figures` |
| Glitch figures, independent bench vs stated (CI) | `BENCH_TOL` in `tests/bench_glitch.py` (0.003 of VDD) | a dip 1.1 x the tolerance above or below the stated one; a stated case not measured | 0.9 x the tolerance either way | `test_glitch.py::test_independent_bench_tolerance_at_its_limit` |
| Flip-flop model, $setup and $hold | the Liberty constraints at the reference point (`verilog.REF_FANOUT`, smallest slews) | D changing 1 % (at least 2 ps) inside the setup or hold limit, rising and falling, at both corners' delays: reported, Q goes X | the same distance outside: no report, D captured | `test_verilog.py::test_ff_model_reports_a_timing_violation_just_past_its_limit` |
| VDDmin, re-measured by the independent bench | the stated value +- one step (the same definition, its own deck) | two steps above or below | one step above or below; equal | `test_bench.py::test_vddmin_margin_at_its_limits` |
| Ring oscillator judges, on the stated figures | `ring.FREQ_TOL`; one step of lowest VDD; full swing | frequency or energy 1.02 x the tolerance off, either side, and x2, x1/2; lowest VDD one or two steps off; a node at 88 % or 12 % of VDD; no oscillation | 0.98 x the tolerance off; exact; 92 % and 8 % | `test_ring.py::test_judge_*` |
| The kit's ring (no bench yet), re-run vs stated | `ring.FREQ_TOL`; one step of lowest VDD; full swing | (the judges' cases above) | the kit's inv_1 ring at tt and ss: 1.8 V, 0.5 V, the stated lowest VDD and one step below | `test_ring.py::test_kit_ring_rerun_equals_stated` |
| Ring, independent bench vs stated | `RING_FREQ_REL`, `RING_ENERGY_REL` in `tests/bench_inv.py`; lowest VDD exact | each tolerance at 1.01x, both sides; a factor of 2; a 10 % frequency error; lowest VDD one or two steps off | 0.99x | `test_bench.py` |
| Tap spacing | `template.TAP_DISTANCE` (2 x in a row) | two taps one site (0.46 um) further apart than 2 x TAP_DISTANCE; a diffusion 0.1 um past TAP_DISTANCE from a tap | exactly 2 x TAP_DISTANCE; 0.1 um inside | `test_tap_spacing.py` |
| STA setup and hold, each corner | the spec's period and delays (`flow/block/spec.toml`) | a period 1 % shorter than the critical path needs; a hold requirement 1 % past the shortest path | 1 % longer; 1 % short | `test_block.py::test_sta_limit_cases` |
| STA max slew, max capacitance, max fanout | the spec's limits | a limit 1 % below the worst slew or load; a fanout limit one below the worst | 1 % above; equal | `test_block.py::test_sta_limit_cases` |
| STA parasitics, each corner | every driver with a net annotated from the SPEF (open outputs have no net) | the routed block's SPEF with one net taken out | the full SPEF, with the registers' eight open QB pins | `test_block.py::test_sta_catches_a_net_without_parasitics` |
| Block constraints vs spec | equality, through OpenSTA's read-back | every number of the spec changed by 1 %; a name, the Liberty/RC pair, an extra constraint | the spec as written | `test_block.py` |
| LVS | `lvs.TOLERANCE` on W and L | W of each device +-0.005 um, L +-0.005 um (property errors); W x (1 +- 2 TOLERANCE); two signal pins (A and Y, A and X) swapped; gate and drain swapped; a pin of a device-less cell dropped or renamed; netgen's setup file with an error in it | W x (1 +- TOLERANCE/2); the cells as drawn | `test_lvs.py` |
| LVS comparisons run in batches | `lvs.compare_many`: each comparison in turn in one netgen process (`reinitialize` before each, so it reads its netlists afresh), judged from its own report, JSON and netgen output; a process that stops fails the comparison it was running and the rest run again in a new one | in one batch: a schematic file that does not exist, one cut in half, one netgen crashes on (no `.SUBCKT` line), netgen planted to exit at the second comparison: each of these fails, by its own result | the batch's other comparisons: the verdict and report (but for netgen's file numbers) each gets in a netgen process of its own | `test_lvs.py::test_a_broken_comparison_fails_alone_in_its_batch`, `test_a_netgen_process_that_exits_fails_the_comparison_it_was_running` |
| LEF | byte equality; pin rect on its net's shape | one coordinate +-0.005 um; a CRLF copy; a pin rect moved 0.005 um off its li1 | an equal copy; a rect moved 0.005 um along its li1 | `test_lef.py` |
| DRC, both decks | the kit's rules | one shape 0.005 um past li.1, li.3, li.5, poly.1a, diff/tap.3, licon.8, licon.8a, in inv_1 between two taps: each flagged by Magic and by KLayout under that rule and no other; inv_1's stick file with its A strap 0.06 um from its Y strap: li.3 in both | the same shape exactly at the rule; the unedited row | `test_drc.py::test_one_step_past_the_rule_is_flagged`, `test_at_the_rule_passes`, `test_unedited_row_is_clean`, `test_spacing_cut_is_caught`, `test_limits_layout_has_no_error_outside_its_rows` |
| DRC limit cases, one layout | every edit (and the unedited row, and the cut) a row of its own of one layout (`drc.write_rows`, `gds_edit.replace_placement`), rows one row height (2.38 um) apart: shapes of two rows at least 1.9 um apart, beyond the widest spacing rule between the layers the library draws (nwell.2a, 1.27 um); each deck once, errors given to rows by `drc.attribute` | an error outside every row fails; a placement region holding no copy, or two where one is asked, is refused | each row's errors in its row alone, none unattributed | `test_drc.py::test_limits_layout_has_no_error_outside_its_rows`, `test_replace_placement_refuses_*` |
| DRC of the library, per cell | no error in any deck in the cell's row or in any pair it is in, and none outside every region (`probefabric.drc`: one layout, each deck once, each error given to every region whose box it touches) | in a layout built as the library's, one li1 shape of one pair pushed across its abutment to 0.005 um past li.3 (inv_1 beside buf_2 as drawn; inv_1 mirrored beside inv_1), both plants in one copy of the layout, their pairs at least one row height apart: each pair alone fails among the regions but the other plant's, in Magic and in KLayout, under li.3 alone, and so do its cells alone | every other region of the same layout; the library as built | `test_drc.py::test_one_damaged_pair_fails_alone`, `test_drc_clean` |
| DRC error attribution | an error box touches a region's box, edges included | a box 0.005 um right of a row, or above it: unattributed, and that fails every cell | a box touching the row's edge; one across two regions counts in both | `test_drc.py::test_attribution_at_the_region_edges`, `test_an_unattributed_error_fails_the_check` |
| DRC reports | each deck's report there, parsed, naming its deck and the layout of the placements file (the sha256 of the GDS on disk), listing every region | a report missing, empty, garbled, of another layout or deck, a region short, a count not an integer; the placements file missing, empty or garbled; the GDS rebuilt after the reports | a consistent set | `test_drc.py::test_a_damaged_report_fails`, `test_a_damaged_placements_file_fails`, `test_a_changed_layout_fails` |
| FEOL copy of sky130A.lydrc | `klayout_drc.LYDRC_SWITCHES` and `LYDRC_THREADS`: each line it sets found exactly once in the kit's file | the kit's file without its FEOL, BEOL, OFFGRID or threads line: an error, not a deck run as it stands | the kit's file: its copy runs on the threads asked for | `test_drc.py::test_feol_deck_without_a_line_it_sets_fails` |
| DRC layout's taps | `drc.tap_problems`: every cell of each row has a tap beside it (LU.2's 15 um: the widest cell is 13.8 um) | one tap of row 0 taken out (the first, one in the middle, the last) | the plan as built | `test_tap_spacing.py::test_library_layout_*` |
| Area aim | cell.toml `[kit] area_aim` (saff_nand_1: 0.8 x dfxtp_1) | 1 % over the aim with no UNMET.md row; 1 % under it with a stale row | 1 % over, listed; 1 % under, unlisted | `test_docs.py::test_area_aim_limit` |
| Buyer's flip-flop table, 0.5 V setup and hold re-run vs stated (every flip-flop cell and dfxtp_1) | `fftable` tolerances (setup/hold four bisection brackets; their reference clock-to-Q 0.5 %) | each re-run figure's tolerance at 1.02x, both sides; a figure missing from the re-run | 0.98x | `test_fftable.py::test_half_volt_*`, `test_partial_rerun_missing_a_figure_fails` |
| Buyer's flip-flop table judge, on the stated figures | `fftable` tolerances (clock-to-Q, Q/QB independence delays, power, energy, PDP 0.5 %; setup/hold four bisection brackets; flags and counts exact) | every figure of each cell x2 and x1/2; rise and fall swapped; setup and hold swapped; two load configurations' delays swapped; a figure missing; each tolerance at 1.02x, both sides | 0.98x | `test_fftable.py` |
| Flip-flop table: one run for every cell | `fftable.run_problems` (today's flops and netlists, bench, identical dfxtp_1 figures in every cell); `derived_problems` (independence moves = differences of the stated delays) | a flop missing from the run; the bench changed; another cell's dfxtp_1 figures 0.1 % off; a move 1 ps off | the stated run | `test_fftable.py` |
| dfxtp_1 on our bench vs the kit-baseline notes | `fftable`'s baseline tolerances (tests/cases/kit_baseline_dfxtp_1.toml) | each tolerance at 1.02x, both sides | 0.98x | `test_fftable.py` |
| Buyer's table of our flops and dfxtp_1, re-measured by the independent bench | `tests/bench_fftable.py` tolerances (delays 0.5 %, power and energy 1 %, PDP 1.5 %, independence moves 0.5 % of each delay, 1.8 V setup and hold `SH_TOL_PER_PERIOD` x T = 1.0 ps; works, bits and activity exact) | each stated figure x1.02 of its tolerance off, either side; x2, x1/2; rise/fall, Q/QB, patterns and load pairs swapped; setup and hold swapped, D rising and falling swapped, the smaller of a pair stated for both; works flipped, a bit wrong or judged off by one | x0.98 of its tolerance off, either side | `test_fftable_bench.py` |
| Documents on top | no module of probefabric but docs and `__main__` imports probefabric.docs (read with ast, local imports too) | each form of the import planted in a source, and in a copy of fftable.py inside a function; a garbled source; a missing module file | the modules as written; look-alike imports (`docsx`, `..docs`, `template.STATED`) | `test_docs.py::test_no_module_below_docs_imports_it`, `test_docs_imports_*`, `test_a_missing_or_planted_module_fails` |
| Clock-tree leaf size | `flow.cts_leaf_fanout`: the largest register clock pin times the leaf count within max_capacitance, at most max_fanout | max_capacitance set to 2.98 saff_ccmos_1 clock pins: 2, not 3 | 3.02 pins: 3; a large max_capacitance: max_fanout | `test_block.py::test_cts_leaf_fanout_*` |
| Stick format | the reader and generator (`stick.py`, `geometry.py`) | one malformed file per cause, including each construct the flip-flops' layouts brought (met1/met2 straps that land on nothing, a supply in met1, a strap on the cell edge, an unknown pad, a run of four gate contacts) | the library's own sticks | `test_stick.py` |
