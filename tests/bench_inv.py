"""An independent bench for the Liberty entries and the stated VDDmin of every
one-input one-output logic cell (inv_1, buf_2), and for inv_1's ring.

Written apart from probefabric/liberty.py: it shares only the Liberty READER
(probefabric.liberty.read, arcs, interp, pin_group, cell_group, _name), the
kit's paths (probefabric.kit), the datasheet's stated point
(probefabric.template.STATED) and the device under test, the Magic-extracted R+C
netlist (probefabric.sim.extracted, called by tests/test_bench.py).  Its decks are the readable
templates in tests/cases/bench/*.sp, filled with str.format; its .meas
statements are read back from ngspice's own output by its own runner.

What the bench reads from the Liberty file and nothing else: the operating
conditions (process corner, temperature, VDD), the thresholds and the slew
derate of the header, the pins and power pins, the table indices (for the
points) and the function (for VDDmin's expected output).  The VALUES under
test (tables, senses, capacitances, leakages) are only compared with, so a
damaged copy of the file gives the same deck (tests/test_bench.py asserts it).

Measured per corner in ONE ngspice session (each point is an instance of
its own, with its own supply, ideal ramp input and load capacitor; the
input rises at T_UP and falls at T_DOWN = T_UP + W):
  timing_sense     drive the input up: the output falls -> negative_unate
  cell_rise/fall   input at input_threshold_pct_* to output at output_threshold_pct_*
  *_transition     output between slew_lower/upper_threshold_pct_*, over slew_derate
  *_power          energy from VDD over the window of the output edge, less
                   the window x the supply current at its end (the final
                   state's leakage), less 1/2 C_load VDD^2 (the header's convention)
  *_capacitance    charge from the input source over its rise (fall) / VDD
  leakage[when]    VDD x supply current of a static instance (operating point)
  cell_leakage_power   the mean over the states, as the header states it
at four points per corner: the smallest grid point, the largest, the centre
of grid cell (3, 2) (off the grid: the table is interpolated) and the
datasheet's stated point.  Tolerances and their reasons: see `tolerance`.

VDDmin, re-measured on the stated definition (one session per cell and process
corner; its own deck tests/cases/bench/vddmin.sp and its own samples): the cell's
input driven by an extracted inv_1 (LOAD_CELL) from an ideal ramp, an FO4 load of
extracted inv_1 inputs, 1 MHz vectors, full swing = within 10 % of the expected
rail at the end of each vector, VDD swept in 10 mV steps over a bounded range.

The 11-stage ring oscillator (one session per process corner; template
tests/cases/bench/ring.sp), written apart from probefabric/ring.py (it imports
neither that nor probefabric.spice): eleven extracted inv_1 in a ring, ideal
supply, 25 C, no initial condition: from the ring's DC operating point a 10 ps
current pulse pulls 1 fF x VDD out of ring1, and the cycles are counted on
rising VDD/2 crossings of ring6.  Per VDD point, pilot runs (bounded by count)
find a period estimate; the measuring run then lasts RING_SPAN estimated
periods, skips SKIP_CYCLES and measures MEASURED_CYCLES whole cycles:
frequency = cycles / their span, energy per cycle per stage = VDD x supply
charge over them / (cycles x 11), full swing = every node's max above 90 % and
min below 10 % of VDD over them.  Points: 1.8 V and 0.5 V, and the stated
lowest full-swing VDD with its neighbours (LOWEST_STEPS).  Only the VDD points
come from the stated figures: the deck is the same whatever frequency and
energy are stated.  Tolerances: RING_FREQ_REL, RING_ENERGY_REL.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from probefabric import kit, liberty
from probefabric.template import STATED

CASES = Path(__file__).parent / "cases" / "bench"
CELL = "inv_1"              # the ring's cell, and the cell the damaged copies edit
LOAD_CELL = "inv_1"         # the VDDmin load: FO4 of its input, as the stated bench's
CORNERS = ("tt_025C_1v80", "tt_025C_0v50")
DONE = "BENCH_DONE"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# the simulation's own settings
GMIN = 1e-20           # S: the leakage converges below 1e-17 (within 1e-5 from 1e-17 to 1e-21)
ABSTOL = 1e-15         # A: the A=0 leakage at 0.5 V is 0.23 pA; ngspice's default 1 pA is coarser than that
STEPS_PER_SLEW = 20    # time step = the smallest table slew / 20
WINDOW_SLEWS = 10      # each window W = 10 x the largest table slew (settling is checked)
SETTLED = 0.02         # the output at the end of each window within 2 % of VDD of a rail


class BenchError(Exception):
    pass


# ------------------------------------------------------------------ ngspice runner
@dataclass
class Run:
    deck: Path
    log: Path
    values: list[tuple[str, float]]     # every "name = value" line, in output order

    def get(self, name: str) -> float:
        hits = [v for n, v in self.values if n == name.lower()]
        if len(hits) != 1:
            raise BenchError(f"{self.deck}: measurement {name} {'missing' if not hits else 'repeated'} "
                             f"in ngspice's output ({self.log})")
        return hits[0]


_VALUE = re.compile(r"^\s*([A-Za-z_][\w#]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def run_ngspice(text: str, folder: Path, name: str) -> Run:
    """Run `text` with `ngspice -b` in its own folder (the kit's spinit as .spiceinit,
    one thread); fail naming the deck on any error or failed measurement."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    res = subprocess.run([kit.tool("ngspice"), "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    out = res.stdout + "\n" + res.stderr
    log.write_text(out)
    errors = [l.strip() for l in out.splitlines()
              if re.match(r"\s*(error|fatal)", l, re.I) or "failed!" in l or "Timestep too small" in l]
    if res.returncode != 0 or errors or not re.search(rf"^{DONE}\s*$", res.stdout, re.M):
        why = errors[0] if errors else f"exit {res.returncode}" + ("" if DONE in res.stdout else ", no end marker")
        raise BenchError(f"ngspice run of {deck} failed: {why} (log {log})")
    values = [(m.group(1).lower(), float(m.group(2))) for m in map(_VALUE.match, res.stdout.splitlines()) if m]
    return Run(deck, log, values)


