"""Our own Liberty characterizer on ngspice, and the reader of its files.

The build characterizes each cell at each corner on its own (`python -m probefabric.liberty
piece CORNER CELL`, which reads only that cell's extracted netlist, artifacts.rc_netlist, and
writes its figures as JSON, artifacts.liberty_piece), runs the flip-flops' constraint
searches per corner (`python -m probefabric.liberty constraints CORNER setup|hold`, every
flip-flop in one deck: CONSTRAINT_SESSIONS says why) and writes each corner's Liberty from
those pieces (`python -m probefabric.liberty assemble CORNER`, artifacts.liberty).  Sessions
per cell cost no more CPU than one deck of every cell: a deck's time points are set by its
longest step (scale/1000 for the combinational cells, scale/200 for the flip-flops' arcs)
over the whole transient, whoever is in it (4095 for the arcs at 1.8 V, of both
flip-flops or of one), and Newton iterations are fewer in the smaller deck (11696 for both,
10921 for saff_nand_1 alone); each extra session loads the models again, about 5 s.  Run
side by side, one core each: 395 s for the 1.8 V combinational and flip-flop arc and
leakage sessions of the library, 298 s for the same per cell; at 0.5 V 345 s and 319 s.

Combinational cells: per corner and cell ONE ngspice session (models loaded once) runs
one transient with many independent instances of the extracted (R+C) netlist:
  * per timing arc, one instance per (input slew, load) grid point, each
    with its own supply source, its own ideal-ramp input and its own load
    capacitor: the input rises at T0 and falls at T0 + W;
  * per cell, one static instance per input combination, for leakage.

Measured figures (thresholds: delay 50 %/50 %, transition 20 %-80 %, the
input ramp is linear and its 20-80 % time is the table slew):
  cell_rise/cell_fall, rise_transition/fall_transition   (ns)
  rise_power/fall_power: internal energy (pJ) = supply energy over the
      window, minus the final state's leakage over the window, minus
      1/2 C_load VDD^2 on EACH output edge (POWER_CONVENTION).  A power tool
      adds 1/2 C V^2 per output toggle as switching power, so the two edges'
      internal energies plus 2 x 1/2 C V^2 add up to the supply energy of a
      full cycle.  This is the kit's convention too: its inv_1 tables move by
      +V^2/2 (rise) and -V^2/2 (fall) per unit load.
  input pin capacitance (pF): the charge the input source delivers on the
      input's rise (rise_capacitance) and fall (fall_capacitance) over VDD,
      at the middle grid point; `capacitance` is their mean;
  leakage (nW): VDD * supply current of each static state, from an
      operating point with gmin = LEAK_GMIN (ngspice's default 1e-12 S across
      every junction carried most of the current read for inv_1 A=0, 3.2x the
      transistor's own leakage); the cell's figure is the mean over states.

Index ranges (8 slews x 7 loads).  Loads are physical and the same at both
voltages: 0.5 fF (a short wire; inv_1's pin A is 2 fF) to 30 fF (about 15
inv_1 inputs: inv_1's output transition there is 0.4 ns at 1.8 V, beyond
which a bigger driver is due), doubling per step.  Slews span the output
transitions the library's own cells make over that load range: at 1.8 V
inv_1 gives 12 ps (0.5 fF) .. 0.4 ns (30 fF), so 10 ps .. 0.5 ns; at 0.5 V
everything is about 1000x slower (deep subthreshold): 15 .. 350 ns, so
10 .. 500 ns.  Steps of about 1.7x: with a 5 x 5 grid the bilinear
interpolation at grid-cell centres missed the simulation by up to 8 %
(transitions at 0.5 V, where the output transition turns from load- to
slew-dominated); with this grid the worst centre is within 0.72 of the
5 %-or-2-ps tolerance at both corners.

Flip-flops (a cell.toml with an [ff] table): per corner and cell two sessions,
leakage then arcs (characterize_cell); per corner two sessions holding every
flip-flop, setup with min pulse width high and hold with min pulse width low,
each by bisection inside .control (characterize_constraints); see the flip-flop
section below and the Liberty header, which states every convention.
"""
from __future__ import annotations

import itertools
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import ROOT, artifacts, cells, spice, stick, template as T
from .steps import StepResult, run_dir

LIB_DIR = ROOT / "lib"
PREFIX = "probefabric__"
LOADS_PF = [0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.030]


@dataclass(frozen=True)
class Corner:
    name: str
    model: str
    temp: float
    vdd: float
    slews_ns: tuple[float, ...]
    scale_ns: float            # time scale: the window W is 4x this


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 25.0, 1.8, (0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.32, 0.5), 1.0),
    "tt_025C_0v50": Corner("tt_025C_0v50", "tt", 25.0, 0.5, (10.0, 20.0, 40.0, 70.0, 120.0, 200.0, 320.0, 500.0), 1000.0),
}
LO, HI = 0.2, 0.8              # transition thresholds
MID = 0.5                      # delay thresholds
LEAK_RES_NW = 1e-6             # leakage resolution: 1 fW (1 fA solved at <= 1.8 V)
LEAK_GMIN = 1e-18              # S: 1e-18 x 1.8 V is 2e-18 A per junction, < 1e-5 of inv_1's smallest state
LEAK_ABSTOL = 1e-15            # A: the leakage benches' current tolerance (ngspice's default 1 pA is about
                               # the leakage itself at 0.5 V)
POWER_CONVENTION = ("internal energy = energy from VPWR over the output transition, less the final "
                    "state's leakage, less 1/2 C_load VDD^2 on each output edge (rise and fall)")


class LibertyError(Exception):
    pass


def lib_path(corner: str, lib_dir: Path | None = None) -> Path:
    return Path(lib_dir or LIB_DIR) / f"{PREFIX}{corner}.lib"


# ------------------------------------------------------------------ reading
def read(path: Path):
    """Parse a Liberty file with the maintained parser (liberty-parser); a missing or empty
    file, or one the parser refuses, is a LibertyError naming it."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise LibertyError(f"{path}: {'empty' if path.is_file() else 'missing'}")
    try:
        return parse_liberty(path.read_text())
    except Exception as e:           # the parser's own exception types carry the line
        raise LibertyError(f"{path}: not a Liberty file ({str(e).splitlines()[0] if str(e) else type(e).__name__})") \
            from None


def _name(g) -> str:
    return str(g.args[0]).strip('"')


def cell_group(lib, cell: str):
    for c in lib.get_groups("cell"):
        if _name(c) == cell:
            return c
    raise LibertyError(f"no cell {cell} in library {_name(lib)}")


def pin_group(lib, cell: str, pin: str):
    for p in cell_group(lib, cell).get_groups("pin"):
        if _name(p) == pin:
            return p
    raise LibertyError(f"no pin {pin} on {cell}")


def pin_cap(lib, cell: str, pin: str) -> float:
    return float(pin_group(lib, cell, pin)["capacitance"])


def _table(g):
    """(index_1, index_2, values as rows) of one table group; a 1-D table has index_2 [] and one row."""
    import numpy as np
    i2 = list(g.get_array("index_2")[0]) if "index_2" in g else []
    return (list(g.get_array("index_1")[0]), i2, [list(r) for r in np.atleast_2d(g.get_array("values"))])


def _word(g, key: str, default: str = "") -> str:
    return str(g[key]).strip('"') if key in g else default


CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising",
                    "removal_rising", "min_pulse_width", "minimum_period")


def timings(lib, cell: str):
    """[(pin, related pin, timing_type, timing_sense, {table kind: table})] of every timing group, in file order."""
    out = []
    for p in cell_group(lib, cell).get_groups("pin"):
        for t in p.get_groups("timing"):
            out.append((_name(p), _word(t, "related_pin"), _word(t, "timing_type", "combinational"),
                        _word(t, "timing_sense"), {g.group_name: _table(g) for g in t.groups}))
    return out


def arcs(lib, cell: str):
    """The delay arcs (every timing group but the constraints):
    [(output pin, related pin, timing_sense, {table kind: (idx1, idx2, values)})], each with
    the output's internal_power tables of the same related pin."""
    out = []
    for pin, rel, ttype, sense, tables in timings(lib, cell):
        if ttype in CONSTRAINT_TYPES:
            continue
        ip = {}
        for ipg in pin_group(lib, cell, pin).get_groups("internal_power"):
            if _word(ipg, "related_pin") == rel:
                ip = {g.group_name: _table(g) for g in ipg.groups}
        out.append((pin, rel, sense, {**tables, **ip}))
    return out


def interp(table, x: float, y: float) -> float:
    """Bilinear interpolation (inside the grid; extrapolates linearly outside)."""
    i1, i2, v = table

    def seg(idx, q):
        k = max(0, min(len(idx) - 2, next((n for n in range(len(idx) - 1) if q <= idx[n + 1]), len(idx) - 2)))
        return k, (q - idx[k]) / (idx[k + 1] - idx[k])

    i, fx = seg(i1, x)
    j, fy = seg(i2, y)
    a = v[i][j] * (1 - fy) + v[i][j + 1] * fy
    b = v[i + 1][j] * (1 - fy) + v[i + 1][j + 1] * fy
    return a * (1 - fx) + b * fx


PIN_SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance", "min_pulse_width_high", "min_pulse_width_low")


def _timing_key(cell: str, pin: str, rel: str, ttype: str) -> str:
    """A timing group's figure prefix: cell/pin/related, and the timing_type unless combinational."""
    return f"{cell}/{pin}/{rel}" + ("" if ttype == "combinational" else f"/{ttype}")


def figures(lib) -> dict[str, float]:
    """Every number of a library, flat: 'cell/pin/related[/timing_type]/table[i][j]' (1-D tables:
    'table[j]'), internal power 'cell/pin/related/table[..]' ('self' for an input pin's own),
    pin scalars (capacitances, min pulse widths), leakage by state."""
    out: dict[str, float] = {}

    def put(key: str, x) -> None:
        if key in out:
            raise LibertyError(f"two entries of the library would both be {key}")
        out[key] = float(x)

    def put_table(base: str, kind: str, table) -> None:
        _, i2, vals = table
        for i, row in enumerate(vals):
            for j, x in enumerate(row):
                put(f"{base}/{kind}[{i}][{j}]" if i2 else f"{base}/{kind}[{j}]", x)

    for c in lib.get_groups("cell"):
        cn = _name(c)
        put(f"{cn}/area", c["area"])
        put(f"{cn}/cell_leakage_power", c["cell_leakage_power"])
        for lp in c.get_groups("leakage_power"):
            put(f"{cn}/leakage[{_word(lp, 'when')}]", lp["value"])
        for p in c.get_groups("pin"):
            pn = _name(p)
            for k in PIN_SCALARS:
                if k in p:
                    put(f"{cn}/{pn}/{k}", p[k])
            for ipg in p.get_groups("internal_power"):
                for g in ipg.groups:
                    put_table(f"{cn}/{pn}/{_word(ipg, 'related_pin', 'self')}", g.group_name, _table(g))
        for pin, rel, ttype, _, tables in timings(lib, cn):
            for kind, table in tables.items():
                put_table(_timing_key(cn, pin, rel, ttype), kind, table)
    return out


TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
PULSE_KINDS = ("min_pulse_width_high", "min_pulse_width_low")
REL_TOL = 0.01                 # committed vs regenerated: 1 % ...
ABS_TOL_PS = 0.5               # ... or, for time figures, 0.5 ps, whichever is larger


def is_time(key: str) -> bool:
    """A figure in ns: a delay, transition or constraint table entry, or a min pulse width."""
    return any(f"/{t}[" in key for t in TIME_KINDS + CONSTRAINT_KINDS) or key.endswith(PULSE_KINDS)


def attributes(lib) -> dict[str, str]:
    """Every non-numeric entry that changes a tool's reading of a cell: the ff group (its
    state variables, clocked_on, next_state), pin direction, function and clock, and each
    timing group's timing_type and timing_sense (groups of one pin and related pin are
    told apart by their order: 'pin/related#1' is the second)."""
    out: dict[str, str] = {}
    for c in lib.get_groups("cell"):
        cn = _name(c)
        for n, f in enumerate(c.get_groups("ff")):
            key = f"{cn}/ff" + (f"#{n}" if n else "")
            out[key] = ",".join(str(a).strip('"') for a in f.args)
            for k in ("clocked_on", "next_state"):
                out[f"{key}/{k}"] = _word(f, k, "(none)")
        for p in c.get_groups("pin"):
            pn = _name(p)
            for k in ("direction", "function", "clock"):
                if k in p:
                    out[f"{cn}/{pn}/{k}"] = str(p[k]).strip('"').lower() if k == "clock" else _word(p, k)
            seen: dict[str, int] = {}
            for t in p.get_groups("timing"):
                rel = _word(t, "related_pin")
                n = seen[rel] = seen.get(rel, -1) + 1
                for k in ("timing_sense", "timing_type"):
                    out[f"{cn}/{pn}/{rel}" + (f"#{n}" if n else "") + f"/{k}"] = _word(t, k, "(none)")
    return out


