"""LEF views: our technology LEF (the SITE) and one MACRO per cell, from geometry.Layout.

The layers are not ours: the LEF is read after the OpenROAD sky130hd platform's
tech LEF, which defines li1, met1, nwell, pwell.  Our technology LEF only adds
SITE probefabric_site.  Conventions follow sky130_fd_sc_hd.lef: signal pins on
li1, VPWR/VGND on the met1 rails (USE POWER/GROUND, SHAPE ABUTMENT), VPB/VNB on
nwell/pwell (in the welltap cell the wells are VPWR/VGND themselves), li1 of
other nets (rails, internal nets) as OBS.

Output is deterministic (sorted pins and rectangles, fixed number format), so
the committed cells/<cell>/<cell>.lef must equal a regeneration byte for byte.

check_pins() reads a LEF back with KLayout's LEF reader and proves every pin
rectangle lies on layout geometry of that pin's net.
"""
from __future__ import annotations

from pathlib import Path

from . import ROOT, cells, geometry, steps
from . import template as T
from .geometry import Layout, Rect

TECH_LEF = ROOT / "lef" / "probefabric_tech.lef"
CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER"}
HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'

IRect = tuple[int, int, int, int]   # nm


def _nm(r: Rect) -> IRect:
    return tuple(int(round(v / T.DBU)) for v in r)


