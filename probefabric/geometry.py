"""Stick diagram -> rectangles on kit layers -> GDS (gdstk) and Magic .mag.

Both writers take the same Layout, so the two views cannot drift; the
sign-off test still proves it by an XOR of Magic's GDS against ours.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from . import template as T
from .stick import Stick, StickError

Rect = tuple[float, float, float, float]


@dataclass
class Label:
    layer: str           # li1 | met1 | nwell | pwell
    text: str
    rect: Rect
    direction: str       # input | output | inout | power | ground
    use: str = "signal"  # signal | power | ground


@dataclass
class Device:
    kind: str            # nfet | pfet
    rect: Rect           # the gate


@dataclass
class Layout:
    name: str
    kind: str
    width: float
    shapes: dict[str, list[Rect]] = field(default_factory=dict)
    labels: list[Label] = field(default_factory=list)
    devices: list[Device] = field(default_factory=list)
    nets: dict[str, list[Rect]] = field(default_factory=dict)   # li1 straps by net
    contacts: list[tuple[str, Rect]] = field(default_factory=list)   # (magic type, cut)
    pwell: list[Rect] = field(default_factory=list)

    def add(self, layer: str, r: Rect) -> None:
        self.shapes.setdefault(layer, []).append(tuple(T.snap(v) for v in r))

    @property
    def boundary(self) -> Rect:
        return (0.0, 0.0, self.width, T.ROW_H)


def _sq(x: float, y: float, half: float) -> Rect:
    return (x - half, y - half, x + half, y + half)


def _grow(r: Rect, dx: float, dy: float) -> Rect:
    return (r[0] - dx, r[1] - dy, r[2] + dx, r[3] + dy)


def _inside(x: float, y: float, r: Rect) -> bool:
    return r[0] - 1e-9 <= x <= r[2] + 1e-9 and r[1] - 1e-9 <= y <= r[3] + 1e-9


def _and(a: Rect, b: Rect) -> Rect | None:
    r = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return r if r[0] < r[2] - 1e-9 and r[1] < r[3] - 1e-9 else None


def _covers_grid_point(r: Rect) -> bool:
    import math
    g, o = T.PIN_GRID, T.PIN_GRID_OFFSET
    def hit(a, b):
        k = math.ceil((a - o) / g - 1e-9)
        return o + k * g <= b + 1e-9
    return hit(r[0], r[2]) and hit(r[1], r[3])


def build(st: Stick) -> Layout:
    gx, gy, W, H = T.GRID_X, T.GRID_Y, st.width, T.ROW_H
    lay = Layout(st.name, st.kind, W)
    lay.add("prBoundary", lay.boundary)
    lay.add("areaid.sc", lay.boundary)

    # rails: met1 and li1 centred on the row edges, one mcon per site
    for y, net, use in ((0.0, "VGND", "ground"), (H, "VPWR", "power")):
        m1 = (0.0, y - T.RAIL_M1_W / 2, W, y + T.RAIL_M1_W / 2)
        lay.add("met1", m1)
        lay.add("li1", (0.0, y - T.RAIL_LI_W / 2, W, y + T.RAIL_LI_W / 2))
        for i in range(st.sites):
            lay.add("mcon", _sq((i + 0.5) * T.SITE_W, y, T.MCON / 2))
        lay.labels.append(Label("met1", net, m1, "inout", use))

    # wells and implant bands at the template's fixed heights
    low, high = (0.0, 0.0, W, T.NWELL_Y), (0.0, T.NWELL_Y, W, H)
    lay.add("nwell", high)
    lay.pwell.append(low)
    if st.kind == "welltap":
        (p0, p1), (n0, n1) = T.TAP_PSDM_Y, T.TAP_NSDM_Y
        lay.add("nsdm", (0.0, 0.0, W, p0))
        lay.add("psdm", (0.0, p0, W, p1))
        lay.add("nsdm", (0.0, n0, W, n1))
        lay.add("psdm", (0.0, n1, W, H))
    else:
        lay.add("nsdm", low)
        lay.add("psdm", high)
    lay.add("lvtn", (0.0, T.LVTN_BOT, W, T.NWELL_Y))
    if st.kind != "welltap":     # in the tap cell the wells are VPWR and VGND themselves
        lay.labels.append(Label("nwell", "VPB", high, "inout", "power"))
        lay.labels.append(Label("pwell", "VNB", low, "inout", "ground"))

    # diffusion rows
    diffs: list[tuple[str, Rect]] = []
    for r in st.rows:
        y0, y1 = {"ndiff": (T.NDIFF_BOT, T.NDIFF_BOT + r.w), "pdiff": (T.PDIFF_TOP - r.w, T.PDIFF_TOP),
                  "ptap": T.PTAP_Y, "ntap": T.NTAP_Y}[r.kind]
        ext = T.TAP_END_EXT if r.kind in ("ptap", "ntap") else T.DIFF_END_EXT
        rect = (r.c0 * gx - ext, y0, r.c1 * gx + ext, y1)
        diffs.append((r.kind, rect))
        lay.add("tap" if r.kind in ("ptap", "ntap") else "diff", rect)

    # poly columns and straps
    polys: list[Rect] = []
    for c in st.polys:
        polys.append((c.col * gx - T.POLY_W / 2, c.k0 * gy, c.col * gx + T.POLY_W / 2, c.k1 * gy))
    for s in st.poly_straps:
        polys.append((s.c0 * gx - T.POLY_W / 2, s.k * gy - T.POLY_W / 2,
                      s.c1 * gx + T.POLY_W / 2, s.k * gy + T.POLY_W / 2))
    for p in polys:
        lay.add("poly", p)
        for kind, d in diffs:
            g = _and(p, d)
            if g and kind in ("ndiff", "pdiff"):
                lay.devices.append(Device("nfet" if kind == "ndiff" else "pfet", tuple(T.snap(v) for v in g)))

    nudge, nudge_run = _poly_contact_nudges(st, polys)
    npc_runs: dict[int, list[Rect]] = {}

    # contacts: what lies under a licon decides its kind and its pads
    for c in st.contacts:
        x, y = c.col * gx + nudge.get(id(c), 0.0), c.k * gy
        cut = _sq(x, y, T.LICON / 2)
        if c.kind == "via1":
            v = _sq(x, y, T.VIA1 / 2)
            lay.add("via", v)
            m1 = [s for s in st.m1_straps if s.c0 <= c.col <= s.c1 and s.k0 <= c.k <= s.k1]
            m2 = [s for s in st.m2_straps if s.c0 <= c.col <= s.c1 and s.k0 <= c.k <= s.k1]
            # via.5a / m2.5: the 0.085 overhang on the pair of sides along the strap (met2 runs
            # horizontally, met1 vertically unless a horizontal met1 strap passes)
            m1_x = any(s.c0 != s.c1 for s in m1) and not any(s.k0 != s.k1 for s in m1)
            m2_y = any(s.k0 != s.k1 for s in m2) and not any(s.c0 != s.c1 for s in m2)
            if c.pad:
                m1_x, m2_y = c.pad == "h", c.pad == "v"
            lay.add("met1", _grow(v, T.VIA1_M1_ENC_END, T.VIA1_M1_ENC) if m1_x else _grow(v, T.VIA1_M1_ENC, T.VIA1_M1_ENC_END))
            lay.add("met2", _grow(v, T.VIA1_M2_ENC, T.VIA1_M2_ENC_END) if m2_y else _grow(v, T.VIA1_M2_ENC_END, T.VIA1_M2_ENC))
            lay.contacts.append(("via1", _sq(x, y, T.VIA1_MAG / 2)))
            continue
        if c.kind == "mcon":
            lay.add("mcon", cut)
            lay.add("li1", cut)
            # m1.4/m1.5: 0.03 all round and 0.06 on one pair of sides: the pair along the
            # met1 strap through the contact (a square 0.06 pad when none passes)
            m1 = [s for s in st.m1_straps if s.c0 <= c.col <= s.c1 and s.k0 <= c.k <= s.k1]
            along_x = any(s.c0 != s.c1 for s in m1)
            along_y = any(s.k0 != s.k1 for s in m1)
            if c.pad:
                along_x, along_y = c.pad == "h", c.pad == "v"
            if along_x and not along_y:
                lay.add("met1", _grow(cut, T.M1_ENC_MCON_END, T.M1_ENC_MCON))
            elif along_y and not along_x:
                lay.add("met1", _grow(cut, T.M1_ENC_MCON, T.M1_ENC_MCON_END))
            else:
                lay.add("met1", _grow(cut, T.M1_ENC_MCON_END, T.M1_ENC_MCON_END))
            lay.contacts.append(("mcon", cut))
            continue
        on_poly = any(_inside(x, y, p) for p in polys)
        under = [k for k, d in diffs if all(_inside(px, py, d) for px, py in ((cut[0], cut[1]), (cut[2], cut[3])))]
        if on_poly and under:
            raise StickError(st.path, c.line, f"licon at ({c.col},{c.k}) sits on a gate")
        # li.5 wants 0.08 of li1 past the licon on one pair of sides: take the pair
        # along the strap that meets the contact, so the pad adds no notch.
        through = [s for s in st.straps if s.c0 <= c.col <= s.c1 and s.k0 <= c.k <= s.k1]
        vertical = any(s.k0 != s.k1 for s in through)
        horizontal = any(s.c0 != s.c1 for s in through)
        if c.pad:
            vertical, horizontal = c.pad == "v", c.pad == "h"
        if on_poly and id(c) in nudge:
            # in a row of neighbouring gate contacts the poly pad takes its licon.8a
            # overhang up and down, so that pads one poly pitch apart keep poly.2;
            # their npc is one rectangle over the whole row (drawn below: npc.2)
            lay.add("poly", _grow(cut, T.POLY_ENC_PCON, T.POLY_ENC_PCON_END))
            npc_runs.setdefault(nudge_run[id(c)], []).append(_grow(cut, T.NPC_ENC_PCON, T.NPC_ENC_PCON))
            lay.add("li1", _grow(cut, 0, T.LI_ENC_LICON) if vertical and not horizontal
                    else _grow(cut, T.LI_ENC_LICON, 0))
            lay.contacts.append(("pc", cut))
        elif on_poly:
            lay.add("poly", _grow(cut, T.POLY_ENC_PCON_END, T.POLY_ENC_PCON))
            lay.add("npc", _grow(cut, T.NPC_ENC_PCON, T.NPC_ENC_PCON))
            lay.add("li1", _grow(cut, 0, T.LI_ENC_LICON) if vertical and not horizontal
                    else _grow(cut, T.LI_ENC_LICON, 0))
            lay.contacts.append(("pc", cut))
        elif under:
            lay.add("li1", _grow(cut, T.LI_ENC_LICON, 0) if horizontal and not vertical
                    else _grow(cut, 0, T.LI_ENC_LICON))
            lay.contacts.append(({"ndiff": "ndc", "pdiff": "pdc", "ptap": "psc", "ntap": "nsc"}[under[0]], cut))
        else:
            raise StickError(st.path, c.line, f"licon at ({c.col},{c.k}) lands on neither diffusion nor poly")
        lay.add("licon1", cut)

    for rs in npc_runs.values():
        lay.add("npc", (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs)))

    # li1 straps, by net
    h = T.LI_W / 2
    for s in st.straps:
        r = (s.c0 * gx - h, s.k0 * gy - h, s.c1 * gx + h, s.k1 * gy + h)
        lay.add("li1", r)
        lay.nets.setdefault(s.net, []).append(tuple(T.snap(v) for v in r))
    h1 = T.M1_STRAP_W / 2
    for s in st.m1_straps:
        lay.add("met1", (s.c0 * gx - h1, s.k0 * gy - h1, s.c1 * gx + h1, s.k1 * gy + h1))
    h2 = T.M2_STRAP_W / 2
    for s in st.m2_straps:
        lay.add("met2", (s.c0 * gx - h2, s.k0 * gy - h2, s.c1 * gx + h2, s.k1 * gy + h2))
    li_all = lay.shapes.get("li1", [])
    for p in st.pins:
        # the pin is the net's li1: its straps and the pads they touch (the LEF view's PORT)
        shapes = list(lay.nets[p.name])
        shapes += [r for r in li_all if any(_and(_grow(r, 1e-6, 1e-6), q) for q in lay.nets[p.name])]
        if not any(_covers_grid_point(r) for r in shapes):
            raise StickError(st.path, p.line, f"pin '{p.name}' covers no point of the {T.PIN_GRID} um pin grid")
        first = lay.nets[p.name][0]
        lay.labels.append(Label("li1", p.name, first, p.direction))
    return lay


def _poly_contact_nudges(st: Stick, polys: list[Rect]) -> tuple[dict[int, float], dict[int, int]]:
    """x offsets of gate contacts that sit one poly pitch apart at the same level.

    Two licons on neighbouring poly columns (0.46 um) have poly pads 0.27 wide at best
    (licon.8 0.05 each side), 0.19 apart: under poly.2 (0.21).  Their li1 pads, 0.33 wide
    with the li.5 overhang left and right, are 0.13 apart: under li.3 (0.17).  So a run
    of such contacts is spread apart symmetrically by PCON_NUDGE per pitch (0.04: both
    rules met), on the 0.005 um grid; a run whose outer contact would move more than
    PCON_NUDGE_MAX (0.04, which keeps the pad poly.2 from the next plain poly column)
    is refused.
    """
    gx, gy = T.GRID_X, T.GRID_Y
    on_poly = [c for c in st.contacts if c.kind == "licon"
               and any(_inside(c.col * gx, c.k * gy, p) for p in polys)]
    out: dict[int, float] = {}
    run_of: dict[int, int] = {}
    by_level: dict[int, list] = {}
    for c in on_poly:
        by_level.setdefault(c.k, []).append(c)
    for k, cs in by_level.items():
        cs.sort(key=lambda c: c.col)
        runs, run = [], [cs[0]]
        for c in cs[1:]:
            if c.col - run[-1].col == 2:
                run.append(c)
            else:
                runs.append(run)
                run = [c]
        runs.append(run)
        for run in runs:
            if len(run) < 2:
                continue
            for i, c in enumerate(run):
                o = round((i - (len(run) - 1) / 2) * T.PCON_NUDGE, 3)
                if abs(o) > T.PCON_NUDGE_MAX + 1e-9:
                    raise StickError(st.path, c.line, f"gate contact at ({c.col},{c.k}) is one of {len(run)} in a row, "
                                     f"one poly pitch apart: at most {int(2 * T.PCON_NUDGE_MAX / T.PCON_NUDGE) + 1} fit")
                out[id(c)] = o
                run_of[id(c)] = id(run[0])
    return out, run_of


# --- writers ---------------------------------------------------------------------------

def _atomic_write(path: Path, write) -> None:
    """Write via a temporary name so a failure leaves no half-written file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    try:
        write(tmp)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()


