"""Our own Liberty characterizer on ngspice, and the reader of its files.

Per corner ONE ngspice session (models loaded once) runs one transient with
many independent instances of the extracted (R+C) netlists:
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
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, cells, spice, stick, template as T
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
POWER_CONVENTION = ("internal energy = energy from VPWR over the output transition, less the final "
                    "state's leakage, less 1/2 C_load VDD^2 on each output edge (rise and fall)")


class LibertyError(Exception):
    pass


def lib_path(corner: str, lib_dir: Path | None = None) -> Path:
    return Path(lib_dir or LIB_DIR) / f"{PREFIX}{corner}.lib"


# ------------------------------------------------------------------ reading
def read(path: Path):
    """Parse a Liberty file with the maintained parser (liberty-parser)."""
    from liberty.parser import parse_liberty
    return parse_liberty(Path(path).read_text())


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
    import numpy as np
    return (list(g.get_array("index_1")[0]), list(g.get_array("index_2")[0]),
            [list(r) for r in np.atleast_2d(g.get_array("values"))])


def arcs(lib, cell: str):
    """[(output pin, related pin, timing_sense, {table kind: (idx1, idx2, values)})]."""
    out = []
    for p in cell_group(lib, cell).get_groups("pin"):
        for t in p.get_groups("timing"):
            tables = {g.group_name: _table(g) for g in t.groups}
            ip = {}
            for ipg in p.get_groups("internal_power"):
                if str(ipg["related_pin"]).strip('"') == str(t["related_pin"]).strip('"'):
                    ip = {g.group_name: _table(g) for g in ipg.groups}
            tables.update(ip)
            out.append((_name(p), str(t["related_pin"]).strip('"'), str(t["timing_sense"]).strip('"'), tables))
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


def figures(lib) -> dict[str, float]:
    """Every number of a library, flat: 'cell/pin/related/table[i][j]', pin caps, leakages."""
    out: dict[str, float] = {}
    for c in lib.get_groups("cell"):
        cn = _name(c)
        out[f"{cn}/area"] = float(c["area"])
        out[f"{cn}/cell_leakage_power"] = float(c["cell_leakage_power"])
        for lp in c.get_groups("leakage_power"):
            out[f"{cn}/leakage[{str(lp['when']).strip(chr(34))}]"] = float(lp["value"])
        for p in c.get_groups("pin"):
            pn = _name(p)
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if k in p:
                    out[f"{cn}/{pn}/{k}"] = float(p[k])
        for pin, rel, sense, tables in arcs(lib, cn):
            for kind, (_, _, vals) in tables.items():
                for i, row in enumerate(vals):
                    for j, x in enumerate(row):
                        out[f"{cn}/{pin}/{rel}/{kind}[{i}][{j}]"] = float(x)
    return out


TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REL_TOL = 0.01                 # committed vs regenerated: 1 % ...
ABS_TOL_PS = 0.5               # ... or, for time figures, 0.5 ps, whichever is larger


def attributes(lib) -> dict[str, str]:
    """Every non-numeric entry that changes a tool's reading of a cell: pin direction
    and function, and each arc's timing_sense and timing_type."""
    out: dict[str, str] = {}
    for c in lib.get_groups("cell"):
        cn = _name(c)
        for p in c.get_groups("pin"):
            pn = _name(p)
            for k in ("direction", "function"):
                if k in p:
                    out[f"{cn}/{pn}/{k}"] = str(p[k]).strip('"')
            for t in p.get_groups("timing"):
                rel = str(t["related_pin"]).strip('"')
                for k in ("timing_sense", "timing_type"):
                    out[f"{cn}/{pn}/{rel}/{k}"] = str(t[k]).strip('"') if k in t else "(none)"
    return out