def _touch(a: IRect, b: IRect) -> bool:
    """Connected on one layer: overlapping, or sharing an edge of non-zero length."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def _inside(a: IRect, b: IRect) -> bool:
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def net_li1(lay: Layout) -> dict[str, list[IRect]]:
    """li1 rectangles of each strapped net: its straps plus every li1 shape
    (contact pads) connected to them.  Keys are the nets of Layout.nets."""
    shapes = [_nm(r) for r in lay.shapes.get("li1", [])]
    out: dict[str, list[IRect]] = {}
    for net in sorted(lay.nets):
        group = list(dict.fromkeys(_nm(r) for r in lay.nets[net]))
        grew = True
        while grew:
            grew = False
            for s in shapes:
                if s not in group and any(_touch(s, g) for g in group):
                    group.append(s)
                    grew = True
        out[net] = group
    return out


def _fmt(v: int) -> str:
    return f"{v * T.DBU:.3f}"


def _rect(r: IRect, indent: str = "        ") -> str:
    return f"{indent}RECT {_fmt(r[0])} {_fmt(r[1])} {_fmt(r[2])} {_fmt(r[3])} ;\n"


def _port(layers: list[tuple[str, list[IRect]]]) -> str:
    s = "    PORT\n"
    for layer, rects in layers:
        s += f"      LAYER {layer} ;\n"
        s += "".join(_rect(r) for r in sorted(set(rects)))
    return s + "    END\n"


def tech_lef_text() -> str:
    w, h = _nm((T.SITE_W, T.ROW_H, 0, 0))[:2]
    return (HEADER + f"\nSITE {T.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_fmt(w)} BY {_fmt(h)} ;\nEND {T.SITE_NAME}\n\nEND LIBRARY\n")


def macro_text(lay: Layout) -> str:
    """The LEF (header, one MACRO, END LIBRARY) of a cell layout."""
    b = _nm(lay.boundary)
    signal = {lb.text: lb for lb in lay.labels if lb.layer == "li1"}
    rails = {lb.text: _nm(lb.rect) for lb in lay.labels if lb.layer == "met1"}
    wells = {lb.text: (lb.layer, _nm(lb.rect)) for lb in lay.labels if lb.layer in ("nwell", "pwell")}
    li = net_li1(lay)

    pins: dict[str, str] = {}
    for name, lb in signal.items():
        pins[name] = (f"    DIRECTION {lb.direction.upper()} ;\n    USE SIGNAL ;\n"
                      + _port([("li1", li[name])]))
    for name, r in rails.items():
        use = "GROUND" if name == "VGND" else "POWER"
        layers = [("met1", [r])]
        if lay.kind == "welltap":     # the tap's wells are tied to the rails: kit tapvpwrvgnd_1 style
            if name == "VGND":
                layers.insert(0, ("pwell", [_nm(p) for p in lay.pwell]))
            else:
                layers.insert(0, ("nwell", [_nm(p) for p in lay.shapes.get("nwell", [])]))
        pins[name] = f"    DIRECTION INOUT ;\n    USE {use} ;\n    SHAPE ABUTMENT ;\n" + _port(layers)
    for name, (layer, r) in wells.items():
        use = "GROUND" if layer == "pwell" else "POWER"
        pins[name] = f"    DIRECTION INOUT ;\n    USE {use} ;\n" + _port([(layer, [r])])

    pinned = {r for name in signal for r in li[name]}
    obs_li = sorted({_nm(r) for r in lay.shapes.get("li1", [])} - pinned)
    obs_m1 = sorted({r for r in (_nm(x) for x in lay.shapes.get("met1", []))
                     if not any(_inside(r, rail) for rail in rails.values())})

    s = HEADER + f"\nMACRO {lay.name}\n  CLASS {CLASSES[lay.kind]} ;\n  FOREIGN {lay.name} ;\n"
    s += f"  ORIGIN 0.000 0.000 ;\n  SIZE {_fmt(b[2] - b[0])} BY {_fmt(b[3] - b[1])} ;\n"
    s += f"  SYMMETRY X Y ;\n  SITE {T.SITE_NAME} ;\n"
    for name in sorted(pins):
        s += f"  PIN {name}\n{pins[name]}  END {name}\n"
    obs_m2 = sorted({_nm(x) for x in lay.shapes.get("met2", [])})
    if obs_li or obs_m1 or obs_m2:
        s += "  OBS\n"
        for layer, rects in (("li1", obs_li), ("met1", obs_m1), ("met2", obs_m2)):
            if rects:
                s += f"      LAYER {layer} ;\n" + "".join(_rect(r) for r in rects)
        s += "  END\n"
    s += f"END {lay.name}\n\nEND LIBRARY\n"
    return s


def lef_path(cell: str) -> Path:
    return cells.folder(cell) / f"{cell}.lef"


def write_all() -> list[Path]:
    """Regenerate every committed LEF: lef/probefabric_tech.lef and cells/<cell>/<cell>.lef.
    Each is built fully in memory first; a stick error leaves every file untouched."""
    texts = {TECH_LEF: tech_lef_text()}
    for c in cells.names():
        texts[lef_path(c)] = macro_text(cells.layout(c))
    for p, t in texts.items():
        geometry._atomic_write(p, lambda q, t=t: q.write_text(t))
    return list(texts)


# --- reading back: the pin check ---------------------------------------------------------

def read_lef(path):
    """Read a LEF with KLayout's LEF reader. Returns (layout, cell).  Pin shapes land
    on '<layer>.PIN' layers with the pin's name as property 'pin'."""
    import klayout.db as db
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.pin_property_name = "pin"
    cfg.produce_lef_pins = True
    cfg.produce_obstructions = True
    ly = db.Layout()
    ly.read(str(path), opt)
    tops = list(ly.each_top_cell())
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one MACRO, KLayout read {len(tops)}")
    return ly, ly.cell(tops[0])


def _net_region(lay: Layout, layer: str, net: str):
    """Layout geometry of `net` on `layer`, computed from the layout alone: the merged
    polygons of that layer which touch the net's own figure (li1 straps of the net;
    the rail/well label rectangle for power nets)."""
    import klayout.db as db
    if layer == "li1":
        all_ = lay.shapes.get("li1", [])
        seeds = lay.nets.get(net, [])
    elif layer == "met1":
        all_ = lay.shapes.get("met1", [])
        seeds = [lb.rect for lb in lay.labels if lb.layer == "met1" and lb.text == net]
    elif layer in ("nwell", "pwell"):
        all_ = lay.pwell if layer == "pwell" else lay.shapes.get("nwell", [])
        seeds = [lb.rect for lb in lay.labels if lb.layer == layer and lb.text == net]
        if lay.kind == "welltap" and net == {"pwell": "VGND", "nwell": "VPWR"}[layer]:
            seeds = all_            # the tap's wells are its rails' nets
    else:
        return db.Region()
    reg = db.Region([db.Box(*_nm(r)) for r in all_]).merged()
    seed = db.Region([db.Box(*_nm(r)) for r in seeds])
    return reg.interacting(seed) if not seed.is_empty() else db.Region()


