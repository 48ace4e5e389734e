"""Sign-off of a cell in context: DRC between taps and in the abutment array, and LVS of a
layout (the cell's, or a damaged copy's) against an hdl21 netlist."""
from __future__ import annotations

from pathlib import Path

from . import arrays, cells, klayout_drc, lvs, magic, schematic, template as T
from .steps import StepResult, run_dir


def _fmt(errors: dict[str, int]) -> str:
    n = sum(errors.values())
    return "0 errors" if not n else f"{n} errors: " + ", ".join(f"{k} x{v}" for k, v in sorted(errors.items()))


def drc_context(cell: str, context: str, out: Path | None = None) -> tuple[dict[str, int], dict[str, int]]:
    """(Magic errors, KLayout errors) for `cell` between taps ('row') or in the abutment array."""
    out = out or run_dir("drc", context, cell)
    if context == "row":
        placements = arrays.between_taps(cell)
    else:
        placements = arrays.abutment([cell] + cells.names())
    top = f"{context}_{cell}"
    gds, mag = arrays.write(placements, top, out)
    return magic.drc(mag, top, out / "magic"), klayout_drc.run(gds, top, out / "klayout")


def step_drc(cell: str) -> list[StepResult]:
    res = []
    for context in ("row", "array"):
        m, k = drc_context(cell, context)
        res.append(StepResult(f"drc.magic.{context}", not m, _fmt(m)))
        res.append(StepResult(f"drc.klayout.{context}", not k, _fmt(k)))
    return res


def lvs_cell(cell: str, mag: Path, out: Path, schem: Path | None = None) -> lvs.LvsResult:
    """netgen LVS of the layout `mag` against the cell's hdl21 schematic, or against the
    schematic netlist `schem` (e.g. a damaged copy's)."""
    layout_spice = magic.extract(mag, cell, out / "extract")
    schem = schem or schematic.write_spice(cell, out / f"{cell}_schematic.spice")
    return lvs.compare(layout_spice, cell, schem, cell, out / "netgen")