LABEL_LAYERS = {"li1": ("li1.label", "li1.pin"), "met1": ("met1.label", "met1.pin"),
                "nwell": ("nwell.label", "nwell.pin"), "pwell": ("pwell.label", "pwell.pin")}


def write_gds(lay: Layout, path) -> None:
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=T.DBU * 1e-6)
    cell = lib.new_cell(lay.name)
    for name, rects in lay.shapes.items():
        l, d = T.LAYERS[name]
        for r in rects:
            cell.add(gdstk.rectangle((r[0], r[1]), (r[2], r[3]), layer=l, datatype=d))
    for lb in lay.labels:
        tl, pl = LABEL_LAYERS[lb.layer]
        r = lb.rect
        cell.add(gdstk.rectangle((r[0], r[1]), (r[2], r[3]), layer=T.LAYERS[pl][0], datatype=T.LAYERS[pl][1]))
        cell.add(gdstk.Label(lb.text, ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2),
                             layer=T.LAYERS[tl][0], texttype=T.LAYERS[tl][1]))
    _atomic_write(Path(path), lambda p: lib.write_gds(str(p)))


def _m(v: float) -> int:
    q = v / T.MAG_UNIT
    if abs(q - round(q)) > 1e-6:
        raise ValueError(f"{v} um is off Magic's {T.MAG_UNIT} um grid")
    return int(round(q))


