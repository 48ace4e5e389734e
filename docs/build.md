# The build graph

The Makefile names every artifact and what it is made from; each rule runs one build step,
`python -m probefabric <step> ...`, in a run folder of its own under `build/run/`, and writes
its artifact atomically.  The checks (`make signoff`'s table and the tests) read the
artifacts; none rebuilds one.  Artifacts live under `build/` only and are never committed.

```
cells/<cell>/<cell>.stick ──views──> build/cells/<cell>/<cell>.gds, <cell>.mag
                                        │
        ┌──────────────────┬────────────┼─────────────────────┬──────────────────┐
        │extract           │pex         │xor                  │                  │
        v                  v            v                     │                  │
   <cell>_lvs.spice   <cell>_pex.spice  xor.json              │                  │
        │                  │     (+ <DRIVER>_pex.spice,       │                  │
cells/*/schematic.py       │        cells/<cell>/<cell>.v)    │                  │
   │schematic              │function <corner>                 │library DRC       │block
   v                       v                                  v                  v
<cell>_schematic.spice   function_tt.json, function_ss.json   build/drc/         build/block/report.json
   │                       (DC test at tt for cells without   (one layout,       (ORFS, its DRC, LVS, STA;
   └──lvs──> lvs.json       logic)                             a report per deck) reads every cell's GDS,
                                                                                  the committed LEF and lib/)
cells/<cell>/<cell>.stick + <cell>.lef ──lef──> <cell>.lef (regenerated), lef.json

<cell>_pex.spice (+ <DRIVER>_pex.spice) ──vddmin sweep──> vddmin_tt.json, vddmin_ss.json   (`make`, `make lib`)
                                       ──glitch──> glitch_tt.json, glitch_ss.json (flip-flops)
<cell>_pex.spice of every cell ──liberty piece──> build/lib/<corner>/<cell>.json ─┐
<flip-flops>_pex.spice ──liberty constraints──> build/lib/<corner>/ff_setup.json, ff_hold.json ─┴─assemble──> build/lib/probefabric__<corner>.lib
every verdict + the block's report ──signoff──> build/signoff.txt  (`make`: one line per step)
```

- `build/cells.mk` holds the cell lists the rules are made for (every cell, the central ones,
  those with logic, the flip-flops, the driver); `python -m probefabric makevars` writes it
  from the cells' folders and cell.toml, so a new cell needs its folder and nothing else.
- Each rule also lists the Python modules of its step: a change to one rebuilds what that
  step made.
- A change to one stick file rebuilds that cell's artifacts and the library's (DRC layout,
  Liberty, block, sign-off), nothing else; a change to the driver's (inv_1) also rebuilds
  every function verdict, because its extracted edges drive every cell's inputs.
  `tests/test_build.py` checks this on make's own database (`make -p`), and that a second
  `make` right after the first builds nothing (`make -q`).
- The VDD sweeps and the glitch tests make the stated figures (`make lib` writes them into
  figures.json from these results, simulating nothing again) and are part of `make`'s
  sign-off; CI does not build them: independent benches (tests/bench_*.py) re-measure every
  stated figure instead, so each figure is simulated once per CI run.  CI regenerates what
  the specification asks to be regenerated and compared: the Liberty, the LEF, the Verilog
  delays.
- A step whose check finds a fault still writes its verdict (ok false, with the reason); a
  step whose tool cannot run writes nothing and exits non-zero, so the artifact is missing
  and every check that reads it fails (each test file has a case with its artifact missing,
  empty or garbled).
- `make test` builds and tests in the specification's order, one stage at a time, and stops
  at the first stage that fails: `stage-central` (the central cells' artifacts and the routed
  block), `stage-liberty` (the Liberty and what reads it), `stage-other` (the other cells).
  Every rule and test file appends its wall and CPU seconds to `build/cost/`, and
  `python -m probefabric cost` prints them, largest first.