def check_pins(lay: Layout, lef_file) -> list[str]:
    """Every pin rectangle of the LEF, as KLayout reads it, must lie on layout geometry
    of the pin's net on the same layer; every layout pin must be a LEF pin and the
    MACRO must have the cell's name and size.  Returns the problems (empty = pass)."""
    import klayout.db as db
    ly, top = read_lef(lef_file)
    problems = []
    if top.name != lay.name:
        problems.append(f"MACRO {top.name} is not cell {lay.name}")
    size = (int(round(lay.width / T.DBU)), int(round(T.ROW_H / T.DBU)))
    outline = [li for li in ly.layer_indexes() if ly.get_info(li).name == "OUTLINE"]
    ob = top.bbox_per_layer(outline[0]) if outline else None
    if ob is None or (ob.left, ob.bottom, ob.width(), ob.height()) != (0, 0) + size:
        problems.append(f"MACRO outline {ob} is not 0,0 + {size}")
    seen: set[str] = set()
    for li in ly.layer_indexes():
        lname = ly.get_info(li).name
        if not lname.endswith(".PIN"):
            continue
        layer = lname[:-4]
        cache = {}
        for sh in top.shapes(li).each():
            pin = sh.property("pin")
            seen.add(pin)
            if (layer, pin) not in cache:
                cache[(layer, pin)] = _net_region(lay, layer, pin)
            off = db.Region(sh.polygon) - cache[(layer, pin)]
            if pin is None or not off.is_empty():
                problems.append(f"pin {pin} rect {sh.box if sh.is_box() else sh.polygon} on {layer} "
                                f"is not on layout {layer} of net {pin}")
    want = {lb.text for lb in lay.labels}
    if lay.kind == "welltap":
        want |= {"VGND", "VPWR"}
    for name in sorted(want - seen):
        problems.append(f"layout pin {name} has no LEF pin shape")
    for name in sorted(seen - want):
        problems.append(f"LEF pin {name} is not a layout pin")
    return problems


def step_lef(cell: str, path: Path | None = None) -> steps.StepResult:
    """Committed LEF == regenerated (byte for byte), and its pins lie on their nets' shapes.
    `path` is the LEF to judge: the committed cells/<cell>/<cell>.lef unless given (the
    tests give a damaged copy)."""
    lay = cells.layout(cell)
    path = Path(path) if path is not None else lef_path(cell)
    if not path.exists():
        return steps.StepResult("lef", False, f"no committed {path}; run `make lef`")
    # bytes, not text: read_text() would turn a CRLF file into an equal string
    if path.read_bytes() != macro_text(lay).encode():
        return steps.StepResult("lef", False, f"{path} differs from the regenerated LEF; run `make lef`")
    if not TECH_LEF.exists() or TECH_LEF.read_bytes() != tech_lef_text().encode():
        return steps.StepResult("lef", False, f"{TECH_LEF} differs from the regenerated one; run `make lef`")
    problems = check_pins(lay, path)
    if problems:
        return steps.StepResult("lef", False, "; ".join(problems))
    ly, top = read_lef(path)
    n = sum(1 for li in ly.layer_indexes() if ly.get_info(li).name.endswith(".PIN")
            for _ in top.shapes(li).each())
    return steps.StepResult("lef", True, f"equal to regenerated; {n} pin rects on their nets")
