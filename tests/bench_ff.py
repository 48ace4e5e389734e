"""An independent bench for the flip-flop saff_nand_1's Liberty entries.

Written apart from probefabric/liberty.py, like tests/bench_inv.py, whose runner,
Liberty header reader, rows and tolerances it shares: it imports only the Liberty
READER (probefabric.liberty.read, cell_group, _name, interp), probefabric.kit and
the datasheet's stated point (probefabric.docs.STATED); the device under test is
an argument (tests/test_bench.py passes the Magic-extracted R+C netlist of
probefabric.sim.extracted).  Its decks are the readable templates
tests/cases/bench/ff_*.sp, filled with str.format; its measurements are read back
from ngspice's own output.

What the bench reads from the Liberty file and nothing else: the operating
conditions, the thresholds and slew derate of the header, the signal pins and
power pins, and the indices of the clk->Q tables (the largest CLK slew sets the
arcs' windows) and of each compared table (to interpolate at the point).  The pin
roles are the bench's own knowledge of the cell (CLOCK, DATA, FOLLOWS), checked by
the simulation.  Everything under test (tables, capacitances, leakages and the
words: clock, ff group, functions, timing types and senses) is only compared
with, so a damaged copy of the file gives the same decks (tests/test_bench.py
asserts it).  No deck sets an initial condition: at power-up the NAND latch may
sit between the rails, so every instance is judged only after a rising CLK edge
has set its state.

One point per corner, the datasheet's stated one (STATED: the CLK and D slew, and
the load on every output); three ngspice sessions per corner:
  arcs (ff_arcs.sp)    instance t captures D = 0, 1, 0 on three rising CLK edges;
                       c0 and c1 hold D at 0 or 1, so their edges after the first
                       leave the outputs as they are.  Windows of ARC_WINDOW_SLEWS
                       x the largest CLK slew of the tables.
  leakage (ff_leakage.sp)  every state (CLK, D, Q), reached by its own CLK and D
                       edges, then VDD x the supply current after LEAK_END_S.
  constraints (ff_constraints.sp), after the arcs: time unit u = the slowest
                       clk->Q of the arcs (at least UNIT_RAMPS input ramps);
                       instances sr, sf, hr, hf, run 0 at the safe end (their
                       reference clk->Q), then BISECT_STEPS runs, each halving the
                       bracket of D's offset (ngspice `alter` of D's PWL).
The arcs and leakage sessions run side by side (measure()).
Measured:
  active edge       the CLK edge after which the outputs of t change -> timing_type
                    rising_edge on Q and QB, setup_rising/hold_rising on D,
                    ff clocked_on "CLK", clock true on CLK (false on D)
  next_state        the value the outputs of t take is D's at that edge -> "D";
                    Q follows it, QB its complement -> functions IQ and IQN
  timing_sense      Q rises on one edge and falls on another -> non_unate
  cell_rise/fall    CLK at input_threshold_pct_rise to the output at output_threshold_pct_*
  *_transition      the output between the slew thresholds, over slew_derate
  setup, hold       per D edge: the offset of D's threshold crossing from CLK's at
                    which Q's clk->Q has grown by PUSH_OUT over its reference, and
                    Q ends at the captured value (setup: D before the edge; hold:
                    D after it; positive = away from the edge)
  CLK capacitance   charge from the CLK source over its rise (fall) window / VDD
                    on an edge that leaves the outputs as they are; capacitance
                    the mean of the two; the mean over D = 0 and D = 1
  CLK rise/fall_power  energy from VDD over the window of a CLK edge that leaves
                    the outputs as they are (D held), less the window x the static
                    power of the state it leads to (the leakage session); per D,
                    compared per `when` group (no `when`: the mean over D)
  leakage[when]     every (CLK, D, Q); cell_leakage_power the mean over the 8
"""
from __future__ import annotations

import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import bench_inv as B
from bench_inv import BenchError, Row, num
from probefabric import kit, liberty
from probefabric.docs import STATED

CELL = "saff_nand_1"
CORNERS = B.CORNERS
# The pin roles: the bench's own knowledge of the cell, checked by the simulation
# (the file's clock, ff and function words are under test, so the deck cannot come from them).
CLOCK, DATA = "CLK", "D"
FOLLOWS = {"Q": True, "QB": False}      # output -> takes D's value (True) or its complement
BISECT_OUTPUT = "Q"                     # the output whose clk->Q push-out judges setup and hold

# the simulation's own settings
GMIN, ABSTOL = B.GMIN, B.ABSTOL
STEPS_PER_SLEW = 10        # arcs' time step: the stated slew / 10 (4 ps at 1.8 V; at / 20 the
                           # figures moved < 0.05 ps and 0.05 %)
CONSTRAINT_STEPS_PER_SLEW = 5   # constraints' time step: the stated slew / 5 (8 ps at 1.8 V)
ARC_WINDOW_SLEWS = 10      # arcs windows: 10 x the largest CLK slew of the clk->Q tables
                           # (the outputs settle within 2 % of a rail in each, checked)
UNIT_RAMPS = 2             # constraints' time unit u: the slowest clk->Q, at least 2 input ramps
SETTLED = B.SETTLED
PUSH_OUT = 0.10            # setup/hold criterion: clk->Q at most 10 % over its reference
BISECT_SPAN_UNITS = 2      # D's edge from -2 u (fails) to +2 u (passes) off the CLK edge
BISECT_STEPS = 12          # halvings: a bracket of 4 u / 4096 (0.4 ps at 1.8 V)
HOLD_PREP_UNITS = 1.5      # hold instances: D moves to the value to capture 1.5 u after c1
LEAK_END_S = 10e-3         # leakage read after 10 ms ...
LEAK_EARLY_S = 3e-3        # ... and at 3 ms: the two within LEAK_SETTLED_REL
LEAK_SETTLED_REL = 1e-3    # (seen: 1e-5 or better at both corners; 1 ms is 0.1 % off)
LEAK_STEPS = 1000          # leakage run: at most 10 us steps (edges are breakpoints)

