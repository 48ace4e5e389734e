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


def replace_placement(src: Path, top: str, cell: str, region: Rect, name: str, dst: Path,
                      shapes_from: Path | None = None, count: int = 1, which: int = 0) -> Path:
    """Write `dst`: `src` with one placement of `cell` in `top` replaced by a new cell
    `name` holding a copy of `cell`'s shapes, or of the cell `cell` in the GDS
    `shapes_from` (one drawn from a damaged stick file, say).  Then an edit of `name`'s
    shapes (move_edge) is seen at that placement alone, while every other placement of
    `cell` stays as drawn.

    The placements of `cell` whose centre lies inside `region` (um, in `top`) must be
    exactly `count`; the one replaced is the `which`-th of them from the left (Python
    indexing).  Raises GdsEditError otherwise, or if `name` is taken or `cell` holds cells."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    t, orig = ly.cell(top), ly.cell(cell)
    if t is None or orig is None:
        raise GdsEditError(f"{src}: no cell '{top if t is None else cell}'")
    if ly.cell(name) is not None:
        raise GdsEditError(f"{src}: a cell '{name}' is there already")
    x0, y0, x1, y1 = region
    inside = [i for i in t.each_inst() if i.cell_index == orig.cell_index()
              and x0 < i.dbbox().center().x < x1 and y0 < i.dbbox().center().y < y1]
    if len(inside) != count:
        raise GdsEditError(f"{src}: {len(inside)} placements of '{cell}' in {region} of '{top}', want {count}")
    inside.sort(key=lambda i: i.dbbox().center().x)
    if shapes_from is None:
        source = orig
    else:
        other = db.Layout()
        other.read(str(shapes_from))
        source = other.cell(cell)
        if source is None:
            raise GdsEditError(f"{shapes_from}: no cell '{cell}'")
    if not source.is_leaf():
        raise GdsEditError(f"'{cell}' holds cells: only its own shapes would be copied")
    copy = ly.create_cell(name)
    copy.copy_shapes(source)           # layers of another layout are matched by layer/datatype
    inside[which].cell_index = copy.cell_index()
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return Path(dst)