def figure_tolerance(key: str, regenerated: float, rel: float = REL_TOL, abs_ps: float = ABS_TOL_PS) -> float:
    """The allowed |committed - regenerated| of one figure (same units as the figure)."""
    tol = rel * abs(regenerated)
    if is_time(key):
        tol = max(tol, abs_ps * 1e-3)            # time figures are in ns
    return tol


def compare_figures(a: dict[str, float], b: dict[str, float], rel: float = REL_TOL,
                    abs_ps: float = ABS_TOL_PS) -> list[str]:
    """Figures of `a` (committed) that differ from `b` (regenerated) by more than their tolerance."""
    bad = [f"{k}: missing in {'regenerated' if k in a else 'committed'}" for k in sorted(set(a) ^ set(b))]
    for k in sorted(set(a) & set(b)):
        if abs(a[k] - b[k]) > figure_tolerance(k, b[k], rel, abs_ps):
            bad.append(f"{k}: committed {a[k]:.6g}, regenerated {b[k]:.6g}")
    return bad


def compare_attributes(a: dict[str, str], b: dict[str, str]) -> list[str]:
    return [f"{k}: committed {a.get(k, '(missing)')}, regenerated {b.get(k, '(missing)')}"
            for k in sorted(set(a) | set(b)) if a.get(k) != b.get(k)]


def compare(committed: Path, regenerated: Path, rel: float = REL_TOL, abs_ps: float = ABS_TOL_PS) -> list[str]:
    """Entries of `committed` that differ from `regenerated`: numbers by more than 1 %
    (time figures: or 0.5 ps, whichever larger), words (ff group, direction, function,
    clock, timing type and sense) at all.
    Empty list = equal."""
    la, lb = read(committed), read(artifacts.require(regenerated))
    return compare_attributes(attributes(la), attributes(lb)) + compare_figures(figures(la), figures(lb), rel, abs_ps)


# ------------------------------------------------------------------ characterizing
def _eval(func: str, env: dict[str, int]) -> int:
    s = func.replace("!", " not ").replace("&", " and ").replace("*", " and ") \
        .replace("|", " or ").replace("+", " or ").replace("^", " != ")
    return int(bool(eval(s, {"__builtins__": {}}, {k: bool(v) for k, v in env.items()})))


@dataclass
class Arc:
    cell: str
    output: str
    related: str
    sense: str                    # negative_unate | positive_unate
    side: dict[str, int]          # the other inputs, held


def cell_arcs(cell: str) -> list[Arc]:
    from .sim import functions, signal_pins
    ins, outs = signal_pins(cell)
    funcs = functions(cell)
    arcs_: list[Arc] = []
    for o in outs:
        if o not in funcs:
            raise LibertyError(f"{cell}: output {o} has no function in cells/{cell}/cell.toml")
        for a in ins:
            others = [x for x in ins if x != a]
            for combo in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, combo))
                f0, f1 = _eval(funcs[o], {**side, a: 0}), _eval(funcs[o], {**side, a: 1})
                if f0 != f1:
                    arcs_.append(Arc(cell, o, a, "negative_unate" if f0 else "positive_unate", side))
                    break
    return arcs_


@dataclass
class Point:
    arc: int
    i: int
    j: int
    slew: float
    load: float


@dataclass
class CornerData:
    corner: Corner
    arcs: list[Arc]
    points: dict = field(default_factory=dict)        # (arc, i, j) -> dict of figures
    leak: dict = field(default_factory=dict)          # (cell, state str) -> nW
    deck: Path | None = None


def _ramp(t0: float, tr: float, w: float, v: float, up_first: bool = True) -> str:
    lo, hi = (0.0, v) if up_first else (v, 0.0)
    pts = [(0.0, lo), (t0, lo), (t0 + tr, hi), (t0 + w, hi), (t0 + w + tr, lo)]
    return "PWL(" + " ".join(f"{spice.fmt(t)}n {spice.fmt(x)}" for t, x in pts) + ")"


Netlist = Callable[[str, Path], Path]      # (cell, folder) -> a SPICE file holding .subckt <cell>


def extracted_netlist(cell: str, folder: Path | None = None) -> Path:
    """The product's source: the Magic-extracted R+C netlist of the cell's layout, as the
    build writes it once (artifacts.rc_netlist); a missing or empty one is an ArtifactError
    naming it.  `folder` is unused: the netlist is read where the build put it."""
    return artifacts.require(artifacts.rc_netlist(cell))


def schematic_netlist(cell: str, folder: Path) -> Path:
    """The hdl21 schematic's netlist (no parasitics): for a cell whose layout is not drawn yet."""
    from . import schematic
    return schematic.write_spice(cell, Path(folder) / f"{cell}.sp")


extracted_netlist.what = "the Magic-extracted (R+C) netlists"
schematic_netlist.what = "the hdl21 schematic netlists (no parasitics)"


def netlist_source(netlist: Netlist) -> str:
    """The words the Liberty header uses for a netlist source (its `what`)."""
    return getattr(netlist, "what", f"the netlists of {getattr(netlist, '__name__', netlist)}")


def netlists(names: list[str], run: Path, netlist: Netlist = extracted_netlist) -> dict[str, Path]:
    return {c: netlist(c, Path(run) / "x" / c) for c in names}


def characterize(corner: str, run: Path | None = None, points: list[Point] | None = None,
                 cell_names: list[str] | None = None, nets: dict[str, Path] | None = None) -> CornerData:
    """Run the corner's ngspice session of the combinational (and no-logic) cells.
    `points` (default: the whole grid of every arc) may name off-grid (slew, load)
    points instead; `nets` (default: extracted) the netlist of each cell."""
    from .sim import signal_pins
    cn = CORNERS[corner]
    run = Path(run or run_dir("liberty", corner))
    names = [c for c in (cell_names or cells.names()) if flip_flop(c) is None]
    nets = nets or netlists(names, run)
    arcs_ = [a for c in names for a in cell_arcs(c)]
    if points is None:
        points = [Point(k, i, j, s, l) for k in range(len(arcs_))
                  for i, s in enumerate(cn.slews_ns) for j, l in enumerate(LOADS_PF)]
    V, S = cn.vdd, cn.scale_ns
    W = 4 * S                          # each half of the bench
    t0 = 0.1 * S
    t_end = t0 + 2 * W
    body, ctl = [f"* corner {corner}: W = {spice.fmt(W)} ns"], []
    pw = lambda node: {"VPWR": node, "VPB": node, "VGND": "0", "VNB": "0"}
    for p in points:
        a = arcs_[p.arc]
        ports = spice.subckt_ports(nets[a.cell], a.cell)
        k = f"{p.arc}_{p.i}_{p.j}"
        tr = p.slew / (HI - LO)        # full ramp of a linear edge
        conn = {**pw(f"p{k}"), a.related: f"a{k}", a.output: f"y{k}"}
        for s, v in a.side.items():
            conn[s] = f"p{k}" if v else "0"
        for o in signal_pins(a.cell)[1]:
            conn.setdefault(o, f"o{k}_{o}")
        body += [f"VP{k} p{k} 0 {spice.fmt(V)}",
                 f"VI{k} a{k} 0 {_ramp(t0, tr, W, V)}",
                 spice.instance(f"c{k}", a.cell, ports, conn),
                 f"CL{k} y{k} 0 {spice.fmt(p.load * 1e3)}f"]
        first = "fall" if a.sense == "negative_unate" else "rise"
        second = "rise" if first == "fall" else "fall"
        y, x = f"v(y{k})", f"v(a{k})"
        lo, mid, hi = (spice.fmt(f * V) for f in (LO, MID, HI))
        w1, w2 = (spice.fmt(t0) + "n", spice.fmt(t0 + W) + "n"), (spice.fmt(t0 + W) + "n", spice.fmt(t_end) + "n")
        eps = 0.001 * W
        m = {
            "d1": f"trig {x} val={mid} rise=1 targ {y} val={mid} {first}=1",
            "d2": f"trig {x} val={mid} fall=1 targ {y} val={mid} {second}=1",
            "t1": (f"trig {y} val={hi} fall=1 targ {y} val={lo} fall=1" if first == "fall"
                   else f"trig {y} val={lo} rise=1 targ {y} val={hi} rise=1"),
            "t2": (f"trig {y} val={lo} rise=1 targ {y} val={hi} rise=1" if first == "fall"
                   else f"trig {y} val={hi} fall=1 targ {y} val={lo} fall=1"),
            "q1": f"integ i(VP{k}) from={w1[0]} to={w1[1]}",
            "q2": f"integ i(VP{k}) from={w2[0]} to={w2[1]}",
            "i1": f"find i(VP{k}) at={spice.fmt(t0 + W - eps)}n",
            "i2": f"find i(VP{k}) at={spice.fmt(t_end - eps)}n",
            "c1": f"integ i(VI{k}) from={w1[0]} to={w1[1]}",
            "c2": f"integ i(VI{k}) from={w2[0]} to={w2[1]}",
        }
        for nm, spec in m.items():
            ctl.append(f"meas tran {nm}_{k} {spec}")
        ctl.append(f"echo PF pt {p.arc} {p.i} {p.j} " + " ".join(f"$&{nm}_{k}" for nm in m))
    # leakage: one static instance per cell and input combination
    leak_states, leak_ctl = [], []
    for c in names:
        ins, outs = signal_pins(c)
        ports = spice.subckt_ports(nets[c], c)
        for si, combo in enumerate(itertools.product((0, 1), repeat=len(ins))):
            k = f"L{len(leak_states)}"
            conn = {**pw(f"p{k}"), **{n: (f"p{k}" if v else "0") for n, v in zip(ins, combo)},
                    **{o: f"o{k}_{o}" for o in outs}}
            body += [f"VP{k} p{k} 0 {spice.fmt(V)}", spice.instance(k, c, ports, conn)]
            leak_ctl.append(f"echo PF lk {len(leak_states)} $&VP{k}#branch")
            leak_states.append((c, "&".join(n if v else f"!{n}" for n, v in zip(ins, combo))))
    # leakage from an operating point solved to 1 fA (the default abstol is 1 pA,
    # about the leakage itself at 0.5 V); reported to LEAK_RES_NW
    ctl = [f"tran {spice.fmt(S / 1000)}n {spice.fmt(t_end)}n"] + ctl + \
          ["destroy all", f"option abstol={LEAK_ABSTOL:g}", f"option gmin={LEAK_GMIN:g}", "op"] + leak_ctl
    res = spice.run(spice.deck(f"probefabric Liberty characterization {corner}", "\n".join(body),
                               "\n".join(ctl), cn.model, cn.temp, list(nets.values())), run, "char")
    data = CornerData(cn, arcs_, deck=res.deck)
    pts = {(p.arc, p.i, p.j): p for p in points}
    for r in res.rows("pt"):
        key = (int(r[0]), int(r[1]), int(r[2]))
        d1, d2, t1, t2, q1, q2, i1, i2, c1, c2 = r[3:]
        if None in (d1, d2, t1, t2, q1, q2, i1, i2, c1, c2):
            raise LibertyError(f"{res.deck}: a measurement failed at arc {key[0]} point {key[1:]}: {r[3:]}")
        a, p = arcs_[key[0]], pts[key]
        # supply energy over each window (the source's current is negative when it delivers)
        e1 = -V * q1 - (-i1) * V * W * 1e-9
        e2 = -V * q2 - (-i2) * V * W * 1e-9
        half_cv2 = 0.5 * p.load * 1e-12 * V * V          # POWER_CONVENTION: on each output edge
        ns = 1e9
        if a.sense == "negative_unate":        # window 1: output falls; window 2: it rises
            fig = dict(cell_fall=d1 * ns, fall_transition=t1 * ns, cell_rise=d2 * ns, rise_transition=t2 * ns,
                       fall_power=(e1 - half_cv2) * 1e12, rise_power=(e2 - half_cv2) * 1e12)
        else:
            fig = dict(cell_rise=d1 * ns, rise_transition=t1 * ns, cell_fall=d2 * ns, fall_transition=t2 * ns,
                       rise_power=(e1 - half_cv2) * 1e12, fall_power=(e2 - half_cv2) * 1e12)
        fig["rise_capacitance"] = -c1 / V * 1e12       # pF
        fig["fall_capacitance"] = c2 / V * 1e12
        data.points[key] = fig
    for r in res.rows("lk"):
        if r[1] is None:
            raise LibertyError(f"{res.deck}: leakage state {int(r[0])} not measured")
        c, st = leak_states[int(r[0])]
        data.leak[(c, st)] = round(-r[1] * V * 1e9 / LEAK_RES_NW) * LEAK_RES_NW + 0.0   # nW
    if len(data.points) != len(points) or len(data.leak) != len(leak_states):
        raise LibertyError(f"{res.deck}: {len(data.points)}/{len(points)} points, "
                           f"{len(data.leak)}/{len(leak_states)} leakage states reported")
    return data


