"""Cells in context for DRC: a cell between two taps, and an abutment array.

The array has three rows, the middle one flipped so rails are shared, and in
each row every cell abuts every cell on its left and right, each side both
as drawn and mirrored; a tap follows each such pair.  Both a GDS (for KLayout) and a .mag (for Magic) are
written from one placement list.
"""
from __future__ import annotations

import itertools
from pathlib import Path

from . import cells, geometry, template as T

TAP = "tap_1"
# (cell, x, row, mirrored left-right)
Placement = tuple[str, float, int, bool]


def _row(seq: list[tuple[str, bool]], row: int, widths: dict[str, float]) -> list[Placement]:
    out, x = [], 0.0
    for name, mx in seq:
        out.append((name, round(x, 3), row, mx))
        x += widths[name]
    return out


def between_taps(cell: str) -> list[Placement]:
    names = [TAP, cell, TAP]
    return _row([(n, False) for n in names], 0, {n: cells.layout(n).width for n in names})


def abutment(cell_names: list[str], rows: int = 3) -> list[Placement]:
    """Every ordered pair (a, b) of cells, each as drawn and mirrored, side by side.
    A tap follows each pair, so that no diffusion is more than one cell width
    from a tap (LU.2/LU.3: 15 um) however wide the library's cells are."""
    names = sorted(set(cell_names) | {TAP})
    widths = {n: cells.layout(n).width for n in names}
    seq: list[tuple[str, bool]] = []
    for a, b in itertools.product(names, repeat=2):
        for ma, mb in itertools.product((False, True), repeat=2):
            seq += [(a, ma), (b, mb), (TAP, False)]
    return [p for r in range(rows) for p in _row(seq if r % 2 == 0 else seq[::-1], r, widths)]


def _transform(x: float, row: int, mx: bool, w: float) -> tuple[float, float, bool, bool]:
    """Origin and flips: odd rows are mirrored about the x-axis, sharing their rails."""
    flip_y = row % 2 == 1
    oy = (row + 1) * T.ROW_H if flip_y else row * T.ROW_H
    ox = x + w if mx else x
    return ox, oy, mx, flip_y


def write(placements: list[Placement], top: str, out: Path) -> tuple[Path, Path]:
    """<out>/gds/<top>.gds (children inside) and <out>/mag/<top>.mag (children beside)."""
    import gdstk
    out = Path(out)
    names = sorted({p[0] for p in placements})
    lays = {n: cells.layout(n) for n in names}
    for n in names:
        geometry.write_mag(lays[n], out / "mag" / f"{n}.mag")
    lib = gdstk.Library(unit=1e-6, precision=T.DBU * 1e-6)
    for n in names:
        cell_gds = out / "gds" / f"{n}.gds"
        geometry.write_gds(lays[n], cell_gds)
        lib.add(*gdstk.read_gds(str(cell_gds)).cells)
    gcells = {c.name: c for c in lib.cells}
    topc = lib.new_cell(top)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for i, (n, x, row, mx) in enumerate(placements):
        w = lays[n].width
        ox, oy, fx, fy = _transform(x, row, mx, w)
        # gdstk reflects y first, then rotates: a left-right mirror is a reflection plus 180 degrees
        rot = 3.141592653589793 if fx else 0.0
        ref = gdstk.Reference(gcells[n], (ox, oy), rotation=rot, x_reflection=(fx != fy))
        topc.add(ref)
        a, d = (-1 if fx else 1), (-1 if fy else 1)
        m = lambda v: int(round(v / T.MAG_UNIT))
        lines += [f"use {n} {n}_{i}", "timestamp 0",
                  f"transform {a} 0 {m(ox)} 0 {d} {m(oy)}", f"box 0 0 {m(w)} {m(T.ROW_H)}"]
    lines.append("<< end >>")
    gds, mag = out / "gds" / f"{top}.gds", out / "mag" / f"{top}.mag"
    geometry._atomic_write(gds, lambda p: lib.write_gds(str(p)))
    geometry._atomic_write(mag, lambda p: p.write_text("\n".join(lines) + "\n"))
    return gds, mag
