"""Cells in context for DRC: a cell between two taps, and an abutment array.

A placement is (cell, x, row, mirrored left-right); odd rows are mirrored about
the x-axis, so two neighbouring rows share a rail.  Both a GDS (for KLayout) and a
.mag (for Magic) are written from one placement list.
"""
from __future__ import annotations

import datetime
import itertools
from pathlib import Path

from . import cells, geometry, template as T

TAP = "tap_1"
# (cell, x, row, mirrored left-right)
Placement = tuple[str, float, int, bool]


def _row(seq: list[tuple[str, bool]], row: int, widths: dict[str, float], x: float = 0.0) -> list[Placement]:
    out = []
    for name, mx in seq:
        out.append((name, round(x, 3), row, mx))
        x += widths[name]
    return out


def between_taps(cell: str, row: int = 0, widths: dict[str, float] | None = None) -> list[Placement]:
    names = [TAP, cell, TAP]
    widths = widths or {n: cells.layout(n).width for n in names}
    return _row([(n, False) for n in names], row, widths)


def pairs(names: list[str]) -> list[tuple[str, str, bool, bool]]:
    """(a, b, a mirrored, b mirrored): each way two cells can abut, once.

    DRC rules do not change under a left-right mirror of the whole layout, so a pair
    and its mirror image check the same thing: (a, b) both mirrored is (b, a) as drawn,
    and (a, b) with b alone mirrored is (b, a) with a alone mirrored.  What is left, for
    each ordered pair: as drawn (a's right edge on b's left); and one mirrored: b alone
    (a's right edge on b's right) when a comes first in `names`, a alone (left on left)
    when b does, so that both edges meet both edges; a cell beside itself takes both."""
    order = {n: i for i, n in enumerate(names)}
    out = []
    for a, b in itertools.product(names, repeat=2):
        out.append((a, b, False, False))
        if order[a] <= order[b]:
            out.append((a, b, False, True))
        if order[a] >= order[b]:
            out.append((a, b, True, False))
    return out


def transform(x: float, row: int, mx: bool, w: float) -> tuple[float, float, bool, bool]:
    """Origin and flips: odd rows are mirrored about the x-axis, sharing their rails."""
    flip_y = row % 2 == 1
    oy = (row + 1) * T.ROW_H if flip_y else row * T.ROW_H
    ox = x + w if mx else x
    return ox, oy, mx, flip_y


def box(p: Placement, w: float) -> tuple[float, float, float, float]:
    """The cell outline of placement p, in the top cell's coordinates (um)."""
    _, x, row, _ = p
    return (x, row * T.ROW_H, round(x + w, 3), round((row + 1) * T.ROW_H, 3))


def gds_width(gds: Path, cell: str) -> float:
    """The width of `cell` in its GDS: its prBoundary rectangle, which starts at x = 0."""
    import gdstk
    layer, dt = T.LAYERS["prBoundary"]
    found = [c for c in gdstk.read_gds(str(gds)).cells if c.name == cell]
    if len(found) != 1:
        raise ValueError(f"{gds}: {len(found)} cells named '{cell}', want 1")
    rects = [p.bounding_box() for p in found[0].polygons if (p.layer, p.datatype) == (layer, dt)]
    if len(rects) != 1 or abs(rects[0][0][0]) > 1e-9:
        raise ValueError(f"{gds}: '{cell}' has {len(rects)} prBoundary rectangles, want 1 starting at x = 0")
    return round(rects[0][1][0], 3)


def write(placements: list[Placement], top: str, out: Path,
          sources: dict[str, tuple[Path, Path]] | None = None, gds: Path | None = None) -> tuple[Path, Path]:
    """`gds` (default <out>/gds/<top>.gds, children inside) and <out>/mag/<top>.mag
    (children beside it).

    Each child comes from `sources` (cell -> (its GDS, its .mag)) when given, else it is
    drawn here from its stick file."""
    import gdstk
    out = Path(out)
    names = sorted({p[0] for p in placements})
    lib = gdstk.Library(unit=1e-6, precision=T.DBU * 1e-6)
    widths = {}
    for n in names:
        cell_mag = out / "mag" / f"{n}.mag"
        if sources:
            cell_gds, src_mag = sources[n]
            text = Path(src_mag).read_text()
            geometry._atomic_write(cell_mag, lambda p: p.write_text(text))
        else:
            lay = cells.layout(n)
            cell_gds = out / "gds" / f"{n}.gds"
            geometry.write_gds(lay, cell_gds)
            geometry.write_mag(lay, cell_mag)
        widths[n] = gds_width(cell_gds, n)
        lib.add(*[c for c in gdstk.read_gds(str(cell_gds)).cells if c.name == n])
    gcells = {c.name: c for c in lib.cells}
    topc = lib.new_cell(top)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for i, (n, x, row, mx) in enumerate(placements):
        w = widths[n]
        ox, oy, fx, fy = transform(x, row, mx, w)
        # gdstk reflects y first, then rotates: a left-right mirror is a reflection plus 180 degrees
        rot = 3.141592653589793 if fx else 0.0
        ref = gdstk.Reference(gcells[n], (ox, oy), rotation=rot, x_reflection=(fx != fy))
        topc.add(ref)
        a, d = (-1 if fx else 1), (-1 if fy else 1)
        m = lambda v: int(round(v / T.MAG_UNIT))
        lines += [f"use {n} {n}_{i}", "timestamp 0",
                  f"transform {a} 0 {m(ox)} 0 {d} {m(oy)}", f"box 0 0 {m(w)} {m(T.ROW_H)}"]
    lines.append("<< end >>")
    gds, mag = Path(gds or out / "gds" / f"{top}.gds"), out / "mag" / f"{top}.mag"
    # a fixed timestamp: the same cells and placements give the same bytes (the layout's sha)
    geometry._atomic_write(gds, lambda p: lib.write_gds(str(p), timestamp=datetime.datetime(2000, 1, 1)))
    geometry._atomic_write(mag, lambda p: p.write_text("\n".join(lines) + "\n"))
    return gds, mag
