"""The per-cell build steps the Makefile runs (`python -m probefabric <step> <cell> [corner]`).

Each step reads its inputs from probefabric.artifacts (never rebuilding one), runs its tool
in a run folder of its own under build/run/, and writes one artifact atomically.  A step
whose check finds a fault still writes its verdict (ok false, with the reason): the tests
read the verdicts and fail on them, and `make signoff` prints them.  A step whose tool
cannot run writes nothing and exits non-zero, so the artifact is missing and every check
that reads it fails.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import shutil

from . import artifacts as A, cells, geometry, lef, lvs, magic, schematic, sim, xor
from .steps import StepResult
from .steps import run_dir as _run_dir


def run_dir(*parts: str) -> Path:
    """The step's run folder, emptied first: nothing a previous run left there can be read
    as this run's output."""
    d = _run_dir(*parts)
    shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _results(path: Path, results: list[StepResult], **extra) -> Path:
    return A.write_json(path, {"results": [dataclasses.asdict(r) for r in results], **extra})


def read_results(path: Path) -> list[StepResult]:
    """The StepResults of a verdict artifact; missing, garbled or malformed is ArtifactError."""
    data = A.read_json(path, ("results",))
    rows = data["results"]
    if not isinstance(rows, list) or not rows:
        raise A.ArtifactError(f"{path}: no results")
    out = []
    for i, r in enumerate(rows):
        if not (isinstance(r, dict) and isinstance(r.get("step"), str) and isinstance(r.get("ok"), bool)
                and isinstance(r.get("figure"), str)):
            raise A.ArtifactError(f"{path}: result {i} is not {{step, ok, figure}}: {r!r}")
        out.append(StepResult(r["step"], r["ok"], r["figure"]))
    return out


# --- layout and netlists -------------------------------------------------------------------
def views(cell: str) -> list[Path]:
    """build/cells/<cell>/<cell>.gds and .mag from the stick file (one geometry, two writers)."""
    lay = cells.layout(cell)
    geometry.write_gds(lay, A.gds(cell))
    geometry.write_mag(lay, A.mag(cell))
    return [A.gds(cell), A.mag(cell)]


def extract_lvs(cell: str) -> Path:
    """Magic's LVS extraction of the cell's .mag."""
    out = magic.extract(A.require(A.mag(cell)), cell, run_dir("extract", cell))
    return A.install(out, A.lvs_netlist(cell))


def extract_rc(cell: str) -> Path:
    """Magic's R+C extraction of the cell's .mag, which every simulation reads."""
    out = magic.extract(A.require(A.mag(cell)), cell, run_dir("pex", cell), parasitics=True)
    return A.install(out, A.rc_netlist(cell))


def schematic_netlist(cell: str) -> Path:
    """hdl21's SPICE netlist of the cell's schematic.py."""
    out = schematic.write_spice(cell, run_dir("schematic", cell) / f"{cell}_schematic.spice")
    return A.install(out, A.schematic_netlist(cell))


# --- verdicts ------------------------------------------------------------------------------
def lvs_verdict(cell: str) -> Path:
    """netgen LVS of the LVS extraction against the hdl21 netlist."""
    r = lvs.compare(A.require(A.lvs_netlist(cell)), cell, A.require(A.schematic_netlist(cell)), cell,
                    run_dir("lvs", cell))
    count = sum(m for _, _, _, m in schematic.devices(cell))
    return _results(A.result(cell, "lvs"), [StepResult("lvs", r.ok, f"{r.reason}; {count} transistors")],
                    report=str(r.report), transistors=count)


def function(cell: str, corner: str) -> Path:
    """The extracted cell against its Verilog model at `corner`, 1.8 V and 0.5 V (a cell
    with logic), or the DC supply-current test (a cell without, run at tt only)."""
    run = run_dir("sim", cell, corner)
    if sim.has_logic(cell):
        checks = sim.check_function(cell, corner, sim.VDDS, run)
        return _results(A.result(cell, "function", corner), sim.function_results(cell, corner, checks),
                        checks=[dataclasses.asdict(c) for c in checks])
    if corner != "tt":
        raise ValueError(f"{cell} has no logic: its DC test runs at tt only, not {corner}")
    r = sim.check_dc(cell, run, corner=corner)
    return _results(A.result(cell, "function", corner), [sim.dc_result(r)],
                    dc={"ports": r.ports, "currents": [[v, i] for v, i in r.currents.items()], "ok": r.ok,
                        "why": r.why})


def read_function(cell: str, corner: str) -> list[sim.Check] | sim.DcResult:
    """The function verdict's data: each VDD's Check, or the DC test's result."""
    path = A.result(cell, "function", corner)
    data = A.read_json(path, ("results",))
    try:
        if "checks" in data:
            return [sim.Check(**c) for c in data["checks"]]
        d = data["dc"]
        return sim.DcResult(list(d["ports"]), {float(v): float(i) for v, i in d["currents"]}, bool(d["ok"]),
                            str(d["why"]))
    except (KeyError, TypeError, ValueError) as e:
        raise A.ArtifactError(f"{path}: neither function checks nor a DC result ({type(e).__name__}: {e})") from None


def lef_view(cell: str) -> Path:
    """The regenerated LEF, and the verdict on the committed cells/<cell>/<cell>.lef: equal
    to it, its pins on their nets' shapes."""
    text = lef.macro_text(cells.layout(cell))
    A.atomic_write(A.lef(cell), lambda p: p.write_text(text))
    return _results(A.result(cell, "lef"), [lef.step_lef(cell)])


def layout_checks(cell: str) -> Path:
    """Magic's GDS of our .mag equals our GDS, and the cell equals no kit cell (XOR)."""
    gds, mag = A.require(A.gds(cell)), A.require(A.mag(cell))
    return _results(A.result(cell, "xor"), [xor.mag_equals_gds(cell, gds, mag, run_dir("xor.mag", cell)),
                                            xor.not_kit_cell(cell, gds)])


STEPS = {"views": views, "extract": extract_lvs, "pex": extract_rc, "schematic": schematic_netlist,
         "lvs": lvs_verdict, "lef": lef_view, "xor": layout_checks}
CORNER_STEPS = {"function": function}


def verdicts(cell: str) -> list[Path]:
    """Every verdict artifact of a cell, in sign-off order."""
    out = [A.result(cell, "xor"), A.result(cell, "lvs"), A.result(cell, "lef")]
    out += [A.result(cell, "function", k) for k in (sim.CORNERS if sim.has_logic(cell) else ("tt",))]
    return out