CONSTRAINT_SESSIONS = (("sr", "sf"), ("hr", "hf"))   # side by side, two instances each
CONSTRAINT_CASES = {       # tag -> (setup or hold, D's direction)
    "sr": ("setup", "rise"), "sf": ("setup", "fall"), "hr": ("hold", "rise"), "hf": ("hold", "fall")}


# ------------------------------------------------------------------ the Liberty file, as read
@dataclass
class Table:
    variables: tuple[str, ...]      # from its template
    index: tuple[list[float], ...]
    values: list[list[float]]


@dataclass
class Timing:
    pin: str
    related: str
    timing_type: str
    sense: str | None
    tables: dict[str, Table]


@dataclass
class PinPower:
    when: str | None
    related: str | None
    tables: dict[str, Table]


@dataclass
class FfLib:
    path: Path
    corner: str
    process: str
    temp: float
    vdd: float
    pct: dict[str, float]
    derate: float
    supply_pins: list[str]
    ground_pins: list[str]
    pins: dict[str, str]                  # signal pin -> direction
    clock: dict[str, str]                 # input pin -> its `clock` word ("false" when absent)
    ff: dict[str, str] | None             # state, state_n, clocked_on, next_state
    functions: dict[str, str]             # output -> function
    timings: list[Timing]
    caps: dict[str, dict[str, float]]     # input pin -> capacitance, rise_capacitance, fall_capacitance
    pin_power: dict[str, list[PinPower]]  # pin -> its internal_power groups
    leakage: dict[str, float]             # when -> nW
    cell_leakage: float

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "output"]

    def timing(self, pin: str, related: str = CLOCK) -> list[Timing]:
        return [t for t in self.timings if t.pin == pin and t.related == related]


def _templates(lib) -> dict[str, tuple[tuple[str, ...], dict]]:
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            variables = tuple(B._s(g[f"variable_{k}"]) for k in (1, 2, 3) if f"variable_{k}" in g)
            out[liberty._name(g)] = (variables, g)
    return out


def _array(g, name: str) -> list[list[float]]:
    import numpy as np
    return [list(map(float, r)) for r in np.atleast_2d(g.get_array(name))]


def _table(g, templates, path: Path) -> Table:
    name = liberty._name(g)
    if name not in templates:
        raise BenchError(f"{path}: table {g.group_name} ({name}) has no template")
    variables, tg = templates[name]
    index = tuple((_array(g, f"index_{k}") if f"index_{k}" in g else _array(tg, f"index_{k}"))[0]
                  for k in range(1, len(variables) + 1))
    values = _array(g, "values")
    shape = (len(index[0]), len(index[1]) if len(index) > 1 else 1)
    got = (len(values), len(values[0])) if len(index) > 1 else (len(values[0]), 1)
    if got != shape:
        raise BenchError(f"{path}: table {g.group_name} ({name}) has {got} values for indices {shape}")
    return Table(variables, index, values)


