"""VDDmin: the lowest supply at which a cell still matches its Verilog model.

ONE ngspice session per corner runs the function bench of probefabric.sim
(inputs driven through extracted inv_1, a fanout-of-4 load of extracted
inv_1 inputs on every output, full swing = within 10 % of each rail at each
sample) in a bounded .control loop: VDD = V_START - n * V_STEP for
n = 0 .. COUNT-1.  VDDmin is the lowest VDD of the unbroken run of passing
steps from V_START down.

Combinational cells: one vector per microsecond (a 1 MHz vector rate).
Flip-flops: the clock at 1 MHz at both corners (not the function check's
slower ss 0.5 V clock: ss states a VDDmin above 0.5 V), the data sequence of
sim.DATA_BITS, every captured bit of Q and QB checked at the end of its
cycle.  The same session also sweeps a second bench with HEAVY_LOAD_FF on
the true output (Q) in place of its FO4 load: a stated figure, not required.
A flip-flop's sweep is long (saff_nand_1, extracted: about 11 s a step for
both loads, 35 min for both corners side by side).

The build step `python -m probefabric.vddmin sweep CELL CORNER` (`build_sweep`) runs the
whole sweep, every load, on the built R+C netlists (artifacts.rc_netlist of the cell and of
inv_1) and writes its result once, atomically, to artifacts.result(CELL, "vddmin", CORNER).
The sign-off step (`step_vddmin`) judges that result, and `make lib` stores the results as
the stated values (`characterize`), neither simulating again.  CI re-measures the stated
values with independent benches: tests/bench_inv.py (combinational cells, a sweep of
+-50 mV) and tests/bench_ff_vddmin.py (flip-flops, a 4-step window around each value).

The stated values live in cells/<cell>/figures.json (written by
`write_figures`, read by the datasheet and by tests/test_vddmin.py).
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, artifacts, cells, spice
from . import sim
from .artifacts import ArtifactError
from .steps import StepResult, run_dir

V_START = 1.80
V_STEP = 0.01
COUNT = 161                 # 1.80 V down to 0.20 V
CORNERS = ("tt", "ss")
REQUIRED = {"tt": 0.50}     # the statement of work: every cell works at 0.5 V at tt
FO4, HEAVY = "fo4", "heavy"  # the loads: FO4 on every output; flip-flops also HEAVY_LOAD_FF on the true output
HEAVY_LOAD_FF = 30.0        # 30 fF: the Liberty tables' largest load, in place of Q's FO4 (QB keeps its FO4)


@dataclass
class Sweep:
    corner: str
    load: str                  # FO4 or HEAVY
    vddmin: float | None       # None: fails already at the first step
    first_fail: float | None   # the step below vddmin (None: passed to the last step)
    steps: int
    deck: Path


def heavy_pin(cell: str) -> str | None:
    """A flip-flop's true output (function IQ), which takes HEAVY_LOAD_FF; None for other cells."""
    if sim.flip_flop(cell) is None:
        return None
    return next(o for o, f in sim.functions(cell).items() if f.strip() == sim.FF_STATE[0])


def loads(cell: str) -> tuple[str, ...]:
    return (FO4, HEAVY) if heavy_pin(cell) else (FO4,)


def _lowest(rows: list, want, b: sim.Bench, tag: str) -> tuple[float | None, float | None]:
    """(VDDmin, first failing VDD) of the unbroken run of passing steps from the first."""
    vmin = None
    for r in rows:
        if not sim.judge(r, want, b.outputs, tag).ok:
            return vmin, round(r[0], 3)
        vmin = round(r[0], 3)
    return vmin, None