# ------------------------------------------------------------------ flip-flops
# A cell whose cell.toml has an [ff] table (clocked_on, next_state) is a positive-edge
# flip-flop: Liberty's ff (IQ, IQN) group, each output's [function] IQ or IQN.  Its
# figures come from three ngspice sessions per corner, each of many instances side by
# side (FF_* constants below; the Liberty header states every convention):
#   arcs      one instance per (CLK slew, load), starting in state 0 (a .ic on the
#             outputs, CLK low): a first rising CLK edge keeps it, the next two capture 1,
#             then 0, each a full period after the one before; and one per (CLK
#             slew, state) whose data hold the state, for the CLK pin's own energy;
#   constraints  setup, hold and min pulse width, each instance bisected by itself in a
#             fixed count of transients (`alter` of its PWL sources inside .control);
#   leakage   one instance per (CLK, inputs, state), its state set by a clock edge, then
#             held until its supply current no longer moves.
STATE, STATE_N = "IQ", "IQN"      # the ff group's state variables
FF_SLEW_INDEX = (0, 3, 7)         # the corner's slews used for CLK transitions (and the arcs' data moves: the middle)
FF_DATA_SLEW_INDEX = (0, 7)       # ... and for the constrained data transitions (setup and hold tables)
ARC_STEP = 1 / 200                # arc bench's longest time step, x scale_ns (against S/1000: clock-to-Q within 0.1 ps)
FF_STEP = 1 / 100                 # the other benches' (against S/1000: clock-to-Q within 0.4 ps)
ARC_HALF = 4.0                    # arc bench: each CLK phase, x scale_ns
SH_EDGE = 2.0                     # constraint bench: the test edge starts at 0.1 + 2.0 x scale_ns ...
SH_AFTER = 2.0                    # ... and the transient ends 2.0 x scale_ns after it (at the stated load, 8 fF,
                                  # and CLK 500 ns at 0.5 V saff_nand_1's QB was at 0.054 V, 1.6 x after it)
SH_WINDOW = (-0.25, 0.5)          # setup/hold search: from -0.25 to +0.5 x scale_ns, each widened by half the
                                  # CLK and data ramps (the extracted saff_nand_1 holds for 0.32 x scale_ns at 0.5 V)
SH_MOVE = 0.5                     # min-pulse-width-low bench: data move 0.5 x scale_ns after its first edge
MPW_WINDOW = 1.0                  # min pulse width search: from the ramp's length to that + 1 x scale_ns
SH_STEPS = 11                     # bisection transients: resolution = window / 2^11 (against the time step's
                                  # own error: S/100 and S/50 moved setup and hold by up to 1.8 ps at 1.8 V)
PUSHOUT = 0.10                    # a capture passes if each output's clock-to-output <= 110 % of the reference ...
RAIL = 0.10                       # ... and it ends within 10 % of its rail (also: the leakage states' outputs)
LEAK_HOLD_MS = 100.0              # leakage bench: hold after the state is set
LEAK_SETTLED_NW = LEAK_RES_NW     # ... the supply current at half and at the whole hold agree to this


# Constraint bench: the load on each output, the datasheet's stated load (template.STATED) at every
# corner.  Why that one: a flip-flop whose latch reads D itself (saff_ccmos_1: guard nfets in
# the speed-up pull-downs) has a hold that grows with the output's load, as a D change after
# the edge cuts the falling output's pull-down until the keeper takes over (extracted, 1.8 V,
# hold D-rise 114 ps at 4 fF, 160 ps at 8 fF); Liberty's constraint tables have no load axis,
# so the figure is taken at the load the datasheet and the buyer's table state.
def sh_load_pf(corner: str) -> float:
    load = T.STATED[corner][1]
    if load not in LOADS_PF:
        raise LibertyError(f"the stated load {load} pF at {corner} (template.STATED) is not one of the loads {LOADS_PF}")
    return load


@dataclass(frozen=True)
class FlipFlop:
    cell: str
    clock: str
    next_state: str
    data: tuple[str, ...]             # the other inputs, in pin order
    outputs: dict                     # output pin -> STATE | STATE_N

    def captured(self, env: dict[str, int]) -> int:
        return _eval(self.next_state, env)

    def combo(self, value: int, fixed: dict[str, int] | None = None) -> dict[str, int]:
        """The first data combination (holding `fixed`) whose next state is `value`."""
        free = [x for x in self.data if x not in (fixed or {})]
        for bits in itertools.product((0, 1), repeat=len(free)):
            env = {**(fixed or {}), **dict(zip(free, bits))}
            if self.captured(env) == value:
                return env
        raise LibertyError(f"{self.cell}: next_state {self.next_state} never becomes {value}")

    def level(self, pin: str, state: int) -> int:
        """The output's value when the state IQ is `state`."""
        return state if self.outputs[pin] == STATE else 1 - state


def _toml_line(path: Path, key: str) -> int:
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if re.match(rf"\s*{re.escape(key)}\s*=", line):
            return n
    return 1


def flip_flop(cell: str, path: Path | None = None) -> FlipFlop | None:
    """The cell's [ff] table from cells/<cell>/cell.toml, or from `path` (None for a cell
    without one); a table that does not describe a flip-flop of the cell's pins is an
    error naming the file and line."""
    from .sim import signal_pins
    path = Path(path or cells.folder(cell) / "cell.toml")
    if not path.exists():
        return None
    try:
        meta = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise LibertyError(f"{path}: {e}") from None
    ff = meta.get("ff")
    if ff is None:
        return None
    for k in ff:
        if k not in ("clocked_on", "next_state"):
            raise LibertyError(f"{path}:{_toml_line(path, k)}: [ff] {k} is not supported "
                               f"(a flip-flop here has clocked_on and next_state only)")
    for k in ("clocked_on", "next_state"):
        if not isinstance(ff.get(k), str):
            raise LibertyError(f"{path}: [ff] needs {k} = \"...\"")
    ins, outs = signal_pins(cell)
    clock = ff["clocked_on"]
    if clock not in ins:
        raise LibertyError(f"{path}:{_toml_line(path, 'clocked_on')}: clocked_on = \"{clock}\" is not an "
                           f"input pin of {cell} (inputs: {', '.join(ins)})")
    data = tuple(x for x in ins if x != clock)
    try:
        values = {_eval(ff["next_state"], dict(zip(data, bits)))
                  for bits in itertools.product((0, 1), repeat=len(data))}
    except Exception as e:
        raise LibertyError(f"{path}:{_toml_line(path, 'next_state')}: next_state = \"{ff['next_state']}\" "
                           f"is not a function of the data inputs {', '.join(data)} ({e})") from None
    if values != {0, 1}:
        raise LibertyError(f"{path}:{_toml_line(path, 'next_state')}: next_state = \"{ff['next_state']}\" "
                           f"is constant")
    funcs = meta.get("function", {})
    for o in outs:
        if o not in funcs:
            raise LibertyError(f"{path}: [function] has no entry for the output {o}")
        if funcs[o] not in (STATE, STATE_N):
            raise LibertyError(f"{path}:{_toml_line(path, o)}: [function] {o} = \"{funcs[o]}\": a "
                               f"flip-flop's output is {STATE} or {STATE_N}")
    return FlipFlop(cell, clock, ff["next_state"], data, {o: funcs[o] for o in outs})


def constraint_pins(ff: FlipFlop) -> list[tuple[str, dict[str, int]]]:
    """(data pin, the other data pins held) of every data pin the next state depends on."""
    out = []
    for x in ff.data:
        others = [y for y in ff.data if y != x]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if ff.captured({**side, x: 0}) != ff.captured({**side, x: 1}):
                out.append((x, side))
                break
    return out


def ff_slews(corner: Corner) -> tuple[float, ...]:
    return tuple(corner.slews_ns[i] for i in FF_SLEW_INDEX)


def ff_data_slews(corner: Corner) -> tuple[float, ...]:
    return tuple(corner.slews_ns[i] for i in FF_DATA_SLEW_INDEX)


@dataclass
class FlipFlopData:
    ff: FlipFlop
    slews: tuple[float, ...]
    arcs: dict = field(default_factory=dict)         # (output, table kind) -> [slew][load]
    clk_power: dict = field(default_factory=dict)    # rise_power/fall_power -> [slew] (pJ)
    caps: dict = field(default_factory=dict)         # pin -> (rise, fall) pF
    constraints: dict = field(default_factory=dict)  # (pin, timing_type, kind) -> [data slew][clock slew] (ns)
    pulse: dict = field(default_factory=dict)        # min_pulse_width_high/low -> ns
    leak: dict = field(default_factory=dict)         # when -> nW


def _pwl(points, unit: str = "") -> str:
    return "PWL(" + " ".join(f"{spice.fmt(t)}{unit} {spice.fmt(v)}" for t, v in points) + ")"


def _ff_instance(k: str, ff: FlipFlop, ports: list[str], V: float, clk: str, data: dict[str, str],
                 load_pf: float | None) -> list[str]:
    """Supply p<k>, CLK c<k>, data d<k>_<pin>, outputs o<k>_<pin> (each with its load, if any)."""
    pw = {"VPWR": f"p{k}", "VPB": f"p{k}", "VGND": "0", "VNB": "0"}
    conn = {**pw, ff.clock: f"c{k}", **{x: f"d{k}_{x.lower()}" for x in ff.data},
            **{o: f"o{k}_{o.lower()}" for o in ff.outputs}}
    lines = [f"vp{k} p{k} 0 {spice.fmt(V)}", f"vc{k} c{k} 0 {clk}"]
    lines += [f"vd{k}_{x.lower()} d{k}_{x.lower()} 0 {data[x]}" for x in ff.data]
    lines.append(spice.instance(f"f{k}", ff.cell, ports, conn))
    if load_pf is not None:
        lines += [f"cl{k}_{o.lower()} o{k}_{o.lower()} 0 {spice.fmt(load_pf * 1e3)}f" for o in ff.outputs]
    return lines


def _when(ff: FlipFlop, clk_high: int, data: dict[str, int], state: int) -> str:
    """The leakage_power `when` of a static state: CLK level, data values and the state pin."""
    pin = next((o for o, f in ff.outputs.items() if f == STATE), None) or next(iter(ff.outputs))
    level = ff.level(pin, state)
    return "&".join([ff.clock if clk_high else f"!{ff.clock}"] + [x if v else f"!{x}" for x, v in data.items()]
                    + [pin if level else f"!{pin}"])