def read_ff_lib(path: Path, cell: str = CELL) -> FfLib:
    lib = liberty.read(path)
    header = B.read_header(lib, path)
    c = liberty.cell_group(lib, cell)
    supply, ground = B.power_pins(c)
    templates = _templates(lib)
    pins = {liberty._name(p): B._s(p["direction"]) for p in c.get_groups("pin")}
    if sorted(p for p, d in pins.items() if d == "input") != sorted((CLOCK, DATA)):
        raise BenchError(f"{path}: {cell} inputs {sorted(pins)} are not the bench's {CLOCK} and {DATA}")
    ffs = c.get_groups("ff")
    ff = None
    if len(ffs) == 1:
        ff = {"state": B._s(ffs[0].args[0]), "state_n": B._s(ffs[0].args[1]) if len(ffs[0].args) > 1 else "",
              "clocked_on": B._s(ffs[0]["clocked_on"]), "next_state": B._s(ffs[0]["next_state"])}
    timings, caps, pin_power, functions, clock = [], {}, {}, {}, {}
    for p in c.get_groups("pin"):
        name = liberty._name(p)
        if pins[name] == "input":
            clock[name] = B._s(p["clock"]) if "clock" in p else "false"
            caps[name] = {k: float(p[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance") if k in p}
        else:
            functions[name] = B._s(p["function"]) if "function" in p else ""
        for t in p.get_groups("timing"):
            timings.append(Timing(name, B._s(t["related_pin"]), B._s(t["timing_type"]) if "timing_type" in t else "",
                                  B._s(t["timing_sense"]) if "timing_sense" in t else None,
                                  {g.group_name: _table(g, templates, path) for g in t.groups}))
        pin_power[name] = [PinPower(B._s(g["when"]) if "when" in g else None,
                                    B._s(g["related_pin"]) if "related_pin" in g else None,
                                    {t.group_name: _table(t, templates, path) for t in g.groups})
                           for g in p.get_groups("internal_power")]
    return FfLib(path=Path(path), **header, supply_pins=supply, ground_pins=ground, pins=pins, clock=clock, ff=ff,
                 functions=functions, timings=timings, caps=caps, pin_power=pin_power,
                 leakage={B._s(g["when"]): float(g["value"]) for g in c.get_groups("leakage_power")},
                 cell_leakage=float(c["cell_leakage_power"]))


# ------------------------------------------------------------------ the point
@dataclass(frozen=True)
class Point:
    slew: float     # ns, CLK and D
    load: float     # pF, on every output


def point(lib: FfLib) -> Point:
    slew, load = STATED[lib.corner]
    return Point(slew, load)


def _variable_value(var: str, p: Point) -> float:
    if var in ("input_net_transition", "input_transition_time", "constrained_pin_transition",
               "related_pin_transition"):
        return p.slew
    if var == "total_output_net_capacitance":
        return p.load
    raise BenchError(f"table variable {var}: the bench has no value for it")


def _interp1(index: list[float], values: list[float], x: float) -> float:
    k = max(0, min(len(index) - 2, next((n for n in range(len(index) - 1) if x <= index[n + 1]), len(index) - 2)))
    f = (x - index[k]) / (index[k + 1] - index[k])
    return values[k] * (1 - f) + values[k + 1] * f


def at_point(t: Table, p: Point) -> tuple[float, bool]:
    """The table's value at the point (bilinear inside the grid) and whether the point is a grid point."""
    xs = [_variable_value(v, p) for v in t.variables]
    on_grid = all(any(abs(x - i) <= 1e-9 * max(abs(x), 1e-12) for i in idx) for x, idx in zip(xs, t.index))
    if len(xs) == 1:
        return _interp1(t.index[0], t.values[0], xs[0]), on_grid
    return liberty.interp((t.index[0], t.index[1], t.values), xs[0], xs[1]), on_grid


# ------------------------------------------------------------------ stimuli
def pwl(points: list[tuple[float, float]], unit: str = "n") -> str:
    return " ".join(f"{num(t)}{unit} {num(v)}" for t, v in points)


def edges(v0: float, changes: list[tuple[float, float, float]]) -> list[tuple[float, float]]:
    """A PWL from level v0 through (start, duration, new level) ramps."""
    pts, level = [(0.0, v0)], v0
    for start, dur, new in changes:
        if start <= pts[-1][0]:
            raise BenchError(f"stimulus edges overlap at {start} ns")
        pts += [(start, level), (start + dur, new)]
        level = new
    return pts


@dataclass
class Scale:
    """Times of one corner (ns)."""
    slew: float
    load: float
    up: float           # the ramp of the stated slew, rising ...
    down: float         # ... and falling
    vdd: float
    pct: dict[str, float]

    def clk_th(self, start: float) -> float:
        """When a rising CLK ramp starting at `start` crosses input_threshold_pct_rise."""
        return start + self.up * self.pct["input_threshold_pct_rise"] / 100

    def lead(self, rising: bool) -> float:
        """From the start of a D ramp to its input threshold crossing."""
        if rising:
            return self.up * self.pct["input_threshold_pct_rise"] / 100
        return self.down * (1 - self.pct["input_threshold_pct_fall"] / 100)

    def clock(self, rises: list[float], falls: list[float]) -> str:
        ev = sorted([(t, self.up, self.vdd) for t in rises] + [(t, self.down, 0.0) for t in falls])
        return pwl(edges(0.0, ev))


def scale(lib: FfLib) -> Scale:
    p = point(lib)
    up, down = B.ramps(lib.pct, lib.derate, p.slew)
    return Scale(p.slew, p.load, up, down, lib.vdd, lib.pct)


def _flop(lib: FfLib, ports: list[str], tag: str, what: str, clk: str, d: str, load: float) -> str:
    conn = {CLOCK: f"clk_{tag}", DATA: f"d_{tag}", **{o: f"{o.lower()}_{tag}" for o in lib.outputs}}
    loads = "\n".join(f"C{tag}{o.lower()} {o.lower()}_{tag} 0 {num(load)}p" for o in lib.outputs)
    return B.template("ff_flop.sp").format(tag=tag, what=what, vdd=num(lib.vdd), clk=clk, d=d, cell=CELL,
                                           ports=B.connect(lib, ports, f"vdd_{tag}", conn, CELL), loads=loads)


def _header(lib: FfLib, netlist: Path, session: str) -> dict:
    return dict(title=f"{CELL} Liberty bench {session}, {lib.corner}: {lib.process} {num(lib.temp)} C {num(lib.vdd)} V",
                model_lib=kit.spice_lib(), process=lib.process, temp=num(lib.temp), netlist=Path(netlist).resolve(),
                gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}")


# ------------------------------------------------------------------ the arcs session
@dataclass
class ArcTimes:
    window: float       # ns
    e: list[float]      # rising CLK edge starts
    f: list[float]      # falling
    t_d: list[float]    # instance t: D rises, falls
    stop: float
    tstep: float


def arc_times(lib: FfLib) -> ArcTimes:
    """Windows of ARC_WINDOW_SLEWS x the largest CLK slew of the clk->Q tables (an index)."""
    clk_slews = {x for o in lib.outputs for t in lib.timing(o) for tab in t.tables.values()
                 for var, idx in zip(tab.variables, tab.index) if var == "input_net_transition" for x in idx}
    if not clk_slews:
        raise BenchError(f"{lib.path}: no clk->Q table indexed by input_net_transition")
    w = ARC_WINDOW_SLEWS * max(clk_slews)
    e1 = 0.2 * w
    e = [e1, e1 + 2 * w, e1 + 4 * w]
    f = [x + w for x in e]
    return ArcTimes(w, e, f, [f[0] + w / 2, f[1] + w / 2], f[2] + w, point(lib).slew / STEPS_PER_SLEW)


ARC_SAMPLES = ("f1", "e2", "f2", "e3", "f3", "end")     # output levels: after e1, before and after each edge
THRESHOLDS = {"out_rise": "output_threshold_pct_rise", "out_fall": "output_threshold_pct_fall",
              "rise_lo": "slew_lower_threshold_pct_rise", "rise_hi": "slew_upper_threshold_pct_rise",
              "fall_lo": "slew_lower_threshold_pct_fall", "fall_hi": "slew_upper_threshold_pct_fall"}


def arcs_deck(lib: FfLib, netlist: Path) -> str:
    ports = B.subckt_ports(netlist, CELL)
    s, at = scale(lib), arc_times(lib)
    v, e, f = lib.vdd, at.e, at.f
    clk = s.clock(e, f)
    blocks = [_flop(lib, ports, "t", "D = 0, 1, 0 captured on e1, e2, e3", clk,
                    pwl(edges(0.0, [(at.t_d[0], s.up, v), (at.t_d[1], s.down, 0.0)])), s.load)]
    blocks += [_flop(lib, ports, f"c{d}", f"D held at {d}", clk, pwl([(0.0, d * v)]), s.load) for d in (0, 1)]
    sample_t = dict(zip(ARC_SAMPLES, (f[0], e[1], f[1], e[2], f[2], at.stop)))
    meas = [f"meas tran {tag}_{o.lower()}_at_{name} find v({o.lower()}_{tag}) at={num(x)}n"
            for tag in ("t", "c0", "c1") for o in lib.outputs for name, x in sample_t.items()]
    # every output crossing every threshold the header declares after e2 and e3, either
    # way (the direction comes from the levels)
    meas += [f"meas tran t_{o.lower()}_e{n + 1}_{name} when v({o.lower()}_t)={num(lib.pct[k] / 100 * v)} "
             f"td={num(e[n])}n cross=1" for o in lib.outputs for n in (1, 2) for name, k in THRESHOLDS.items()]
    # supply energy and CLK charge over the windows of e2 (rise) and f2 (fall) where D is held
    for tag in ("c0", "c1"):
        for name, a, b in (("rise", e[1], f[1]), ("fall", f[1], e[2])):
            meas += [f"meas tran {tag}_q_{name} integ i(V{tag}dd) from={num(a)}n to={num(b)}n",
                     f"meas tran {tag}_qclk_{name} integ i(V{tag}clk) from={num(a)}n to={num(b)}n"]
    return B.template("ff_arcs.sp").format(
        **_header(lib, netlist, "arcs"), instances="\n".join(blocks), window=num(at.window),
        window_slews=ARC_WINDOW_SLEWS, e1=num(e[0]), e2=num(e[1]), e3=num(e[2]), f1=num(f[0]), f2=num(f[1]),
        f3=num(f[2]), t_d1=num(at.t_d[0]), t_d2=num(at.t_d[1]), tstep=num(at.tstep),
        tstop=num(at.stop + 10 * at.tstep), meas="\n".join(meas))


def _level(x: float, vdd: float, where: str) -> int:
    if min(abs(x), abs(x - vdd)) > SETTLED * vdd:
        raise BenchError(f"{where}: {x:.4g} V, not within {SETTLED:.0%} of a rail: the window is too short")
    return int(x > vdd / 2)


def run_arcs(lib: FfLib, netlist: Path, folder: Path) -> tuple[dict, Path]:
    """The arcs session: a dict of FfMeasured fields, and the deck."""
    r = B.run_ngspice(arcs_deck(lib, netlist), folder, f"ff_arcs_{lib.corner}")
    s, at, v = scale(lib), arc_times(lib), lib.vdd
    where = lambda what: f"{r.deck}: {what}"
    lv = {(tag, o): {name: _level(r.get(f"{tag}_{o.lower()}_at_{name}"), v, where(f"{tag} {o} at {name}"))
                     for name in ARC_SAMPLES}
          for tag in ("t", "c0", "c1") for o in lib.outputs}
    after_rising = after_falling = 0
    follows = {}
    for o in lib.outputs:
        seq = lv[("t", o)]
        after_rising += (seq["e2"] != seq["f2"]) + (seq["e3"] != seq["f3"])
        after_falling += (seq["f1"] != seq["e2"]) + (seq["f2"] != seq["e3"]) + (seq["f3"] != seq["end"])
        follows[o] = bool(seq["f2"])        # D = 1 from t_d1 to t_d2, which hold e2
        for d in (0, 1):
            if len(set(lv[(f"c{d}", o)].values())) != 1:
                raise BenchError(where(f"c{d} {o} changes ({lv[(f'c{d}', o)]}) with D held at {d}"))
    edge = "rising" if after_rising and not after_falling else "falling" if after_falling and not after_rising else ""
    if edge != "rising" or follows != {o: FOLLOWS[o] for o in lib.outputs}:
        raise BenchError(where(f"the outputs of t change {after_rising} times after rising and {after_falling} "
                               f"after falling CLK edges, {follows} following D: the bench is written for a "
                               f"rising-edge flip-flop with {FOLLOWS}"))
    arcs = {}
    for o in lib.outputs:
        a = {}
        for n in (2, 3):
            d = "rise" if lv[("t", o)][f"f{n}"] else "fall"
            g = lambda name: r.get(f"t_{o.lower()}_e{n}_{name}") * 1e9
            a[f"cell_{d}"] = g(f"out_{d}") - s.clk_th(at.e[n - 1])
            a[f"{d}_transition"] = abs(g(f"{d}_hi") - g(f"{d}_lo")) / lib.derate
        arcs[o] = a
    caps = {"rise_capacitance": [], "fall_capacitance": []}
    supply = {}
    for d in (0, 1):
        tag = f"c{d}"
        for name, a, b in (("rise", at.e[1], at.f[1]), ("fall", at.f[1], at.e[2])):
            supply[(d, name)] = (-v * r.get(f"{tag}_q_{name}") * 1e12, b - a)      # pJ from VDD, ns
            q_clk = r.get(f"{tag}_qclk_{name}")                       # < 0 while the source delivers
            caps[f"{name}_capacitance"].append((-q_clk if name == "rise" else q_clk) / v * 1e12)
    clk_caps = {k: sum(x) / len(x) for k, x in caps.items()}
    clk_caps["capacitance"] = (clk_caps["rise_capacitance"] + clk_caps["fall_capacitance"]) / 2
    return dict(active_edge=edge, follows=follows, arcs=arcs, clk_caps=clk_caps, clk_supply=supply,
                tstep=at.tstep), r.deck


def clk_power(supply: dict[tuple[int, str], tuple[float, float]],
              leakage: dict[tuple[int, int, int], float]) -> dict[int, dict[str, float]]:
    """{D: {rise_power, fall_power}} (pJ): the supply energy over each window less the
    static power of the state it ends in (leakage session) x the window.  Not the supply
    current at the window's end: after a falling edge the stack's midpoints go on
    charging in subthreshold for microseconds (26 nA still after 6.5 ns at 1.8 V, against
    0.05 nA of leakage), and that tail is the edge's own energy."""
    out: dict[int, dict[str, float]] = {}
    for (d, name), (energy, window) in supply.items():
        state = (1 if name == "rise" else 0, d, d)           # CLK after the edge; Q = D, held
        out.setdefault(d, {})[f"{name}_power"] = energy - leakage[state] * 1e-9 * window * 1e-9 * 1e12
    return out


def unit_of(lib: FfLib, arcs: dict[str, dict[str, float]]) -> float:
    """The constraint session's time unit: the slowest clk->Q, at least UNIT_RAMPS input ramps."""
    s = scale(lib)
    return max(max(x for a in arcs.values() for k, x in a.items() if k.startswith("cell_")),
               UNIT_RAMPS * max(s.up, s.down))


# ------------------------------------------------------------------ the leakage session
STATES = list(itertools.product((0, 1), repeat=3))      # (CLK, D, Q)


def _state_tag(st: tuple[int, int, int]) -> str:
    return "s" + "".join(map(str, st))


def leakage_deck(lib: FfLib, netlist: Path) -> str:
    """Every state on the arcs session's first edges: CLK rises at e1 (capturing Q),
    falls at f1 for CLK = 0, and D moves at t_d1 where it differs from Q."""
    ports = B.subckt_ports(netlist, CELL)
    s, at, v = scale(lib), arc_times(lib), lib.vdd
    blocks, meas = [], []
    for st in STATES:
        c, d, q = st
        tag = _state_tag(st)
        clk = pwl(edges(0.0, [(at.e[0], s.up, v)] + ([] if c else [(at.f[0], s.down, 0.0)])))
        dd = pwl(edges(q * v, [] if d == q else [(at.t_d[0], s.up if d else s.down, d * v)]))
        blocks.append(_flop(lib, ports, tag, f"state {CLOCK}={c} {DATA}={d} Q={q}", clk, dd, s.load))
        meas += [f"meas tran {tag}_i_early find i(V{tag}dd) at={LEAK_EARLY_S:g}",
                 f"meas tran {tag}_i_end find i(V{tag}dd) at={LEAK_END_S:g}"]
        meas += [f"meas tran {tag}_{o.lower()}_end find v({o.lower()}_{tag}) at={LEAK_END_S:g}" for o in lib.outputs]
    return B.template("ff_leakage.sp").format(
        **_header(lib, netlist, "leakage"), instances="\n".join(blocks), e1=num(at.e[0]), f1=num(at.f[0]),
        t_d=num(at.t_d[0]), leak_early=f"{LEAK_EARLY_S:g}", leak_end=f"{LEAK_END_S:g}",
        tstep=f"{LEAK_END_S / LEAK_STEPS:g}", tstop=f"{LEAK_END_S * 1.001:g}", meas="\n".join(meas))


def run_leakage(lib: FfLib, netlist: Path, folder: Path) -> tuple[dict[tuple[int, int, int], float], Path]:
    """{(CLK, D, Q): nW}, and the deck."""
    r = B.run_ngspice(leakage_deck(lib, netlist), folder, f"ff_leakage_{lib.corner}")
    leak = {}
    for st in STATES:
        tag = _state_tag(st)
        i_early, i_end = r.get(f"{tag}_i_early"), r.get(f"{tag}_i_end")
        if abs(i_early - i_end) > LEAK_SETTLED_REL * abs(i_end):
            raise BenchError(f"{r.deck}: state {tag}: supply current {i_early:.6g} A at {LEAK_EARLY_S:g} s, "
                             f"{i_end:.6g} A at {LEAK_END_S:g} s: not settled")
        for o in lib.outputs:
            want = st[2] if FOLLOWS[o] else 1 - st[2]
            got = r.get(f"{tag}_{o.lower()}_end")
            if abs(got - want * lib.vdd) > SETTLED * lib.vdd:
                raise BenchError(f"{r.deck}: state {tag}: {o} at {got:.4g} V, not {want}")
        leak[st] = -i_end * lib.vdd * 1e9
    return leak, r.deck


# ------------------------------------------------------------------ the constraint session
@dataclass
class ConstraintTimes:
    unit: float
    c1: float               # the capture edge, its fall, the tested edge
    c1_fall: float
    c2: float
    stop: float             # the judging end
    lo: float               # offsets of D's edge (ns, positive = away from the edge)
    hi: float
    tstep: float


def constraint_times(lib: FfLib, unit: float) -> ConstraintTimes:
    u = unit
    return ConstraintTimes(u, u, 3 * u, 6 * u, 10 * u, -BISECT_SPAN_UNITS * u, BISECT_SPAN_UNITS * u,
                           point(lib).slew / CONSTRAINT_STEPS_PER_SLEW)


def _sec(ns: float) -> str:
    return f"{ns * 1e-9:.9e}"


def _constraint_d(s: Scale, ct: ConstraintTimes, tag: str) -> tuple[list[tuple[float, float]], float, float, float]:
    """A constraint instance's D: the points before the tested edge, and the tested
    edge's lead (start to threshold crossing), duration and final level."""
    kind, d = CONSTRAINT_CASES[tag]
    v, rising = s.vdd, d == "rise"
    before, after = (0.0, v) if rising else (v, 0.0)
    if kind == "setup":        # D starts at the value the tested edge must replace
        fixed = [(0.0, before)]
    else:                      # D starts at the other value (captured at c1), then moves to `before`,
        prep = ct.c1 + HOLD_PREP_UNITS * ct.unit        # which the tested edge must capture
        fixed = edges(after, [(prep, s.down if rising else s.up, before)])
    return fixed, s.lead(rising), s.up if rising else s.down, after


def _offset_sign(tag: str) -> int:
    """D's crossing = CLK's crossing + sign x offset: setup before the edge, hold after it."""
    return -1 if CONSTRAINT_CASES[tag][0] == "setup" else 1


def _q_rises(tag: str) -> bool:
    """Whether BISECT_OUTPUT rises on the tested edge of a constraint instance."""
    kind, d = CONSTRAINT_CASES[tag]
    captured = (d == "rise") if kind == "setup" else (d == "fall")   # hold: D leaves the captured value
    return captured == FOLLOWS[BISECT_OUTPUT]


def constraints_deck(lib: FfLib, netlist: Path, unit: float, tags: tuple[str, ...]) -> str:
    ports = B.subckt_ports(netlist, CELL)
    s, ct, pct = scale(lib), constraint_times(lib, unit), lib.pct
    c2_th = s.clk_th(ct.c2)
    clk = s.clock([ct.c1, ct.c2], [ct.c1_fall])
    out = BISECT_OUTPUT.lower()
    blocks, init, ref, judge, first, step, report = [], [], [], [], [], [], []
    for tag in tags:
        kind, d = CONSTRAINT_CASES[tag]
        fixed, lead, ramp, after = _constraint_d(s, ct, tag)
        start = c2_th + _offset_sign(tag) * ct.hi - lead
        if min(start, c2_th + _offset_sign(tag) * ct.lo - lead) <= fixed[-1][0]:
            raise BenchError(f"constraint {tag}: D's tested edge overlaps its preparation")
        blocks.append(_flop(lib, ports, tag, f"{kind}, D {d}s", clk,
                            pwl(fixed + [(start, fixed[-1][1]), (start + ramp, after)]), s.load))
        rises = _q_rises(tag)
        vth = num(pct["output_threshold_pct_rise" if rises else "output_threshold_pct_fall"] / 100 * lib.vdd)
        cmp = "gt" if rises else "lt"
        init += [f"let lo_{tag} = {_sec(ct.lo)}", f"let hi_{tag} = {_sec(ct.hi)}", f"let mid_{tag} = hi_{tag}"]
        init += [f"let {name}_{tag} = 0" for name in ("ref", "tchk", "pass", "fails", "first", "ta", "tb")]
        ref += [f"meas tran tref_{tag} when v({out}_{tag})={vth} td={num(ct.c2)}n {'rise' if rises else 'fall'}=1",
                f"let ref_{tag} = tref_{tag} - {_sec(c2_th)}",
                f"let tchk_{tag} = {_sec(c2_th)} + {1 + PUSH_OUT:g} * ref_{tag}"]
        judge += [f"  meas tran qchk_{tag} find v({out}_{tag}) at=$&tchk_{tag}",
                  f"  meas tran qend_{tag} find v({out}_{tag}) at={num(ct.stop)}n",
                  f"  let pass_{tag} = (qchk_{tag} {cmp} {vth}) * (qend_{tag} {cmp} {vth})",
                  f"  if pass_{tag} gt 0", f"    let hi_{tag} = mid_{tag}", "  else",
                  f"    let lo_{tag} = mid_{tag}", f"    let fails_{tag} = fails_{tag} + 1", "  end"]
        first.append(f"let first_{tag} = pass_{tag}")
        sign = "-" if _offset_sign(tag) < 0 else "+"
        step += [f"  let mid_{tag} = (lo_{tag} + hi_{tag}) / 2",
                 f"  let ta_{tag} = {_sec(c2_th)} {sign} mid_{tag} - {_sec(lead)}",
                 f"  let tb_{tag} = ta_{tag} + {_sec(ramp)}",
                 f"  alter @v{tag}d[pwl] = [ " + " ".join(f"{_sec(t)} {num(x)}" for t, x in fixed)
                 + f" $&ta_{tag} {num(fixed[-1][1])} $&tb_{tag} {num(after)} ]"]
        report += [f"echo ff_{tag}_{name} = $&{name}_{tag}" for name in ("lo", "hi", "ref", "fails", "first")]
    return B.template("ff_constraints.sp").format(
        **_header(lib, netlist, "setup and hold: " + ", ".join(tags)), instances="\n".join(blocks), unit=num(unit),
        unit_ramps=UNIT_RAMPS, c1=num(ct.c1), c2=num(ct.c2), lo=num(ct.lo), hi=num(ct.hi), q=BISECT_OUTPUT,
        q_pct=num(pct["output_threshold_pct_rise"]), push=num(1 + PUSH_OUT), c_stop=num(ct.stop),
        init="\n".join(init), tstep=num(ct.tstep), tstop=num(ct.stop + 10 * ct.tstep), ref="\n".join(ref),
        judge="\n".join(judge), first="\n".join(first), steps=BISECT_STEPS, step="\n".join(step),
        report="\n".join(report))


def run_constraints(lib: FfLib, netlist: Path, folder: Path, unit: float, tags: tuple[str, ...]) -> tuple[dict, Path]:
    """One constraint session: {constraints, refs, bracket} of its instances, and the deck."""
    name = f"ff_{'_'.join(tags)}_{lib.corner}"
    r = B.run_ngspice(constraints_deck(lib, netlist, unit, tags), folder, name)
    ct = constraint_times(lib, unit)
    cons, refs, bracket = {}, {}, 0.0
    for tag in tags:
        key = CONSTRAINT_CASES[tag]
        lo, hi = r.get(f"ff_{tag}_lo") * 1e9, r.get(f"ff_{tag}_hi") * 1e9
        if r.get(f"ff_{tag}_first") != 1:
            raise BenchError(f"{r.deck}: constraint {tag} fails at its safe end, {num(ct.hi)} ns")
        if r.get(f"ff_{tag}_fails") < 1 or abs(lo - ct.lo) < 1e-9 * unit:
            raise BenchError(f"{r.deck}: constraint {tag} passes down to the range's unsafe end, {num(ct.lo)} ns")
        cons[key] = (lo + hi) / 2
        refs[tag] = r.get(f"ff_{tag}_ref") * 1e9
        bracket = max(bracket, hi - lo)
    return dict(constraints=cons, refs=refs, bracket=bracket), r.deck


# ------------------------------------------------------------------ one corner
@dataclass
class FfMeasured:
    corner: str
    active_edge: str                              # "rising"
    follows: dict[str, bool]                      # output -> takes D's value
    arcs: dict[str, dict[str, float]]             # output -> cell_rise, ... (ns)
    clk_caps: dict[str, float]                    # pF
    clk_power: dict[int, dict[str, float]]        # D -> rise_power, fall_power (pJ)
    tstep: float                                  # ns: the arcs session's time step
    constraints: dict[tuple[str, str], float]     # (setup|hold, rise|fall) -> ns
    refs: dict[str, float]                        # constraint tag -> its reference clk->Q (ns)
    bracket: float                                # ns: the widest final bisection bracket
    unit: float                                   # ns: the constraint session's time unit
    leakage: dict[tuple[int, int, int], float]    # (CLK, D, Q) -> nW
    decks: list[Path] = field(default_factory=list)


def measure(lib: FfLib, netlist: Path, folder: Path) -> FfMeasured:
    """The sessions of one corner, at most two at a time: leakage beside the arcs, then
    the constraint sessions side by side (their time unit comes from the arcs)."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=1) as ex:
        leak = ex.submit(run_leakage, lib, netlist, folder / "leakage")
        arcs, arcs_path = run_arcs(lib, netlist, folder / "arcs")
        leakage, leak_path = leak.result()
        unit = unit_of(lib, arcs["arcs"])
        later = ex.submit(run_constraints, lib, netlist, folder / "constraints", unit, CONSTRAINT_SESSIONS[1])
        first, first_path = run_constraints(lib, netlist, folder / "constraints", unit, CONSTRAINT_SESSIONS[0])
        second, second_path = later.result()
    cons = {k: {**first[k], **second[k]} for k in ("constraints", "refs")}
    power = clk_power(arcs.pop("clk_supply"), leakage)
    return FfMeasured(lib.corner, **arcs, clk_power=power, **cons, bracket=max(first["bracket"], second["bracket"]),
                      unit=unit, leakage=leakage, decks=[arcs_path, leak_path, first_path, second_path])


# ------------------------------------------------------------------ comparing
# Tolerances (|Liberty - bench| allowed) beyond bench_inv's (times, power, capacitance,
# leakage: bench_inv.tolerance).  A constraint is judged against the clk->Q it protects:
CONSTRAINT_REL = 0.05          # 5 % of the constraint ...
CONSTRAINT_FLOOR_REF = 0.02    # ... or 2 % of its reference clk->Q (4.8 ps at 1.8 V, 6.7 ns at 0.5 V)
CLK_POWER_REL = 0.02           # the CLK pin's energies, as bench_inv.POWER_REL (no load: no floor)
WORDS = "equal"


def constraint_tolerance(bench: float, ref: float) -> tuple[float, str]:
    tol = max(CONSTRAINT_REL * abs(bench), CONSTRAINT_FLOOR_REF * ref)
    return tol, f"{CONSTRAINT_REL:.0%} or {CONSTRAINT_FLOOR_REF:.0%} of clk->Q {num(ref)} ns"


def _ff_word(lib: FfLib, key: str) -> str:
    return lib.ff[key] if lib.ff else "(no ff group)"


def when_states(lib: FfLib, when: str) -> list[tuple[int, int, int]]:
    """The (CLK, D, Q) states a `when` holds in: pins, outputs and the ff's states as variables."""
    out = []
    for st in STATES:
        c, d, q = st
        env = {CLOCK: c, DATA: d, **{o: q if FOLLOWS[o] else 1 - q for o in FOLLOWS}}
        if lib.ff:
            env.update({lib.ff["state"]: q, lib.ff["state_n"]: 1 - q})
        if B.evaluate(when, env):
            out.append(st)
    return out


def compare(lib: FfLib, m: FfMeasured) -> list[Row]:
    """Every entry of the flip-flop in `lib` that the bench measured, as a row."""
    if lib.corner != m.corner:
        raise BenchError(f"{lib.path} is corner {lib.corner}, the measurement {m.corner}")
    p, corner = point(lib), lib.corner
    at = f"CLK {num(p.slew)} ns, load {num(p.load)} pF"
    edge = m.active_edge
    row = lambda entry, where, value, bench, tol=None, why=WORDS: Row(entry, corner, where, value, bench, tol, why)
    # the words
    rows = [row("ff clocked_on", "ff group", _ff_word(lib, "clocked_on"), CLOCK if edge == "rising" else f"!{CLOCK}"),
            row("ff next_state", "ff group", _ff_word(lib, "next_state"), DATA)]
    for pin, want in ((CLOCK, "true"), (DATA, "false")):
        rows.append(row(f"{pin} clock", "pin", lib.clock[pin], want))
    for o in lib.outputs:
        want = (lib.ff["state"] if m.follows[o] else lib.ff["state_n"]) if lib.ff else "(ff group)"
        rows.append(row(f"{o} function", "pin", lib.functions[o], want))
        arcs = lib.timing(o)
        rows.append(row(f"{o} timing_type", f"related {CLOCK}", ", ".join(t.timing_type for t in arcs) or "(none)",
                        f"{edge}_edge"))
        rows += [row(f"{o} timing_sense", f"related {CLOCK}", t.sense, "non_unate") for t in arcs if t.sense]
    d_arcs = lib.timing(DATA)
    rows.append(row(f"{DATA} timing_type", f"related {CLOCK}", ", ".join(sorted(t.timing_type for t in d_arcs)),
                    f"hold_{edge}, setup_{edge}"))
    # the clk->Q tables
    for o in lib.outputs:
        for t in lib.timing(o):
            for kind in B.TIME:
                if kind not in t.tables:
                    rows.append(row(f"{o} {kind}", at, "(missing)", m.arcs[o][kind]))
                    continue
                value, on_grid = at_point(t.tables[kind], p)
                tol, why = B.tolerance(kind, m.arcs[o][kind], on_grid=on_grid, tstep_ns=m.tstep)
                rows.append(row(f"{o} {kind}", at, value, m.arcs[o][kind], tol, why))
    # setup and hold, per D edge
    refs = {key: m.refs[tag] for tag, key in CONSTRAINT_CASES.items()}
    for t in d_arcs:
        which = t.timing_type.split("_")[0]
        for kind, d in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            if (which, d) not in m.constraints:
                rows.append(row(f"{DATA} {t.timing_type} {kind}", at, "(not a setup or hold)", "setup, hold"))
                continue
            bench = m.constraints[(which, d)]
            if kind not in t.tables:
                rows.append(row(f"{DATA} {t.timing_type} {kind}", at, "(missing)", bench))
                continue
            value, _ = at_point(t.tables[kind], p)
            tol, why = constraint_tolerance(bench, refs[(which, d)])
            rows.append(row(f"{DATA} {t.timing_type} {kind}", at, value, bench, tol, why))
    # the CLK pin: capacitance and the energy of an edge that leaves the outputs as they are
    for kind in ("capacitance", "rise_capacitance", "fall_capacitance"):
        tol, why = B.tolerance(kind, m.clk_caps[kind])
        rows.append(row(f"{CLOCK} {kind}", f"slew {num(p.slew)} ns", lib.caps[CLOCK].get(kind, "(missing)"),
                        m.clk_caps[kind], tol, why))
    if not lib.pin_power[CLOCK]:
        rows.append(row(f"{CLOCK} internal_power", "pin", "(missing)", "rise_power, fall_power"))
    for g in lib.pin_power[CLOCK]:
        ds = sorted({st[1] for st in when_states(lib, g.when)}) if g.when else [0, 1]
        for kind in ("rise_power", "fall_power"):
            bench = sum(m.clk_power[d][kind] for d in ds) / len(ds)
            where = f"slew {num(p.slew)} ns, {DATA} in {ds}" + (f" (when {g.when})" if g.when else "")
            if kind not in g.tables:
                rows.append(row(f"{CLOCK} {kind}", where, "(missing)", bench))
                continue
            value, _ = at_point(g.tables[kind], p)
            tol = CLK_POWER_REL * abs(bench)
            rows.append(row(f"{CLOCK} {kind}", where, value, bench, tol, f"{CLK_POWER_REL:.0%}"))
    # leakage: every `when` against the mean of the states it holds in; together they must
    # cover each state once
    covered = []
    for when, value in lib.leakage.items():
        sts = when_states(lib, when)
        covered += sts
        if not sts:
            rows.append(row(f"leakage[{when}]", "state", value, "(no state)"))
            continue
        bench = sum(m.leakage[st] for st in sts) / len(sts)
        tol, why = B.tolerance("leakage", bench)
        rows.append(row(f"leakage[{when}]", " ".join(f"{CLOCK}{c}{DATA}{d}Q{q}" for c, d, q in sts), value, bench,
                        tol, why))
    if sorted(covered) != STATES:
        rows.append(row("leakage_power states", "when", f"{len(covered)} states", f"each of {len(STATES)} once"))
    mean = sum(m.leakage.values()) / len(m.leakage)
    tol, why = B.tolerance("cell_leakage_power", mean)
    rows.append(row("cell_leakage_power", "mean of states", lib.cell_leakage, mean, tol, why))
    return rows