def sweep(cell: str, corner: str, run: Path | None = None, stick_path: Path | None = None,
          v_start: float = V_START, count: int = COUNT, netlist: Path | None = None,
          which: tuple[str, ...] | None = None, driver: Path | None = None) -> dict[str, Sweep]:
    """One ngspice session: every load of `which` (default: all of the cell's
    `loads`) as a bench of its own, all swept together; {load: Sweep}.  The DUT is
    `netlist` (else extracted into `run`), the driver and load inv_1 `driver` (likewise)."""
    run = Path(run or run_dir("vddmin", cell, corner))
    which = tuple(which or loads(cell))
    if not which or not set(which) <= set(loads(cell)):
        raise ValueError(f"{cell} has loads {loads(cell)}, not {which}")
    stim = sim.stimulus(cell, corner, v_start, stick_path, fixed_period=True)
    want = sim.expected(cell, stim, run / "verilog")
    dut, drv = (netlist, driver) if netlist and driver else sim.netlists(cell, run, stick_path, netlist)
    tags = {load: "" if load == FO4 else f"_{load}" for load in which}
    benches = [sim.bench(cell, dut, drv, stim, tags[load], {heavy_pin(cell): HEAVY_LOAD_FF} if load == HEAVY else None)
               for load in which]
    # VDD is rounded to the 10 mV grid so that the printed value is exact
    ctl = sim.sweep_control(benches, f"floor(({spice.fmt(v_start)} - n * {spice.fmt(V_STEP)}) * 1000 + 0.5) / 1000",
                            count)
    res = spice.run(spice.deck(f"{cell} VDD sweep {corner}", sim.session_body(benches, v_start), ctl, corner,
                               sim.TEMP, benches[0].includes), run, "vddmin")
    rows = res.rows("step")
    if len(rows) != count:
        raise spice.SpiceError(f"{res.deck}: {len(rows)} of {count} VDD steps reported")
    per_bench = list(zip(*(sim.split_row(r, benches) for r in rows)))
    return {load: Sweep(corner, load, *_lowest(per_bench[i], want, benches[i], tags[load]), count, res.deck)
            for i, load in enumerate(which)}


def bench_statement(cell: str) -> str:
    s = (f"VDD swept {V_START:.2f} V down in {V_STEP * 1000:.0f} mV steps ({COUNT} steps, one ngspice "
         f"session per corner); inputs through extracted inv_1, FO{sim.FANOUT} load of extracted inv_1 inputs, ")
    ff = sim.flip_flop(cell)
    if ff:
        return s + (f"clock at {1e3 / sim.PERIOD_NS:g} MHz, data {sim.DATA_BITS}, every output within "
                    f"{100 * sim.LOW:.0f} % of each rail {sim.SAMPLE_BEFORE_NS:g} ns before each "
                    f"{'rising' if ff.edge == 'posedge' else 'falling'} clock edge; {sim.TEMP:g} C")
    return s + (f"one vector per {sim.PERIOD_NS / 1000:g} us (1 MHz vector rate), output within "
                f"{100 * sim.LOW:.0f} % of each rail by the end of each vector; {sim.TEMP:g} C")


def stated(cell: str) -> dict:
    return cells.stated_figures(cell, "vddmin")


def write_figures(cell: str, results: dict[str, dict[str, Sweep]]) -> Path:
    """Store the stated VDDmin per corner ({corner: {load: Sweep}}) in cells/<cell>/figures.json
    (other keys kept); a flip-flop's heavy-load figures go under "heavy_load"."""
    fig = {"bench": bench_statement(cell), "step_v": V_STEP, **{c: results[c][FO4].vddmin for c in sorted(results)}}
    if HEAVY in loads(cell):
        pin = heavy_pin(cell)
        fig["heavy_load"] = {"pin": pin, "load_ff": HEAVY_LOAD_FF,
                             "bench": f"the same sweep, in the same session, with {HEAVY_LOAD_FF:g} fF on {pin} in "
                                      f"place of its FO{sim.FANOUT} load; stated, not required",
                             **{c: results[c][HEAVY].vddmin for c in sorted(results)}}
    return cells.write_stated_figures(cell, "vddmin", fig)


