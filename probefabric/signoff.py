"""Sign-off of a cell in context: its DRC verdict from the library's DRC reports, and LVS
of a layout (the cell's, or a damaged copy's) against an hdl21 netlist."""
from __future__ import annotations

from pathlib import Path

from . import drc, lvs, magic, schematic
from .steps import StepResult


def _fmt(errors: dict[str, int]) -> str:
    n = sum(errors.values())
    return "0 errors" if not n else f"{n} errors: " + ", ".join(f"{k} x{v}" for k, v in sorted(errors.items()))


def step_drc(cell: str) -> list[StepResult]:
    """The cell's verdict from the library's DRC reports (`python -m probefabric drc ...`): its
    row and every pair it is in, each deck; an error in no region fails every cell."""
    reports = drc.load()
    res = []
    for deck, regions in reports.errors(cell).items():
        total: dict[str, int] = {}
        for counts in regions.values():
            for rule, n in counts.items():
                total[rule] = total.get(rule, 0) + n
        lost = reports.decks[deck]["unattributed"]
        fig = f"{_fmt(total)} in {len(reports.of_cell(cell))} regions" + (
            f"; outside every region: {_fmt(lost)}" if lost else "")
        res.append(StepResult(f"drc.{deck}", not total and not lost, fig))
    return res


def lvs_cell(cell: str, mag: Path, out: Path, schem: Path | None = None) -> lvs.LvsResult:
    """netgen LVS of the layout `mag` against the cell's hdl21 schematic, or against the
    schematic netlist `schem` (e.g. a damaged copy's)."""
    layout_spice = magic.extract(mag, cell, out / "extract")
    schem = schem or schematic.write_spice(cell, out / f"{cell}_schematic.spice")
    return lvs.compare(layout_spice, cell, schem, cell, out / "netgen")
