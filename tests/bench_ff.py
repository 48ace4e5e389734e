"""An independent bench for a flip-flop's Liberty entries (each cell the test names:
tests/test_bench.py runs it on every flip-flop of the library).

Written apart from probefabric/liberty.py, like tests/bench_inv.py, whose runner,
Liberty header reader, rows and tolerances it shares: it imports only the Liberty
READER (probefabric.liberty.read, cell_group, _name, interp), probefabric.kit and
the datasheet's stated point (probefabric.template.STATED); the device under test is
an argument (tests/test_bench.py passes the Magic-extracted R+C netlist of
probefabric.sim.extracted).  Its decks are the readable templates
tests/cases/bench/ff_*.sp, filled with str.format; its measurements are read back
from ngspice's own output.

What the bench reads from the Liberty file and nothing else: the operating
conditions, the thresholds and slew derate of the header, the clock period its
arcs and CLK figures are stated at (the header's "each measured edge a full period
(P ns) after the one before": the arcs' windows are P / 2), the signal pins and
power pins, and table indices (the point).  The pin roles are the bench's own
knowledge of the cell (CLOCK, DATA, FOLLOWS), checked by the simulation.  Everything under test (tables, capacitances,
leakages and the words: clock, ff group, functions, timing types and senses) is
only compared with, so a damaged copy of the file gives the same decks
(tests/test_bench.py asserts it).

One point per corner: the grid point nearest the datasheet's stated slew and load
(CLK 0.07 ns, D 0.01 ns, 8 fF at 1.8 V), so no interpolation blurs a comparison.
The clock's history moves a sense-amplifier flip-flop's figures (see CONSTRAINT_CASES).
Where the file states it, the bench measures in that history only: the header states
the arcs, the CLK pin's energy and capacitance in a running clock of period P, so
they are measured in a running clock of that period, each a full period after an
earlier edge (the first edge after a long-stopped clock also recharges the nodes
that leaked meanwhile: saff_ccmos_1's CLK rise energy at 0.5 V is 4x its running-clock
figure; and a stretched period moves it by the leakage tail, 6 % from 8 to
10 us).  Setup and hold, whose history the file leaves open, are measured after a
capturing edge and from a settled start (an initial condition on the outputs with
CLK low, a long-stopped clock), and the Liberty may hold any value between the two,
within the entry's tolerance.  Otherwise every instance starts unknown (at power-up
an output latch may sit between the rails) and is judged only after a rising CLK edge.
Four ngspice sessions per corner, at most two at a time (measure()):
  arcs (ff_arcs.sp)    instance t captures D = 0, 1, 0 on three rising CLK edges;
                       c0 and c1 hold D at 0 or 1 from an initial condition, so
                       every edge leaves their outputs as they are (the first, from
                       a settled start, is not measured).  Windows of half the
                       stated period: the CLK phases.
  leakage (ff_leakage.sp), beside the arcs: every state (CLK, D, Q), reached by its
                       own CLK and D edges, then VDD x the supply current after
                       LEAK_END_S (gear integration).
  setup, hold (ff_constraints.sp), two sessions side by side after the arcs: time
                       unit u = the slowest clk->Q of the arcs (at least UNIT_RAMPS
                       input ramps); per D edge an instance from each history; run
                       0 at the safe end (each output's reference clk->Q), then
                       BISECT_STEPS runs, each halving the bracket of D's offset
                       (ngspice `alter` of D's PWL).
Measured:
  active edge       the CLK edge after which the outputs of t change -> timing_type
                    rising_edge on Q and QB, setup_rising/hold_rising on D, ff
                    clocked_on "CLK", clock true on CLK (false on D)
  next_state        the outputs of t take D's value at that edge -> "D"; Q follows
                    it, QB its complement -> functions IQ and IQN
  timing_sense      Q rises on one edge and falls on another -> non_unate
  cell_rise/fall    CLK at input_threshold_pct_rise to the output at
                    output_threshold_pct_*
  *_transition      the output between the slew thresholds, over slew_derate
  setup, hold       per D edge: the offset of D's threshold crossing from CLK's
                    (setup: D before the edge; hold: after it; positive = away
                    from the edge) down to which every output still crosses its
                    output threshold within 1 + PUSH_OUT of its reference clk->Q
                    and ends within END_BAND of the captured value's rail
  CLK capacitance   charge from the CLK source over its rise (fall) window / VDD
                    on an edge that leaves the outputs as they are, a period after
                    the first, the mean over D = 0 and 1; capacitance the mean of
                    the two
  CLK rise/fall_power  energy from VDD over that window, less the window x the
                    static power of the state it leads to (not the current at
                    the window's end: clk_power); per `when` group (none: the
                    mean over D)
  output power      per capturing edge of t, the outputs' internal energies
                    together (capture_power): only their sum is physical
  leakage[when]     the mean over the (CLK, D, Q) states the `when` holds in;
                    cell_leakage_power the mean over all 8
"""
from __future__ import annotations