def stated_vddmin(cell: str, corner: str, load: str = FO4) -> float | None:
    fig = stated(cell)
    return (fig if load == FO4 else fig.get("heavy_load", {})).get(corner)


# ---------------------------------------------------------------- the build steps' results
def built_netlists(cell: str) -> tuple[Path, Path]:
    """(DUT, driver): the built R+C netlists of `cell` and of the driver inv_1 (ArtifactError
    when either is missing or empty)."""
    return artifacts.require(artifacts.rc_netlist(cell)), artifacts.require(artifacts.rc_netlist(sim.DRIVER))


def sweep_path(cell: str, corner: str) -> Path:
    return artifacts.result(cell, "vddmin", corner)




def _sweep_json(s: Sweep) -> dict:
    return {"vddmin": s.vddmin, "first_fail": s.first_fail, "steps": s.steps, "deck": str(s.deck)}


def build_sweep(cell: str, corner: str) -> Path:
    """The build step: the whole sweep at `corner` (every load, one session) on the built
    netlists -> artifacts.result(cell, "vddmin", corner)."""
    dut, drv = built_netlists(cell)
    return write_sweeps(cell, corner, sweep(cell, corner, run_dir("vddmin", cell, corner), netlist=dut, driver=drv))


def write_sweeps(cell: str, corner: str, sweeps: dict[str, Sweep]) -> Path:
    return artifacts.write_json(sweep_path(cell, corner), {
        "cell": cell, "corner": corner, "bench": bench_statement(cell), "v_start": V_START, "step_v": V_STEP,
        "loads": {load: _sweep_json(s) for load, s in sweeps.items()}})






def _volts(path: Path, what: str, x) -> float | None:
    if x is None:
        return None
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not 0 < x <= V_START + 1e-9:
        raise ArtifactError(f"{path}: {what} is {x!r}, not a VDD in volts (or null)")
    return float(x)


def _read_sweep(path: Path, data: dict, corner: str, load: str, what: str) -> Sweep:
    if not isinstance(data, dict):
        raise ArtifactError(f"{path}: {what} is {data!r}, not an object")
    absent = [k for k in ("vddmin", "first_fail", "steps") if k not in data]
    if absent:
        raise ArtifactError(f"{path}: {what} has no {', '.join(absent)}")
    steps = data["steps"]
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ArtifactError(f"{path}: {what} steps is {steps!r}, not a count")
    vmin, fail = _volts(path, f"{what} vddmin", data["vddmin"]), _volts(path, f"{what} first_fail", data["first_fail"])
    if vmin is None and fail is None:
        raise ArtifactError(f"{path}: {what} neither passes nor fails a step")
    if vmin is not None and fail is not None and abs(vmin - fail - V_STEP) > 1e-9:
        raise ArtifactError(f"{path}: {what} passes down to {vmin} V but fails first at {fail} V, not one step below")
    return Sweep(corner, load, vmin, fail, steps, Path(str(data.get("deck", ""))))


def _check_header(path: Path, data: dict, cell: str, corner: str) -> None:
    if data["cell"] != cell or data["corner"] != corner:
        raise ArtifactError(f"{path}: holds {data['cell']} {data['corner']}, not {cell} {corner}")
    if data["bench"] != bench_statement(cell):
        raise ArtifactError(f"{path}: written by another bench than today's ({data['bench']!r}): rebuild it")


def read_sweeps(cell: str, corner: str) -> dict[str, Sweep]:
    """The sweep's result at `corner`, {load: Sweep}: every load of the cell, as today's bench
    (ArtifactError when the file is missing, empty, garbled or from another bench)."""
    path = sweep_path(cell, corner)
    data = artifacts.read_json(path, ("cell", "corner", "bench", "step_v", "loads"))
    _check_header(path, data, cell, corner)
    got = data["loads"]
    if not isinstance(got, dict) or sorted(got) != sorted(loads(cell)):
        raise ArtifactError(f"{path}: loads {sorted(got) if isinstance(got, dict) else got!r}, not {sorted(loads(cell))}")
    return {load: _read_sweep(path, got[load], corner, load, load) for load in loads(cell)}




