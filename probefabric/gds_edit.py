"""Damage a GDS on purpose: move one side of one rectangle (klayout.db).

Used to prove a DRC deck at its limit: a shape edited to one grid step under a
rule must be flagged, and the same edit to exactly the rule must not be.  The
edit is made in a cell's own shapes, in that cell's coordinates (micrometres),
so the cell must be placed once for the edit to be seen once.
"""
from __future__ import annotations

from pathlib import Path

from . import template as T
from .geometry import Rect

SIDES = ("left", "bottom", "right", "top")


class GdsEditError(Exception):
    pass


def _dbu(v: float, dbu: float) -> int:
    return int(round(v / dbu))


def move_edge(src: Path, cell: str, layer: str, box: Rect, side: str, to: float, dst: Path) -> Path:
    """Write `dst`: `src` with the one rectangle of `cell` on `layer` (a template.LAYERS
    name) whose corners are `box` having its `side` moved to coordinate `to`.

    Raises GdsEditError if the cell is missing or placed more than once, the
    rectangle is not found exactly once, the edit would turn the rectangle inside
    out, or other shapes on the layer hide the edit (the layer's merged geometry
    would not change)."""
    import klayout.db as db
    if side not in SIDES:
        raise GdsEditError(f"{src}: side '{side}' is not one of {SIDES}")
    ly = db.Layout()
    ly.read(str(src))
    dbu = ly.dbu
    c = ly.cell(cell)
    if c is None:
        raise GdsEditError(f"{src}: no cell '{cell}'")
    placed = sum(p.child_inst().size() for p in c.each_parent_inst())
    if placed > 1:
        raise GdsEditError(f"{src}: cell '{cell}' is placed {placed} times; an edit of its shapes would be seen {placed} times")
    li = ly.find_layer(*T.LAYERS[layer])
    if li is None:
        raise GdsEditError(f"{src}: no layer {layer} {T.LAYERS[layer]}")
    want = db.Box(*(_dbu(v, dbu) for v in box))
    hits = [s for s in c.shapes(li).each() if s.is_box() and s.box == want]
    if len(hits) != 1:
        raise GdsEditError(f"{src}: cell '{cell}' has {len(hits)} rectangles {box} on {layer}, want exactly 1")
    coords = [want.left, want.bottom, want.right, want.top]
    coords[SIDES.index(side)] = _dbu(to, dbu)
    if coords[0] >= coords[2] or coords[1] >= coords[3]:   # checked before db.Box, which would reorder them
        raise GdsEditError(f"{src}: moving the {side} of {box} on {layer} to {to} turns it inside out")
    new = db.Box(*coords)
    before = db.Region(c.shapes(li))
    hits[0].box = new
    if new != want and (before ^ db.Region(c.shapes(li))).is_empty():
        raise GdsEditError(f"{src}: moving the {side} of {box} on {layer} in '{cell}' to {to} changes nothing: "
                           "other shapes on the layer cover it")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return Path(dst)