def figure_tolerance(key: str, regenerated: float, rel: float = REL_TOL, abs_ps: float = ABS_TOL_PS) -> float:
    """The allowed |committed - regenerated| of one figure (same units as the figure)."""
    tol = rel * abs(regenerated)
    if any(f"/{t}[" in key for t in TIME_KINDS):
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
    (time figures: or 0.5 ps, whichever larger), words (sense, type, function) at all.
    Empty list = equal."""
    la, lb = read(committed), read(regenerated)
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


def characterize(corner: str, run: Path | None = None, points: list[Point] | None = None,
                 cell_names: list[str] | None = None) -> CornerData:
    """Run the corner's one ngspice session.  `points` (default: the whole
    grid of every arc) may name off-grid (slew, load) points instead."""
    from .sim import extracted, signal_pins
    cn = CORNERS[corner]
    run = Path(run or run_dir("liberty", corner))
    names = cell_names or cells.names()
    nets = {c: extracted(c, run / "x" / c) for c in names}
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
          ["destroy all", "option abstol=1e-15", f"option gmin={LEAK_GMIN:g}", "op"] + leak_ctl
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


# ------------------------------------------------------------------ writing
def _g(x: float) -> str:
    return f"{x:.6g}"


def _row(xs) -> str:
    return '"' + ", ".join(_g(x) for x in xs) + '"'


def _values(rows, ind: str) -> str:
    sep = ", \\\n" + ind + "       "
    return "values(" + sep.join(_row(r) for r in rows) + ");"


def lib_text(d: CornerData, cell_names: list[str]) -> str:
    cn = d.corner
    slews, loads = cn.slews_ns, LOADS_PF
    n1, n2 = len(slews), len(loads)
    tmpl = f"pf_{n1}x{n2}"
    L = [f'library ("{PREFIX}{cn.name}") {{',
         f'  /* Written by probefabric.liberty from ngspice on the Magic-extracted (R+C) netlists; corner {cn.model}, '
         f'{_g(cn.temp)} C, {_g(cn.vdd)} V.  Do not edit: regenerate. */',
         f'  /* Delays 50 %/50 %, transitions 20 %-80 % (slew_derate_from_library 1), linear input ramps. '
         f'Power: {POWER_CONVENTION}. Pin capacitance: charge from the input source over its rise (fall) / VDD; '
         f'capacitance is the mean of the two. Leakage: VDD x supply current per input state; '
         f'cell_leakage_power is the mean over states. */',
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
    for c in cell_names:
        st = stick.parse(cells.stick_path(c))
        from .sim import signal_pins
        ins, outs = signal_pins(c)
        pg = _power_pins(c)
        leaks = {s: v for (cc, s), v in d.leak.items() if cc == c}
        L += [f'  cell ({c}) {{', f'    area : {_g(round(st.width * T.ROW_H, 4))};',
              f'    cell_leakage_power : {_g(sum(leaks.values()) / len(leaks))};']
        if ins:
            for s, v in leaks.items():
                L += ['    leakage_power () {', f'      when : "{s}";', f'      value : {_g(v)};', '    }']
        for p in pg:
            typ = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}[p]
            L += [f'    pg_pin ({p}) {{', f'      voltage_name : {p};', f'      pg_type : {typ};']
            if p in ("VPB", "VNB"):
                L.append('      physical_connection : device_layer;')
            if p == "VPWR" and "VPB" in pg:
                L.append('      related_bias_pin : VPB;')
            if p == "VGND" and "VNB" in pg:
                L.append('      related_bias_pin : VNB;')
            L.append('    }')
        carcs = [(k, a) for k, a in enumerate(d.arcs) if a.cell == c]
        for n in ins:
            ks = [k for k, a in carcs if a.related == n]
            mid = (ks[0], len(slews) // 2, len(loads) // 2)
            cr, cf = d.points[mid]["rise_capacitance"], d.points[mid]["fall_capacitance"]
            L += [f'    pin ({n}) {{', '      direction : input;', '      related_power_pin : VPWR;',
                  '      related_ground_pin : VGND;', f'      capacitance : {_g((cr + cf) / 2)};',
                  f'      rise_capacitance : {_g(cr)};', f'      fall_capacitance : {_g(cf)};',
                  f'      max_transition : {_g(slews[-1])};', '    }']
        from .sim import functions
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
                    L += [f'        {kind} ({tmpl}) {{', f'          index_1 ({_row(slews)});',
                          f'          index_2 ({_row(loads)});', f'          {_values(tab(kind), " " * 10)}', '        }']
                L.append('      }')
                L += ['      internal_power () {', f'        related_pin : "{a.related}";']
                for kind in ("rise_power", "fall_power"):
                    L += [f'        {kind} ({tmpl}_p) {{', f'          index_1 ({_row(slews)});',
                          f'          index_2 ({_row(loads)});', f'          {_values(tab(kind), " " * 10)}', '        }']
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


def generate(corner: str, out_dir: Path | None = None, run: Path | None = None) -> Path:
    """Characterize every cell at `corner` and write <out_dir>/probefabric__<corner>.lib."""
    names = cells.names()
    d = characterize(corner, run, cell_names=names)
    path = lib_path(corner, out_dir)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lib_text(d, names))
    return path


def step_liberty(corner: str) -> StepResult:
    """Regenerate the corner's Liberty in a run folder and compare with lib/."""
    try:
        run = run_dir("liberty", corner)
        new = generate(corner, run / "lib", run)
        bad = compare(lib_path(corner), new)
    except Exception as e:
        return StepResult(f"liberty.{corner}", False, str(e).splitlines()[0])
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


def measure_point(corner: str, cell: str, slew_ns: float, load_pf: float, run: Path | None = None,
                  arc: int = 0) -> dict[str, float]:
    """Re-simulate one arc of `cell` at one (slew, load) point, off the grid
    if you like, in its own ngspice session with the same bench."""
    run = Path(run or run_dir("liberty", corner, "point"))
    d = characterize(corner, run, points=[Point(arc, 9, 9, slew_ns, load_pf)], cell_names=[cell])
    return d.points[(arc, 9, 9)]