def _mrect(r: Rect) -> str:
    return f"rect {_m(r[0])} {_m(r[1])} {_m(r[2])} {_m(r[3])}"


# Magic paints in file order: plain layers first, then devices and contacts over them.
HINT_LAYERS = {"nsdm": "NSDM", "psdm": "PSDM", "lvtn": "LVTN", "npc": "NPC", "areaid.sc": "STDCELL"}


def mag_text(lay: Layout) -> str:
    order: list[tuple[str, list[Rect]]] = []
    s = lay.shapes
    order.append(("nwell", s.get("nwell", [])))
    order.append(("pwell", lay.pwell))
    # diffusion kinds from the contacts are not needed: a diff rect's kind is its implant band
    nd, pd, pt, nt = [], [], [], []
    nsdm = s.get("nsdm", [])
    for r in s.get("diff", []):
        (nd if any(_and(r, b) for b in nsdm) else pd).append(r)
    for r in s.get("tap", []):
        (nt if any(_and(r, b) for b in nsdm) else pt).append(r)
    order += [("ndiff", nd), ("pdiff", pd), ("psubdiff", pt), ("nsubdiff", nt), ("poly", s.get("poly", []))]
    order.append(("nfetlvt", [d.rect for d in lay.devices if d.kind == "nfet"]))
    order.append(("pfet", [d.rect for d in lay.devices if d.kind == "pfet"]))
    order += [("locali", s.get("li1", [])), ("metal1", s.get("met1", [])), ("metal2", s.get("met2", []))]
    for t in ("ndc", "pdc", "psc", "nsc", "pc"):
        order.append((t, [r for k, r in lay.contacts if k == t]))
    order.append(("viali", s.get("mcon", [])))
    order.append(("via1", [r for k, r in lay.contacts if k == "via1"]))

    out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for t, rects in order:
        if rects:
            out.append(f"<< {t} >>")
            out += [_mrect(r) for r in rects]
    out.append("<< labels >>")
    for i, lb in enumerate(lay.labels, 1):
        layer = {"li1": "locali", "met1": "metal1"}.get(lb.layer, lb.layer)
        r = lb.rect
        out.append(f"flabel {layer} s {_m(r[0])} {_m(r[1])} {_m(r[2])} {_m(r[3])} 0 FreeSans 100 0 0 0 {lb.text}")
        direction = {"inout": "bidirectional"}.get(lb.direction, lb.direction)
        out.append(f"port {i} nsew {lb.use} {direction}")
    out.append("<< properties >>")
    b = lay.boundary
    out.append(f"string FIXED_BBOX {_m(b[0])} {_m(b[1])} {_m(b[2])} {_m(b[3])}")
    for name, hint in HINT_LAYERS.items():
        rects = s.get(name, [])
        if rects:
            coords = " ".join(f"{_m(r[0])} {_m(r[1])} {_m(r[2])} {_m(r[3])}" for r in rects)
            out.append(f"string MASKHINTS_{hint} {coords}")
    out.append("<< end >>")
    return "\n".join(out) + "\n"


def write_mag(lay: Layout, path) -> None:
    text = mag_text(lay)
    _atomic_write(Path(path), lambda p: p.write_text(text))