def _ff_arcs(corner: str, ffs: list[FlipFlop], nets: dict[str, Path], run: Path,
             leak: dict[str, dict[str, float]]) -> dict[str, FlipFlopData]:
    """Clock-to-output arcs and their internal energy (one instance per CLK slew and load,
    starting in state 0: after a first edge that keeps it (a running clock), a rising edge
    captures 1, the next one 0), the CLK pin's internal
    energy and capacitance (one instance per CLK slew and state, the data holding that
    state: its edges leave the outputs unchanged) and the data pins' capacitance, all in
    one transient."""
    cn = CORNERS[corner]
    V, S = cn.vdd, cn.scale_ns
    P = ARC_HALF * S
    slews = ff_slews(cn)
    mid_slew, mid_load = slews[len(slews) // 2], LOADS_PF[len(LOADS_PF) // 2]
    trd = mid_slew / (HI - LO)
    # Every measured edge comes a full period (2 P) after the one before, as in a running clock:
    # a first rising edge at t_first captures the start state and is not measured.  After a
    # long-stopped clock (an initial-condition start) the first edge also recharges the nodes that leaked
    # away meanwhile: at 1.8 V saff_ccmos_1's guarded pull-down stacks took 3.7 fJ more from a
    # data-holding CLK edge than in a running clock (1.4 fJ), and its QB fall_transition at 0.5 V
    # was 4 % slower; a power tool charges the CLK figure on every edge.
    t_first = 0.1 * S
    to_1 = t_first + 1.5 * P                            # the data move to capture 1 ...
    edge = [to_1 + P / 2, to_1 + 2.5 * P]               # ... CLK rises (ramp start), falls P later
    to_0 = edge[0] + 1.5 * P                            # ... and the data move back to capture 0
    t_end = edge[1] + P
    lo, mid, hi = (spice.fmt(f * V) for f in (LO, MID, HI))
    eps = 0.001 * P
    windows = {"r1": (edge[0], edge[0] + P), "f1": (edge[0] + P, edge[1]), "r3": (edge[1], t_end)}
    body, ctl, probes, initial = [f"* flip-flop arcs, corner {corner}: CLK phase {spice.fmt(P)} ns", ".options klu"], \
        [], [], []

    def clock(trc: float) -> str:
        pts = [(0.0, 0.0)]
        for t in [t_first, *edge]:
            pts += [(t, 0.0), (t + trc, V), (t + P, V), (t + P + trc, 0.0)]
        return _pwl(pts, "n")

    def probe(ff: FlipFlop, what: tuple, clk: str, data: dict[str, str], load: float, state: int, m: dict) -> None:
        k = f"a{len(probes)}"
        body.extend(_ff_instance(k, ff, spice.subckt_ports(nets[ff.cell], ff.cell), V, clk, data, load))
        initial.extend(f"v(o{k}_{o.lower()})={spice.fmt(ff.level(o, state) * V)}" for o in ff.outputs)
        m = {nm: spec.replace("<k>", k) for nm, spec in m.items()}
        for o in ff.outputs:          # the start held: each output at its state's rail before the first edge
            m[f"s_{o}"] = f"find v(o{k}_{o.lower()}) at={spice.fmt(t_first)}n"
        for w, (ta, tb) in windows.items():
            m[f"q{w}"] = f"integ i(vp{k}) from={spice.fmt(ta)}n to={spice.fmt(tb)}n"
            m[f"c{w}"] = f"integ i(vc{k}) from={spice.fmt(ta)}n to={spice.fmt(tb)}n"
        ctl.extend(f"meas tran {nm}_{k} {spec}" for nm, spec in m.items())
        ctl.append(f"echo PF fa {len(probes)} " + " ".join(f"$&{nm}_{k}" for nm in m))
        probes.append((ff, what, state, list(m)))

    for ff in ffs:
        c0, c1 = ff.combo(0), ff.combo(1)
        moving = {x: _pwl([(0, c0[x] * V), (to_1, c0[x] * V), (to_1 + trd, c1[x] * V),
                           (to_0, c1[x] * V), (to_0 + trd, c0[x] * V)], "n") for x in ff.data}
        for i, slew in enumerate(slews):
            trc = slew / (HI - LO)
            for j, load in enumerate(LOADS_PF):
                m = {}
                for e, state in ((0, 1), (1, 0)):
                    for o in ff.outputs:
                        on, d = f"v(o<k>_{o.lower()})", "rise" if ff.level(o, state) else "fall"
                        a, b = (lo, hi) if d == "rise" else (hi, lo)
                        td = spice.fmt(edge[e]) + "n"
                        m[f"d{e}_{o}"] = f"trig at={spice.fmt(edge[e] + trc / 2)}n targ {on} val={mid} {d}=1 td={td}"
                        m[f"t{e}_{o}"] = f"trig {on} val={a} {d}=1 td={td} targ {on} val={b} {d}=1 td={td}"
                for x in ff.data:
                    for nm, ta in (("to1", to_1), ("to0", to_0)):
                        m[f"{nm}_{x}"] = f"integ i(vd<k>_{x.lower()}) from={spice.fmt(ta)}n to={spice.fmt(ta + P / 2)}n"
                probe(ff, ("arc", i, j), clock(trc), moving, load, 0, m)
            for state in (0, 1):
                held = {x: _pwl([(0, v * V)]) for x, v in ff.combo(state).items()}
                probe(ff, ("clock", i, state), clock(trc), held, mid_load, state, {})
    # .ic, not .nodeset: at gmin LEAK_GMIN the operating point needs gmin stepping, which left
    # a nodeset's latch between the rails (saff_nand_1's Q at 0.29 V of 0.5 V); .ic holds the
    # outputs while it is solved
    body.append(".ic " + " ".join(initial))
    # The energies below subtract the leakage session's figures (gmin LEAK_GMIN, abstol LEAK_ABSTOL):
    # the transient runs at the same numerics, else ngspice's default gmin (1e-12 S across each
    # junction) adds currents no leakage figure removes.  At 0.5 V they were 0.003 nW per
    # saff_ccmos_1 instance, about a third of its leakage: over a 4000 ns CLK-high window
    # 0.011 fJ, a third of the CLK rise energy (0.040 fJ with the default gmin, 0.029 without).
    ctl = [f"option abstol={LEAK_ABSTOL:g}", f"option gmin={LEAK_GMIN:g}",
           f"tran {spice.fmt(S * ARC_STEP)}n {spice.fmt(t_end)}n"] + ctl
    res = spice.run(spice.deck(f"probefabric flip-flop arcs {corner}", "\n".join(body), "\n".join(ctl),
                               cn.model, cn.temp, [nets[f.cell] for f in ffs]), run, "ff_arcs")
    rows = {int(r[0]): r[1:] for r in res.rows("fa")}
    raw: dict = {}
    for n, (ff, what, state, names) in enumerate(probes):
        r = rows.get(n)
        where = f"{res.deck}: {ff.cell} {what[0]} bench at CLK slew {slews[what[1]]} ns"
        if r is None or len(r) != len(names) or None in r:
            bad = [nm for nm, x in zip(names, r or []) if x is None] or ["(no line)"]
            raise LibertyError(f"{where}: measurement {', '.join(bad)} failed")
        f = raw[(ff.cell, *what)] = dict(zip(names, r))
        for o in ff.outputs:
            v, level = f[f"s_{o}"], ff.level(o, state)
            if not (v >= (1 - RAIL) * V if level else v <= RAIL * V):
                raise LibertyError(f"{where}: {o} starts at {v:.4g} V, not at the rail of state {state} (.ic)")
    out = {ff.cell: FlipFlopData(ff, slews) for ff in ffs}
    ns = 1e9
    for ff in ffs:
        d = out[ff.cell]

        d.leak = leak[ff.cell]

        def energy(f, w, when):   # J from VPWR over a window, less the final state's leakage (POWER_CONVENTION:
            ta, tb = windows[w]   # the leakage bench's figure, not the current at the window's end, which
            # still carries the edge's tail: the stack's midpoints charge for microseconds at 0.5 V)
            return -V * f[f"q{w}"] - d.leak[when] * 1e-9 * (tb - ta) * 1e-9

        for i in range(len(slews)):
            clk = [(raw[(ff.cell, "clock", i, state)], state) for state in (0, 1)]
            d.clk_power.setdefault("rise_power", []).append(
                sum(energy(f, "r1", _when(ff, 1, ff.combo(st), st)) for f, st in clk) / 2 * 1e12)
            d.clk_power.setdefault("fall_power", []).append(
                sum(energy(f, "f1", _when(ff, 0, ff.combo(st), st)) for f, st in clk) / 2 * 1e12)
        clk = [raw[(ff.cell, "clock", len(slews) // 2, state)] for state in (0, 1)]
        d.caps[ff.clock] = (-sum(f["cr1"] for f in clk) / 2 / V * 1e12, sum(f["cf1"] for f in clk) / 2 / V * 1e12)
        f = raw[(ff.cell, "arc", len(slews) // 2, len(LOADS_PF) // 2)]
        c0, c1 = ff.combo(0), ff.combo(1)
        for x in ff.data:
            if c0[x] == c1[x]:
                raise LibertyError(f"{ff.cell}: data pin {x} does not toggle in the arc bench (c0 {c0}, c1 {c1}); "
                                   f"its capacitance is not measured")
            q_r, q_f = (f[f"to1_{x}"], f[f"to0_{x}"]) if c1[x] else (f[f"to0_{x}"], f[f"to1_{x}"])
            d.caps[x] = (-q_r / V * 1e12, q_f / V * 1e12)
        for o in ff.outputs:
            for i in range(len(slews)):
                for e, state, w in ((0, 1, "r1"), (1, 0, "r3")):
                    d_ = "rise" if ff.level(o, state) else "fall"
                    row = []
                    for j, load in enumerate(LOADS_PF):
                        f = raw[(ff.cell, "arc", i, j)]
                        # POWER_CONVENTION, per output edge; the clock's own share (CLK rise_power) is
                        # the CLK pin's, the rest is split evenly over the outputs that all switch
                        half_cv2 = 0.5 * load * 1e-12 * V * V
                        e_int = energy(f, w, _when(ff, 1, ff.combo(state), state)) - len(ff.outputs) * half_cv2 \
                            - d.clk_power["rise_power"][i] * 1e-12
                        row.append({f"cell_{d_}": f[f"d{e}_{o}"] * ns, f"{d_}_transition": f[f"t{e}_{o}"] * ns,
                                    f"{d_}_power": e_int / len(ff.outputs) * 1e12})
                    for kind in row[0]:
                        d.arcs.setdefault((o, kind), []).append([r[kind] for r in row])
    return out


@dataclass
class _Probe:
    """One instance of the constraint bench, bisected on its own: its CLK and data PWL
    points are (a, b, value) with time a + b * m (s), m the figure searched (s)."""
    cell: str
    key: tuple                        # (pin, timing_type, kind, data slew index, clock slew index) or (pulse kind, state)
    clk: list
    data: dict
    start: int                        # the state before the test edge
    captured: int                     # the state it must capture
    lo: float                         # the search window (s)
    hi: float
    far: float                        # the reference: clock-to-output with m here
    tc: float                         # the test edge's 50 % time (s)


def _at(points, m: float):
    return [(a + b * m, v) for a, b, v in points]


def _ff_constraints(corner: str, ffs: list[FlipFlop], nets: dict[str, Path], run: Path,
                    kinds: tuple[str, ...]) -> dict[str, dict]:
    """Those of setup_rising, hold_rising and the min pulse widths (PULSE_KINDS) named in
    `kinds`, of every flip-flop at `corner`, in one ngspice session.  Each instance starts
    in the state opposite to what its test edge (at tB) captures (a .nodeset on the outputs
    at the initial operating point, CLK low), and its figure m is bisected SH_STEPS times
    between a failing and a passing bound.  A capture passes when every output crosses 50 %
    toward its new value within (1 + PUSHOUT) x its clock-to-output at m = far, and sits
    within 10 % of that rail at the end."""
    cn = CORNERS[corner]
    V, S = cn.vdd, cn.scale_ns
    ns = 1e-9
    t0 = 0.1 * S * ns                 # the min-pulse-width-low bench's first rising edge
    tB = t0 + SH_EDGE * S * ns        # the test edge's ramp start
    t_end = tB + SH_AFTER * S * ns
    margin = 0.01 * S * ns
    slews = ff_slews(cn)
    probes: list[_Probe] = []
    for ff in ffs:
        for x, side in constraint_pins(ff):
            for ttype in (t for t in ("setup_rising", "hold_rising") if t in kinds):
                for kind, (before, after) in (("rise_constraint", (0, 1)), ("fall_constraint", (1, 0))):
                    vb, va = {**side, x: before}, {**side, x: after}
                    for a, sd in enumerate(ff_data_slews(cn)):
                        for b, sc in enumerate(slews):
                            trd, trc = sd / (HI - LO) * ns, sc / (HI - LO) * ns
                            tc = tB + trc / 2
                            widen = (trc + trd) / 2
                            clk = [(0, 0, 0), (tB, 0, 0), (tB + trc, 0, V)]
                            # the reference (far): x moves at the transient's start (setup) or after its end (hold)
                            if ttype == "setup_rising":      # x moves before -> after, m before the edge
                                pts = {x: [(0, 0, vb[x] * V), (tc - trd / 2, -1, vb[x] * V),
                                           (tc + trd / 2, -1, va[x] * V)]}
                                start, captured = ff.captured(vb), ff.captured(va)
                                far = tc - trd / 2 - margin
                            else:                            # x holds `before` and moves m after the edge
                                pts = {x: [(0, 0, vb[x] * V), (tc - trd / 2, 1, vb[x] * V),
                                           (tc + trd / 2, 1, va[x] * V)]}
                                start, captured = ff.captured(va), ff.captured(vb)
                                far = t_end - tc + trd / 2 + margin
                            pts.update({y: [(0, 0, v * V)] for y, v in side.items()})
                            probes.append(_Probe(ff.cell, (x, ttype, kind, a, b), clk, pts, start, captured,
                                                 SH_WINDOW[0] * S * ns - widen, SH_WINDOW[1] * S * ns + widen, far, tc))
        # min pulse width, at the fastest CLK and data slew: high (the test edge's own pulse)
        # and low (the gap before it, after a first edge at t0 that keeps the state), each
        # capturing 1 and 0; the figure is the larger of the two
        trc = trd = slews[0] / (HI - LO) * ns
        for kind in (k for k in PULSE_KINDS if k in kinds):
            for state in (1, 0):
                new, old = ff.combo(state), ff.combo(1 - state)
                if kind == "min_pulse_width_high":     # the reference: CLK falls after the end
                    clk = [(0, 0, 0), (tB, 0, 0), (tB + trc, 0, V), (tB, 1, V), (tB + trc, 1, 0)]
                    pts = {y: [(0, 0, new[y] * V)] for y in ff.data}
                    far = t_end - tB + margin
                else:                                  # the reference: a low phase 0.25 x scale_ns past the window
                    far = trc + (MPW_WINDOW + 0.25) * S * ns
                    clk = [(0, 0, 0), (t0, 0, 0), (t0 + trc, 0, V), (tB, -1, V), (tB + trc, -1, 0),
                           (tB, 0, 0), (tB + trc, 0, V)]
                    t_move = t0 + SH_MOVE * S * ns
                    pts = {y: [(0, 0, old[y] * V), (t_move, 0, old[y] * V), (t_move + trd, 0, new[y] * V)]
                           for y in ff.data}
                probes.append(_Probe(ff.cell, (kind, state), clk, pts, 1 - state, state,
                                     trc, trc + MPW_WINDOW * S * ns, far, tB + trc / 2))
    ffd = {ff.cell: ff for ff in ffs}
    mid, lo_v, hi_v = MID * V, RAIL * V, (1 - RAIL) * V
    eps = 1e-3 * S * ns
    body, nodeset, init, ref, alters, step, after, fin = [f"* flip-flop constraints, corner {corner}", ".options klu"], \
        [], [], [], [], [], [], []
    for n, pr in enumerate(probes):
        ff, k = ffd[pr.cell], f"s{n}"
        body += _ff_instance(k, ff, spice.subckt_ports(nets[ff.cell], ff.cell), V, _pwl(_at(pr.clk, pr.far)),
                             {y: _pwl(_at(p, pr.far)) for y, p in pr.data.items()}, sh_load_pf(corner))
        nodeset += [f"v(o{k}_{o.lower()})={spice.fmt(ff.level(o, pr.start) * V)}" for o in ff.outputs]
        init += [f"let lo_{k} = {pr.lo!r}", f"let hi_{k} = {pr.hi!r}", f"let m_{k} = 0", f"let ok_{k} = 0",
                 f"let np_{k} = 0", f"let nf_{k} = 0"]
        conds = []
        for o in ff.outputs:
            on, ol = f"v(o{k}_{o.lower()})", o.lower()
            level = ff.level(o, pr.captured)
            init.append(f"let at_{k}_{ol} = 0")
            ref += [f"meas tran r_{k}_{ol} trig at={pr.tc!r} targ {on} val={mid!r} "
                    f"{'rise' if level else 'fall'}=1 td={tB!r}",
                    f"meas tran e_{k}_{ol} find {on} at={t_end - eps!r}",
                    f"let at_{k}_{ol} = {pr.tc!r} + {1 + PUSHOUT!r} * r_{k}_{ol}"]
            step += [f"meas tran a_{k}_{ol} find {on} at=$&at_{k}_{ol}",
                     f"meas tran e_{k}_{ol} find {on} at={t_end - eps!r}"]
            conds += ([f"(a_{k}_{ol} gt {mid!r})", f"(e_{k}_{ol} gt {hi_v!r})"] if level else
                      [f"(a_{k}_{ol} lt {mid!r})", f"(e_{k}_{ol} lt {lo_v!r})"])
        ref.append(f"echo PF shref {n} " + " ".join(f"$&r_{k}_{o.lower()} $&e_{k}_{o.lower()} $&at_{k}_{o.lower()}"
                                                   for o in ff.outputs))
        step.append(f"let ok_{k} = " + " & ".join(conds))
        alters.append(f"let m_{k} = (lo_{k} + hi_{k}) / 2")
        for src, pts in ((f"vc{k}", pr.clk), *((f"vd{k}_{y.lower()}", p) for y, p in pr.data.items())):
            if all(b == 0 for _, b, _ in pts):
                continue
            vec = []
            for q, (a, b, v) in enumerate(pts):
                if b:
                    alters.append(f"let t_{src}_{q} = {a!r} + ({b}) * m_{k}")
                    vec.append(f"$&t_{src}_{q} {v!r}")
                else:
                    vec.append(f"{a!r} {v!r}")
            alters.append(f"alter @{src}[pwl] = [ {' '.join(vec)} ]")
        after += [f"if ok_{k}", f"  let hi_{k} = m_{k}", f"  let np_{k} = np_{k} + 1", "else",
                  f"  let lo_{k} = m_{k}", f"  let nf_{k} = nf_{k} + 1", "end"]
        fin.append(f"echo PF sh {n} $&lo_{k} $&hi_{k} $&np_{k} $&nf_{k}")
    body.append(".nodeset " + " ".join(nodeset))
    tran = f"tran {spice.fmt(S * FF_STEP)}n {spice.fmt(t_end / ns)}n"
    # the vectors live in the const plot (made before the first tran), so that `destroy all`
    # after each transient keeps them; $& substitutes them into meas and alter lines
    ctl = init + [tran] + ref + ["destroy all", "let n = 0", f"while n lt {SH_STEPS}"] + alters + [tran] + \
        step + ["destroy all"] + after + ["let n = n + 1", "end"] + fin
    res = spice.run(spice.deck(f"probefabric flip-flop constraints {corner}", "\n".join(body), "\n".join(ctl),
                               cn.model, cn.temp, [nets[f.cell] for f in ffs]), run, "ff_constraints")
    refs = {int(r[0]): r[1:] for r in res.rows("shref")}
    found = {int(r[0]): r[1:] for r in res.rows("sh")}
    out: dict[str, dict] = {ff.cell: {} for ff in ffs}
    for n, pr in enumerate(probes):
        ff = ffd[pr.cell]
        r, f = refs.get(n), found.get(n)
        what = f"{res.deck}: {pr.cell} {' '.join(str(x) for x in pr.key)}"
        if r is None or None in r or f is None or None in f:
            raise LibertyError(f"{what}: the reference or the bisection was not reported ({r}, {f})")
        levels = [ff.level(o, pr.captured) for o in ff.outputs]
        bad = reference_problems(list(ff.outputs), levels, [r[3 * q + 1] for q in range(len(levels))],
                                 [r[3 * q + 2] for q in range(len(levels))], V, t_end - eps) + \
            bisection_problems(*f[2:], pr.lo / ns, pr.hi / ns)
        if bad:
            raise LibertyError(f"{what}: {'; '.join(bad)}")
        out[pr.cell][pr.key] = f[1] / ns
    return out


def reference_problems(outputs: list[str], levels: list[int], ends: list[float], judged_at: list[float],
                       vdd: float, last: float) -> list[str]:
    """Why a constraint instance's reference capture (the data long settled) fails: each
    output must end within RAIL of its new level's rail, and the time its push-out is judged
    at (its clock-to-output x (1 + PUSHOUT) past the edge) must come before `last` (s)."""
    bad = []
    for o, level, v, t in zip(outputs, levels, ends, judged_at):
        if not (v >= (1 - RAIL) * vdd if level else v <= RAIL * vdd):
            bad.append(f"the reference capture leaves {o} at {v:.4g} V, not within {RAIL:.0%} of {level * vdd:g} V")
        if not t < last:
            bad.append(f"{o}'s push-out is judged at {t:.4g} s, past the transient ({last:.4g} s)")
    return bad


def bisection_problems(n_pass: float, n_fail: float, lo_ns: float, hi_ns: float) -> list[str]:
    """A bisection's result stands only if it saw both a passing and a failing capture
    (else the figure lies outside its window)."""
    if n_pass >= 1 and n_fail >= 1:
        return []
    return [f"the bisection saw {int(n_pass)} passing and {int(n_fail)} failing captures in {SH_STEPS}: "
            f"the figure lies outside [{lo_ns:.4g}, {hi_ns:.4g}] ns"]


def _ff_leakage(corner: str, ffs: list[FlipFlop], nets: dict[str, Path], run: Path) -> dict[str, dict]:
    """Leakage of every (CLK, data, state): a clock edge captures the state, the data then
    take their values (CLK high: in its high phase; CLK low: after it falls), and the
    instance holds for LEAK_HOLD_MS, solved with gear integration (no trapezoidal ringing),
    abstol 1 fA and gmin LEAK_GMIN; the supply current at the hold's end is the leakage,
    and must agree with the one at half the hold."""
    cn = CORNERS[corner]
    V, S = cn.vdd, cn.scale_ns
    t_edge, trc = 0.1 * S, ff_slews(cn)[0] / (HI - LO)
    hold = LEAK_HOLD_MS * 1e-3        # s (the ramps below are in ns)
    body, ctl, states = [f"* flip-flop leakage, corner {corner}", ".options klu"], [], []
    for ff in ffs:
        ports = spice.subckt_ports(nets[ff.cell], ff.cell)
        state_pin = next((o for o, f in ff.outputs.items() if f == STATE), None) or next(iter(ff.outputs))
        for clk_high in (0, 1):
            for bits in itertools.product((0, 1), repeat=len(ff.data)):
                target = dict(zip(ff.data, bits))
                for state in (0, 1):
                    k = f"l{len(states)}"
                    start = ff.combo(state)
                    clk = [(0, 0), (t_edge, 0), (t_edge + trc, V)]
                    if not clk_high:
                        clk += [(t_edge + 2 * S, V), (t_edge + 2 * S + trc, 0)]
                    t_move = t_edge + (2 if clk_high else 3) * S
                    data = {x: _pwl([(0, start[x] * V), (t_move, start[x] * V), (t_move + trc, target[x] * V)], "n")
                            for x in ff.data}
                    body += _ff_instance(k, ff, ports, V, _pwl(clk, "n"), data, None)
                    level = ff.level(state_pin, state)
                    terms = [ff.clock if clk_high else f"!{ff.clock}"] + \
                        [x if v else f"!{x}" for x, v in target.items()] + [state_pin if level else f"!{state_pin}"]
                    ctl += [f"meas tran ie_{k} find i(vp{k}) at={hold!r}",
                            f"meas tran ih_{k} find i(vp{k}) at={hold / 2!r}",
                            f"meas tran v_{k} find v(o{k}_{state_pin.lower()}) at={hold!r}",
                            f"echo PF fl {len(states)} $&ie_{k} $&ih_{k} $&v_{k}"]
                    states.append((ff.cell, "&".join(terms), level))
    ctl = ["option method=gear", f"option abstol={LEAK_ABSTOL:g}", f"option gmin={LEAK_GMIN:g}",
           # read before the last point: the step that lands on tstop gave a current off by 0.2 %
           f"tran {spice.fmt(S * FF_STEP)}n {1.25 * hold!r} 0 {hold / 100!r}"] + ctl
    res = spice.run(spice.deck(f"probefabric flip-flop leakage {corner}", "\n".join(body), "\n".join(ctl),
                               cn.model, cn.temp, [nets[f.cell] for f in ffs]), run, "ff_leakage")
    rows = {int(r[0]): r[1:] for r in res.rows("fl")}
    out: dict[str, dict] = {ff.cell: {} for ff in ffs}
    for n, (cell, when, level) in enumerate(states):
        r = rows.get(n)
        if r is None or None in r:
            raise LibertyError(f"{res.deck}: {cell} leakage state {when} not measured")
        bad = leakage_problems(level, r[2], r[0], r[1], V)
        if bad:
            raise LibertyError(f"{res.deck}: {cell} leakage state {when}: {'; '.join(bad)}")
        out[cell][when] = round(-r[0] * V * 1e9 / LEAK_RES_NW) * LEAK_RES_NW + 0.0
    return out


def leakage_problems(level: int, v_out: float, i_end: float, i_half: float, vdd: float) -> list[str]:
    """Why a leakage state's reading does not stand: its output must hold the state's rail
    (within RAIL), and the supply current at the end of the hold must agree with the one at
    half the hold to LEAK_SETTLED_NW."""
    bad = []
    if not (v_out >= (1 - RAIL) * vdd if level else v_out <= RAIL * vdd):
        bad.append(f"the output holds {v_out:.4g} V, not within {RAIL:.0%} of {level * vdd:g} V")
    if abs(i_end - i_half) * vdd * 1e9 > LEAK_SETTLED_NW:
        bad.append(f"the supply current still moves ({i_half:.6g} A at half the hold, {i_end:.6g} A at its end)")
    return bad


def characterize_cell(corner: str, cell: str, run: Path, netlist: Netlist = extracted_netlist) -> dict:
    """One cell at `corner`, as a piece (see piece_data): a combinational (or no-logic) cell
    in one ngspice session; a flip-flop's leakage, then its arcs (whose energies take the
    leakage figures), each in its own folder under `run`.  The sessions read only this cell's
    netlist.  A flip-flop's setup, hold and min pulse widths come from the corner's
    constraint sessions (characterize_constraints), which hold every flip-flop."""
    run = Path(run)
    nets = {cell: netlist(cell, run / "x" / cell)}
    ff = flip_flop(cell)
    if ff is None:
        d = characterize(corner, run / "combinational", cell_names=[cell], nets=nets)
        return piece_data(corner, cell, netlist_source(netlist), comb=d)
    leak = _ff_leakage(corner, [ff], nets, run / "ff_leakage")
    return piece_data(corner, cell, netlist_source(netlist), ffd=_ff_arcs(corner, [ff], nets, run / "ff_arcs", leak)[cell])


# The constraint searches stay in two sessions per corner holding every flip-flop (setup with
# min pulse width high, hold with min pulse width low), as the committed library was made:
# a search's pass/fail edge moves with the time steps its deck shares, and a deck of one
# flip-flop's instances moved saff_nand_1's setup rise_constraint[0][0] at 0.5 V from
# -19.58 to -21.11 ns (7 times its 1 % tolerance; its hold fall_constraint[0][1] at 1.8 V by
# 1.7 ps), while every other figure moved by less than 0.11 of its tolerance.
CONSTRAINT_SESSIONS = {"setup": ("setup_rising", "min_pulse_width_high"),
                       "hold": ("hold_rising", "min_pulse_width_low")}


def constraint_piece_name(session: str) -> str:
    """The name of a constraint session's piece beside the cells' (artifacts.liberty_piece)."""
    return f"ff_{session}"


def flip_flops() -> list[FlipFlop]:
    """Every flip-flop of the library, in its order."""
    return [f for f in (flip_flop(c) for c in cells.names()) if f]


def characterize_constraints(corner: str, session: str, run: Path, netlist: Netlist = extracted_netlist) -> dict:
    """The corner's `session` ("setup" or "hold") of every flip-flop in one ngspice session,
    as a piece: {"constraints": [[cell, pin, timing_type, kind, data slew index, CLK slew
    index, ns]], "pulse": [[cell, min_pulse_width kind, captured state, ns]]}."""
    if session not in CONSTRAINT_SESSIONS:
        raise LibertyError(f"unknown constraint session '{session}' (one of {', '.join(CONSTRAINT_SESSIONS)})")
    ffs, run = flip_flops(), Path(run)
    nets = {f.cell: netlist(f.cell, run / "x" / f.cell) for f in ffs}
    found = _ff_constraints(corner, ffs, nets, run, CONSTRAINT_SESSIONS[session])
    return {"corner": corner, "session": session, "source": netlist_source(netlist), "cells": [f.cell for f in ffs],
            "constraints": [[c, *k, v] for c in found for k, v in found[c].items() if len(k) == 5],
            "pulse": [[c, *k, v] for c in found for k, v in found[c].items() if len(k) == 2]}


# ------------------------------------------------------------------ pieces
# A piece is one step's figures at one corner, as JSON (artifacts.liberty_piece): a cell's
# (every figure of its Liberty entry but a flip-flop's constraints) or a constraint session's,
# in the characterizer's units (ns, pF, pJ, nW), with the words it was made with (corner,
# cell, netlist source, arcs and grid), so that the assembly refuses a piece made for another
# corner, cell or grid.  Ordered entries (leakage states, arcs) are lists: the JSON writer
# sorts object keys.
PIECE_KEYS = ("corner", "cell", "kind", "source", "leakage")
CONSTRAINT_KEYS = ("corner", "session", "source", "cells", "constraints", "pulse")


def piece_data(corner: str, cell: str, source: str, comb: CornerData | None = None,
               ffd: FlipFlopData | None = None) -> dict:
    out = {"corner": corner, "cell": cell, "source": source}
    if ffd is not None:
        out.update(kind="flip_flop", slews=list(ffd.slews),
                   arcs=[[o, k, rows] for (o, k), rows in ffd.arcs.items()],
                   clk_power=[[k, row] for k, row in ffd.clk_power.items()],
                   caps=[[p, r, f] for p, (r, f) in ffd.caps.items()],
                   leakage=[[w, v] for w, v in ffd.leak.items()])
    else:
        out.update(kind="combinational", slews=list(comb.corner.slews_ns), loads=LOADS_PF,
                   arcs=[[a.output, a.related, a.sense] for a in comb.arcs],
                   points=[[k, i, j, fig] for (k, i, j), fig in sorted(comb.points.items())],
                   leakage=[[s, v] for (c, s), v in comb.leak.items() if c == cell])
    return out


def _check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner '{corner}' (one of {', '.join(CORNERS)})")


def write_piece(corner: str, cell: str, run: Path | None = None, netlist: Netlist = extracted_netlist) -> Path:
    """Characterize `cell` at `corner` and write its piece, atomically, to
    artifacts.liberty_piece(corner, cell)."""
    _check_corner(corner)
    try:
        cells.folder(cell)
    except cells.UnknownCell as e:
        raise LibertyError(str(e)) from None
    data = characterize_cell(corner, cell, Path(run or run_dir("liberty", corner, cell)), netlist)
    return artifacts.write_json(artifacts.liberty_piece(corner, cell), data)


def write_constraints(corner: str, session: str, run: Path | None = None, netlist: Netlist = extracted_netlist) -> Path:
    """Run the corner's constraint `session` and write its piece, atomically, to
    artifacts.liberty_piece(corner, constraint_piece_name(session))."""
    _check_corner(corner)
    if session not in CONSTRAINT_SESSIONS:
        raise LibertyError(f"unknown constraint session '{session}' (one of {', '.join(CONSTRAINT_SESSIONS)})")
    name = constraint_piece_name(session)
    data = characterize_constraints(corner, session, Path(run or run_dir("liberty", corner, name)), netlist)
    return artifacts.write_json(artifacts.liberty_piece(corner, name), data)


def _bad(path: Path, why: str) -> artifacts.ArtifactError:
    return artifacts.ArtifactError(f"{path}: {why} (make writes it: `make {artifacts.target(path)}`)")


def read_piece(path: Path, corner: str, cell: str) -> dict:
    """A cell's piece, checked against the corner and cell it must describe and the grid the
    library is written on; anything else is an ArtifactError naming the file."""
    d = artifacts.read_json(path, PIECE_KEYS)
    if (d["corner"], d["cell"]) != (corner, cell):
        raise _bad(path, f"holds {d['cell']} at {d['corner']}, not {cell} at {corner}")
    ff = flip_flop(cell)
    want = "flip_flop" if ff else "combinational"
    if d["kind"] != want:
        raise _bad(path, f"a {d['kind']} piece of a {want} cell")
    try:
        if ff:
            slews = ff_slews(CORNERS[corner])
            if tuple(d["slews"]) != slews:
                raise _bad(path, f"made at CLK slews {d['slews']}, not {list(slews)}")
            for k in ("arcs", "clk_power", "caps"):
                if not d.get(k):
                    raise _bad(path, f"no {k}")
        else:
            cn = CORNERS[corner]
            if tuple(d["slews"]) != cn.slews_ns or list(d["loads"]) != LOADS_PF:
                raise _bad(path, f"made on the grid {d['slews']} x {d['loads']}, not {list(cn.slews_ns)} x {LOADS_PF}")
            want_arcs = [[a.output, a.related, a.sense] for a in cell_arcs(cell)]
            if d["arcs"] != want_arcs:
                raise _bad(path, f"arcs {d['arcs']}, not {want_arcs} (cells/{cell}/cell.toml)")
            n = len(want_arcs) * len(cn.slews_ns) * len(LOADS_PF)
            keys = {(k, i, j) for k, i, j, _ in d["points"]}
            if len(keys) != n or len(d["points"]) != n:
                raise _bad(path, f"{len(keys)} grid points, not {n}")
        if not d["leakage"] or not all(isinstance(v, (int, float)) for _, v in d["leakage"]):
            raise _bad(path, f"leakage {d['leakage']}")
    except (TypeError, ValueError, KeyError) as e:
        raise _bad(path, f"not a piece ({type(e).__name__}: {e})") from None
    return d


def read_constraints(path: Path, corner: str, session: str) -> dict:
    """A constraint session's piece, checked: its corner and session, every flip-flop of the
    library, and each one's full set of figures; anything else is an ArtifactError naming it."""
    d = artifacts.read_json(path, CONSTRAINT_KEYS)
    if (d["corner"], d["session"]) != (corner, session):
        raise _bad(path, f"holds the {d['session']} session at {d['corner']}, not {session} at {corner}")
    ffs = flip_flops()
    if d["cells"] != [f.cell for f in ffs]:
        raise _bad(path, f"made for the flip-flops {d['cells']}, not {[f.cell for f in ffs]}")
    ttype, pulse = CONSTRAINT_SESSIONS[session]
    n_tab = len(FF_DATA_SLEW_INDEX) * len(FF_SLEW_INDEX)
    try:
        for f in ffs:
            want = {(x, ttype, kind, a, b) for x, _ in constraint_pins(f) for kind in CONSTRAINT_KINDS
                    for a in range(len(FF_DATA_SLEW_INDEX)) for b in range(len(FF_SLEW_INDEX))}
            have = [tuple(r[1:6]) for r in d["constraints"] if r[0] == f.cell]
            if set(have) != want or len(have) != len(want) or len(want) != 2 * n_tab * len(constraint_pins(f)):
                raise _bad(path, f"{f.cell}: {len(have)} {ttype} figures, not {len(want)}")
            states = sorted(r[2] for r in d["pulse"] if r[:2] == [f.cell, pulse])
            if states != [0, 1]:
                raise _bad(path, f"{f.cell}: {pulse} for the captured states {states}, not [0, 1]")
        if not all(isinstance(r[-1], (int, float)) and math.isfinite(r[-1]) for r in d["constraints"] + d["pulse"]):
            raise _bad(path, "a figure is not a number")
    except (TypeError, ValueError, IndexError) as e:
        raise _bad(path, f"not a constraint piece ({type(e).__name__}: {e})") from None
    return d


def _from_pieces(corner: str, pieces: dict[str, dict], sessions: dict[str, dict]) \
        -> tuple[CornerData, dict[str, FlipFlopData], str]:
    """The corner's CornerData (the combinational cells' arcs numbered across the library)
    and FlipFlopData (their constraints from the sessions) from the pieces, and their one
    netlist source."""
    cn = CORNERS[corner]
    d, ffd = CornerData(cn, []), {}
    sources = {p["source"] for p in [*pieces.values(), *sessions.values()]}
    if len(sources) != 1:
        raise LibertyError(f"the pieces of {corner} come from different netlists: {sorted(sources)}")
    n_data, n_clk = len(FF_DATA_SLEW_INDEX), len(FF_SLEW_INDEX)
    for cell, p in pieces.items():
        if p["kind"] == "flip_flop":
            f = ffd[cell] = FlipFlopData(flip_flop(cell), tuple(p["slews"]))
            f.arcs = {(o, k): rows for o, k, rows in p["arcs"]}
            f.clk_power = {k: row for k, row in p["clk_power"]}
            f.caps = {pin: (r, fa) for pin, r, fa in p["caps"]}
            f.leak = {w: v for w, v in p["leakage"]}
            for s in sessions.values():
                for c, pin, ttype, kind, a, b, v in s["constraints"]:
                    if c == cell:
                        f.constraints.setdefault((pin, ttype, kind), [[0.0] * n_clk for _ in range(n_data)])[a][b] = v
                for c, kind, _, v in s["pulse"]:
                    if c == cell:
                        f.pulse[kind] = max(v, f.pulse.get(kind, v))     # the larger over capturing 0 and 1
            continue
        base = len(d.arcs)
        d.arcs += cell_arcs(cell)
        d.points.update({(base + k, i, j): fig for k, i, j, fig in p["points"]})
        d.leak.update({(cell, s): v for s, v in p["leakage"]})
    return d, ffd, sources.pop()


def assemble(corner: str, out: Path | None = None, pieces: dict[str, dict] | None = None,
             sessions: dict[str, dict] | None = None) -> Path:
    """The corner's Liberty from its pieces (by default every cell's
    artifacts.liberty_piece(corner, cell), in the library's order, and, with flip-flops, the
    constraint sessions' artifacts.liberty_piece(corner, "ff_setup" and "ff_hold")), written
    atomically to `out` (default artifacts.liberty(corner)).  A missing, empty, garbled or
    foreign piece is an ArtifactError naming it; nothing is written then."""
    _check_corner(corner)
    names = cells.names()
    if pieces is None:
        pieces = {c: read_piece(artifacts.liberty_piece(corner, c), corner, c) for c in names}
    if sessions is None:
        sessions = {s: read_constraints(artifacts.liberty_piece(corner, constraint_piece_name(s)), corner, s)
                    for s in CONSTRAINT_SESSIONS} if flip_flops() else {}
    d, ffd, source = _from_pieces(corner, {c: pieces[c] for c in names}, sessions)
    text = lib_text(d, names, ffd, source)
    return artifacts.atomic_write(Path(out or artifacts.liberty(corner)), lambda p: p.write_text(text))


def characterize_library(corner: str, run: Path, netlist: Netlist = extracted_netlist,
                         workers: int = 2) -> tuple[dict[str, dict], dict[str, dict]]:
    """Every step of `corner` (the constraint sessions first: the longest; then each cell),
    `workers` at a time, each in its own folder under `run`: ({cell: piece}, {session: piece})."""
    names = cells.names()
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        sessions = {s: ex.submit(characterize_constraints, corner, s, Path(run) / constraint_piece_name(s), netlist)
                    for s in (CONSTRAINT_SESSIONS if flip_flops() else ())}
        order = sorted(names, key=lambda c: flip_flop(c) is None)
        pieces = {c: ex.submit(characterize_cell, corner, c, Path(run) / c, netlist) for c in order}
        return {c: pieces[c].result() for c in names}, {s: f.result() for s, f in sessions.items()}


def flip_flop_problems(figs: dict[str, float], words: dict[str, str], cell: str, corner: str) -> list[str]:
    """What is not sane in a flip-flop's entries (from figures() and attributes()): the ff
    group and the words; delays and transitions positive and rising with load; setup and
    hold finite and inside the bench's reach (2 x scale_ns), and the data's still window
    around the edge, setup + hold, of positive width at every transition pair; min pulse
    widths and leakage states positive."""
    ff, cn = flip_flop(cell), CORNERS[corner]
    bad = []

    def word(key: str, want: str) -> None:
        if words.get(key) != want:
            bad.append(f"{key} is {words.get(key, '(missing)')}, not {want}")

    def table(prefix: str) -> list[list[float]]:
        keys = [k for k in figs if k.startswith(prefix)]
        rows: dict[int, dict[int, float]] = {}
        for k in keys:
            i, j = (int(x) for x in re.findall(r"\[(\d+)\]", k[len(prefix) - 1:]))
            rows.setdefault(i, {})[j] = figs[k]
        return [[r[j] for j in sorted(r)] for _, r in sorted(rows.items())]

    word(f"{cell}/ff", f"{STATE},{STATE_N}")
    word(f"{cell}/ff/clocked_on", ff.clock)
    word(f"{cell}/ff/next_state", ff.next_state)
    word(f"{cell}/{ff.clock}/clock", "true")
    for o, state in ff.outputs.items():
        word(f"{cell}/{o}/function", state)
        word(f"{cell}/{o}/{ff.clock}/timing_type", "rising_edge")
        word(f"{cell}/{o}/{ff.clock}/timing_sense", "non_unate")
        for kind in TIME_KINDS:
            vals = table(f"{cell}/{o}/{ff.clock}/rising_edge/{kind}[")
            if not vals or any(v <= 0 for r in vals for v in r):
                bad.append(f"{cell}/{o} {kind}: not all positive ({vals})")
            elif any(r[j] >= r[j + 1] for r in vals for j in range(len(r) - 1)):
                bad.append(f"{cell}/{o} {kind}: not rising with load ({vals})")
    for x, _ in constraint_pins(ff):
        word(f"{cell}/{x}/{ff.clock}/timing_type", "setup_rising")
        word(f"{cell}/{x}/{ff.clock}#1/timing_type", "hold_rising")
        for kind in CONSTRAINT_KINDS:
            setup, hold = (table(f"{cell}/{x}/{ff.clock}/{t}/{kind}[") for t in ("setup_rising", "hold_rising"))
            flat = [v for r in setup + hold for v in r]
            if not setup or not hold or not all(math.isfinite(v) and abs(v) < 2 * cn.scale_ns for v in flat):
                bad.append(f"{cell}/{x} {kind}: setup {setup}, hold {hold} not finite inside +-{2 * cn.scale_ns:g} ns")
                continue
            for i, (rs, rh) in enumerate(zip(setup, hold)):
                for j, (vs, vh) in enumerate(zip(rs, rh)):
                    if not vs + vh > 0:
                        bad.append(f"{cell}/{x} {kind}[{i}][{j}]: setup {vs:.6g} + hold {vh:.6g} ns is not positive")
    for k in PULSE_KINDS:
        if not 0 < figs.get(f"{cell}/{ff.clock}/{k}", 0) < cn.scale_ns:
            bad.append(f"{cell}/{ff.clock}/{k} = {figs.get(f'{cell}/{ff.clock}/{k}')} not in (0, {cn.scale_ns:g}) ns")
    leaks = {k: v for k, v in figs.items() if k.startswith(f"{cell}/leakage[")}
    if len(leaks) != 2 ** (len(ff.data) + 2) or not all(v > 0 for v in leaks.values()):
        bad.append(f"{cell}: leakage states {leaks}")
    return bad


# ------------------------------------------------------------------ writing
def _g(x: float) -> str:
    return f"{x:.6g}"


def _row(xs) -> str:
    return '"' + ", ".join(_g(x) for x in xs) + '"'


def _values(rows, ind: str) -> str:
    sep = ", \\\n" + ind + "       "
    return "values(" + sep.join(_row(r) for r in rows) + ");"


def _table_lines(kind: str, tmpl: str, idx1, idx2, rows, ind: str) -> list[str]:
    """One table group: index_1 (and index_2 for a 2-D table) and values, rows over index_1."""
    lines = [f'{ind}{kind} ({tmpl}) {{', f'{ind}  index_1 ({_row(idx1)});']
    if idx2 is not None:
        lines.append(f'{ind}  index_2 ({_row(idx2)});')
    return lines + [f'{ind}  {_values(rows, ind + "  ")}', f'{ind}}}']


def _pg_pin_lines(cell: str) -> list[str]:
    pg = _power_pins(cell)
    lines = []
    for p in pg:
        typ = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}[p]
        lines += [f'    pg_pin ({p}) {{', f'      voltage_name : {p};', f'      pg_type : {typ};']
        if p in ("VPB", "VNB"):
            lines.append('      physical_connection : device_layer;')
        if p == "VPWR" and "VPB" in pg:
            lines.append('      related_bias_pin : VPB;')
        if p == "VGND" and "VNB" in pg:
            lines.append('      related_bias_pin : VNB;')
        lines.append('    }')
    return lines


def _input_pin_lines(pin: str, rise_cap: float, fall_cap: float, max_transition: float, extra=()) -> list[str]:
    return [f'    pin ({pin}) {{', '      direction : input;', *extra, '      related_power_pin : VPWR;',
            '      related_ground_pin : VGND;', f'      capacitance : {_g((rise_cap + fall_cap) / 2)};',
            f'      rise_capacitance : {_g(rise_cap)};', f'      fall_capacitance : {_g(fall_cap)};',
            f'      max_transition : {_g(max_transition)};']


def _leakage_lines(leaks: dict[str, float]) -> list[str]:
    return [x for s, v in leaks.items()
            for x in ('    leakage_power () {', f'      when : "{s}";', f'      value : {_g(v)};', '    }')]


def _ff_templates(cn: Corner) -> dict[str, tuple[str, list[str]]]:
    """The flip-flop tables' templates: kind -> (name, template lines)."""
    s, ds, loads = ff_slews(cn), ff_data_slews(cn), LOADS_PF
    n, m = len(s), len(loads)
    t = {"arc": (f"pf_ff_{n}x{m}", "lu_table_template", ("input_net_transition", "total_output_net_capacitance"), (s, loads)),
         "arc_power": (f"pf_ff_{n}x{m}_p", "power_lut_template", ("input_transition_time", "total_output_net_capacitance"),
                       (s, loads)),
         "constraint": (f"pf_ff_c{len(ds)}x{n}", "lu_table_template",
                        ("constrained_pin_transition", "related_pin_transition"), (ds, s)),
         "clock_power": (f"pf_ff_{n}_p", "power_lut_template", ("input_transition_time",), (s,))}
    out = {}
    for kind, (name, group, variables, indices) in t.items():
        lines = [f'  {group} ({name}) {{'] + [f'    variable_{k + 1} : {v};' for k, v in enumerate(variables)] + \
            [f'    index_{k + 1} ({_row(x)});' for k, x in enumerate(indices)] + ['  }']
        out[kind] = (name, lines)
    return out


def _ff_cell_lines(d: FlipFlopData, cn: Corner) -> list[str]:
    ff, s, loads = d.ff, d.slews, LOADS_PF
    tm = {k: name for k, (name, _) in _ff_templates(cn).items()}
    st = stick.parse(cells.stick_path(ff.cell))
    L = [f'  cell ({ff.cell}) {{', f'    area : {_g(round(st.width * T.ROW_H, 4))};',
         f'    cell_leakage_power : {_g(sum(d.leak.values()) / len(d.leak))};']
    L += _leakage_lines(d.leak)
    L += [f'    ff ({STATE}, {STATE_N}) {{', f'      clocked_on : "{ff.clock}";', f'      next_state : "{ff.next_state}";',
          '    }']
    L += _pg_pin_lines(ff.cell)
    from .sim import signal_pins
    for pin in signal_pins(ff.cell)[0]:
        if pin == ff.clock:
            L += _input_pin_lines(pin, *d.caps[pin], s[-1], ['      clock : true;'])
            L += [f'      {k} : {_g(d.pulse[k])};' for k in PULSE_KINDS]
            L += ['      internal_power () {']
            for kind in ("rise_power", "fall_power"):
                L += _table_lines(kind, tm["clock_power"], s, None, [d.clk_power[kind]], "        ")
            L += ['      }', '    }']
            continue
        L += _input_pin_lines(pin, *d.caps[pin], s[-1])
        for ttype in ("setup_rising", "hold_rising"):
            if (pin, ttype, "rise_constraint") not in d.constraints:
                continue
            L += ['      timing () {', f'        related_pin : "{ff.clock}";', f'        timing_type : {ttype};']
            for kind in CONSTRAINT_KINDS:
                L += _table_lines(kind, tm["constraint"], ff_data_slews(cn), s, d.constraints[(pin, ttype, kind)],
                                  "        ")
            L.append('      }')
        L.append('    }')
    for o, state in ff.outputs.items():
        L += [f'    pin ({o}) {{', '      direction : output;', f'      function : "{state}";',
              '      related_power_pin : VPWR;', '      related_ground_pin : VGND;',
              f'      max_capacitance : {_g(loads[-1])};',
              '      timing () {', f'        related_pin : "{ff.clock}";', '        timing_sense : non_unate;',
              '        timing_type : rising_edge;']
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += _table_lines(kind, tm["arc"], s, loads, d.arcs[(o, kind)], "        ")
        L += ['      }', '      internal_power () {', f'        related_pin : "{ff.clock}";']
        for kind in ("rise_power", "fall_power"):
            L += _table_lines(kind, tm["arc_power"], s, loads, d.arcs[(o, kind)], "        ")
        L += ['      }', '    }']
    L.append('  }')
    return L


def _ff_header(cn: Corner) -> str:
    s, ds = ff_slews(cn), ff_data_slews(cn)
    S = cn.scale_ns
    ramp = lambda x: x / (HI - LO)
    res_lo = ((SH_WINDOW[1] - SH_WINDOW[0]) * S + ramp(s[0]) + ramp(ds[0])) / 2 ** SH_STEPS
    res_hi = ((SH_WINDOW[1] - SH_WINDOW[0]) * S + ramp(s[-1]) + ramp(ds[-1])) / 2 ** SH_STEPS
    return (f'  /* Flip-flops (cells with an ff group), on the same netlists (KLU solver), CLK and data from linear '
            f'ramps (their transitions {", ".join(_g(x) for x in s)} ns), the state before each edge set by an earlier '
            f'edge or by an initial condition (arcs) or a nodeset (constraints) on the outputs with CLK low. Arcs, output and CLK power and pin capacitance in a running '
            f'clock: each measured edge a full period ({_g(2 * ARC_HALF * S)} ns) after the one before (gmin '
            f'{LEAK_GMIN:g} S, abstol {LEAK_ABSTOL * 1e15:g} fA, as the leakage below). '
            f'Arcs (rising_edge from CLK): each output loaded by the table\'s load, '
            f'both outputs alike; delays from CLK 50 %. Output internal power (related_pin CLK): the energy from VPWR '
            f'over the capturing edge\'s half period ({_g(ARC_HALF * S)} ns), less the final state\'s leakage (its leakage_power below '
            f'times the window), less '
            f'1/2 C_load VDD^2 on each output edge, less the CLK pin\'s rise_power at that transition, shared equally '
            f'by the outputs (they switch together). CLK internal power: rise_power the energy of a rising edge that '
            f'leaves the outputs unchanged, fall_power that of the falling edge after a rising edge, each less '
            f'leakage and the mean over data 0 and 1, at load {_g(LOADS_PF[len(LOADS_PF) // 2])} pF. Pin capacitance '
            f'at transition {_g(s[len(s) // 2])} ns. Setup and hold (index_1 data transition, index_2 CLK transition, '
            f'data 50 % to CLK 50 %): a capture passes when every output, loaded with {_g(sh_load_pf(cn.name))} pF (the stated load), crosses '
            f'50 % toward the captured value within {_g(100 * (1 + PUSHOUT))} % of its clock-to-output with the data '
            f'long settled, and ends within 10 % of that rail; setup_rising is the least time the data may change '
            f'before CLK and the new value pass, hold_rising the least time they must stay after CLK for the old '
            f'value to pass (negative: the change may come that long before CLK); each by bisection, {SH_STEPS} '
            f'transients between {_g(SH_WINDOW[0] * S)} and {_g(SH_WINDOW[1] * S)} ns, each end widened by half the '
            f'two ramps, a resolution of {_g(res_lo * 1e3)} to {_g(res_hi * 1e3)} ps. min_pulse_width_high (low): the narrowest CLK high pulse '
            f'that captures (low gap before a capturing edge), 50 % to 50 %, by the same criterion and bisection '
            f'({_g(MPW_WINDOW * S * 1e3 / 2 ** SH_STEPS)} ps resolution) at transition {_g(s[0])} ns, the larger over '
            f'capturing 0 and 1. Leakage: VDD x supply current per state of CLK, the data and the state ({STATE}, '
            f'named by its output in `when`), the state set by a clock edge and held {_g(LEAK_HOLD_MS)} ms (gear '
            f'integration, abstol 1 fA, gmin {LEAK_GMIN:g} S; the current then agrees with the one at half the hold '
            f'to {_g(LEAK_SETTLED_NW * 1e6)} fW). */')


def lib_text(d: CornerData, cell_names: list[str], ffd: dict[str, FlipFlopData] | None = None,
             source: str = "the Magic-extracted (R+C) netlists") -> str:
    cn = d.corner
    ffd = ffd or {}
    slews, loads = cn.slews_ns, LOADS_PF
    n1, n2 = len(slews), len(loads)
    tmpl = f"pf_{n1}x{n2}"
    L = [f'library ("{PREFIX}{cn.name}") {{',
         f'  /* Written by probefabric.liberty from ngspice on {source}; corner {cn.model}, '
         f'{_g(cn.temp)} C, {_g(cn.vdd)} V.  Do not edit: regenerate. */',
         f'  /* Delays 50 %/50 %, transitions 20 %-80 % (slew_derate_from_library 1), linear input ramps. '
         f'Power: {POWER_CONVENTION}. Pin capacitance: charge from the input source over its rise (fall) / VDD; '
         f'capacitance is the mean of the two. Leakage: VDD x supply current per input state; '
         f'cell_leakage_power is the mean over states. */',
         _ff_header(cn) if ffd else None,
         '  technology (cmos);', '  delay_model : table_lookup;',
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         '  capacitive_load_unit (1, pf);',
         f'  nom_process : 1;', f'  nom_temperature : {_g(cn.temp)};', f'  nom_voltage : {_g(cn.vdd)};',
         f'  operating_conditions ("{cn.name}") {{',
         f'    process : 1;', f'    temperature : {_g(cn.temp)};', f'    voltage : {_g(cn.vdd)};', '  }',
         f'  default_operating_conditions : "{cn.name}";',
         f'  voltage_map (VPWR, {_g(cn.vdd)});', '  voltage_map (VGND, 0);',
         f'  voltage_map (VPB, {_g(cn.vdd)});', '  voltage_map (VNB, 0);',
         '  input_threshold_pct_rise : 50;', '  input_threshold_pct_fall : 50;',
         '  output_threshold_pct_rise : 50;', '  output_threshold_pct_fall : 50;',
         '  slew_lower_threshold_pct_rise : 20;', '  slew_lower_threshold_pct_fall : 20;',
         '  slew_upper_threshold_pct_rise : 80;', '  slew_upper_threshold_pct_fall : 80;',
         '  slew_derate_from_library : 1;',
         '  default_cell_leakage_power : 0;', '  default_input_pin_cap : 0;', '  default_output_pin_cap : 0;',
         '  default_inout_pin_cap : 0;', '  default_fanout_load : 1;',
         f'  default_max_transition : {_g(slews[-1])};',
         f'  lu_table_template ({tmpl}) {{',
         '    variable_1 : input_net_transition;', '    variable_2 : total_output_net_capacitance;',
         f'    index_1 ({_row(slews)});', f'    index_2 ({_row(loads)});', '  }',
         f'  power_lut_template ({tmpl}_p) {{',
         '    variable_1 : input_transition_time;', '    variable_2 : total_output_net_capacitance;',
         f'    index_1 ({_row(slews)});', f'    index_2 ({_row(loads)});', '  }']
    if ffd:
        L += [x for _, lines in _ff_templates(cn).values() for x in lines]
    from .sim import functions, signal_pins
    for c in cell_names:
        if c in ffd:
            L += _ff_cell_lines(ffd[c], cn)
            continue
        st = stick.parse(cells.stick_path(c))
        ins, outs = signal_pins(c)
        leaks = {s: v for (cc, s), v in d.leak.items() if cc == c}
        L += [f'  cell ({c}) {{', f'    area : {_g(round(st.width * T.ROW_H, 4))};',
              f'    cell_leakage_power : {_g(sum(leaks.values()) / len(leaks))};']
        if ins:
            L += _leakage_lines(leaks)
        L += _pg_pin_lines(c)
        carcs = [(k, a) for k, a in enumerate(d.arcs) if a.cell == c]
        for n in ins:
            ks = [k for k, a in carcs if a.related == n]
            mid = (ks[0], len(slews) // 2, len(loads) // 2)
            L += _input_pin_lines(n, d.points[mid]["rise_capacitance"], d.points[mid]["fall_capacitance"], slews[-1])
            L.append('    }')
        for o in outs:
            L += [f'    pin ({o}) {{', '      direction : output;', f'      function : "{functions(c)[o]}";',
                  '      related_power_pin : VPWR;', '      related_ground_pin : VGND;',
                  f'      max_capacitance : {_g(loads[-1])};']
            for k, a in carcs:
                if a.output != o:
                    continue
                tab = lambda key: [[d.points[(k, i, j)][key] for j in range(n2)] for i in range(n1)]
                L += ['      timing () {', f'        related_pin : "{a.related}";',
                      f'        timing_sense : {a.sense};', '        timing_type : combinational;']
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    L += _table_lines(kind, tmpl, slews, loads, tab(kind), "        ")
                L.append('      }')
                L += ['      internal_power () {', f'        related_pin : "{a.related}";']
                for kind in ("rise_power", "fall_power"):
                    L += _table_lines(kind, f"{tmpl}_p", slews, loads, tab(kind), "        ")
                L.append('      }')
            L.append('    }')
        L.append('  }')
    L.append('}')
    return "\n".join(x for x in L if x is not None) + "\n"


def _power_pins(cell: str) -> list[str]:
    """The cell's power pins, in the order of its hdl21 schematic's ports."""
    from . import schematic
    from .sim import POWER
    return [n for n in schematic.module(cell).ports if n in POWER]


def generate(corner: str, out_dir: Path | None = None, run: Path | None = None,
             netlist: Netlist = extracted_netlist, workers: int = 2) -> Path:
    """Characterize every cell at `corner` (`workers` cells at a time) and write
    <out_dir>/probefabric__<corner>.lib from the pieces, without writing the pieces."""
    pieces, sessions = characterize_library(corner, Path(run or run_dir("liberty", corner)), netlist, workers)
    return assemble(corner, lib_path(corner, out_dir), pieces, sessions)


def verdict(corner: str) -> StepResult:
    """The regenerated Liberty (the build's artifacts.liberty) against the committed lib/:
    every figure within 1 % or 0.5 ps, the same attributes."""
    new = artifacts.require(artifacts.liberty(corner))
    bad = compare(lib_path(corner), new)
    n = len(figures(read(new)))
    return StepResult(f"liberty.{corner}", not bad,
                      f"{n} figures within 1 % / 0.5 ps of lib/" if not bad else f"{len(bad)} differ: {bad[0]}")


RESIM_REL = 0.05               # a re-simulated arc vs its table: 5 % ...
RESIM_ABS_PS = 2.0             # ... or 2 ps, whichever is larger


def resim_problems(tables: dict, slew_ns: float, load_pf: float, simulated: dict[str, float]) -> list[str]:
    """The time figures of one arc whose table value (bilinear at slew, load) differs
    from a fresh simulation by more than 5 % of the simulation or 2 ps, whichever is larger."""
    bad = []
    for kind in TIME_KINDS:
        table = interp(tables[kind], slew_ns, load_pf)
        tol = max(RESIM_REL * abs(simulated[kind]), RESIM_ABS_PS * 1e-3)
        if abs(table - simulated[kind]) > tol:
            bad.append(f"{kind}: table {table:.5g} ns, simulated {simulated[kind]:.5g} ns (tolerance {tol:.3g} ns)")
    return bad


def measure_points(corner: str, points: list[tuple[str, float, float]], run: Path | None = None) -> list[dict]:
    """Re-simulate the first arc of each (cell, slew, load), off the grid if you like, all
    in ONE ngspice session with the same bench (each point its own instance)."""
    run = Path(run or run_dir("liberty", corner, "point"))
    names = sorted({c for c, _, _ in points}, key=cells.names().index)
    arcs_ = [a for c in names for a in cell_arcs(c)]
    first = {c: next(k for k, a in enumerate(arcs_) if a.cell == c) for c in names}
    pts = [Point(first[c], len(CORNERS[corner].slews_ns), n, s, l) for n, (c, s, l) in enumerate(points)]
    d = characterize(corner, run, points=pts, cell_names=names)
    return [d.points[(p.arc, p.i, p.j)] for p in pts]


def measure_point(corner: str, cell: str, slew_ns: float, load_pf: float, run: Path | None = None) -> dict[str, float]:
    """Re-simulate the first arc of `cell` at one (slew, load) point in its own session."""
    return measure_points(corner, [(cell, slew_ns, load_pf)], run)[0]


USAGE = """usage: python -m probefabric liberty piece CORNER CELL               (writes build/lib/CORNER/CELL.json)
       python -m probefabric liberty constraints CORNER setup|hold   (writes build/lib/CORNER/ff_setup.json, ff_hold.json)
       python -m probefabric liberty assemble CORNER                 (writes build/lib/probefabric__CORNER.lib)"""


def main(argv: list[str]) -> int:
    if len(argv) == 3 and argv[0] == "piece":
        print(f"wrote {write_piece(argv[1], argv[2])}")
    elif len(argv) == 3 and argv[0] == "constraints":
        print(f"wrote {write_constraints(argv[1], argv[2])}")
    elif len(argv) == 2 and argv[0] == "assemble":
        print(f"wrote {assemble(argv[1])}")
    else:
        print(USAGE)
        return 2
    return 0
