# probefabric

A standard-cell library and test-structure macros for SKY130 (sky130A). The goal is to let a research group measure on silicon how sense-amplifier flip-flops and eFPGA routing cells behave near 0.5 V.
The library sits on its own 7-track template: 2.38 um rows, a 0.46 um site and 0.34 um tracks (see [docs/template.md](docs/template.md)). It does not abut sky130_fd_sc_hd.

Every cell is a stick diagram (see [docs/stick-format.md](docs/stick-format.md)) plus an hdl21 schematic. Our converter draws the layout from the stick file: a gdstk GDS and a Magic .mag of the same geometry. No kit cell is copied.

## Set-up: two commands

On a fresh machine that has the chip toolchain (Magic, netgen, KLayout, ngspice, Icarus Verilog, OpenROAD/ORFS, with `PDK_ROOT` and `FLOW_HOME` set), run these from a clone:

```sh
make          # the main job: builds the venv if it is missing, then every artifact of every cell and of the library, and prints the sign-off table
make test     # the tests (this is what .ci/run calls): every sign-off step as a failing check, plus the damaged copies
```

Both commands create `.venv` themselves (Python 3.11, the pinned packages in `requirements.txt`: hdl21, sky130-hdl21, gdstk, klayout, liberty-parser, pytest). Generated output goes under `build/` only.

The Makefile is the library's build graph ([docs/build.md](docs/build.md) draws it): each rule writes one artifact under `build/` from the files it names, once, with one build step (`python -m probefabric <step> <cell>`), and every check reads it. `make` runs independent rules side by side on every core the process may use (`nproc`), and a second `make` builds nothing. The other targets are:

| target | what it does |
|---|---|
| `make cell CELL=inv_1` | one cell's artifacts, then its sign-off, one line per step (step, PASS/FAIL, the figure) |
| `make gds` | `build/cells/<cell>/<cell>.gds` and `.mag` for every cell |
| `make lvs` | every cell's netgen LVS verdict against its hdl21 schematic (`build/cells/<cell>/lvs.json`) |
| `make block` | the OpenROAD-routed block, with DRC, LVS and STA on its merged GDS (`build/block/report.json`), and its sign-off lines |
| `make lib` | regenerates the committed views and stated figures: LEF, Liberty, the Verilog specify blocks, the VDD sweeps, glitch, ring and flip-flop table figures, the datasheets, docs/template.md and docs/flip-flops.md |
| `make cost` | the wall and CPU seconds of every rule and test file of the last build, largest first |

## Layout of the repository

