"""VDDmin: the lowest supply at which a cell still matches its Verilog model.

ONE ngspice session per corner runs the function bench of probefabric.sim
(inputs driven through extracted inv_1, a fanout-of-4 load of extracted
inv_1 inputs, one vector per microsecond = a 1 MHz vector rate, full swing
= within 10 % of each rail at the end of each vector period) in a bounded
.control loop: VDD = V_START - n * V_STEP for n = 0 .. COUNT-1.  VDDmin is
the lowest VDD of the unbroken run of passing steps from V_START down.

The stated values live in cells/<cell>/figures.json (written by
`write_figures`, read by the datasheet and by tests/test_vddmin.py).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import cells, spice
from . import sim
from .steps import StepResult, run_dir

V_START = 1.80
V_STEP = 0.01
COUNT = 161                 # 1.80 V down to 0.20 V
CORNERS = ("tt", "ss")
REQUIRED = {"tt": 0.50}     # the statement of work: every cell works at 0.5 V at tt


@dataclass
class Sweep:
    corner: str
    vddmin: float | None       # None: fails already at V_START
    first_fail: float | None   # the step below vddmin (None: passed to the floor)
    steps: int
    deck: Path


def sweep(cell: str, corner: str, run: Path | None = None, stick_path: Path | None = None,
          v_start: float = V_START, count: int = COUNT) -> Sweep:
    run = Path(run or run_dir("vddmin", cell, corner))
    ins, _ = sim.signal_pins(cell, stick_path)
    vecs = sim.vectors(ins)
    want = sim.expected(cell, vecs, run / "verilog")
    dut = sim.extracted(cell, run / "dut", stick_path)
    drv = dut if cell == sim.DRIVER and stick_path is None else sim.extracted(sim.DRIVER, run / "drv")
    b = sim.bench(cell, dut, drv, vecs, v_start)
    # VDD is rounded to the 10 mV grid so that the printed value is exact
    ctl = sim.sweep_control(b, f"floor(({spice.fmt(v_start)} - n * {spice.fmt(V_STEP)}) * 1000 + 0.5) / 1000", count)
    res = spice.run(spice.deck(f"{cell} VDD sweep {corner}", b.body, ctl, corner, sim.TEMP, b.includes),
                    run, "vddmin")
    rows = res.rows("step")
    if len(rows) != count:
        raise spice.SpiceError(f"{res.deck}: {len(rows)} of {count} VDD steps reported")
    vmin, fail = None, None
    for r in rows:
        if sim.judge(r, want, b.outputs).ok:
            vmin = round(r[0], 3)
        else:
            fail = round(r[0], 3)
            break
    return Sweep(corner, vmin, fail, count, res.deck)


def bench_statement() -> str:
    return (f"VDD swept {V_START:.2f} V down in {V_STEP * 1000:.0f} mV steps ({COUNT} steps, one ngspice "
            f"session per corner); inputs through extracted inv_1, FO{sim.FANOUT} load of extracted inv_1 inputs, "
            f"one vector per {sim.PERIOD_NS / 1000:g} us (1 MHz vector rate), output within "
            f"{100 * sim.LOW:.0f} % of each rail by the end of each vector; {sim.TEMP:g} C")


def stated(cell: str) -> dict:
    return cells.stated_figures(cell, "vddmin")


def write_figures(cell: str, results: dict[str, Sweep]) -> Path:
    """Store the stated VDDmin per corner in cells/<cell>/figures.json (other keys kept)."""
    return cells.write_stated_figures(cell, "vddmin", {"bench": bench_statement(), "step_v": V_STEP,
                                                       **{c: results[c].vddmin for c in sorted(results)}})


def characterize(cell: str) -> Path:
    return write_figures(cell, {c: sweep(cell, c) for c in CORNERS})


def problems(measured: float, stated: float | None, corner: str) -> list[str]:
    """The gate: the measured VDDmin within one step of the stated one, and (at tt)
    at or below the statement of work's 0.5 V."""
    why = []
    if stated is None or abs(measured - stated) > V_STEP + 1e-9:
        why.append(f"measured {measured:.2f} V, stated {stated} V (more than one {V_STEP * 1000:.0f} mV step apart)")
    if corner in REQUIRED and measured > REQUIRED[corner] + 1e-9:
        why.append(f"above the required {REQUIRED[corner]:.2f} V at {corner}")
    return why


def step_vddmin(cell: str, corner: str) -> StepResult:
    """vddmin.<corner>: re-run the sweep; pass when it is within one step of
    the stated value and (at tt) at or below the required 0.5 V."""
    name = f"vddmin.{corner}"
    try:
        s = sweep(cell, corner)
        want = stated(cell).get(corner)
    except Exception as e:
        return StepResult(name, False, str(e).splitlines()[0])
    if s.vddmin is None:
        return StepResult(name, False, f"fails at {V_START:.2f} V already")
    why = problems(s.vddmin, want, corner)
    fig = f"VDDmin {s.vddmin:.2f} V (next step {s.first_fail} V fails), FO{sim.FANOUT}, 1 MHz vectors"
    return StepResult(name, not why, fig + ("; " + "; ".join(why) if why else f"; stated {want:.2f} V"))
