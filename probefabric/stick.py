"""Reader for the probefabric stick format (docs/stick-format.md).

A stick file names where things go on the template's grid; every figure
(widths, enclosures, row heights) comes from probefabric.template.  Errors
name the file, the line and the cause, and nothing is written on error.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import template as T

VERSION = 1
KINDS = ("core", "welltap", "spacer")
ROW_KINDS = {"n": "ndiff", "p": "pdiff", "ptap": "ptap", "ntap": "ntap"}
BLOCKS = ("diffusion", "poly", "contacts", "li", "met1", "met2", "pins")
DIRECTIONS = ("input", "output", "inout")
POWER_NETS = ("VPWR", "VGND", "VPB", "VNB")
NET_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class StickError(Exception):
    """A malformed stick file: carries file, line and cause."""

    def __init__(self, path, line: int, cause: str):
        self.path, self.line, self.cause = str(path), line, cause
        super().__init__(f"{path}:{line}: {cause}")


@dataclass
class DiffRow:
    kind: str            # ndiff | pdiff | ptap | ntap
    c0: int
    c1: int
    w: float
    line: int


@dataclass
class PolyCol:
    col: int
    k0: int
    k1: int
    line: int


@dataclass
class PolyStrap:             # horizontal poly at a level, for a dogleg
    k: int
    c0: int
    c1: int
    line: int


@dataclass
class Contact:
    kind: str            # licon | mcon
    col: int
    k: int
    line: int
    pad: str = ""        # pad orientation: "h" or "v" puts the longer overhang (li.5 for a licon's
                         # li1, m1.5 for an mcon's met1, via.5a/m2.5 for a via1's met1 and met2)
                         # left-right or up-down; "" lets the straps through it decide


@dataclass
class LiStrap:
    net: str
    c0: int
    k0: int
    c1: int
    k1: int
    line: int


@dataclass
class Pin:
    name: str
    direction: str
    line: int


@dataclass
class Stick:
    path: str
    name: str
    sites: int
    kind: str
    rows: list[DiffRow] = field(default_factory=list)
    polys: list[PolyCol] = field(default_factory=list)
    poly_straps: list[PolyStrap] = field(default_factory=list)
    contacts: list[Contact] = field(default_factory=list)
    straps: list[LiStrap] = field(default_factory=list)
    m1_straps: list[LiStrap] = field(default_factory=list)   # met1 straps of internal nets, on mcon
    m2_straps: list[LiStrap] = field(default_factory=list)   # met2 straps of internal nets, on via1
    pins: list[Pin] = field(default_factory=list)

    @property
    def width(self) -> float:
        return round(self.sites * T.SITE_W, 3)

    @property
    def n_cols(self) -> int:
        return 2 * self.sites

    @property
    def n_levels(self) -> int:
        return 2 * T.N_TRACKS


def _int(path, line, tok, what):
    if not re.fullmatch(r"-?\d+", tok):
        raise StickError(path, line, f"off-grid point: {what} '{tok}' is not a whole grid index")
    return int(tok)


def _float(path, line, tok, what):
    try:
        return float(tok)
    except ValueError:
        raise StickError(path, line, f"{what} '{tok}' is not a number") from None


def parse(path) -> Stick:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise StickError(path, 0, f"cannot read stick file ({e.strerror})") from None
    return parse_text(text, path)


def parse_text(text: str, path="<string>") -> Stick:
    lines = [(i + 1, l.split("#", 1)[0].split()) for i, l in enumerate(text.splitlines())]
    lines = [(n, toks) for n, toks in lines if toks]
    if not lines:
        raise StickError(path, 0, "empty stick file")
    n, toks = lines[0]
    if toks[0] != "probefabric-stick" or len(toks) != 2:
        raise StickError(path, n, "first line must be 'probefabric-stick <version>'")
    if toks[1] != str(VERSION):
        raise StickError(path, n, f"wrong version '{toks[1]}': this reader reads version {VERSION}")
    if len(lines) < 2 or lines[1][1][0] != "cell":
        raise StickError(path, lines[1][0] if len(lines) > 1 else n,
                         "second line must be 'cell <name> sites <n> kind <core|welltap|spacer>'")
    n, toks = lines[1]
    if len(toks) != 6 or toks[2] != "sites" or toks[4] != "kind":
        raise StickError(path, n, "expected 'cell <name> sites <n> kind <core|welltap|spacer>'")
    sites = _int(path, n, toks[3], "sites")
    if sites < 1:
        raise StickError(path, n, f"a cell is at least one site wide, not {sites}")
    if toks[5] not in KINDS:
        raise StickError(path, n, f"unknown cell kind '{toks[5]}' (one of {', '.join(KINDS)})")
    st = Stick(str(path), toks[1], sites, toks[5])

    block, block_line = None, 0
    for n, toks in lines[2:]:
        head = toks[0]
        if block is None:
            if head == "end":
                raise StickError(path, n, "'end' outside a block")
            if head not in BLOCKS:
                raise StickError(path, n, f"unknown block '{head}' (one of {', '.join(BLOCKS)})")
            if len(toks) != 1:
                raise StickError(path, n, f"block header '{head}' takes no arguments")
            block, block_line = head, n
            continue
        if head == "end":
            block = None
            continue
        if head in BLOCKS:
            raise StickError(path, block_line, f"unclosed block '{block}': '{head}' at line {n} starts before 'end'")
        _read_item(st, block, n, toks)
    if block is not None:
        raise StickError(path, block_line, f"unclosed block '{block}': no 'end' before end of file")
    _check(st)
    return st


def _read_item(st: Stick, block: str, n: int, toks: list[str]) -> None:
    p = st.path
    if block == "diffusion":
        # <n|p> <col0> <col1> w <W>   |   <ptap|ntap> <col0> <col1>  (taps fill their implant island)
        if toks[0] not in ROW_KINDS:
            raise StickError(p, n, f"unknown layer '{toks[0]}' in diffusion (one of {', '.join(ROW_KINDS)})")
        tap = toks[0] in ("ptap", "ntap")
        if tap and len(toks) != 3:
            raise StickError(p, n, f"expected '{toks[0]} <col0> <col1>' (a tap's height is the template's)")
        if not tap and (len(toks) != 5 or toks[3] != "w"):
            raise StickError(p, n, f"expected '{toks[0]} <col0> <col1> w <W>'")
        c0, c1 = (_int(p, n, t, "column") for t in toks[1:3])
        w = 0.0 if tap else _float(p, n, toks[4], "W")
        st.rows.append(DiffRow(ROW_KINDS[toks[0]], min(c0, c1), max(c0, c1), w, n))
    elif block == "poly":
        # col <c> <k0> <k1>   |   strap <k> <c0> <c1>
        if toks[0] == "col" and len(toks) == 4:
            c, k0, k1 = (_int(p, n, t, "grid index") for t in toks[1:])
            st.polys.append(PolyCol(c, min(k0, k1), max(k0, k1), n))
        elif toks[0] == "strap" and len(toks) == 4:
            k, c0, c1 = (_int(p, n, t, "grid index") for t in toks[1:])
            st.poly_straps.append(PolyStrap(k, min(c0, c1), max(c0, c1), n))
        else:
            raise StickError(p, n, f"unknown layer '{toks[0]}' in poly: expected 'col <c> <k0> <k1>' or 'strap <k> <c0> <c1>'")
    elif block == "contacts":
        if toks[0] not in ("licon", "mcon", "via1"):
            raise StickError(p, n, f"unknown layer '{toks[0]}' in contacts (licon, mcon or via1)")
        if len(toks) not in (3, 4):
            raise StickError(p, n, f"expected '{toks[0]} <col> <level> [h|v]'")
        if len(toks) == 4 and toks[3] not in ("h", "v"):
            raise StickError(p, n, f"unknown {toks[0]} pad '{toks[3]}' (h: the longer overhang left and right, v: up and down)")
        c, k = (_int(p, n, t, "grid index") for t in toks[1:3])
        st.contacts.append(Contact(toks[0], c, k, n, toks[3] if len(toks) == 4 else ""))
    elif block in ("li", "met1", "met2"):
        # <net> <c0> <k0> <c1> <k1>
        if len(toks) != 5:
            raise StickError(p, n, "expected '<net> <col0> <level0> <col1> <level1>'")
        if not NET_RE.match(toks[0]):
            raise StickError(p, n, f"bad net name '{toks[0]}'")
        c0, k0, c1, k1 = (_int(p, n, t, "grid index") for t in toks[1:])
        if c0 != c1 and k0 != k1:
            raise StickError(p, n, f"an {'li1' if block == 'li' else block} strap is either horizontal or vertical")
        if block != "li" and toks[0] in POWER_NETS:
            raise StickError(p, n, f"{block} strap of '{toks[0]}': the met1 rails are the template's; a supply reaches them in li1")
        strap = LiStrap(toks[0], min(c0, c1), min(k0, k1), max(c0, c1), max(k0, k1), n)
        {"li": st.straps, "met1": st.m1_straps, "met2": st.m2_straps}[block].append(strap)
    elif block == "pins":
        if len(toks) != 2 or toks[1] not in DIRECTIONS:
            raise StickError(p, n, f"expected '<name> <{'|'.join(DIRECTIONS)}>'")
        if toks[0] in POWER_NETS:
            raise StickError(p, n, f"'{toks[0]}' is a template power pin; it is not declared")
        if any(q.name == toks[0] for q in st.pins):
            first = next(q for q in st.pins if q.name == toks[0])
            raise StickError(p, n, f"duplicate pin '{toks[0]}' (first declared at line {first.line})")
        st.pins.append(Pin(toks[0], toks[1], n))


def _check(st: Stick) -> None:
    """Checks the grid cannot express: everything inside the cell, rows legal."""
    p, nc, nk = st.path, st.n_cols, st.n_levels
    for r in st.rows:
        if r.c0 < 1 or r.c1 > nc - 1:
            raise StickError(p, r.line, f"diffusion columns {r.c0}..{r.c1} outside the cell (1..{nc - 1})")
        if st.kind == "core" and r.kind in ("ptap", "ntap"):
            raise StickError(p, r.line, "taps belong in the separate tap cell (kind welltap)")
        if r.kind in ("ptap", "ntap"):
            continue
        wmax = T.WN_MAX if r.kind == "ndiff" else T.WP_MAX
        if not (T.W_MIN - 1e-9 <= r.w <= wmax + 1e-9):
            raise StickError(p, r.line, f"W {r.w} outside the template's {T.W_MIN}..{wmax} um for a {r.kind} row")
        if round(r.w / T.MAG_UNIT, 6) % 1:
            raise StickError(p, r.line, f"off-grid point: W {r.w} is not a multiple of {T.MAG_UNIT} um")
        if st.kind == "welltap" and r.kind in ("ndiff", "pdiff"):
            raise StickError(p, r.line, "a welltap cell holds only ptap and ntap rows")
    for c in st.polys:
        if not 0 < c.col < nc:
            raise StickError(p, c.line, f"poly column {c.col} outside the cell (1..{nc - 1})")
        if c.k0 < 0 or c.k1 > nk:
            raise StickError(p, c.line, f"poly column levels {c.k0}..{c.k1} outside the cell (0..{nk})")
    for s in st.poly_straps:
        if s.c0 < 1 or s.c1 > nc - 1 or not 0 <= s.k <= nk:
            raise StickError(p, s.line, "poly strap outside the cell")
    for c in st.contacts:
        if not (0 <= c.col <= nc and 0 <= c.k <= nk):
            raise StickError(p, c.line, f"{c.kind} at ({c.col},{c.k}) outside the cell")
    for s in st.straps:
        if s.c0 < 0 or s.c1 > nc or s.k0 < 0 or s.k1 > nk:
            raise StickError(p, s.line, f"li1 strap ({s.c0},{s.k0})-({s.c1},{s.k1}) outside the cell")
        if s.net in ("VGND", "VPWR") and not any(k == (0 if s.net == "VGND" else nk) for k in (s.k0, s.k1)) \
                and not any(o.net == s.net and o is not s for o in st.straps):
            raise StickError(p, s.line, f"{s.net} strap does not reach its rail")
    for layer, straps, vias in (("met1", st.m1_straps, ("mcon", "via1")), ("met2", st.m2_straps, ("via1",))):
        on = {(c.col, c.k) for c in st.contacts if c.kind in vias}
        landed = set()
        for s in straps:
            if s.c0 < 1 or s.c1 > nc - 1 or s.k0 < 1 or s.k1 > nk - 1:
                raise StickError(p, s.line, f"{layer} strap ({s.c0},{s.k0})-({s.c1},{s.k1}) outside the cell, on its edge "
                                 f"or on a rail (columns 1..{nc - 1}, levels 1..{nk - 1})")
            if any((c, k) in on for c in range(s.c0, s.c1 + 1) for k in range(s.k0, s.k1 + 1)):
                landed.add(s.net)
        for s in straps:
            if s.net not in landed:
                raise StickError(p, s.line, f"{layer} of '{s.net}' lands on no {' or '.join(vias)}: it connects to nothing")
    nets = {s.net for s in st.straps}
    for q in st.pins:
        if q.name not in nets:
            raise StickError(p, q.line, f"pin '{q.name}' has no li1 strap")
    if st.kind != "core" and st.pins:
        raise StickError(p, st.pins[0].line, f"a {st.kind} cell has no signal pins")