import itertools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import bench_inv as B
from bench_inv import BenchError, Row, num
from probefabric import kit, liberty
from probefabric.template import STATED

CORNERS = B.CORNERS
# The pin roles: the bench's own knowledge of the library's flip-flops (a rising-edge D
# flip-flop with a true and a complement output), checked by the simulation (the file's
# clock, ff and function words are under test, so the deck cannot come from them).
CLOCK, DATA = "CLK", "D"
FOLLOWS = {"Q": True, "QB": False}      # output -> takes D's value (True) or its complement

# the simulation's own settings
GMIN, ABSTOL = B.GMIN, B.ABSTOL
STEPS_PER_SLEW = 20        # arcs' time step: the point's CLK transition / 20 (3.5 ps at 1.8 V;
                           # at half of it the figures moved < 0.05 ps and 0.05 %)
CONSTRAINT_STEPS_PER_SLEW = 10  # constraints' time step: CLK transition / 10 (7 ps at 1.8 V; at half
                                # of it the constraints moved by one bisection bracket)
UNIT_RAMPS = 2             # constraints' time unit u: the slowest clk->Q, at least 2 input ramps
SETTLED = B.SETTLED
PUSH_OUT = 0.10            # setup/hold criterion: each output's clk->Q at most 10 % over its reference ...
END_BAND = 0.10            # ... and each output ends within 10 % of VDD of the captured value's rail
BISECT_SPAN_UNITS = 1      # D's edge from -u (fails) to +u (passes) off the CLK edge
BISECT_STEPS = 11          # halvings: a bracket of 2 u / 2048 (0.5 ps at 1.8 V)
HOLD_PREP_UNITS = 1.5      # hold instances: D moves to the value to capture 1.5 u after c1
LEAK_END_S = 10e-3         # leakage read after 10 ms ...
LEAK_EARLY_S = 3e-3        # ... and at 3 ms: the two within LEAK_SETTLED_REL
LEAK_SETTLED_REL = 1e-3    # (seen: 1e-5 or better at both corners; 1 ms is 0.1 % off)
LEAK_STEPS = 1000          # leakage run: at most 10 us steps (edges are breakpoints)

# Constraint instances: tag -> (setup or hold, D's direction, history).  The clock's history
# moves the figures (as measured on saff_nand_1): after CLK falls, the sense stage's stack midpoints charge in
# subthreshold for microseconds, so a capture after a long CLK-low phase evaluates later
# (at 1.8 V clk->Q grows by 1 ps per decade of low time, 9 ps from a 7.5 ns low phase to
# a settled start; setup and hold move by up to 10 ps).  The file leaves the constraints'
# history open, so each is measured both ways: "edge", the state set by a capturing edge
# u before (as in a running clock), and "settled", the state from an initial condition on
# the outputs with CLK low (the DC state of a long-stopped clock); the Liberty may hold any
# value between the two.
CONSTRAINT_CASES = {
    "sr": ("setup", "rise", "edge"), "sf": ("setup", "fall", "edge"),
    "hr": ("hold", "rise", "edge"), "hf": ("hold", "fall", "edge"),
    "srs": ("setup", "rise", "settled"), "sfs": ("setup", "fall", "settled"),
    "hrs": ("hold", "rise", "settled"), "hfs": ("hold", "fall", "settled")}
CONSTRAINT_SESSIONS = (("sr", "sf", "srs", "sfs"), ("hr", "hf", "hrs", "hfs"))   # side by side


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
class FfLib(B.LibHeader):
    pins: dict[str, str]                  # signal pin -> direction
    clock: dict[str, str]                 # input pin -> its `clock` word ("false" when absent)
    ff: dict[str, str] | None             # state, state_n, clocked_on, next_state
    functions: dict[str, str]             # output -> function
    timings: list[Timing]
    caps: dict[str, dict[str, float]]     # input pin -> capacitance, rise_capacitance, fall_capacitance
    pin_power: dict[str, list[PinPower]]  # pin -> its internal_power groups
    leakage: dict[str, float]             # when -> nW
    cell_leakage: float
    period: float                         # ns: the running clock's period of the arcs and CLK figures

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


# The header's statement of the running clock (probefabric's wording): "... each measured
# edge a full period (8000 ns) after the one before ..."
PERIOD_STATED = re.compile(r"each measured edge a full period \(([0-9.eE+-]+) ns\) after the one before")


def stated_period(path: Path) -> float:
    """The running clock's period (ns) the file states its arcs and CLK figures at."""
    found = {float(x) for x in PERIOD_STATED.findall(Path(path).read_text())}
    if len(found) != 1 or min(found) <= 0:
        raise BenchError(f"{path}: the header states {'no' if not found else 'more than one'} clock period for "
                         f"its flip-flop arcs ('each measured edge a full period (P ns) after the one before'): "
                         f"{sorted(found)}")
    return found.pop()