def template(name: str) -> str:
    return (CASES / name).read_text()


def num(x: float) -> str:
    return f"{x:.6g}"


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()


# ------------------------------------------------------------------ the Liberty file, as read
@dataclass
class LibHeader:
    """What every bench reads from a Liberty file besides the values under test."""
    path: Path
    cell: str
    corner: str
    process: str
    temp: float
    vdd: float
    pct: dict[str, float]        # threshold name -> percent of VDD
    derate: float
    supply_pins: list[str]       # power and nwell pins: tied to the instance's VDD
    ground_pins: list[str]


@dataclass
class Lib(LibHeader):
    input: str
    output: str
    function: str
    sense: str
    tables: dict                 # kind -> (index_1, index_2, values)
    caps: dict[str, float]       # capacitance, rise_capacitance, fall_capacitance
    leakage: dict[str, float]    # when -> nW
    cell_leakage: float


THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")


def _s(x) -> str:
    return str(x).strip().strip('"')


def read_header(lib, path: Path) -> dict:
    """The conditions of a parsed Liberty file: corner, process, temp, vdd, pct, derate
    (the fields of Lib and of bench_ff.FfLib of those names)."""
    oc_name = _s(lib["default_operating_conditions"])
    oc = next((g for g in lib.get_groups("operating_conditions") if liberty._name(g) == oc_name), None)
    if oc is None:
        raise BenchError(f"{path}: no operating_conditions ({oc_name})")
    process = oc_name.split("_")[0]
    if process not in PROCESSES:
        raise BenchError(f"{path}: operating conditions {oc_name} name no process corner ({', '.join(PROCESSES)})")
    missing = [k for k in THRESHOLDS + ("slew_derate_from_library",) if k not in lib]
    if missing:
        raise BenchError(f"{path}: the header declares no {', '.join(missing)}")
    return dict(corner=oc_name, process=process, temp=float(oc["temperature"]), vdd=float(oc["voltage"]),
                pct={k: float(lib[k]) for k in THRESHOLDS}, derate=float(lib["slew_derate_from_library"]))


def power_pins(cell_group) -> tuple[list[str], list[str]]:
    """(supply pins, ground pins) of a cell group: power and n-well pins, ground and p-well pins."""
    pg = {liberty._name(g): _s(g["pg_type"]) for g in cell_group.get_groups("pg_pin")}
    return ([p for p, t in pg.items() if t in ("primary_power", "nwell")],
            [p for p, t in pg.items() if t in ("primary_ground", "pwell")])


def ramps(pct: dict[str, float], derate: float, slew: float) -> tuple[float, float]:
    """(rising, falling) duration of the linear ramp of a table slew: derate x slew
    lies between the slew thresholds."""
    thr = derate * slew
    return (thr / ((pct["slew_upper_threshold_pct_rise"] - pct["slew_lower_threshold_pct_rise"]) / 100),
            thr / ((pct["slew_upper_threshold_pct_fall"] - pct["slew_lower_threshold_pct_fall"]) / 100))