def characterize(cell: str) -> Path:
    """`make lib`: store the sweeps' results (`build_sweep`, every corner) as the stated
    figures; no simulation here."""
    return write_figures(cell, {c: read_sweeps(cell, c) for c in CORNERS})


def problems(measured: float, stated: float | None, corner: str, load: str = FO4) -> list[str]:
    """The stated-value gate: the measured VDDmin within one step of the stated one."""
    why = []
    if stated is None or abs(measured - stated) > V_STEP + 1e-9:
        why.append(f"measured {measured:.2f} V, stated {stated} V (more than one {V_STEP * 1000:.0f} mV step apart)")
    return why


def unmet_row(cell: str, corner: str, measured: float) -> str:
    """The first two columns of the UNMET.md row of a required VDDmin not met."""
    return f"| {cell} VDDmin, {corner}, 1 MHz, FO4 | {measured:.2f} V"


def required_problems(cell: str, measured: float, corner: str, load: str = FO4,
                      unmet_text: str | None = None) -> list[str]:
    """The requirement (at tt, with the FO4 load): at or below the statement of work's
    0.5 V, or else a row of UNMET.md with the measured value (a figure not yet met is
    listed, never waived); a cell that meets it must not be listed."""
    if load != FO4 or corner not in REQUIRED:
        return []
    unmet_text = (ROOT / "UNMET.md").read_text() if unmet_text is None else unmet_text
    listed = [l for l in unmet_text.splitlines() if l.startswith(f"| {cell} VDDmin, {corner},")]
    if measured > REQUIRED[corner] + 1e-9:
        if not any(l.startswith(unmet_row(cell, corner, measured)) for l in listed):
            return [f"above the required {REQUIRED[corner]:.2f} V at {corner}, and UNMET.md has no row "
                    f"'{unmet_row(cell, corner, measured)} ...'"]
    elif listed:
        return [f"at or below the required {REQUIRED[corner]:.2f} V at {corner}, but UNMET.md still lists it"]
    return []








def step_vddmin(cell: str, corner: str) -> StepResult:
    """vddmin.<corner>: judge the sweep's result (`build_sweep`); pass when every load's
    VDDmin is within one step of its stated value and (at tt, FO4) at or below the required
    0.5 V, or listed in UNMET.md.  A missing or garbled result fails the step."""
    name = f"vddmin.{corner}"
    try:
        sweeps = read_sweeps(cell, corner)
        want = {load: stated_vddmin(cell, corner, load) for load in sweeps}
    except Exception as e:
        return StepResult(name, False, str(e).splitlines()[0])
    figs, why = [], []
    for load, s in sweeps.items():
        what = f"FO{sim.FANOUT}" if load == FO4 else f"{HEAVY_LOAD_FF:g} fF on {heavy_pin(cell)}"
        if s.vddmin is None:
            figs.append(f"{what}: fails at {V_START:.2f} V already")
            why.append(f"{what} fails at {V_START:.2f} V")
            continue
        figs.append(f"{what}: VDDmin {s.vddmin:.2f} V (next step {s.first_fail} V fails), stated {want[load]} V")
        why += [f"{what}: {w}" for w in problems(s.vddmin, want[load], corner, load)
                + required_problems(cell, s.vddmin, corner, load)]
    fig = "1 MHz; " + "; ".join(figs) + ("; " + "; ".join(why) if why else "")
    return StepResult(name, not why, fig)


def main(argv: list[str]) -> int:
    """python -m probefabric vddmin sweep CELL CORNER"""
    if len(argv) == 3 and argv[0] == "sweep" and argv[2] in CORNERS:
        print(f"wrote {build_sweep(argv[1], argv[2])}")
        return 0
    print(f"usage: python -m probefabric vddmin sweep CELL {{{','.join(CORNERS)}}}", file=sys.stderr)
    return 2