def read_ff_lib(path: Path, cell: str) -> FfLib:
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
    return FfLib(path=Path(path), cell=cell, **header, supply_pins=supply, ground_pins=ground, pins=pins, clock=clock, ff=ff,
                 functions=functions, timings=timings, caps=caps, pin_power=pin_power,
                 leakage={B._s(g["when"]): float(g["value"]) for g in c.get_groups("leakage_power")},
                 cell_leakage=float(c["cell_leakage_power"]), period=stated_period(path))


# ------------------------------------------------------------------ the point
CLK_VARIABLES = ("input_net_transition", "input_transition_time", "related_pin_transition")
DATA_VARIABLES = ("constrained_pin_transition",)
LOAD_VARIABLES = ("total_output_net_capacitance",)


@dataclass(frozen=True)
class Point:
    clk: float      # ns: CLK's transition
    data: float     # ns: D's transition
    load: float     # pF, on every output

    @property
    def label(self) -> str:
        return f"CLK {num(self.clk)} ns, {DATA} {num(self.data)} ns, load {num(self.load)} pF"


def _nearest(values: set[float], target: float, what: str, lib: FfLib) -> float:
    if not values:
        raise BenchError(f"{lib.path}: no {lib.cell} table is indexed by {what}")
    return min(values, key=lambda x: (abs(math.log(x / target)), x))


def point(lib: FfLib) -> Point:
    """The grid point nearest (in ratio) the datasheet's stated point (STATED: slew and
    load), per variable: a point of every table, so no interpolation blurs a comparison.
    Only indices are read."""
    slew, load = STATED[lib.corner]
    tables = [tab for t in lib.timings for tab in t.tables.values()]
    tables += [tab for groups in lib.pin_power.values() for g in groups for tab in g.tables.values()]
    idx = lambda names: {x for tab in tables for var, ix in zip(tab.variables, tab.index) if var in names for x in ix}
    return Point(_nearest(idx(CLK_VARIABLES), slew, "a CLK transition", lib),
                 _nearest(idx(DATA_VARIABLES), slew, "a data transition", lib),
                 _nearest(idx(LOAD_VARIABLES), load, "a load", lib))


def _variable_value(var: str, p: Point) -> float:
    for names, x in ((CLK_VARIABLES, p.clk), (DATA_VARIABLES, p.data), (LOAD_VARIABLES, p.load)):
        if var in names:
            return x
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
    """The stimuli of one corner: ramps (ns) of the point's transitions, and levels."""
    load: float
    clk_up: float
    clk_down: float
    d_up: float
    d_down: float
    vdd: float
    pct: dict[str, float]

    def clk_th(self, start: float) -> float:
        """When a rising CLK ramp starting at `start` crosses input_threshold_pct_rise."""
        return start + self.clk_up * self.pct["input_threshold_pct_rise"] / 100

    def d_ramp(self, rising: bool) -> float:
        return self.d_up if rising else self.d_down

    def lead(self, rising: bool) -> float:
        """From the start of a D ramp to its input threshold crossing."""
        if rising:
            return self.d_up * self.pct["input_threshold_pct_rise"] / 100
        return self.d_down * (1 - self.pct["input_threshold_pct_fall"] / 100)

    def longest_ramp(self) -> float:
        return max(self.clk_up, self.clk_down, self.d_up, self.d_down)

    def clock(self, rises: list[float], falls: list[float]) -> str:
        ev = sorted([(t, self.clk_up, self.vdd) for t in rises] + [(t, self.clk_down, 0.0) for t in falls])
        return pwl(edges(0.0, ev))


def scale(lib: FfLib) -> Scale:
    p = point(lib)
    return Scale(p.load, *B.ramps(lib.pct, lib.derate, p.clk), *B.ramps(lib.pct, lib.derate, p.data),
                 lib.vdd, lib.pct)


def _tstep(lib: FfLib, steps_per_slew: int) -> float:
    """The time step: the point's CLK transition / steps_per_slew (D's edges are PWL
    corners, which ngspice steps onto)."""
    return point(lib).clk / steps_per_slew


def _flop(lib: FfLib, ports: list[str], tag: str, what: str, clk: str, d: str, load: float,
          state: int | None = None) -> str:
    """One instance with its own supply, CLK and D sources and a load on every output;
    `state`: the outputs start from an initial condition holding that state (else from
    the first rising CLK edge)."""
    conn = {CLOCK: f"clk_{tag}", DATA: f"d_{tag}", **{o: f"{o.lower()}_{tag}" for o in lib.outputs}}
    loads = "\n".join(f"C{tag}{o.lower()} {o.lower()}_{tag} 0 {num(load)}p" for o in lib.outputs)
    block = B.template("ff_flop.sp").format(tag=tag, what=what, vdd=num(lib.vdd), clk=clk, d=d, cell=lib.cell,
                                            ports=B.connect(lib, ports, f"vdd_{tag}", conn), loads=loads)
    if state is None:
        return block
    return block + "\n.ic " + " ".join(f"v({o.lower()}_{tag})={num(lib.vdd * (state if FOLLOWS[o] else 1 - state))}"
                                     for o in lib.outputs)