def read_lib(path: Path, cell: str = CELL) -> Lib:
    lib = liberty.read(path)
    header = read_header(lib, path)
    c = liberty.cell_group(lib, cell)
    supply, ground = power_pins(c)
    pins = {liberty._name(p): _s(p["direction"]) for p in c.get_groups("pin")}
    ins = [p for p, d in pins.items() if d == "input"]
    outs = [p for p, d in pins.items() if d == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise BenchError(f"{path}: {cell} is not a one-input one-output cell ({pins})")
    arcs = [a for a in liberty.arcs(lib, cell) if a[0] == outs[0] and a[1] == ins[0]]
    if len(arcs) != 1:
        raise BenchError(f"{path}: {cell} has {len(arcs)} arcs {ins[0]} -> {outs[0]}, not one")
    ip = liberty.pin_group(lib, cell, ins[0])
    return Lib(path=Path(path), cell=cell, **header, supply_pins=supply, ground_pins=ground, input=ins[0],
               output=outs[0], function=_s(liberty.pin_group(lib, cell, outs[0])["function"]),
               sense=arcs[0][2], tables=arcs[0][3],
               caps={k: float(ip[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")},
               leakage={_s(g["when"]): float(g["value"]) for g in c.get_groups("leakage_power")},
               cell_leakage=float(c["cell_leakage_power"]))


def evaluate(expr: str, env: dict[str, int]) -> int:
    """A Liberty boolean function (! ' & * space | + ^ parentheses) at one input state."""
    toks = re.findall(r"[A-Za-z_]\w*|[!'&*|+^()01]", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = disj()
            if take() != ")":
                raise BenchError(f"function {expr!r}: unbalanced parenthesis")
        elif t in ("0", "1"):
            v = int(t)
        elif t in env:
            v = env[t]
        else:
            raise BenchError(f"function {expr!r}: unknown pin {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def conj():
        v = atom()
        while peek() not in (None, ")", "|", "+", "^"):
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def disj():
        v = conj()
        while peek() in ("|", "+", "^"):
            op = take()
            w = conj()
            v = v ^ w if op == "^" else v | w
        return v

    v = disj()
    if peek() is not None:
        raise BenchError(f"function {expr!r}: unexpected {peek()!r}")
    return v


def when_state(when: str, pins: list[str]) -> dict[str, int]:
    """A leakage `when` of the form 'A', '!A', 'A&!B' as an input state."""
    state = {}
    for term in when.replace(" ", "").split("&"):
        name = term.lstrip("!")
        if name not in pins or name in state:
            raise BenchError(f"leakage when {when!r}: not a full state of {pins}")
        state[name] = 0 if term.startswith("!") else 1
    if set(state) != set(pins):
        raise BenchError(f"leakage when {when!r}: not a full state of {pins}")
    return state


# ------------------------------------------------------------------ points
@dataclass(frozen=True)
class Point:
    tag: str
    label: str
    slew: float     # ns
    load: float     # pF


def points(lib: Lib) -> list[Point]:
    """The smallest grid point, the largest, the geometric centre of grid cell
    (3, 2) (off the grid in both indices) and the datasheet's stated point."""
    i1, i2, _ = lib.tables["cell_rise"]
    for kind, (j1, j2, _) in lib.tables.items():
        if (j1, j2) != (i1, i2):
            raise BenchError(f"{lib.path}: {kind} has other indices than cell_rise")
    off = (math.sqrt(i1[3] * i1[4]), math.sqrt(i2[2] * i2[3]))
    s_slew, s_load = STATED[lib.corner]
    return [Point("pmin", "min [0][0]", i1[0], i2[0]),
            Point("pmax", f"max [{len(i1) - 1}][{len(i2) - 1}]", i1[-1], i2[-1]),
            Point("poff", "off-grid [3.5][2.5]", off[0], off[1]),
            Point("pstated", "datasheet", s_slew, s_load)]


# ------------------------------------------------------------------ the deck
@dataclass
class Timing:
    t_up: float      # ns
    t_down: float
    t_stop: float    # the last measurement
    tstep: float
    t_end: float     # the simulation's end: past t_stop, so that every measurement is inside it


def timing(lib: Lib) -> Timing:
    slews = lib.tables["cell_rise"][0]
    w = WINDOW_SLEWS * max(slews)
    tstep = min(slews) / STEPS_PER_SLEW
    return Timing(0.1 * w, 1.1 * w, 2.1 * w, tstep, 2.1 * w + 10 * tstep)


def connect(lib: Lib, ports: list[str], vdd_node: str, conn: dict[str, str]) -> str:
    """The subcircuit's ports in order, as nets: supply and well pins on `vdd_node`, ground
    pins on 0, the signal pins as `conn` says (bench_ff.FfLib serves as `lib` too)."""
    net = {**{p: vdd_node for p in lib.supply_pins}, **{p: "0" for p in lib.ground_pins}, **conn}
    missing = [p for p in ports if p not in net]
    if missing:
        raise BenchError(f"{lib.cell} ports {missing} are neither Liberty pins nor power pins of {lib.path}")
    return " ".join(net[p] for p in ports)


def deck(lib: Lib, netlist: Path) -> str:
    ports = subckt_ports(netlist, lib.cell)
    t = timing(lib)
    v, pct = lib.vdd, lib.pct
    lv = lambda k: num(pct[k] / 100 * v)
    blocks = []
    for p in points(lib):
        up, down = ramps(pct, lib.derate, p.slew)
        blocks.append(template("point.sp").format(
            tag=p.tag, label=f"{p.label} ({num(p.slew)} ns, {num(p.load)} pF)", cell=lib.cell,
            slew=num(p.slew), derate=num(lib.derate), load=num(p.load), vdd=num(v),
            rise_lo=num(pct["slew_lower_threshold_pct_rise"]), rise_hi=num(pct["slew_upper_threshold_pct_rise"]),
            fall_lo=num(pct["slew_lower_threshold_pct_fall"]), fall_hi=num(pct["slew_upper_threshold_pct_fall"]),
            ramp_up=num(up), ramp_down=num(down), t_up=num(t.t_up), t_up_end=num(t.t_up + up),
            t_down=num(t.t_down), t_down_end=num(t.t_down + down), t_stop=num(t.t_stop),
            ports=connect(lib, ports, f"vdd_{p.tag}", {lib.input: f"in_{p.tag}", lib.output: f"out_{p.tag}"}),
            in_rise_v=lv("input_threshold_pct_rise"), in_fall_v=lv("input_threshold_pct_fall"),
            out_rise_v=lv("output_threshold_pct_rise"), out_fall_v=lv("output_threshold_pct_fall"),
            rise_lo_v=lv("slew_lower_threshold_pct_rise"), rise_hi_v=lv("slew_upper_threshold_pct_rise"),
            fall_lo_v=lv("slew_lower_threshold_pct_fall"), fall_hi_v=lv("slew_upper_threshold_pct_fall")))
    prints = []
    for k, level in enumerate((0, 1)):
        tag = f"s{k}"
        blocks.append(template("static.sp").format(
            tag=tag, pin=lib.input, level=level, when=("" if level else "!") + lib.input, cell=lib.cell, vdd=num(v),
            ports=connect(lib, ports, f"vdd_{tag}", {lib.input: f"vdd_{tag}" if level else "0",
                                                     lib.output: f"out_{tag}"})))
        prints.append(f"print V{tag}dd#branch")
    return template("deck.sp").format(
        title=f"{lib.cell} Liberty bench, {lib.corner}: {lib.process} {num(lib.temp)} C {num(v)} V",
        model_lib=kit.spice_lib(), process=lib.process, temp=num(lib.temp), netlist=Path(netlist).resolve(),
        instances="\n".join(blocks), gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}",
        tstep=num(t.tstep) + "n", tstop=num(t.t_end) + "n", prints="\n".join(prints))


# ------------------------------------------------------------------ measuring
@dataclass
class Measured:
    corner: str
    sense: str
    points: dict[str, dict[str, float]]      # point tag -> figure -> value (ns, pJ, pF)
    leakage: dict[int, float]                # input level -> nW
    deck: Path | None = None


def measure(lib: Lib, netlist: Path, folder: Path) -> Measured:
    """One ngspice session: every point and both static states of `lib`'s corner."""
    r = run_ngspice(deck(lib, netlist), folder, f"bench_{lib.cell}_{lib.corner}")
    v, t, pct = lib.vdd, timing(lib), lib.pct
    senses, figs = set(), {}
    for p in points(lib):
        g = lambda name: r.get(f"{p.tag}_{name}")
        levels = [g("out_start"), g("out_between"), g("out_end")]
        for name, x in zip(("start", "between", "end"), levels):
            if min(abs(x), abs(x - v)) > SETTLED * v:
                raise BenchError(f"{r.deck}: point {p.tag}: output {x:.4g} V at the window's {name}, "
                                 f"not within {SETTLED:.0%} of a rail: the window is too short")
        hi = [x > v / 2 for x in levels]
        if hi[0] == hi[1] or hi[1] == hi[2]:
            raise BenchError(f"{r.deck}: point {p.tag}: the output does not follow the input ({levels})")
        senses.add("negative_unate" if hi[0] else "positive_unate")
        f = {}
        for win, t_in in (("up", g("in_up")), ("down", g("in_down"))):
            d = "rise" if (hi[0] if win == "down" else not hi[0]) else "fall"   # the output's direction
            lo_t, hi_t = g(f"{win}_{d}_lo"), g(f"{win}_{d}_hi")
            f[f"cell_{d}"] = g(f"{win}_out_{d}") - t_in
            f[f"{d}_transition"] = abs(hi_t - lo_t) / lib.derate
            w = (t.t_down - t.t_up if win == "up" else t.t_stop - t.t_down) * 1e-9
            energy = -v * (g(f"q_{win}") - g(f"i_{win}") * w)             # the source's current is < 0 when it delivers
            f[f"{d}_power"] = energy * 1e12 - 0.5 * p.load * v * v        # pJ (p.load in pF)
        f["cell_rise"], f["cell_fall"] = f["cell_rise"] * 1e9, f["cell_fall"] * 1e9
        f["rise_transition"], f["fall_transition"] = f["rise_transition"] * 1e9, f["fall_transition"] * 1e9
        f["rise_capacitance"] = -g("qin_up") / v * 1e12
        f["fall_capacitance"] = g("qin_down") / v * 1e12
        f["capacitance"] = (f["rise_capacitance"] + f["fall_capacitance"]) / 2
        figs[p.tag] = f
    if len(senses) != 1:
        raise BenchError(f"{r.deck}: the output goes both ways at different points")
    leak = {level: -r.get(f"vs{k}dd#branch") * v * 1e9 for k, level in enumerate((0, 1))}
    return Measured(lib.corner, senses.pop(), figs, leak, r.deck)


# ------------------------------------------------------------------ comparing
# Tolerances (|Liberty - bench| allowed).  The two benches share the physics
# and the conventions but not the numerics (time step, window, gmin, abstol):
# on the grid they agreed within 0.35 % everywhere when these were chosen
# (worst: fall_power, 0.5 V, [0][0], 0.32 %; cell_fall, 0.5 V, [0][0], 0.17 %).
TIME_REL_GRID = 0.01     # ~6x the worst seen; a factor 2, a rise/fall swap (11 % apart at
                         # 0.5 V [0][0], 48 % at 1.8 V) are far outside
TIME_REL_OFF = 0.05      # off the grid the Liberty means its bilinear interpolation: up to
                         # 2.7 % from the simulation here (transitions, 0.5 V), 3.6 % at the
                         # worst grid-cell centre per probefabric.liberty's docstring
TIME_FLOOR_STEPS = 1     # ... or one bench time step (0.5 ps at 1.8 V, 0.5 ns at 0.5 V): the
                         # resolution of a .meas crossing, for the 10 ps figures at 1.8 V
POWER_REL = 0.02         # ~6x the worst seen (0.32 %)
POWER_FLOOR_CV2 = 0.01   # ... or 1 % of 1/2 C_load VDD^2, the energy the convention moves per
                         # edge: fall_power is that less a small short-circuit energy, and
                         # crosses zero at large slews (1.8 V [7][0] is +0.18 fJ)
CAP_REL = 0.01           # the input charge of a full edge depends on the end states only (seen:
                         # within 0.06 % at every point, either corner); a doubling is 100 %
LEAK_REL = 0.01          # below the 6 % the old ngspice-gmin libs were off at A=1 (3.2x at A=0);
                         # the Liberty prints leakage to 1 fW: 0.44 % of the smallest state (0.114 pW)
TIME = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


@dataclass
class Row:
    entry: str
    corner: str
    point: str
    lib: float | str
    bench: float | str
    tol: float | None          # allowed |lib - bench|, same unit (None: must be equal)
    why: str = "equal"

    @property
    def ok(self) -> bool:
        if self.tol is None:
            return self.lib == self.bench
        return abs(self.lib - self.bench) <= self.tol

    @property
    def ratio(self) -> float | None:
        if self.tol is None or self.bench == 0:
            return None
        return self.lib / self.bench


def tolerance(entry: str, bench: float, *, on_grid: bool = True, load_pf: float = 0.0, vdd: float = 0.0,
              tstep_ns: float = 0.0) -> tuple[float, str]:
    """The allowed |Liberty - bench| of one figure (its unit), and the rule."""
    if entry in TIME:
        rel = TIME_REL_GRID if on_grid else TIME_REL_OFF
        floor = TIME_FLOOR_STEPS * tstep_ns
        return max(rel * abs(bench), floor), f"{rel:.0%} or {num(floor)} ns"
    if entry in POWER:
        floor = POWER_FLOOR_CV2 * 0.5 * load_pf * vdd * vdd
        return max(POWER_REL * abs(bench), floor), f"{POWER_REL:.0%} or {num(floor)} pJ"
    if entry.endswith("capacitance"):
        return CAP_REL * abs(bench), f"{CAP_REL:.0%}"
    if entry.startswith("leakage") or entry == "cell_leakage_power":
        return LEAK_REL * abs(bench), f"{LEAK_REL:.0%}"
    raise BenchError(f"no tolerance for {entry}")


def compare(lib: Lib, m: Measured) -> list[Row]:
    """Every entry of `lib` that the bench measured, as a row (entry, point, Liberty, bench)."""
    if lib.corner != m.corner:
        raise BenchError(f"{lib.path} is corner {lib.corner}, the measurement {m.corner}")
    rows = [Row("timing_sense", lib.corner, "input driven up", lib.sense, m.sense, None)]
    tstep = timing(lib).tstep
    for p in points(lib):
        f = m.points[p.tag]
        for kind in TIME + POWER:
            tab = liberty.interp(lib.tables[kind], p.slew, p.load)
            tol, why = tolerance(kind, f[kind], on_grid=p.tag != "poff", load_pf=p.load, vdd=lib.vdd,
                                 tstep_ns=tstep)
            rows.append(Row(kind, lib.corner, p.label, tab, f[kind], tol, why))
        for kind in ("rise_capacitance", "fall_capacitance", "capacitance"):
            tol, why = tolerance(kind, f[kind])
            rows.append(Row(kind, lib.corner, p.label, lib.caps[kind], f[kind], tol, why))
    levels = {}
    for when, value in lib.leakage.items():
        level = when_state(when, [lib.input])[lib.input]
        levels.setdefault(level, []).append(when)
        tol, why = tolerance("leakage", m.leakage[level])
        rows.append(Row(f"leakage[{when}]", lib.corner, f"{lib.input}={level}", value, m.leakage[level], tol, why))
    if sorted(levels) != [0, 1] or any(len(w) != 1 for w in levels.values()):
        rows.append(Row("leakage_power states", lib.corner, "when", ", ".join(lib.leakage),
                        f"!{lib.input}, {lib.input}", None))
    mean = sum(m.leakage.values()) / len(m.leakage)
    tol, why = tolerance("cell_leakage_power", mean)
    rows.append(Row("cell_leakage_power", lib.corner, "mean of states", lib.cell_leakage, mean, tol, why))
    return rows


def failures(rows: list[Row]) -> list[str]:
    return [f"{r.entry} {r.corner} {r.point}: Liberty {r.lib}, bench {r.bench} (tolerance {r.why})"
            for r in rows if not r.ok]


def table(rows: list[Row]) -> str:
    """The rows as a Markdown table."""
    out = ["| entry | corner | point | Liberty | bench | ratio | tolerance | |", "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        g = (lambda x: f"{x:.5g}") if r.tol is not None else str
        ratio = "" if r.ratio is None else f"{r.ratio:.4f}"
        out.append(f"| {r.entry} | {r.corner} | {r.point} | {g(r.lib)} | {g(r.bench)} | {ratio} | {r.why} | "
                   f"{'ok' if r.ok else 'FAIL'} |")
    return "\n".join(out)


# ------------------------------------------------------------------ VDDmin, a second definition
VDDMIN_PROCESSES = ("tt", "ss")
VDDMIN_TEMP = 25.0
VECTORS = (0, 1, 1, 0, 0, 1, 0)     # the input per vector: both edges twice, both holds
PERIOD_NS = 1000.0                  # one vector per microsecond: 1 MHz
EDGE_NS = 1.0                       # the ideal ramp's edge
SAMPLE_BEFORE_NS = 1.0              # the output is sampled this long before the next vector
FANOUT = 4
SWING = 0.10                        # full swing: within 10 % of VDD of the expected rail
VDD_STEP = 0.01


@dataclass
class VddminSweep:
    process: str
    vddmin: float                   # the lowest VDD of the unbroken passing run from the top
    first_fail: float               # the step below it
    steps: list[tuple[float, float, str]]    # (VDD, worst sample's distance from its rail / VDD, where)
    deck: Path

    @property
    def crossing(self) -> float:
        """Where the worst distance crosses SWING between vddmin and first_fail
        (log-linear: subthreshold currents go exponentially with VDD)."""
        d = {v: w for v, w, _ in self.steps}
        a, b = math.log(d[self.vddmin]), math.log(d[self.first_fail])
        return self.vddmin - (self.vddmin - self.first_fail) * (math.log(SWING) - a) / (b - a)


VDDMIN_STEPS = 1     # the re-measured VDDmin may be one 10 mV step off the stated, either way


def vddmin_problems(measured: float, stated: float) -> list[str]:
    """The re-measured VDDmin against the stated one.  Both drive the cell through an
    extracted inv_1 from an ideal edge into an FO4 load, so they measure the same figure;
    the decks differ in their edges' timing, sampling and solver steps, which can move
    the last passing step by one."""
    lo, hi = round(stated - VDDMIN_STEPS * VDD_STEP, 3), round(stated + VDDMIN_STEPS * VDD_STEP, 3)
    if not lo - 1e-9 <= measured <= hi + 1e-9:
        return [f"re-measured VDDmin {measured:.2f} V outside [{lo:.2f}, {hi:.2f}] V (stated {stated:.2f} V)"]
    return []


def vddmin_deck(lib: Lib, netlist: Path, process: str, v_top: float, count: int,
                load: Lib, load_netlist: Path) -> str:
    """`lib`/`netlist`: the cell under test; `load`/`load_netlist`: LOAD_CELL's (its pins
    from its own Liberty entry, the same file)."""
    ports = subckt_ports(netlist, lib.cell)
    load_ports = subckt_ports(load_netlist, load.cell)
    raw = [1 - v for v in VECTORS]          # the driver inverts: the ramp carries the complement
    pwl = [(0.0, raw[0])]
    for k in range(1, len(raw)):
        pwl += [(k * PERIOD_NS, raw[k - 1]), (k * PERIOD_NS + EDGE_NS, raw[k])]
    loads = [f"Xload{k} " + connect(load, load_ports, "vdd", {load.input: "out", load.output: f"load_out{k}"})
             + f" {load.cell}" for k in range(FANOUT)]
    netlists = dict.fromkeys(Path(n).resolve() for n in (netlist, load_netlist))
    samples = [f".meas tran sample{k} find v(out) at={num((k + 1) * PERIOD_NS - SAMPLE_BEFORE_NS)}n"
               for k in range(len(VECTORS))]
    return template("vddmin.sp").format(
        title=f"{lib.cell} VDDmin through an extracted {load.cell}, FO{FANOUT}, {process} {num(VDDMIN_TEMP)} C",
        cell=lib.cell, load_cell=load.cell, edge=num(EDGE_NS), fanout=FANOUT, period=num(PERIOD_NS),
        before=num(SAMPLE_BEFORE_NS), model_lib=kit.spice_lib(), process=process, temp=num(VDDMIN_TEMP),
        includes="\n".join(f".include {n}" for n in netlists),
        v_top=num(v_top), step=num(VDD_STEP), count=count,
        pwl=" ".join(f"{num(t)}n {x}" for t, x in pwl),
        dut_ports=connect(lib, ports, "vdd", {lib.input: "in", lib.output: "out"}),
        loads="\n".join(loads), samples="\n".join(samples),
        driver="Xdrv " + connect(load, load_ports, "vdd", {load.input: "in_raw", load.output: "in"}) + f" {load.cell}",
        tstep=num(PERIOD_NS / 500) + "n", tstop=num(len(VECTORS) * PERIOD_NS) + "n")


def vddmin_sweep(lib: Lib, netlist: Path, process: str, folder: Path, v_top: float, count: int,
                 load: Lib, load_netlist: Path) -> VddminSweep:
    """VDD from v_top down in 10 mV steps (count steps) in one ngspice session."""
    r = run_ngspice(vddmin_deck(lib, netlist, process, v_top, count, load, load_netlist), folder,
                    f"vddmin_{lib.cell}_{process}")
    groups: list[list[tuple[str, float]]] = []
    for name, x in r.values:
        if name == "bench_vdd":
            groups.append([])
        elif name.startswith("sample") and groups:
            groups[-1].append((name, x))
    if len(groups) != count or any(len(g) != len(VECTORS) for g in groups):
        raise BenchError(f"{r.deck}: {len(groups)} of {count} VDD steps reported in full")
    want = [evaluate(lib.function, {lib.input: a}) for a in VECTORS]
    steps = []
    for k, g in enumerate(groups):
        vdd = round(v_top - k * VDD_STEP, 3)
        dist = [((vdd - x) if w else x) / vdd for (_, x), w in zip(g, want)]     # from the expected rail
        n = max(range(len(dist)), key=dist.__getitem__)
        steps.append((vdd, max(dist[n], 1e-9), f"vector {n}: want {want[n]}, got {g[n][1]:.3g} V"))
    if steps[0][1] > SWING:
        raise BenchError(f"{r.deck}: fails at the top of the range, {v_top} V ({steps[0][2]}): raise the range")
    vmin = fail = None
    for vdd, worst, _ in steps:
        if worst > SWING:
            fail = vdd
            break
        vmin = vdd
    if fail is None:
        raise BenchError(f"{r.deck}: passes down to the bottom of the range, {steps[-1][0]} V: lower the range")
    return VddminSweep(process, vmin, fail, steps, r.deck)


# ------------------------------------------------------------------ the 11-stage ring oscillator
RING_STAGES = 11
RING_PROCESSES = ("tt", "ss")
RING_TEMP = 25.0
RING_VDDS = (1.8, 0.5)            # the stated points of frequency and energy
KICK_NODE = 1                     # the pulse pulls charge out of ring1 ...
MEAS_NODE = 6                     # ... and the cycles are counted on ring6, five stages on
KICK_C_FF = 1.0                   # kick charge = 1 fF x VDD (a ring node holds a few fF)
KICK_AT_PS, KICK_PS = 1.0, 10.0   # the pulse: 1 ps edges, 10 ps of full current
SKIP_CYCLES = 3                   # start-up cycles on the measuring node, not measured
MEASURED_CYCLES = 5
RING_SPAN = SKIP_CYCLES + MEASURED_CYCLES + 4    # the measuring run: estimated periods
RING_STEPS = 300                  # time steps per estimated period in the measuring run
PILOT_SPAN, PILOT_STEPS, PILOT_RISES = 30, 20, 4
ESCALATE = 10.0                   # a pilot with too few crossings: the estimate x 10
MAX_PILOTS = 6                    # per point: 10^5 above the first estimate
FIRST_ESTIMATE_S = 20e-12         # below any 11-stage ring at 1.8 V (22 inverter delays)
CARRY = 0.3                       # each later point starts from the period before x 0.3
RING_HIGH, RING_LOW = 0.9, 0.1    # full swing: every node's max > 90 %, min < 10 % of VDD
LOWEST_STEPS = (2, 1, 0, -1, -2)  # around the stated lowest swinging VDD, in VDD_STEPs: the
                                  # stated value and one step below judge it; the others are
                                  # what a stated value one or two steps off would be judged on
# Tolerances of the ring against the stated figures.  The two benches share the
# physics (cell, models, ring, 25 C) and differ in the start, the measuring node,
# the cycles measured and the time step; when these were chosen they agreed within
# 0.05 % in frequency (1.8 V, both corners) and 0.14 % in energy (ss 0.5 V).  What
# is left is numerics: at 150 or 200 steps per period instead of 300 the worst was
# 0.06 % and 0.30 %, and abstol 1e-15 with reltol 1e-4 moves ss 0.5 V to 0.06 %.
RING_FREQ_REL = 0.005             # 8x the worst seen; a 10 % error is 20x outside
RING_ENERGY_REL = 0.01            # 3x the worst of any variant; a factor 2 is 100x outside


@dataclass
class RingPoint:
    vdd: float
    period_s: float | None        # None: no oscillation found by the pilots
    last_period_s: float | None   # the last measured cycle alone (start-up over?)
    energy_j: float | None        # per cycle per stage
    high: float | None            # the lowest node maximum over the measured cycles / VDD
    low: float | None             # the highest node minimum / VDD
    pilots: int

    @property
    def freq_hz(self) -> float | None:
        return None if self.period_s is None else 1.0 / self.period_s

    @property
    def full_swing(self) -> bool:
        return self.high is not None and self.high > RING_HIGH and self.low < RING_LOW


def ring_node(k: int) -> str:
    return f"ring{(k - 1) % RING_STAGES + 1}"


def ring_deck(lib: Lib, netlist: Path, process: str, vdds: list[float]) -> str:
    ports = subckt_ports(netlist, lib.cell)
    instances = [f"Xstage{k} " + connect(lib, ports, "vdd", {lib.input: ring_node(k), lib.output: ring_node(k + 1)})
                 + f" {lib.cell}" for k in range(1, RING_STAGES + 1)]
    swing = []
    for k in range(1, RING_STAGES + 1):
        swing += [f"    meas tran ring_max{k} max v({ring_node(k)}) from=$&t_first to=$&t_last",
                  f"    meas tran ring_min{k} min v({ring_node(k)}) from=$&t_first to=$&t_last"]
    kick = [KICK_AT_PS, KICK_AT_PS + 1, KICK_AT_PS + KICK_PS, KICK_AT_PS + KICK_PS + 1]
    return template("ring.sp").format(
        title=f"{RING_STAGES}-stage ring of {lib.cell}, {process} {num(RING_TEMP)} C", stages=RING_STAGES, cell=lib.cell,
        temp=num(RING_TEMP), process=process, model_lib=kit.spice_lib(), netlist=Path(netlist).resolve(),
        kick_c=num(KICK_C_FF), kick_node=ring_node(KICK_NODE), kick_ps=num(KICK_PS), kick_at_ps=num(KICK_AT_PS),
        meas_node=ring_node(MEAS_NODE), meas_stages=MEAS_NODE - KICK_NODE, v_first=num(vdds[0]),
        instances="\n".join(instances), kick_t0=num(kick[0]), kick_t1=num(kick[1]), kick_t2=num(kick[2]),
        kick_t3=num(kick[3]), kick_s_per_v=num(KICK_C_FF * 1e-15 / (KICK_PS * 1e-12)),
        max_pilots=MAX_PILOTS, pilot_span=PILOT_SPAN, pilot_steps=PILOT_STEPS, pilot_rises=PILOT_RISES,
        escalate=num(ESCALATE), first_estimate=num(FIRST_ESTIMATE_S), carry=num(CARRY), span=RING_SPAN,
        steps=RING_STEPS, r_first=SKIP_CYCLES + 1, r_before_last=SKIP_CYCLES + MEASURED_CYCLES,
        r_last=SKIP_CYCLES + MEASURED_CYCLES + 1, cycles=MEASURED_CYCLES,
        vdds=" ".join(num(v) for v in vdds), count=len(vdds), swing="\n".join(swing))


def ring_session(lib: Lib, netlist: Path, process: str, vdds: list[float], folder: Path) -> list[RingPoint]:
    """One ngspice session: the ring at each of `vdds` (going down), in order."""
    if list(vdds) != sorted(vdds, reverse=True):
        raise BenchError(f"ring VDDs {vdds}: not going down (each point starts from the period before)")
    r = run_ngspice(ring_deck(lib, netlist, process, list(vdds)), folder, f"ring_{process}")
    groups: list[dict[str, float]] = []
    for name, x in r.values:
        if name == "bench_vdd":
            groups.append({})
        if groups:
            groups[-1][name] = x
    if [round(g["bench_vdd"], 3) for g in groups] != [round(v, 3) for v in vdds]:
        raise BenchError(f"{r.deck}: VDD points {[g['bench_vdd'] for g in groups]} reported for {list(vdds)}")
    pts = []
    for g in groups:
        v = g["bench_vdd"]
        if g.get("bench_estimate", -1) < 0:
            pts.append(RingPoint(v, None, None, None, None, None, int(g["bench_pilots"])))
            continue
        span = g["t_last"] - g["t_first"]
        pts.append(RingPoint(v, span / MEASURED_CYCLES, g["t_last"] - g["t_before_last"],
                             -v * g["q_vdd"] / (MEASURED_CYCLES * RING_STAGES),
                             min(g[f"ring_max{k}"] for k in range(1, RING_STAGES + 1)) / v,
                             max(g[f"ring_min{k}"] for k in range(1, RING_STAGES + 1)) / v,
                             int(g["bench_pilots"])))
    return pts


def ring_vdds(stated_corner: dict) -> list[float]:
    """The points of one corner's session: the stated supplies of frequency and
    energy, then LOWEST_STEPS around the stated lowest swinging VDD (going down)."""
    low = stated_corner["lowest_swing_v"]
    return [*RING_VDDS, *(round(low + k * VDD_STEP, 3) for k in LOWEST_STEPS)]


def ring_at(points: list[RingPoint], vdd: float) -> RingPoint | None:
    return next((p for p in points if abs(p.vdd - vdd) < 1e-6), None)


def ring_problems(stated_point: dict, p: RingPoint) -> list[str]:
    """Failures (each naming its check) of a bench point against the stated
    {"freq_hz", "energy_fj"} at its VDD; the ring must swing fully there."""
    if p.period_s is None:
        return [f"ring frequency {p.vdd:.2f} V: no oscillation in {p.pilots} pilot runs"]
    why = []
    for check, bench, stated, unit, rel in (
            ("ring frequency", p.freq_hz, stated_point["freq_hz"], "Hz", RING_FREQ_REL),
            ("ring energy", p.energy_j * 1e15, stated_point["energy_fj"], "fJ", RING_ENERGY_REL)):
        if not abs(stated - bench) <= rel * abs(bench):
            why.append(f"{check} {p.vdd:.2f} V: stated {stated:.5g} {unit}, bench {bench:.5g} {unit} "
                       f"({100 * (stated / bench - 1):+.2f} %, tolerance {100 * rel:g} %)")
    if not p.full_swing:
        why.append(f"ring swing {p.vdd:.2f} V: not full (lowest max {100 * p.high:.1f} %, highest min "
                   f"{100 * p.low:.1f} % of VDD)")
    return why


def ring_lowest_problems(stated_v: float, points: list[RingPoint]) -> list[str]:
    """Failures of a stated lowest full-swing VDD: the bench must swing fully at
    it and not one VDD_STEP below it (both must be among the bench's points)."""
    below_v = round(stated_v - VDD_STEP, 3)
    at, below = ring_at(points, stated_v), ring_at(points, below_v)
    if at is None:
        return [f"ring lowest VDD: the bench has no point at the stated {stated_v:.2f} V"]
    if not at.full_swing:
        return [f"ring lowest VDD: no full swing at the stated {stated_v:.2f} V"
                + ("" if at.high is None else f" (lowest max {100 * at.high:.1f} %, highest min "
                                               f"{100 * at.low:.1f} % of VDD)")]
    if below is None:
        return [f"ring lowest VDD: the bench has no point at {below_v:.2f} V, one step below the stated"]
    if below.full_swing:
        return [f"ring lowest VDD: still full swing at {below_v:.2f} V, one step below the stated "
                f"{stated_v:.2f} V"]
    return []


def ring_table(process: str, stated_corner: dict, points: list[RingPoint]) -> str:
    """Stated against bench, as a Markdown table."""
    out = [f"| {process} | VDD | stated | bench | stated/bench | swing (max, min) |", "|---|---|---|---|---|---|"]
    for p in points:
        sp = stated_corner.get(f"{p.vdd:.2f}")
        swing = "no oscillation" if p.high is None else \
            f"{100 * p.high:.1f} %, {100 * p.low:.1f} % ({'full' if p.full_swing else 'not full'})"
        if sp:
            out.append(f"| frequency | {p.vdd:.2f} V | {sp['freq_hz']:.5g} Hz | {p.freq_hz:.5g} Hz | "
                       f"{sp['freq_hz'] / p.freq_hz:.5f} | {swing} |")
            out.append(f"| energy/cycle/stage | {p.vdd:.2f} V | {sp['energy_fj']:.5g} fJ | "
                       f"{p.energy_j * 1e15:.5g} fJ | {sp['energy_fj'] / (p.energy_j * 1e15):.5f} | |")
        else:
            mark = " (stated lowest)" if abs(p.vdd - stated_corner["lowest_swing_v"]) < 1e-6 else ""
            freq = "" if p.freq_hz is None else f"{p.freq_hz:.5g} Hz"
            out.append(f"| swing{mark} | {p.vdd:.2f} V | | {freq} | | {swing} |")
    return "\n".join(out)
