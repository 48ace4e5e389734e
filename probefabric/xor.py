"""KLayout XORs: (a) no cell of ours equals a kit cell; (b) Magic's GDS of our .mag
equals our gdstk GDS.

(a) Each of our cells is compared, at the origin, with every cell of
sky130_fd_sc_hd's GDS on diff, tap, poly, li1 and met1.  The kit's cells have
their origin at the lower-left corner of their LEF box (rails centred on y=0 and
y=2.72), as ours have, so no shift is applied.  A cell is "equal" to a kit cell
when the XOR is empty on all five layers; it is also reported as a copy when
its device layers (diff, tap, poly) are non-empty and XOR-empty against a kit
cell, i.e. the same devices with only the wiring moved.  The kit GDS is read
once per process; per layer a bounding box is compared before any XOR.

(b) Magic reads our .mag (with MASKHINTS_ for nsdm/psdm/lvtn/npc/areaid and
FIXED_BBOX for prBoundary) and writes GDS; the merged regions of every layer
found in either file must XOR empty, and the texts (layer, string, position)
must be the same.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import klayout.db as db

from . import cells, kit, magic, steps
from . import template as T

KIT_LAYERS = ("diff", "tap", "poly", "li1", "met1")
DEVICE_LAYERS = ("diff", "tap", "poly")


def _regions(ly, cell) -> dict[str, tuple]:
    """{layer name: (bbox, merged region)} of the compared layers, hierarchy flattened."""
    out = {}
    for name in KIT_LAYERS:
        l, d = T.LAYERS[name]
        li = ly.find_layer(l, d)
        reg = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        reg.merge()
        out[name] = (reg.bbox(), reg)
    return out


@lru_cache(maxsize=None)
def _kit(gds: str) -> tuple[float, dict[str, dict[str, tuple]]]:
    ly = db.Layout()
    ly.read(gds)
    return ly.dbu, {c.name: _regions(ly, c) for c in ly.each_cell()}


def kit_matches(gds: Path, top: str, kit_gds: Path | None = None) -> dict:
    """Compare cell `top` of `gds` with every cell of the kit GDS.
    Returns {'equal': [kit cells equal on all five layers], 'devices': [kit cells
    with the same non-empty device layers], 'cells': n compared, 'xors': n XORs run}."""
    dbu, lib = _kit(str(kit_gds or kit.hd_gds()))
    ly = db.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - dbu) > 1e-12:
        raise ValueError(f"{gds}: dbu {ly.dbu} differs from the kit's {dbu}")
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds} has no cell {top}")
    ours = _regions(ly, cell)
    has_devices = any(not ours[n][1].is_empty() for n in DEVICE_LAYERS)
    equal, devices, xors = [], [], [0]

    def same(layer, theirs):
        a, b = ours[layer], theirs[layer]
        if a[0] != b[0]:             # bbox differs: cannot be equal, no XOR needed
            return False
        xors[0] += 1
        return (a[1] ^ b[1]).is_empty()

    for name, theirs in lib.items():
        if not all(same(l, theirs) for l in DEVICE_LAYERS):
            continue
        if all(same(l, theirs) for l in KIT_LAYERS if l not in DEVICE_LAYERS):
            equal.append(name)
        elif has_devices:
            devices.append(name)
    xors = xors[0]
    return {"equal": sorted(equal), "devices": sorted(devices), "cells": len(lib), "xors": xors}


def not_kit_cell(cell: str, gds: Path) -> steps.StepResult:
    """The cell's GDS (its build artifact, or a damaged copy) against every kit cell."""
    m = kit_matches(gds, cell)
    if m["equal"] or m["devices"]:
        return steps.StepResult("xor.kit", False,
                                f"equal to kit cell(s) {m['equal']}; same devices as {m['devices']}")
    return steps.StepResult("xor.kit", True,
                            f"none of {m['cells']} kit cells equal ({m['xors']} layer XORs past the bbox test)")


# --- (b) Magic's GDS of our .mag against our GDS ---------------------------------------

def _all_layers(path: Path, top: str):
    ly = db.Layout()
    ly.read(str(path))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{path} has no cell {top}")
    regions, texts = {}, set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        reg = db.Region(cell.begin_shapes_rec(li))
        reg.merge()
        if not reg.is_empty():
            regions[key] = reg
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                texts.add((key, t.string, t.x, t.y))
            it.next()
    return ly.dbu, sorted(c.name for c in ly.each_cell()), regions, texts


LAYER_NAMES = {v: k for k, v in T.LAYERS.items()}


def compare_gds(ours: Path, theirs: Path, top: str) -> list[str]:
    """Every layer of both GDS files XORs empty and the texts agree: the differences."""
    d1, c1, r1, t1 = _all_layers(ours, top)
    d2, c2, r2, t2 = _all_layers(theirs, top)
    diffs = []
    if abs(d1 - d2) > 1e-12:
        diffs.append(f"dbu {d1} vs {d2}")
    if c1 != c2:
        diffs.append(f"cells {c1} vs {c2}")
    for key in sorted(set(r1) | set(r2)):
        x = r1.get(key, db.Region()) ^ r2.get(key, db.Region())
        if not x.is_empty():
            diffs.append(f"layer {LAYER_NAMES.get(key, '?')} {key[0]}/{key[1]}: XOR area "
                         f"{x.area() * d1 * d1:.4f} um2 at {x.bbox()}")
    for t in sorted(t1 ^ t2):
        diffs.append(f"text {t[1]!r} on {t[0][0]}/{t[0][1]} at ({t[2]},{t[3]}) only in "
                     f"{'ours' if t in t1 else 'Magic'}")
    return diffs


def mag_vs_gds(gds: Path, mag: Path, cell: str, run: Path) -> list[str]:
    """Magic reads `mag` (children beside it) and writes GDS into `run`; the differences
    of that GDS from our `gds` (empty list = equal)."""
    run = Path(run)
    out = run / f"{cell}_magic.gds"
    run.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    magic.write_gds(mag, cell, out, run)
    if not out.exists():
        return [f"Magic wrote no {out}; see {run / 'gds.log'}"]
    return compare_gds(gds, out, cell)


def mag_equals_gds(cell: str, gds: Path, mag: Path, run: Path) -> steps.StepResult:
    """Magic's GDS of the cell's .mag against the cell's GDS (both from the one geometry)."""
    diffs = mag_vs_gds(gds, mag, cell, Path(run) / "magic")
    if diffs:
        return steps.StepResult("xor.mag", False, "; ".join(diffs))
    _, _, regions, texts = _all_layers(gds, cell)
    return steps.StepResult("xor.mag", True, f"{len(regions)} layers and {len(texts)} texts equal")