def _header(lib: FfLib, netlist: Path, session: str) -> dict:
    return dict(title=f"{lib.cell} Liberty bench {session}, {lib.corner}: {lib.process} {num(lib.temp)} C {num(lib.vdd)} V",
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
    """Windows of half the stated period: CLK rises every period, falls half a period
    later (the outputs settle within SETTLED of a rail in each, checked)."""
    w = lib.period / 2
    e1 = 0.2 * w
    e = [e1, e1 + 2 * w, e1 + 4 * w]
    f = [x + w for x in e]
    return ArcTimes(w, e, f, [f[0] + w / 2, f[1] + w / 2], f[2] + w, _tstep(lib, STEPS_PER_SLEW))


ARC_SAMPLES = ("f1", "e2", "f2", "e3", "f3", "end")     # output levels: after e1, before and after each edge
THRESHOLDS = {"out_rise": "output_threshold_pct_rise", "out_fall": "output_threshold_pct_fall",
              "rise_lo": "slew_lower_threshold_pct_rise", "rise_hi": "slew_upper_threshold_pct_rise",
              "fall_lo": "slew_lower_threshold_pct_fall", "fall_hi": "slew_upper_threshold_pct_fall"}


def clk_windows(at: ArcTimes) -> dict[str, tuple[float, float]]:
    """rise|fall -> the window of a CLK edge of c0, c1 (outputs unchanged) in a running
    clock: the second rising edge, a period after the first (which follows a settled
    start), and its fall."""
    e, f = at.e, at.f
    return {"rise": (e[1], f[1]), "fall": (f[1], e[2])}


def arcs_deck(lib: FfLib, netlist: Path) -> str:
    ports = B.subckt_ports(netlist, lib.cell)
    s, at = scale(lib), arc_times(lib)
    v, e, f = lib.vdd, at.e, at.f
    clk = s.clock(e, f)
    blocks = [_flop(lib, ports, "t", "D = 0, 1, 0 captured on e1, e2, e3", clk,
                    pwl(edges(0.0, [(at.t_d[0], s.d_up, v), (at.t_d[1], s.d_down, 0.0)])), s.load)]
    blocks += [_flop(lib, ports, f"c{d}", f"D held at {d}, the outputs from an initial condition at {d}", clk,
                     pwl([(0.0, d * v)]), s.load, d) for d in (0, 1)]
    sample_t = dict(zip(ARC_SAMPLES, (f[0], e[1], f[1], e[2], f[2], at.stop)))
    meas = [f"meas tran {tag}_{o.lower()}_at_{name} find v({o.lower()}_{tag}) at={num(x)}n"
            for tag in ("t", "c0", "c1") for o in lib.outputs for name, x in sample_t.items()]
    # every output crossing every threshold the header declares after e2 and e3, either
    # way (the direction comes from the levels)
    meas += [f"meas tran t_{o.lower()}_e{n + 1}_{name} when v({o.lower()}_t)={num(lib.pct[k] / 100 * v)} "
             f"td={num(e[n])}n cross=1" for o in lib.outputs for n in (1, 2) for name, k in THRESHOLDS.items()]
    # supply energy over the windows of the capturing edges e2 and e3 (t), and supply energy
    # and CLK charge over the windows of c0 and c1's edges e2 and f2
    meas += [f"meas tran t_q_e{n + 1} integ i(Vtdd) from={num(e[n])}n to={num(f[n])}n" for n in (1, 2)]
    for tag in ("c0", "c1"):
        for name, (a, b) in clk_windows(at).items():
            meas += [f"meas tran {tag}_q_{name} integ i(V{tag}dd) from={num(a)}n to={num(b)}n",
                     f"meas tran {tag}_qclk_{name} integ i(V{tag}clk) from={num(a)}n to={num(b)}n"]
    return B.template("ff_arcs.sp").format(
        **_header(lib, netlist, "arcs"), instances="\n".join(blocks), window=num(at.window),
        period=num(lib.period), e1=num(e[0]), e2=num(e[1]), e3=num(e[2]), f1=num(f[0]), f2=num(f[1]),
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
    # the supply energy of each capturing edge, as (pJ, window ns, the state it leads to, which way each output went)
    captures = [(-v * r.get(f"t_q_e{n}") * 1e12, at.window, (1, d, d),
                 {o: "rise" if lv[("t", o)][f"f{n}"] else "fall" for o in lib.outputs}) for n, d in ((2, 1), (3, 0))]
    supply, clk_caps = {}, {}
    for name, (a, b) in clk_windows(at).items():
        charges = []
        for d in (0, 1):
            supply[(d, name)] = (-v * r.get(f"c{d}_q_{name}") * 1e12, b - a)   # pJ, ns
            q_clk = r.get(f"c{d}_qclk_{name}")          # < 0 while the source delivers
            charges.append(-q_clk if name == "rise" else q_clk)
        clk_caps[f"{name}_capacitance"] = sum(charges) / len(charges) / v * 1e12      # the mean over D, pF
    clk_caps["capacitance"] = (clk_caps["rise_capacitance"] + clk_caps["fall_capacitance"]) / 2
    return dict(active_edge=edge, follows=follows, arcs=arcs, clk_caps=clk_caps, clk_supply=supply,
                captures=captures, tstep=at.tstep), r.deck


def clk_power(supply: dict[tuple[int, str], tuple[float, float]],
              leakage: dict[tuple[int, int, int], float]) -> dict[int, dict[str, float]]:
    """{D: {rise_power, fall_power}} (pJ): the supply energy over each window
    less the static power of the state it ends in (leakage session) x the window.  Not
    the supply current at the window's end: after a falling edge the stack's midpoints go
    on charging in subthreshold for microseconds (26 nA still after 6.5 ns at 1.8 V,
    against 0.05 nA of leakage), and that tail is the edge's own energy."""
    out: dict[int, dict[str, float]] = {}
    for (d, name), (energy, window) in supply.items():
        state = (1 if name == "rise" else 0, d, d)           # CLK after the edge; Q = D, held
        out.setdefault(d, {})[f"{name}_power"] = \
            energy - leakage[state] * 1e-9 * window * 1e-9 * 1e12
    return out


def capture_power(captures: list, leakage: dict[tuple[int, int, int], float], clk_rise_pj: float, load_pf: float,
                  vdd: float) -> list[tuple[dict[str, str], float]]:
    """Per capturing edge: (which way each output went, the outputs' internal energy
    together, pJ).  A power tool adds, for that edge, the CLK pin's rise_power and each
    output's internal power and 1/2 C_load VDD^2 (switching): so the outputs' internal
    energies add up to the edge's supply energy less leakage (as in clk_power), less
    the CLK pin's rise_power (the bench's, the mean over D, as the Liberty has one
    table), less 1/2 C_load VDD^2 per output edge.  Only their sum is physical: how a
    file shares it among the outputs is its own convention."""
    out = []
    for energy, window, state, dirs in captures:
        internal = (energy - leakage[state] * 1e-9 * window * 1e-9 * 1e12 - clk_rise_pj
                    - len(dirs) * 0.5 * load_pf * vdd * vdd)
        out.append((dirs, internal))
    return out


def unit_of(lib: FfLib, arcs: dict[str, dict[str, float]]) -> float:
    """The constraint session's time unit: the slowest clk->Q, at least UNIT_RAMPS input ramps."""
    s = scale(lib)
    return max(max(x for a in arcs.values() for k, x in a.items() if k.startswith("cell_")),
               UNIT_RAMPS * s.longest_ramp())


# ------------------------------------------------------------------ the leakage session
STATES = list(itertools.product((0, 1), repeat=3))      # (CLK, D, Q)


def _state_tag(st: tuple[int, int, int]) -> str:
    return "s" + "".join(map(str, st))


def leakage_deck(lib: FfLib, netlist: Path) -> str:
    """Every state on the arcs session's first edges: CLK rises at e1 (capturing Q),
    falls at f1 for CLK = 0, and D moves at t_d1 where it differs from Q."""
    ports = B.subckt_ports(netlist, lib.cell)
    s, at, v = scale(lib), arc_times(lib), lib.vdd
    blocks, meas = [], []
    for st in STATES:
        c, d, q = st
        tag = _state_tag(st)
        clk = s.clock([at.e[0]], [] if c else [at.f[0]])
        dd = pwl(edges(q * v, [] if d == q else [(at.t_d[0], s.d_ramp(bool(d)), d * v)]))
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
                           _tstep(lib, CONSTRAINT_STEPS_PER_SLEW))


def _sec(ns: float) -> str:
    return f"{ns * 1e-9:.9e}"


def _constraint_d(s: Scale, ct: ConstraintTimes, tag: str) -> tuple[list[tuple[float, float]], float, float, float]:
    """A constraint instance's D: the points before the tested edge, and the tested
    edge's lead (start to threshold crossing), duration and final level."""
    kind, d, history = CONSTRAINT_CASES[tag]
    v, rising = s.vdd, d == "rise"
    before, after = (0.0, v) if rising else (v, 0.0)
    if kind == "setup" or history == "settled":   # D starts at its value before the tested edge
        fixed = [(0.0, before)]
    else:                      # D starts at the other value (captured at c1), then moves to `before`,
        prep = ct.c1 + HOLD_PREP_UNITS * ct.unit        # which the tested edge must capture
        fixed = edges(after, [(prep, s.d_ramp(not rising), before)])
    return fixed, s.lead(rising), s.d_ramp(rising), after


def _offset_sign(tag: str) -> int:
    """D's crossing = CLK's crossing + sign x offset: setup before the edge, hold after it."""
    return -1 if CONSTRAINT_CASES[tag][0] == "setup" else 1


def _captured(tag: str) -> int:
    """The value the tested edge of a constraint instance must capture."""
    kind, d, _ = CONSTRAINT_CASES[tag]
    return int(d == "rise") if kind == "setup" else int(d == "fall")   # hold: D leaves the captured value


def constraints_deck(lib: FfLib, netlist: Path, unit: float, tags: tuple[str, ...]) -> str:
    ports = B.subckt_ports(netlist, lib.cell)
    s, ct, pct, v = scale(lib), constraint_times(lib, unit), lib.pct, lib.vdd
    c2_th = s.clk_th(ct.c2)
    clocks = {"edge": s.clock([ct.c1, ct.c2], [ct.c1_fall]), "settled": s.clock([ct.c2], [])}
    blocks, init, ref, judge, first, step, report = [], [], [], [], [], [], []
    for tag in tags:
        kind, d, history = CONSTRAINT_CASES[tag]
        fixed, lead, ramp, after = _constraint_d(s, ct, tag)
        start = c2_th + _offset_sign(tag) * ct.hi - lead
        if min(start, c2_th + _offset_sign(tag) * ct.lo - lead) <= fixed[-1][0]:
            raise BenchError(f"constraint {tag}: D's tested edge overlaps its preparation")
        # settled: the outputs start at the value the tested edge replaces
        blocks.append(_flop(lib, ports, tag, f"{kind}, D {d}s, {history} start", clocks[history],
                            pwl(fixed + [(start, fixed[-1][1]), (start + ramp, after)]), s.load,
                            1 - _captured(tag) if history == "settled" else None))
        init += [f"let lo_{tag} = {_sec(ct.lo)}", f"let hi_{tag} = {_sec(ct.hi)}", f"let mid_{tag} = hi_{tag}"]
        init += [f"let {name}_{tag} = 0" for name in ("pass", "fails", "first", "ta", "tb")]
        checks = []
        for o in lib.outputs:
            node, oo = f"{o.lower()}_{tag}", f"{o.lower()}_{tag}"
            rises = _captured(tag) == FOLLOWS[o]
            vth = num(pct["output_threshold_pct_rise" if rises else "output_threshold_pct_fall"] / 100 * v)
            end = num((1 - END_BAND) * v if rises else END_BAND * v)
            cmp = "gt" if rises else "lt"
            init += [f"let ref_{oo} = 0", f"let tchk_{oo} = 0"]
            ref += [f"meas tran tref_{oo} when v({node})={vth} td={num(ct.c2)}n {'rise' if rises else 'fall'}=1",
                    f"let ref_{oo} = tref_{oo} - {_sec(c2_th)}",
                    f"let tchk_{oo} = {_sec(c2_th)} + {1 + PUSH_OUT:g} * ref_{oo}"]
            judge += [f"  meas tran chk_{oo} find v({node}) at=$&tchk_{oo}",
                      f"  meas tran end_{oo} find v({node}) at={num(ct.stop)}n"]
            checks += [f"(chk_{oo} {cmp} {vth})", f"(end_{oo} {cmp} {end})"]
            report.append(f"echo ff_{oo}_ref = $&ref_{oo}")
        judge += [f"  let pass_{tag} = {' * '.join(checks)}",
                  f"  if pass_{tag} gt 0", f"    let hi_{tag} = mid_{tag}", "  else",
                  f"    let lo_{tag} = mid_{tag}", f"    let fails_{tag} = fails_{tag} + 1", "  end"]
        first.append(f"let first_{tag} = pass_{tag}")
        sign = "-" if _offset_sign(tag) < 0 else "+"
        step += [f"  let mid_{tag} = (lo_{tag} + hi_{tag}) / 2",
                 f"  let ta_{tag} = {_sec(c2_th)} {sign} mid_{tag} - {_sec(lead)}",
                 f"  let tb_{tag} = ta_{tag} + {_sec(ramp)}",
                 f"  alter @v{tag}d[pwl] = [ " + " ".join(f"{_sec(t)} {num(x)}" for t, x in fixed)
                 + f" $&ta_{tag} {num(fixed[-1][1])} $&tb_{tag} {num(after)} ]"]
        report += [f"echo ff_{tag}_{name} = $&{name}_{tag}" for name in ("lo", "hi", "fails", "first")]
    return B.template("ff_constraints.sp").format(
        **_header(lib, netlist, "setup and hold: " + ", ".join(tags)), instances="\n".join(blocks), unit=num(unit),
        unit_ramps=UNIT_RAMPS, c1=num(ct.c1), c2=num(ct.c2), lo=num(ct.lo), hi=num(ct.hi),
        q_pct=num(pct["output_threshold_pct_rise"]), push=num(1 + PUSH_OUT), end_pct=num(100 * END_BAND),
        c_stop=num(ct.stop), init="\n".join(init), tstep=num(ct.tstep), tstop=num(ct.stop + 10 * ct.tstep),
        ref="\n".join(ref), judge="\n".join(judge), first="\n".join(first), steps=BISECT_STEPS,
        step="\n".join(step), report="\n".join(report))


@dataclass
class Bisected:
    value: float                    # ns: the middle of the final bracket
    bracket: float                  # ns: its width
    refs: dict[str, float]          # output -> its reference clk->Q (ns), D at the safe end


def run_constraints(lib: FfLib, netlist: Path, folder: Path, unit: float,
                    tags: tuple[str, ...]) -> tuple[dict[str, Bisected], Path]:
    """One constraint session: each instance's result, and the deck."""
    name = f"ff_{'_'.join(tags)}_{lib.corner}"
    r = B.run_ngspice(constraints_deck(lib, netlist, unit, tags), folder, name)
    ct = constraint_times(lib, unit)
    out = {}
    for tag in tags:
        lo, hi = r.get(f"ff_{tag}_lo") * 1e9, r.get(f"ff_{tag}_hi") * 1e9
        if r.get(f"ff_{tag}_first") != 1:
            raise BenchError(f"{r.deck}: constraint {tag} fails at its safe end, {num(ct.hi)} ns")
        if r.get(f"ff_{tag}_fails") < 1 or abs(lo - ct.lo) < 1e-9 * unit:
            raise BenchError(f"{r.deck}: constraint {tag} passes down to the range's unsafe end, {num(ct.lo)} ns")
        out[tag] = Bisected((lo + hi) / 2, hi - lo, {o: r.get(f"ff_{o.lower()}_{tag}_ref") * 1e9 for o in lib.outputs})
    return out, r.deck


# ------------------------------------------------------------------ one corner
@dataclass
class FfMeasured:
    corner: str
    active_edge: str                              # "rising"
    follows: dict[str, bool]                      # output -> takes D's value
    arcs: dict[str, dict[str, float]]             # output -> cell_rise, ... (ns)
    clk_caps: dict[str, float]                    # capacitance, rise_, fall_ (pF, the mean over D)
    clk_power: dict[int, dict[str, float]]        # D -> rise_power, fall_power (pJ)
    captures: list[tuple[dict[str, str], float]]  # per capturing edge: output -> rise|fall, their internal pJ
    tstep: float                                  # ns: the arcs session's time step
    bisected: dict[str, Bisected]                 # constraint tag -> its result
    unit: float                                   # ns: the constraint session's time unit
    leakage: dict[tuple[int, int, int], float]    # (CLK, D, Q) -> nW
    decks: list[Path] = field(default_factory=list)

    def constraint(self, kind: str, d: str) -> dict[str, Bisected]:
        """history -> the bisected setup or hold for D's edge d."""
        return {h: self.bisected[tag] for tag, (k, dd, h) in CONSTRAINT_CASES.items() if (k, dd) == (kind, d)}

    @property
    def bracket(self) -> float:
        return max(b.bracket for b in self.bisected.values())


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
    bis = {**first, **second}
    power = clk_power(arcs.pop("clk_supply"), leakage)
    clk_rise = sum(pw["rise_power"] for pw in power.values()) / len(power)   # the mean over D
    captures = capture_power(arcs.pop("captures"), leakage, clk_rise, point(lib).load, lib.vdd)
    return FfMeasured(lib.corner, **arcs, clk_power=power, captures=captures,
                      bisected=bis, unit=unit, leakage=leakage, decks=[arcs_path, leak_path, first_path, second_path])


# ------------------------------------------------------------------ comparing
# Tolerances (|Liberty - bench| allowed, beyond the clock-history range where there is
# one) besides bench_inv's (times, power, capacitance, leakage: bench_inv.tolerance).
# A constraint is judged against the clk->Q it protects.  Its conditions are not all in
# the file: the load on the outputs while it is bisected (here the point's, 8 fF, the
# datasheet's stated load) moves it by up to 7 ps at 1.8 V and 6 ns at 0.5 V between 4 and
# 8 fF (2 % and 1.2 % of clk->Q) on saff_nand_1, and hold (D rising) by 46 ps and 120 ns on
# saff_ccmos_1, whose latch reads D itself (a D change after the edge cuts the falling
# output's pull-down): the file must state its constraints at the stated load too.
CONSTRAINT_REL = 0.05          # 5 % of the constraint ...
CONSTRAINT_FLOOR_REF = 0.02    # ... or 2 % of its reference clk->Q (6.7 ps at 1.8 V, 10 ns at 0.5 V):
                               # a factor 2 on setup D-rise (-22 ps, -64 ns) is 3x and 6x outside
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


def _ranged(row, entry: str, where: str, value: float, figures: list[float], tolerance) -> Row:
    """A row judging `value` against the range of the bench's figures (its two clock
    histories, where the file leaves the history open: setup and hold): the middle,
    allowed half the range plus the rule's tolerance there."""
    lo, hi = min(figures), max(figures)
    mid = (lo + hi) / 2
    tol, why = tolerance(mid)
    if hi > lo:
        why = f"{why} beyond the clock-history range {num(lo)}..{num(hi)}"
    return row(entry, where, value, mid, tol + (hi - lo) / 2, why)


def compare(lib: FfLib, m: FfMeasured) -> list[Row]:
    """Every entry of the flip-flop in `lib` that the bench measured, as a row."""
    if lib.corner != m.corner:
        raise BenchError(f"{lib.path} is corner {lib.corner}, the measurement {m.corner}")
    p, corner = point(lib), lib.corner
    at = p.label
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
    # the clk->Q tables, in the running clock the file states
    for o in lib.outputs:
        for t in lib.timing(o):
            for kind in B.TIME:
                bench = m.arcs[o][kind]
                if kind not in t.tables:
                    rows.append(row(f"{o} {kind}", at, "(missing)", bench))
                    continue
                value, on_grid = at_point(t.tables[kind], p)
                tol, why = B.tolerance(kind, bench, on_grid=on_grid, tstep_ns=m.tstep)
                rows.append(row(f"{o} {kind}", at, value, bench, tol, why))
    # setup and hold, per D edge
    for t in d_arcs:
        which = t.timing_type.split("_")[0]
        for kind, d in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            entry = f"{DATA} {t.timing_type} {kind}"
            runs = m.constraint(which, d)
            if not runs:
                rows.append(row(entry, at, "(not a setup or hold)", "setup, hold"))
                continue
            figures = [b.value for b in runs.values()]
            if kind not in t.tables:
                rows.append(row(entry, at, "(missing)", figures[0]))
                continue
            value, _ = at_point(t.tables[kind], p)
            ref = min(min(b.refs.values()) for b in runs.values())
            rows.append(_ranged(row, entry, at, value, figures, lambda x: constraint_tolerance(x, ref)))
    # the CLK pin, in the running clock the file states: capacitance and the energy of an
    # edge that leaves the outputs as they are
    for kind in ("capacitance", "rise_capacitance", "fall_capacitance"):
        bench = m.clk_caps[kind]
        if kind not in lib.caps[CLOCK]:
            rows.append(row(f"{CLOCK} {kind}", f"CLK {num(p.clk)} ns", "(missing)", bench))
            continue
        tol, why = B.tolerance(kind, bench)
        rows.append(row(f"{CLOCK} {kind}", f"CLK {num(p.clk)} ns", lib.caps[CLOCK][kind], bench, tol, why))
    if not lib.pin_power[CLOCK]:
        rows.append(row(f"{CLOCK} internal_power", "pin", "(missing)", "rise_power, fall_power"))
    for g in lib.pin_power[CLOCK]:
        ds = sorted({st[1] for st in when_states(lib, g.when)}) if g.when else [0, 1]
        for kind in ("rise_power", "fall_power"):
            bench = sum(m.clk_power[d][kind] for d in ds) / len(ds)
            where = f"CLK {num(p.clk)} ns, {DATA} in {ds}" + (f" (when {g.when})" if g.when else "")
            if kind not in g.tables:
                rows.append(row(f"{CLOCK} {kind}", where, "(missing)", bench))
                continue
            value, _ = at_point(g.tables[kind], p)
            rows.append(row(f"{CLOCK} {kind}", where, value, bench, CLK_POWER_REL * abs(bench),
                            f"{CLK_POWER_REL:.0%}"))
    # the outputs' internal power on a capturing edge: their sum (the file's split is its own)
    for dirs, bench in m.captures:
        entry = " + ".join(f"{o} {d}_power" for o, d in dirs.items())
        values = []
        for o, d in dirs.items():
            groups = [g for g in lib.pin_power[o] if g.related == CLOCK and f"{d}_power" in g.tables]
            if len(groups) == 1:
                values.append(at_point(groups[0].tables[f"{d}_power"], p)[0])
        if len(values) != len(dirs):
            rows.append(row(entry, at, "(missing)", bench))
            continue
        tol, why = B.tolerance("rise_power", bench, load_pf=p.load, vdd=lib.vdd)
        rows.append(row(entry, at, sum(values), bench, tol, why))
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