| path | what is there |
|---|---|
| `cells/<cell>/` | the cell's sources: `<cell>.stick`, `schematic.py` (hdl21), the Verilog model `<cell>.v`, the committed `<cell>.lef`, and the generated `datasheet.md` |
| `probefabric/` | the generators and sign-off drivers. `template.py` holds every figure of the template; `artifacts.py` names every build artifact, `build.py` holds the per-cell build steps and `__main__.py` the command line the Makefile calls; the other modules are `stick`, `geometry` (GDS and .mag), `magic`, `klayout_drc`, `drc` (the library's DRC layout and reports), `gds_edit`, `lvs`, `spice`, `sim`, `glitch`, `vddmin`, `liberty`, `verilog`, `lef`, `xor`, `flow`, `cost` and `docs` |
| `build/` | every generated file, never committed: `build/cells/<cell>/` (layout, extractions, netlists, verdicts), `build/drc/`, `build/lib/`, `build/block/`, `build/cost/`, and each step's run folder under `build/run/` |
| `lib/` | the committed Liberty files (`probefabric__tt_025C_1v80.lib`, `probefabric__tt_025C_0v50.lib`) |
| `lef/probefabric_tech.lef` | our SITE. The layers come from the platform's technology LEF |
| `flow/` | the routed block: its Verilog, its timing spec `flow/block/spec.toml` (the SDC is written from it at run time; see [docs/block.md](docs/block.md)), and our OpenROAD platform patches. The platform itself is copied from sky130hd into `build/` at run time |
| `tests/cases/` | test inputs we wrote, such as the malformed stick files. `tests/fixtures/` holds files taken from elsewhere |
| `UNMET.md` | the figures not yet met, one row each. `.ci/run` prints it |

## How each check is run

- **DRC.** One layout holds the whole library (`probefabric/drc.py`, `build/drc/`): each cell between two tap_1 in a row of its own, and an abutment array in which every ordered pair of cells abuts once as drawn and once mirrored, with a tap after each pair and the rows flipped so that they share rails (78 pairs for today's six cells). Each deck runs once on it, side by side: Magic `drc(full)`, counted with `drc listall why`, and two of the kit's KLayout decks: `sky130A_mr.drc` with its `feol` and `beol` switches on, and beside it the FEOL section of `sky130A.lydrc`. `sky130A_mr.drc` has no front-end enclosure rule (no licon.8, licon.8a, poly.7 or poly.8). `sky130A.lydrc` has them, but its FEOL switch is a constant in the file set to false, so `probefabric/klayout_drc.py` runs a copy in the run folder with that one line set true and its BEOL and OFFGRID sections off. The rules are the kit's, unchanged. Every error is attributed to the row or pair whose placement it touches, so a failure names the cell; an error touching none fails every cell.
- **LVS.** netgen with the kit's `sky130A_setup.tcl`, and every W/L tolerance it sets capped at `lvs.TOLERANCE` (1e-4 relative). The kit's 1 % would pass a pfet drawn one 0.005 um grid step off (0.74 -> 0.745 is 0.68 %).
- **Each gate at its limits.** Every gate has a case just past its limit on each side, which must fail and name the check, and a case just inside, which must pass. The list is in [docs/gates.md](docs/gates.md).

## Deviations from the statement of work

- **W >= 0.42 um, not 0.36 um.** The statement allows W down to 0.36 um under areaid.standardc. The kit's models only bin nfet_01v8_lvt and pfet_01v8 from W = 0.42 um; only `special_nfet_01v8` and `special_pfet_01v8_hvt` take 0.36. Evidence, on this machine, with `combined/sky130.lib.spice tt`: `XMN d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.36 l=0.15` stops ngspice with `could not find a valid modelname` / `Simulation interrupted due to error!`, while the same deck with w=0.42 runs (Id = 215 uA at 1.8 V). The template's W_MIN is therefore 0.42 um, and the stick reader refuses anything smaller.
- **Per-finger W limits.** The 2.38 um row takes n diffusion up to 0.42 um and p diffusion up to 0.74 um per finger, with the gate contact between them: licon.14 and licon.9 + psdm.5a set the p limit. Wider devices take more fingers.
- **met2 inside a cell.** saff_nand_1 and saff_ccmos_1 use met2 for some internal straps (in LEF, all of it is OBS). In the 2.38 um row the gate contacts share one band between the n and p rows, so every contacted gate blocks the li1 and met1 columns beside it, and the sense amplifier's cross-coupled nets cannot all cross in li1 and met1 alone. The block's power grid is therefore a ring in the core margin that the met1 rails run out to (flow/platform/pdn.tcl): straps across the core would drop met1-to-met4 via stacks on the rails inside the rows, and their met2 pads reach 0.185 um from the rail centre, where a cell's met2 may run.
- **saff_nand_1's area.** It is 1.3 x sky130_fd_sc_hd__dfxtp_1 against the statement's aim of 0.8 x (UNMET.md). Its 11 n devices need three breaks in the single n row, and the routing needs free columns beside the gate contacts; see the stick file's header.
- **Tap cell implants.** `tap_1` keeps nsdm at the VGND edge and psdm at the VPWR edge, like every other cell, and holds its p-tap and n-tap in implant islands between them. With swapped implants instead, taps in neighbouring rows met other cells' implants corner to corner, and the kit's KLayout deck flags that (nsdm.1/nsdm.2).

## Figures (this release: inv_1, buf_2, saff_nand_1, saff_ccmos_1, tap_1, fill_1)

These are measured by `make` on the Magic-extracted netlists with R and C. Each cell's `datasheet.md` has them all; buf_2's, beside sky130_fd_sc_hd__buf_2, is [cells/buf_2/datasheet.md](cells/buf_2/datasheet.md), and the two sense-amplifier flip-flops', each with its glitch test and the buyer's flip-flop table beside sky130_fd_sc_hd__dfxtp_1, are [cells/saff_nand_1/datasheet.md](cells/saff_nand_1/datasheet.md) (the NAND SR latch) and [cells/saff_ccmos_1/datasheet.md](cells/saff_ccmos_1/datasheet.md) (the paper's glitch-free clocked-CMOS latch). The flip-flops side by side (every flip-flop of the library and dfxtp_1 from one run: clock-to-Q, setup, hold, power and PDP at 1.8 V and 0.5 V, area, transistors, widths, VDDmin and Q/QB delay independence) are in [docs/flip-flops.md](docs/flip-flops.md).

<!-- figures: generated by `make lib` from lib/, the datasheets' sources and figures.json; do not edit -->

| figure | inv_1 | sky130_fd_sc_hd__inv_1 |
|---|---|---|
| area | 3.2844 um2 (1.38 x 2.38) | 3.7536 um2 |
| tp A->Y rise / fall, 1.8 V tt, 40 ps slew, 8 fF | 98.1 / 61.0 ps | 76.4 / 51.4 ps |
| tp A->Y rise / fall, 0.5 V tt, 40 ns slew, 8 fF | 97.5 / 86.4 ns | - |
| input capacitance A, 1.8 V tt | 1.97 fF | 2.30 fF |
| leakage, mean over input states, 1.8 V tt | 0.1465 nW | 0.0053 nW |
| lowest working VDD, 1 MHz vectors, FO4 load, 25 C | 0.41 V at tt, 0.49 V at ss | - |
| 11-stage ring, tt, 1.8 V: frequency; energy per cycle per stage | 1.235 GHz; 11.06 fJ | 995.4 MHz; 15.51 fJ |
| 11-stage ring, tt, 0.5 V: frequency; energy per cycle per stage | 1.028 MHz; 0.7402 fJ | 52.53 kHz; 1.016 fJ |
| 11-stage ring, ss, 1.8 V: frequency; energy per cycle per stage | 987.9 MHz; 11 fJ | 819.5 MHz; 15.52 fJ |
| 11-stage ring, ss, 0.5 V: frequency; energy per cycle per stage | 248.5 kHz; 0.7328 fJ | 9.115 kHz; 1.042 fJ |
| 11-stage ring, lowest VDD swinging within 10 % of both rails | 0.17 V at tt, 0.20 V at ss | 0.23 V at tt, 0.30 V at ss |

<!-- figures: end -->

- tap_1's width and the tap spacing are in [docs/template.md](docs/template.md) and tap_1's datasheet.
- The routed block, `flow/block/pf_block.v`, holds every cell of the library: 125 inv_1 in chains, a fanout tree and between the registers (two pairs before each saff_ccmos_1: its hold time), an 8-bit shift register of saff_nand_1 and a 16-bit one of saff_ccmos_1 on one real clock, and buf_2 on each register's output and in the clock tree that OpenROAD builds, with taps and fills. Magic DRC and both KLayout decks report 0 errors on its merged GDS, netgen LVS matches, and STA at each Liberty corner of [flow/block/spec.toml](flow/block/spec.toml), with its RC corner, is clean in setup, hold, max slew, max capacitance and max fanout. `make block` prints its sign-off lines (cell counts, die size, each corner's slacks); [docs/block.md](docs/block.md) says how it is checked.
- CI: `bash .ci/run` installs Debian's package for any tool it misses, runs `make test` and prints UNMET.md. `make test` runs three stages in the specification's order (the central cells with the routed block; the Liberty and what reads it; the other cells), each building its artifacts with make and then running its tests, and stops at the first stage that fails; it ends with the wall and CPU seconds of every rule and test file, largest first (`make cost` prints them again). It was run as CI runs it, on a fresh clone with an empty HOME (`git clone <repo> /tmp/fresh && cd /tmp/fresh && env HOME=$(mktemp -d) CI=true bash .ci/run`, the venv built from PyPI inside the clone): at commit 7608117, pinned to 2 cores (`taskset -c 0,1`), 2139 tests passed in three stages and .ci/run reported 3499 s; that run's stage builds ran one rule at a time, because `nproc` obeys the OMP_NUM_THREADS=1 the Makefile exports (fixed at 2c4a08e, which counts the cores with it unset). At 2c4a08e, on six cores (`taskset -c 2-7`, a 2-core run beside it on the other two), 2140 tests passed and .ci/run reported 1384 s; the 2-core time at 2c4a08e was not measured to its end.
- hdl21 and sky130-hdl21 installed cleanly from PyPI, so the gdstk/Magic-Tcl fallback is not used.
