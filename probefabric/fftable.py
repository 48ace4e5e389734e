"""The buyer's flip-flop table: every flip-flop of the library beside sky130_fd_sc_hd__dfxtp_1 on one bench.

Bench (the definitions of ../shared/notes/kit-baseline.md, so that the kit's
figures there can be reproduced): 27 C, tt, ideal supplies, VPB = VPWR = VDD,
VNB = VGND = 0; CLK and D from ideal sources; Q loaded with 30 fF (our QB
with QB_LOAD_F, about one inv_1 input; dfxtp_1 has no QB); delays 50 %-50 %
from the clock's rising 50 % crossing.  Each flop sits on its own VDD source,
and power is only that source's current x VDD, integrated over whole cycles
FIRST_CYCLE .. LAST_CYCLE (16 cycles; the CLK and D sources' energy is not
in it).  D and a square clock are linear 0-100 % ramps of slew / 0.6 (the
slew is the 20-80 % time); the square clock has a 50 % duty cycle.

Conditions (CONDITIONS): 1.8 V at 200 MHz with a square clock of 50 ps slew
and with the paper's single-phase sine (0 .. VDD, 20-80 % in about 1.02 ns);
0.5 V at 1 MHz with a square clock whose slew is scaled with the period
(1 % of it, as 50 ps is of 5 ns: 10 ns).

Cycles: cycle k runs from k T to (k + 1) T; the clock rises (50 %) at
k T + T/2 and falls at (k + 1) T; D's bit k changes (50 %) at k T, with the
clock's falling edge, half a period before the edge that captures it (with
D a quarter period from the edge instead, dfxtp_1's supply energy came out
0.3 % further from kit-baseline.md's).  A flop's state is unknown until the
first rising edge (our NAND latch powers up metastable): nothing is judged
before edge 0, and no .ic is set.  The data patterns (PATTERNS) 0101...,
0011..., 00001111... and D held at 0 (clock only) run side by side, one
copy of each flop each.  A flop *works* when after every rising edge
0 .. CYCLES-2, Q holds the captured bit with full swing (within 10 % of the
rail, sim.HIGH / sim.LOW) at SAMPLE_AT of the cycle after the edge.
Clock-to-Q: the first Q rise and fall of the 0101 pattern inside the power
window, counted only before the next rising edge (the other patterns' are
kept too).  PDP = P x mean(tcq rise, tcq fall), and with the worse edge.

Setup and hold: bisection over the D edge's offset x with a fixed count
(BISECT_STEPS) between -T/4 (must fail) and +T/4 (the reference, must pass),
with the 10 % clock-to-Q push-out criterion: an offset passes when Q makes
its transition after the test edge within (1 + PUSHOUT) x the reference
clock-to-Q and is on the captured side of VDD/2 at SAMPLE_AT of the cycle.
A first edge sets the opposite state; the test edge follows one period
later.  Setup (D rising / falling): D changes x before the test edge; the
smallest passing x.  Hold (D rising after the edge, so the flop captures 0;
D falling, captures 1): D changes x after the test edge; the smallest
passing x (negative: D may change that long before the edge).

Q/QB delay independence (the paper's Table 1 column), for every flop with a
QB: the four copies take the loads of IND_CONFIGS, Q and QB each heavy
(LOAD_Q_F) or light (QB_LOAD_F): the table's own (Q heavy, QB light), the
swap (Q light, QB heavy), and both heavy and both light.  The swap alone moves
each output's own load too; with the other two, each output's clock-to-output
delay is compared at a fixed own load while only the other output's load
changes (`moves`).  D runs 0101 from power-up; the delays are those of the
first Q (QB) rise and fall from IND_FIRST_EDGE on, before the next edge.
Stated, not gated: a re-run must reproduce the four configurations' delays
like every other delay.

The flops (`flops`): every cell of the library that `applies` (cell.toml
[ff] clocked by CLK into D, with a Q), in cells.names() order, then
dfxtp_1.  One ngspice session per condition holds them all side by side, four
copies each on their own supplies and D sources: the pattern transient, the
independence transient (loads and D altered), then the bisection transients
with the D sources altered (`alter @v[pulse]`).  The three sessions run
concurrently, one thread each; a new flip-flop adds its copies to them, not
sessions.  Every flop shares the sessions' time steps, so a flop's figures
depend (slightly) on which flops ran beside it: `characterize` measures all
of them in one run and stores, in each flop cell's figures.json under
"fftable", its own figures ("ours"), the kit's ("kit") and the run ("run":
the flops and their netlists), identical across the cells.  `table_md`
renders every flop side by side for the datasheets and docs/flip-flops.md.
`measure_all` runs in `make lib` only: in CI the independent bench
(tests/bench_fftable.py) re-measures the stated figures, and tests/test_fftable.py
re-runs only the 0.5 V setup and hold (the bisection transients of one session:
`simulate(..., patterns=False, independence=False)`, judged by `problems` on
`constraint_figures`), which no second bench reproduces, and checks the kit's figures
against kit-baseline.md (`baseline_problems`).
"""
from __future__ import annotations

import json
import math
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cells, kit, schematic, sim, spice, template as T
from .steps import run_dir

KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
WHICH = ("ours", "kit")                 # a cell's stated figures: its own and the kit's, from the same run
NETLIST_SOURCES = ("schematic", "extracted")
PRODUCT_SOURCE = "extracted"            # the stated figures come from the Magic-extracted R+C netlist
TEMP = 27.0                             # kit-baseline.md's temperature
CORNER = "tt"
LOAD_Q_F = 30e-15
QB_LOAD_F = 2e-15                       # our QB: about one inv_1 input (its pin A is 2 fF)
SLEW_FRACTION = 0.6                     # a linear ramp's 20-80 % time is 0.6 of its 0-100 % time
CYCLES = 20                             # simulated cycles of the pattern transient
FIRST_CYCLE, LAST_CYCLE = 2, 18         # the power window: cycles 2 .. 17, 16 whole cycles
SAMPLE_AT = 0.9                         # Q is judged 0.9 T after its capturing edge (before the next edge moves)
STEPS_PER_PERIOD = 500                  # time step T / 500: 10 ps at 200 MHz, as kit-baseline.md's tran 10p
PUSHOUT = 0.10                          # setup/hold: clock-to-Q at most 10 % above the reference
BISECT_STEPS = 14                       # T/2 / 2**14: 0.15 ps at 200 MHz, 31 ps at 1 MHz
BISECT_RANGE = 0.25                     # the offset is searched in -T/4 .. +T/4
PATTERNS = {"0101": 1.0, "0011": 0.5, "00001111": 0.25, "0": 0.0}   # bits (repeated) -> switching activity
TESTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
# Q/QB independence: (Q's load, QB's load) of each copy (slot); heavy is Q's 30 fF, light QB's small load
IND_LOADS = {"heavy": LOAD_Q_F, "light": QB_LOAD_F}
IND_CONFIGS = (("heavy", "light"), ("light", "heavy"), ("heavy", "heavy"), ("light", "light"))
IND_PATTERN = "0101"
IND_FIRST_EDGE = 2                      # edges 0 and 1 set the state from power-up
OUTPUTS = ("Q", "QB")
# the Q transition each test makes at its test edge
TEST_Q = {"setup_rise": "rise", "setup_fall": "fall", "hold_rise": "fall", "hold_fall": "rise"}
# each flop has one copy per pattern, and the same copies (slots) run the bisections
assert len(TESTS) == len(PATTERNS) == len(IND_CONFIGS), "the pattern slots are reused: one test, one load pair each"
BASELINE = ROOT / "tests" / "cases" / "kit_baseline_dfxtp_1.toml"


class FFTableError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    vdd: float
    freq_hz: float
    clock: str                  # "square" | "sine"
    slew_s: float               # 20-80 % of D, and of the clock when square

    @property
    def key(self) -> str:
        return f"{self.vdd:.2f}".replace(".", "v") + f"_{self.clock}"

    @property
    def period(self) -> float:
        return 1.0 / self.freq_hz

    @property
    def ramp(self) -> float:
        """0-100 % time of the linear ramps."""
        return self.slew_s / SLEW_FRACTION

    @property
    def step(self) -> float:
        return self.period / STEPS_PER_PERIOD

    def edge(self, k: int) -> float:
        """Rising clock edge k (50 % crossing)."""
        return (k + 0.5) * self.period

    def label(self) -> str:
        f = f"{self.freq_hz / 1e6:g} MHz"
        clk = f"square clock, {_time(self.slew_s)} slew" if self.clock == "square" else "sine clock"
        return f"{self.vdd:g} V, {f}, {clk}"


CONDITIONS = (
    Condition(1.8, 200e6, "square", 50e-12),
    Condition(1.8, 200e6, "sine", 50e-12),
    Condition(0.5, 1e6, "square", 10e-9),       # slew scaled with the period: 1 % of it
)


def condition(key: str) -> Condition:
    for c in CONDITIONS:
        if c.key == key:
            return c
    raise FFTableError(f"unknown condition '{key}' (one of {', '.join(c.key for c in CONDITIONS)})")


def _si(x: float, unit: str, digits: int = 4) -> str:
    """A figure with an SI prefix: 4.045e-10, "s" -> "404.5 ps"."""
    if x == 0:
        return f"0 {unit}"
    for prefix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)):
        if abs(x) >= scale * 0.9995:
            break
    return f"{x / scale:.{digits}g} {prefix}{unit}"


def _time(x: float) -> str:
    return _si(x, "s")


# ---------------------------------------------------------------- netlists
def applies(cell: str) -> bool:
    """A flip-flop clocked by CLK with next state D (cell.toml [ff]) and an output Q."""
    f = cells.folder(cell) / "cell.toml"
    ff = tomllib.loads(f.read_text()).get("ff", {}) if f.exists() else {}
    return ff.get("clocked_on") == "CLK" and ff.get("next_state") == "D" and "Q" in sim.signal_pins(cell)[1]


def flop_cells() -> list[str]:
    """The library's flip-flops that the table holds, in cells.names() order."""
    return [c for c in cells.names() if applies(c)]


def kit_subckt(name: str) -> str:
    """The `.subckt name ... .ends` block of the kit's hd SPICE netlist, verbatim."""
    m = re.search(rf"^\.subckt {re.escape(name)}\b.*?^\.ends", kit.hd_spice().read_text(), re.M | re.S | re.I)
    if not m:
        raise FFTableError(f"{kit.hd_spice()}: no .subckt {name}")
    return m.group(0)


def netlist(name: str, run: Path, source: str = PRODUCT_SOURCE) -> tuple[Path, str]:
    """(netlist, subckt name): one of our cells from its hdl21 schematic or its
    Magic-extracted R+C netlist (`source`), the kit's dfxtp_1 (KIT_CELL) from the
    kit's SPICE netlist (schematic, as kit-baseline.md simulated it)."""
    run = Path(run)
    if name == KIT_CELL:
        p = run / "kit" / f"{KIT_CELL}.spice"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(f"* {KIT_CELL}, copied from {kit.hd_spice()}\n" + kit_subckt(KIT_CELL) + "\n")
        return p, KIT_CELL
    if source == "schematic":
        return schematic.write_spice(name, run / name / f"{name}.spice"), name
    if source == "extracted":
        return sim.extracted(name, run / name), name
    raise FFTableError(f"unknown netlist source '{source}' (one of {', '.join(NETLIST_SOURCES)})")


@dataclass(frozen=True)
class Flop:
    """One flop of a session: its deck tag (vector names), netlist and ports."""
    name: str                   # our cell, or KIT_CELL
    tag: str                    # f0, f1, ...: the prefix of its copies' names in the deck
    source: str                 # its netlist: "extracted", "schematic", or "kit"
    net: Path
    ports: tuple[str, ...]

    @property
    def has_qb(self) -> bool:
        return "QB" in self.ports


def sources_of(sources: dict[str, str] | None = None) -> dict[str, str]:
    """{flop: netlist source} of a run: every flop cell on the product's netlist unless
    `sources` says otherwise (development: a cell not drawn yet runs on its schematic),
    the kit's on its own."""
    flop = flop_cells()
    sources = dict(sources or {})
    for cell, src in sources.items():
        if cell not in flop:
            raise FFTableError(f"'{cell}' is not a flip-flop of the table ({', '.join(flop)})")
        if src not in NETLIST_SOURCES:
            raise FFTableError(f"unknown netlist source '{src}' (one of {', '.join(NETLIST_SOURCES)})")
    return {**{c: sources.get(c, PRODUCT_SOURCE) for c in flop}, KIT_CELL: "kit"}


def flops(run: Path, sources: dict[str, str]) -> list[Flop]:
    """The session's flops, netlists written into `run` ({flop: source} from `sources_of`)."""
    out = []
    for i, (name, src) in enumerate(sources.items()):
        net, sub = netlist(name, run, src)
        out.append(Flop(name, f"f{i}", src, net, tuple(spice.subckt_ports(net, sub))))
    return out


# ---------------------------------------------------------------- bench
def bits(pattern: str, k: int) -> int:
    return int(pattern[k % len(pattern)])


def _slot(flop: Flop, slot: int) -> str:
    return f"{flop.tag}s{slot}"


def _pulse(v1: float, v2: float, td: float, ramp: float, pw: float, per: float) -> str:
    return " ".join(spice.fmt(x) for x in (v1, v2, td, ramp, ramp, pw, per))


def pattern_pulse(c: Condition, pattern: str) -> str:
    """D for a pattern of runs of m zeros and m ones (or all zeros): bit k changes
    (50 %) at k T, with the clock's falling edge."""
    T, r = c.period, c.ramp
    if set(pattern) == {"0"}:
        return _pulse(0, 0, 0, r, T, 2 * T)
    m = pattern.index("1")
    if m == 0 or len(pattern) % (2 * m) or pattern != ("0" * m + "1" * m) * (len(pattern) // (2 * m)):
        raise FFTableError(f"pattern '{pattern}' is not runs of m zeros and m ones")
    return _pulse(0, c.vdd, m * T - r / 2, r, m * T - r, 2 * m * T)


def clock_source(c: Condition) -> str:
    T, r, v = c.period, c.ramp, c.vdd
    if c.clock == "square":
        return f"VCLK clk 0 PULSE({_pulse(0, v, T / 2 - r / 2, r, T / 2 - r, T)})"
    if c.clock == "sine":
        # V/2 + V/2 sin(2 pi f t + 180 deg): rising V/2 crossings at T/2 + k T, like the square
        return f"VCLK clk 0 SIN({spice.fmt(v / 2)} {spice.fmt(v / 2)} {spice.fmt(c.freq_hz)} 0 0 180)"
    raise FFTableError(f"unknown clock '{c.clock}' (square or sine)")


def bench(c: Condition, flops: list[Flop]) -> str:
    """Every flop, one copy per pattern (slot), each on its own VDD source vdd_<slot>
    and its own D source vd_<slot>, sharing the clock."""
    # KLU, as the Liberty characterizer's flip-flop sessions: on these netlists it runs the
    # sessions several times faster than the default Sparse solver.
    lines = [".options klu", clock_source(c)]
    for flop in flops:
        for slot, pattern in enumerate(PATTERNS):
            s = _slot(flop, slot)
            conn = {"CLK": "clk", "D": f"d_{s}", "Q": f"q_{s}", "QB": f"qb_{s}",
                    "VPWR": f"vdd_{s}", "VPB": f"vdd_{s}", "VGND": "0", "VNB": "0"}
            lines += [f"Vdd_{s} vdd_{s} 0 {spice.fmt(c.vdd)}",
                      f"Vd_{s} d_{s} 0 PULSE({pattern_pulse(c, pattern)})",
                      spice.instance(f"ff_{s}", flop.name, list(flop.ports), conn),
                      f"Cq_{s} q_{s} 0 {spice.fmt(LOAD_Q_F)}"]
            if flop.has_qb:
                lines.append(f"Cqb_{s} qb_{s} 0 {spice.fmt(QB_LOAD_F)}")
    return "\n".join(lines)


# ---------------------------------------------------------------- control
def _first_edge(pattern: str, direction: str, first: int = FIRST_CYCLE) -> int | None:
    """The first rising clock edge from `first` in the power window at which Q makes `direction`."""
    want = (0, 1) if direction == "rise" else (1, 0)
    for k in range(first, LAST_CYCLE):
        if (bits(pattern, k - 1), bits(pattern, k)) == want:
            return k
    return None


def sample_edges() -> range:
    """The rising edges whose captured bit is judged (each with SAMPLE_AT of a cycle after it)."""
    return range(0, CYCLES - 1)


def _pattern_control(c: Condition, flops: list[Flop]) -> list[str]:
    T, vh = c.period, c.vdd / 2
    f = spice.fmt
    out = [f"tran {f(c.step)} {f(CYCLES * T)}"]
    for flop in flops:
        for slot, pattern in enumerate(PATTERNS):
            s = _slot(flop, slot)
            out.append(f"meas tran pq_{s} integ i(vdd_{s}) from={f(FIRST_CYCLE * T)} to={f(LAST_CYCLE * T)}")
            for d in ("rise", "fall"):
                k = _first_edge(pattern, d)
                out.append(f"let t{d[0]}_{s} = -1")
                if k is not None:
                    out += [f"meas tran t{d[0]}_{s} when v(q_{s})={f(vh)} {d}=1 td={f(c.edge(k))}",
                            f"if t{d[0]}_{s} gt 0", f"  let t{d[0]}_{s} = t{d[0]}_{s} - {f(c.edge(k))}", "end"]
            for k in sample_edges():
                out.append(f"meas tran sm_{s}_{k} find v(q_{s}) at={f(c.edge(k) + SAMPLE_AT * T)}")
            out.append(f"echo PF pat_{s} $&pq_{s} $&tr_{s} $&tf_{s} " +
                       " ".join(f"$&sm_{s}_{k}" for k in sample_edges()))
    return out + ["destroy all"]


def ind_key(q: str, qb: str) -> str:
    """The name of a load configuration: "Q_heavy_QB_light" etc."""
    return f"Q_{q}_QB_{qb}"


def ind_edge(output: str, direction: str) -> int:
    """The rising clock edge at which `output` makes `direction` in the independence run."""
    q_dir = direction if output == "Q" else {"rise": "fall", "fall": "rise"}[direction]
    return _first_edge(IND_PATTERN, q_dir, IND_FIRST_EDGE)


def _ind_stop(c: Condition) -> float:
    """The independence transient ends at the rising edge after the last one measured."""
    return c.edge(max(ind_edge(o, d) for o in OUTPUTS for d in ("rise", "fall")) + 1)


def _independence_control(c: Condition, flops: list[Flop]) -> list[str]:
    """One transient with every flop with a QB on IND_PATTERN, slot j loaded as
    IND_CONFIGS[j]; per slot ind_ (Q rise, Q fall, QB rise, QB fall: clock-to-output,
    -1 when none); then the bench's loads back for the bisection."""
    f, vh = spice.fmt, c.vdd / 2
    qb_flops = [fl for fl in flops if fl.has_qb]
    out = []
    for flop in qb_flops:
        for j, (q, qb) in enumerate(IND_CONFIGS):
            s = _slot(flop, j)
            out += [f"alter @vd_{s}[pulse] = [ {pattern_pulse(c, IND_PATTERN)} ]",
                    f"alter cq_{s} = {f(IND_LOADS[q])}", f"alter cqb_{s} = {f(IND_LOADS[qb])}"]
    out.append(f"tran {f(c.step)} {f(_ind_stop(c))}")
    for flop in qb_flops:
        for j in range(len(IND_CONFIGS)):
            s = _slot(flop, j)
            names = []
            for o in OUTPUTS:
                for d in ("rise", "fall"):
                    v, k = f"i{o.lower()}{d[0]}_{s}", ind_edge(o, d)
                    out += [f"let {v} = -1", f"meas tran {v} when v({o.lower()}_{s})={f(vh)} {d}=1 td={f(c.edge(k))}",
                            f"if {v} gt 0", f"  let {v} = {v} - {f(c.edge(k))}", "end"]
                    names.append(v)
            out.append(f"echo PF ind_{s} " + " ".join(f"$&{v}" for v in names))
    for flop in qb_flops:
        for j in range(len(IND_CONFIGS)):
            s = _slot(flop, j)
            out += [f"alter cq_{s} = {f(LOAD_Q_F)}", f"alter cqb_{s} = {f(QB_LOAD_F)}"]
    return out + ["destroy all"]


def _bisect_tran(c: Condition, flops: list[Flop], x_of: dict[str, str]) -> list[str]:
    """One bisection transient: D of each test slot set from its offset x (a control
    expression per slot), the run, and per slot ok_ (transition made, captured side
    at the sample) and dq_ (clock-to-Q after the test edge; <= 0 when no transition)."""
    T, r, v, vh = c.period, c.ramp, c.vdd, c.vdd / 2
    f = spice.fmt
    e1 = c.edge(1)
    out = []
    for flop in flops:
        for j, test in enumerate(TESTS):
            s = _slot(flop, j)
            out.append(f"let x_{s} = {x_of[s]}")
            if test.startswith("setup"):      # D changes x before the test edge
                out += [f"let pv_{s}[2] = {f(e1 - r / 2)} - x_{s}", f"let pv_{s}[5] = {f(10 * T)}"]
            else:                             # D changes at T (sets up the test edge), back x after the edge
                out += [f"let pv_{s}[2] = {f(T - r / 2)}", f"let pv_{s}[5] = {f(e1 - T - r)} + x_{s}"]
            out.append(f"alter @vd_{s}[pulse] = pv_{s}")
    out.append(f"tran {f(c.step)} {f(e1 + (SAMPLE_AT + 0.05) * T)}")
    for flop in flops:
        for j, test in enumerate(TESTS):
            s, d = _slot(flop, j), TEST_Q[test]
            side = "gt" if d == "rise" else "lt"
            out += [f"let tq_{s} = -1",
                    f"meas tran tq_{s} when v(q_{s})={f(vh)} {d}=1 td={f(e1)}",
                    f"meas tran fq_{s} find v(q_{s}) at={f(e1 + SAMPLE_AT * T)}",
                    f"let dq_{s} = tq_{s} - {f(e1)}",
                    f"let ok_{s} = (tq_{s} gt 0) * (fq_{s} {side} {f(vh)})",
                    f"let pass_{s} = ok_{s} * (ref_{s} gt 0) * (dq_{s} le {f(1 + PUSHOUT)} * ref_{s})"]
    return out + ["destroy all"]


def _bisect_control(c: Condition, flops: list[Flop]) -> list[str]:
    slots = [_slot(fl, j) for fl in flops for j in range(len(TESTS))]
    out = []
    # the reference (+T/4: D far from the test edge); its clock-to-Q is ref_
    out += _bisect_tran(c, flops, {s: f"hi_{s}" for s in slots})
    out += [f"let ref_{s} = dq_{s} * ok_{s} - (1 - ok_{s})" for s in slots]
    out += [f"echo PF ref_{s} $&ref_{s}" for s in slots]
    # the failing end (-T/4) must fail
    out += _bisect_tran(c, flops, {s: f"lo_{s}" for s in slots})
    out += [f"echo PF lo_{s} $&pass_{s}" for s in slots]
    out += ["let n = 0", f"while n lt {BISECT_STEPS}"]
    out += ["  " + l for l in _bisect_tran(c, flops, {s: f"(lo_{s} + hi_{s}) / 2" for s in slots})]
    for s in slots:
        out += [f"  let hi_{s} = hi_{s} + (x_{s} - hi_{s}) * pass_{s}",
                f"  let lo_{s} = lo_{s} + (x_{s} - lo_{s}) * (1 - pass_{s})"]
    out += ["  let n = n + 1", "end"]
    out += [f"echo PF bis_{s} $&lo_{s} $&hi_{s}" for s in slots]
    return out


def control(c: Condition, flops: list[Flop], patterns: bool = True, independence: bool = True,
            bisection: bool = True) -> str:
    """The session's .control: state vectors in the const plot first (`let` updates
    them in place while a transient's plot is current, and they outlive its `destroy
    all`; vectors first made in that plot, like the .meas results, do not), then the
    pattern transient, the independence transient, then the bisection."""
    R = BISECT_RANGE * c.period
    out = []
    for flop in flops:
        for j, test in enumerate(TESTS):
            s = _slot(flop, j)
            v1, v2 = (0.0, c.vdd) if TEST_Q[test] == "rise" else (c.vdd, 0.0)
            out += [f"let lo_{s} = {spice.fmt(-R)}", f"let hi_{s} = {spice.fmt(R)}", f"let pv_{s} = vector(7)"]
            out += [f"let {v}_{s} = 0" for v in ("ref", "x", "dq", "ok", "pass")]
            out += [f"let pv_{s}[{i}] = {spice.fmt(x)}" for i, x in
                    enumerate((v1, v2, 0, c.ramp, c.ramp, 0, 20 * c.period))]
    if patterns:
        out += _pattern_control(c, flops)
    if independence:
        out += _independence_control(c, flops)
    if bisection:
        out += _bisect_control(c, flops)
    return "\n".join(out)


# ---------------------------------------------------------------- results
@dataclass
class PatternRun:
    pattern: str
    power_w: float
    tcq_rise_s: float | None
    tcq_fall_s: float | None
    samples: list[float | None]         # Q at SAMPLE_AT of the cycle after each judged edge
    vdd: float

    @property
    def expected(self) -> list[int]:
        return [bits(self.pattern, k) for k in sample_edges()]

    @property
    def wrong(self) -> list[int]:
        """The judged edges whose Q is not the captured bit with full swing."""
        return [k for k, (want, v) in zip(sample_edges(), zip(self.expected, self.samples))
                if sim.classify(v, self.vdd) != str(want)]

    @property
    def works(self) -> bool:
        return not self.wrong


@dataclass
class Bisection:
    test: str
    ref_tcq_s: float | None             # None: the reference itself made no transition
    failing_end_ok: bool                # the -T/4 end failed, as it must
    failing_s: float                    # the largest failing offset found
    passing_s: float                    # the smallest passing offset found: the figure

    @property
    def value_s(self) -> float | None:
        return self.passing_s if self.ref_tcq_s is not None and self.failing_end_ok else None


@dataclass
class Session:
    cond: Condition
    flops: list[Flop]
    patterns: dict[str, dict[str, PatternRun]]       # flop -> pattern -> run
    bisections: dict[str, dict[str, Bisection]]      # flop -> test -> bisection
    independence: dict[str, dict[str, dict[str, float | None]]]   # flop with QB -> ind_key -> "Q_rise_s".. -> delay
    wall_s: float
    deck: Path


def _none(x: float | None, limit: float = math.inf) -> float | None:
    """A measured delay, or None: no crossing (the deck's -1) or none before `limit`."""
    return None if x is None or x < 0 or x >= limit else x


def parse(c: Condition, res: spice.SpiceResult, flops: list[Flop], patterns: bool = True,
          independence: bool = True, bisection: bool = True) -> Session:
    vals = {rec[0]: rec[1:] for rec in res.records}

    def row(name: str, n: int) -> list[float | None]:
        if name not in vals or len(vals[name]) != n:
            raise FFTableError(f"{res.deck}: record {name} missing or malformed ({vals.get(name)}); see {res.log}")
        return [spice._num(t) for t in vals[name]]

    T = c.period
    pats: dict[str, dict[str, PatternRun]] = {fl.name: {} for fl in flops}
    bis: dict[str, dict[str, Bisection]] = {fl.name: {} for fl in flops}
    ind: dict[str, dict[str, dict[str, float | None]]] = {}
    for flop in flops:
        if patterns:
            for slot, pattern in enumerate(PATTERNS):
                r = row(f"pat_{_slot(flop, slot)}", 3 + len(sample_edges()))
                if r[0] is None:
                    raise FFTableError(f"{res.deck}: no supply charge for {flop.name} pattern {pattern}; see {res.log}")
                power = -r[0] * c.vdd / ((LAST_CYCLE - FIRST_CYCLE) * T)
                # a Q edge counts as this edge's only before the next rising edge
                pats[flop.name][pattern] = PatternRun(pattern, power, _none(r[1], T), _none(r[2], T), r[3:], c.vdd)
        if independence and flop.has_qb:
            ind[flop.name] = {}
            for j, (q, qb) in enumerate(IND_CONFIGS):
                r = row(f"ind_{_slot(flop, j)}", 2 * len(OUTPUTS))
                keys = [f"{o}_{d}_s" for o in OUTPUTS for d in ("rise", "fall")]
                ind[flop.name][ind_key(q, qb)] = {k: _none(x, T) for k, x in zip(keys, r)}
        if bisection:
            for j, test in enumerate(TESTS):
                s = _slot(flop, j)
                (ref,), (lo_pass,), (lo, hi) = row(f"ref_{s}", 1), row(f"lo_{s}", 1), row(f"bis_{s}", 2)
                bis[flop.name][test] = Bisection(test, _none(ref, T), lo_pass == 0, lo, hi)
    return Session(c, flops, pats, bis, ind, 0.0, res.deck)


def simulate(c: Condition, flops: list[Flop], run: Path,
             patterns: bool = True, independence: bool = True, bisection: bool = True) -> Session:
    """One ngspice session of one condition: every flop; patterns, independence and bisection."""
    t0 = time.monotonic()
    includes = list(dict.fromkeys(fl.net for fl in flops))
    text = spice.deck(f"flip-flop table, {c.label()}", bench(c, flops),
                      control(c, flops, patterns, independence, bisection), CORNER, TEMP, includes)
    res = spice.run(text, run, f"fftable_{c.key}")
    s = parse(c, res, flops, patterns, independence, bisection)
    s.wall_s = time.monotonic() - t0
    return s


def measure_all(run: Path | None = None, sources: dict[str, str] | None = None,
                conditions=CONDITIONS) -> dict[str, Session]:
    """Every condition, one session each with every flop, run concurrently (one thread
    each): {condition key: session}.  `sources`: {cell: netlist source} for cells not on
    the product's netlist (see `sources_of`)."""
    run = Path(run or run_dir("fftable"))
    fl = flops(run / "netlists", sources_of(sources))
    with ThreadPoolExecutor(max_workers=len(conditions)) as ex:
        futs = {c.key: ex.submit(simulate, c, fl, run / c.key) for c in conditions}
        return {k: f.result() for k, f in futs.items()}


# ---------------------------------------------------------------- figures
def _g(x: float | None) -> float | None:
    """A stated figure: 5 significant digits."""
    return None if x is None else float(f"{x:.5g}")


def resolution(c: Condition) -> float:
    """The bisection's final bracket: the search range / 2**BISECT_STEPS."""
    return 2 * BISECT_RANGE * c.period / 2 ** BISECT_STEPS


def constraint_figures(s: Session, name: str) -> dict:
    """One flop's setup and hold of one session, each with its reference clock-to-Q."""
    return {**{f"{t}_s": _g(b.value_s) for t, b in s.bisections[name].items()},
            **{f"{t}_ref_tcq_s": _g(b.ref_tcq_s) for t, b in s.bisections[name].items()}}


def condition_figures(s: Session, name: str) -> dict:
    """One flop's figures of one session (condition)."""
    c, pats = s.cond, s.patterns[name]
    ref = pats["0101"]
    tr, tf = ref.tcq_rise_s, ref.tcq_fall_s
    fig = {"works": all(p.works for p in pats.values()),
           "tcq_rise_s": _g(tr), "tcq_fall_s": _g(tf), **constraint_figures(s, name), "patterns": {}}
    for pname, p in pats.items():
        pf = {"activity": PATTERNS[pname], "power_w": _g(p.power_w), "energy_j": _g(p.power_w * c.period),
              "tcq_rise_s": _g(p.tcq_rise_s), "tcq_fall_s": _g(p.tcq_fall_s),
              "bits_wrong": len(p.wrong), "bits_judged": len(sample_edges())}
        if PATTERNS[pname] > 0:     # PDP with the flop's clock-to-Q (of the 0101 pattern)
            both = tr is not None and tf is not None
            pf["pdp_j"] = _g(p.power_w * (tr + tf) / 2) if both else None
            pf["pdp_worst_j"] = _g(p.power_w * max(tr, tf)) if both else None
        fig["patterns"][pname] = pf
    if name in s.independence:
        fig["independence"] = {k: {d: _g(t) for d, t in v.items()} for k, v in s.independence[name].items()}
        fig["independence_moves"] = moves(fig["independence"])
    return fig


def moves(independence: dict) -> dict:
    """{"Q_rise_s": {"own_heavy": dt, "own_light": dt}, ...}: how much each output's
    clock-to-output delay moves when only the other output's load goes from light to
    heavy (IND_LOADS), with its own load heavy or light; None where a delay is missing."""
    out = {}
    for o in OUTPUTS:
        for d in ("rise", "fall"):
            k = f"{o}_{d}_s"
            out[k] = {}
            for own in IND_LOADS:
                cfg = {oth: ind_key(own, oth) if o == "Q" else ind_key(oth, own) for oth in IND_LOADS}
                hi, lo = independence[cfg["heavy"]][k], independence[cfg["light"]][k]
                out[k][f"own_{own}"] = None if hi is None or lo is None else _g(hi - lo)
    return out


NETLIST_WORDS = {"extracted": "its Magic-extracted R+C netlist", "schematic": "its hdl21 schematic netlist",
                 "kit": "the kit's schematic netlist (libs.ref/sky130_fd_sc_hd/spice)"}


def bench_statement(sources: dict[str, str] | None = None) -> str:
    sources = sources_of() if sources is None else sources
    conds = "; ".join(c.label() for c in CONDITIONS)
    nets = "; ".join(f"{n} from {NETLIST_WORDS[src]}" for n, src in sources.items())
    ind = ", ".join(f"Q {_si(IND_LOADS[q], 'F')} / QB {_si(IND_LOADS[qb], 'F')}" for q, qb in IND_CONFIGS)
    return (f"{CORNER} {TEMP:g} C; ideal supplies, VPB = VPWR, VNB = VGND = 0, each flop on its own VDD source; "
            f"CLK and D from ideal sources, linear ramps of slew / {SLEW_FRACTION:g} (0-100 %); the sine clock is "
            f"VDD/2 + VDD/2 sin, single phase; conditions: {conds} (the 0.5 V slew is 1 % of the period, as 50 ps is "
            f"of 5 ns); Q {_si(LOAD_Q_F, 'F')}, our QB {_si(QB_LOAD_F, 'F')}; the clock rises at (k + 1/2) T, D's bit k "
            f"changes at k T; patterns {', '.join(PATTERNS)} (activity {', '.join(f'{a:g}' for a in PATTERNS.values())}); "
            f"delays 50 %-50 % from the clock's rising 50 % crossing, on the first Q edges of 0101 in the power window; "
            f"power = VDD x the flop's own supply current integrated over cycles {FIRST_CYCLE}..{LAST_CYCLE - 1} "
            f"({LAST_CYCLE - FIRST_CYCLE} whole cycles; the CLK and D sources' energy is not in it); "
            f"PDP = P x mean(clk->Q rise, fall), and with the worse edge; works = every captured bit on Q within "
            f"{100 * sim.LOW:.0f} % of its rail {SAMPLE_AT:g} T after its edge, edges 0..{CYCLES - 2} (nothing judged "
            f"before the first edge; no .ic); setup and hold: {BISECT_STEPS}-step bisection of D's offset in "
            f"+-{BISECT_RANGE:g} T, passing when Q makes its transition within {1 + PUSHOUT:g} x the reference clock-to-Q "
            f"(D {BISECT_RANGE:g} T from the edge) and holds the captured side of VDD/2 at {SAMPLE_AT:g} T; "
            f"Q/QB independence: D {IND_PATTERN} from power-up with the loads {ind}, the first Q and QB rise and fall "
            f"from edge {IND_FIRST_EDGE} on; "
            f"time step T/{STEPS_PER_PERIOD}; {CYCLES} cycles simulated; {nets}; one ngspice session per condition "
            f"with every flop")


def run_sources(sessions: dict[str, Session]) -> dict[str, str]:
    """{flop: netlist source} of a run's sessions (the same in each)."""
    return {fl.name: fl.source for fl in next(iter(sessions.values())).flops}


def figures(sessions: dict[str, Session], cell: str) -> dict:
    """One flop cell's stated figures from a run: the bench, the run (its flops and their
    netlists), and per flop (the cell's, "ours", and the kit's) per condition its figures."""
    src = run_sources(sessions)
    if cell not in src or cell == KIT_CELL:
        raise FFTableError(f"'{cell}' did not run in these sessions (flops: {', '.join(src)})")
    fig = {"bench": bench_statement(src), "netlist": src[cell],
           "run": {"flops": list(src), "netlists": src}}
    for which, name in (("ours", cell), ("kit", KIT_CELL)):
        fig[which] = {"cell": name, **{k: condition_figures(s, name) for k, s in sessions.items()}}
    fig["kit_vs_baseline"] = baseline_deviations(baseline(), fig["kit"])
    return fig


def write_figures(sessions: dict[str, Session], out: Path | None = None) -> list[Path]:
    """Store every flop cell's figures from one run.  A run with every cell on the product's
    netlist states them, under "fftable" in cells/<cell>/figures.json; any other run (a cell
    on its schematic while its layout is not drawn) is development only and goes to
    out/<cell>.json, never where stated figures live."""
    src = run_sources(sessions)
    product = all(v in (PRODUCT_SOURCE, "kit") for v in src.values())
    if not product and out is None:
        raise FFTableError(f"a run with {', '.join(f'{n} on its {v}' for n, v in src.items() if v == 'schematic')} "
                           "states no figures: give a development folder (out)")
    paths = []
    for cell in src:
        if cell == KIT_CELL:
            continue
        fig = figures(sessions, cell)
        if out is None:
            paths.append(cells.write_stated_figures(cell, "fftable", fig))
        else:
            p = Path(out) / f"{cell}.json"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(json.dumps(fig, indent=2, sort_keys=True) + "\n")
            paths.append(p)
    return paths


def characterize() -> list[Path]:
    """`make lib`: measure the table (three concurrent sessions, every flop) and state it."""
    return write_figures(measure_all())


def stated(cell: str) -> dict:
    return cells.stated_figures(cell, "fftable")


def stated_all() -> dict[str, dict]:
    """{flop cell: its stated "fftable" figures}, every flop cell of the library."""
    return {c: stated(c) for c in flop_cells()}


def run_problems(figs: dict[str, dict]) -> list[str]:
    """The flop cells' figures must come from one run of today's flops, each on the
    product's netlist: the same bench, run and kit figures in every cell."""
    want = {"flops": list(sources_of()), "netlists": sources_of()}
    why = []
    for cell, fig in figs.items():
        if fig.get("run") != want:
            why.append(f"fftable.{cell}.run: {fig.get('run')} is not today's run {want}: run `make lib`")
        if fig.get("bench") != bench_statement():
            why.append(f"fftable.{cell}.bench: the bench changed since `make lib`: run it")
    kits = {json.dumps(fig.get("kit"), sort_keys=True) for fig in figs.values()}
    if len(kits) > 1:
        why.append(f"fftable.kit: the cells state different {KIT_CELL} figures ({', '.join(figs)}): not one run")
    return why


# ---------------------------------------------------------------- judging a re-run
CONSTRAINT_FIGURES = tuple(f"{t}{x}" for t in TESTS for x in ("_s", "_ref_tcq_s"))
RERUN_REL = 0.005           # clock-to-Q, power, energy, PDP: a deterministic re-run within 0.5 %
RERUN_BRACKETS = 4          # setup and hold: within 4 final bisection brackets (0.6 ps at 200 MHz)
EXACT = ("works", "bits_wrong", "bits_judged", "activity")
DERIVED = ("independence_moves",)   # arithmetic on judged figures: checked by `derived_problems`, not re-judged


def _leaves(d: dict, path: tuple = ()) -> dict[tuple, object]:
    out = {}
    for k, v in d.items():
        if k in DERIVED:
            continue
        if isinstance(v, dict):
            out.update(_leaves(v, path + (k,)))
        else:
            out[path + (k,)] = v
    return out


def tolerance(name: str, c: Condition, value: float) -> float:
    """The allowed |stated - measured| of one figure named `name` under condition `c`."""
    if name.startswith(("setup_", "hold_")) and not name.endswith("ref_tcq_s"):
        return RERUN_BRACKETS * resolution(c)
    return RERUN_REL * abs(value)


def problems(stated_fig: dict, measured_fig: dict, conditions=CONDITIONS) -> list[str]:
    """Figures of a re-run (`figures(...)`, or a part of them: `constraint_figures` of the
    `conditions` re-run) that differ from the stated ones beyond their tolerance; each names
    its check: fftable.<flop>.<condition>.<figure>.  A re-run of a part judges the stated
    figures of that part only."""
    why = []
    for which in WHICH:
        for c in conditions:
            a, b = stated_fig.get(which, {}).get(c.key), measured_fig.get(which, {}).get(c.key)
            if a is None or b is None:
                why.append(f"fftable.{which}.{c.key}: {'stated' if a is None else 'measured'} figures missing")
                continue
            la, lb = _leaves(a), _leaves(b)
            if set(lb) < set(la) and set(lb) == {(k,) for k in CONSTRAINT_FIGURES}:     # a re-run of setup and hold
                la = {k: v for k, v in la.items() if k in lb}
            for path in sorted(set(la) | set(lb)):
                name = f"fftable.{which}.{c.key}.{'.'.join(path)}"
                if path not in la or path not in lb:
                    why.append(f"{name}: missing in {'stated' if path not in la else 'measured'}")
                    continue
                x, y = la[path], lb[path]
                if path[-1] in EXACT or x is None or y is None:
                    if x != y:
                        why.append(f"{name}: stated {x}, measured {y}")
                    continue
                tol = tolerance(path[-1], c, y)
                if not abs(x - y) <= tol:
                    why.append(f"{name}: stated {x:.5g}, measured {y:.5g} (tolerance {tol:.3g})")
    return why


def derived_problems(fig: dict) -> list[str]:
    """Stated figures derived from others (DERIVED) that are not what they derive from."""
    why = []
    for which in WHICH:
        for c in CONDITIONS:
            f = fig.get(which, {}).get(c.key, {})
            if "independence" in f and f.get("independence_moves") != moves(f["independence"]):
                why.append(f"fftable.{which}.{c.key}.independence_moves: not the moves of its independence delays")
    return why


# ---------------------------------------------------------------- the kit against kit-baseline.md
# dfxtp_1 from our bench against ../shared/notes/kit-baseline.md (tests/cases/kit_baseline_dfxtp_1.toml):
BASELINE_TCQ_S = 0.3e-12    # the note gives 0.1 ps; a 25 C bench moves clk->Q by 0.6 ps
# the note's bisection ran at a 2 ps time step (its reference clk->Q, 404.2 / 270.5 ps, is what 2 ps gives):
# ours at 10 ps moves setup/hold by up to 0.35 ps (with another flop beside it in the session), plus our bracket
BASELINE_SH_S = 0.5e-12
BASELINE_POWER_REL = 0.006  # the 10 ps time step alone puts 0.1-0.3 % between us; 1 fF more on Q is 1.8 %
BASELINE_KEYS = {"tcq_rise_ps": ("tcq_rise_s", 1e-12), "tcq_fall_ps": ("tcq_fall_s", 1e-12),
                 "setup_rise_ps": ("setup_rise_s", 1e-12), "setup_fall_ps": ("setup_fall_s", 1e-12),
                 "hold_rise_ps": ("hold_rise_s", 1e-12), "hold_fall_ps": ("hold_fall_s", 1e-12)}


def baseline(path: Path = BASELINE) -> dict:
    """kit-baseline.md's dfxtp_1 figures, as copied into the TOML: {condition key: {...}}."""
    path = Path(path)
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise FFTableError(f"{path}: {e}") from None

    def where(word: str) -> str:
        n = next((i for i, l in enumerate(text.splitlines(), 1) if word in l), None)
        return f"{path}, line {n}" if n else str(path)

    out = {}
    for key, fig in data.items():
        if key not in [c.key for c in CONDITIONS] or not isinstance(fig, dict):
            raise FFTableError(f"{where(key)}: [{key}] is not a condition ({', '.join(c.key for c in CONDITIONS)})")
        for k, v in fig.items():
            if k == "power_uw" and isinstance(v, dict):
                for p, w in v.items():
                    if p not in PATTERNS or not isinstance(w, (int, float)):
                        raise FFTableError(f"{where(p)}: [{key}.power_uw] \"{p}\" = {w!r} is not a pattern's power "
                                           f"(patterns {', '.join(PATTERNS)})")
            elif k not in BASELINE_KEYS or not isinstance(v, (int, float)):
                raise FFTableError(f"{where(k)}: [{key}] {k} = {v!r} is not a known figure "
                                   f"({', '.join(BASELINE_KEYS)}, power_uw)")
        out[key] = fig
    return out


def baseline_pairs(base: dict, kit_fig: dict) -> list[tuple[str, str, float, float | None]]:
    """(check name, kind, baseline value, our bench's value) in SI units; kind is
    "time" (clock-to-Q), "setup_hold" or "power"."""
    out = []
    for key, fig in base.items():
        ours = kit_fig.get(key, {})
        for k, v in fig.items():
            if k == "power_uw":
                for p, w in v.items():
                    got = ours.get("patterns", {}).get(p, {}).get("power_w")
                    out.append((f"fftable.baseline.{key}.power.{p}", "power", w * 1e-6, got))
            else:
                name, scale = BASELINE_KEYS[k]
                kind = "time" if name.startswith("tcq") else "setup_hold"
                out.append((f"fftable.baseline.{key}.{name[:-2]}", kind, v * scale, ours.get(name)))
    return out


def baseline_problems(base: dict, kit_fig: dict) -> list[str]:
    """dfxtp_1's figures from our bench (`kit_fig`, the "kit" part of `figures`) that are
    further from kit-baseline.md's than BASELINE_*."""
    why = []
    for name, kind, want, got in baseline_pairs(base, kit_fig):
        if got is None:
            why.append(f"{name}: not measured (baseline {want:.5g})")
            continue
        if kind == "power":
            dev, tol = got / want - 1, BASELINE_POWER_REL
            if not abs(dev) <= tol:
                why.append(f"{name}: {_si(got, 'W')}, baseline {_si(want, 'W')} ({100 * dev:+.2f} %, "
                           f"tolerance {100 * tol:g} %)")
        else:
            dev, tol = got - want, BASELINE_TCQ_S if kind == "time" else BASELINE_SH_S
            if not abs(dev) <= tol:
                why.append(f"{name}: {_time(got)}, baseline {_time(want)} ({dev * 1e12:+.2f} ps, "
                           f"tolerance {tol * 1e12:g} ps)")
    return why


def baseline_deviations(base: dict, kit_fig: dict) -> dict:
    """The largest |deviation| per kind (clock-to-Q and setup/hold in s, power relative),
    and the failures, for the datasheet's closing note."""
    worst = {"time": 0.0, "setup_hold": 0.0, "power": 0.0}
    for _, kind, want, got in baseline_pairs(base, kit_fig):
        if got is not None:
            worst[kind] = max(worst[kind], abs(got / want - 1) if kind == "power" else abs(got - want))
    return {"tcq_s": _g(worst["time"]), "setup_hold_s": _g(worst["setup_hold"]), "power_rel": _g(worst["power"]),
            "problems": baseline_problems(base, kit_fig), "source": "shared/notes/kit-baseline.md"}


# ---------------------------------------------------------------- the comparison extras
def stages(cell: str) -> dict[str, list]:
    """The instances of the cell's hdl21 module split in two: "latch", the output latch
    (the instance of the module cell.toml [output_latch] names; tests/test_lvs.py checks
    that it is the one instance driving the outputs), and "sense", the rest (the sense
    stage with its D inverter)."""
    name = cells.meta(cell).get("output_latch", {}).get("module")
    if not name:
        raise FFTableError(f"{cells.meta_path(cell)}: no [output_latch] module")
    out: dict[str, list] = {"latch": [], "sense": []}
    for inst in schematic.module(cell).instances.values():
        out["latch" if getattr(inst.of, "name", None) == name else "sense"].append(inst)
    if not out["latch"]:
        raise FFTableError(f"{cells.folder(cell)}/schematic.py: no instance of {name} "
                           f"(cell.toml [output_latch])")
    return out


def _instance_devices(inst) -> list[tuple[str, float, float, int]]:
    """(model, W, L, m) of an instance: a module's transistors, or the one primitive."""
    import hdl21 as h
    if isinstance(inst.of, h.Module):
        return schematic.module_devices(inst.of)
    p = inst.of.params
    return [(inst.of.name.split("(")[0], float(p.w), float(p.l), int(p.m))]


def device_figures(cell: str) -> dict:
    """Transistor counts and total widths (um, W x m summed over the hdl21 netlist), the
    output latch and the sense stage apart, as the paper's Table 2 gives them."""
    st = stages(cell)
    devs = {k: [d for inst in v for d in _instance_devices(inst)] for k, v in st.items()}
    width = {k: round(sum(w * m for _, w, _, m in v), 4) for k, v in devs.items()}
    count = {k: sum(m for *_, m in v) for k, v in devs.items()}
    return {"latch_modules": [getattr(i.of, "name", "?") for i in st["latch"]],
            "transistors": count["latch"] + count["sense"], "latch_transistors": count["latch"],
            "width_um": round(width["latch"] + width["sense"], 4), "latch_width_um": width["latch"],
            "sense_width_um": width["sense"]}


def kit_device_figures() -> dict:
    """dfxtp_1's transistor count and total width (um) from the kit's SPICE netlist
    (W in the netlist's micro-units: w=420000u is 0.42 um)."""
    ws = [float(w) / 1e6 for w in re.findall(r"\bw=([\d.e+]+)u\b", kit_subckt(KIT_CELL))]
    return {"transistors": len(ws), "width_um": round(sum(ws), 4)}


def _vddmin_text(cell: str) -> tuple[str, str]:
    """(FO4, 30 fF on Q) VDDmin at tt and ss from figures.json "vddmin" (probefabric/vddmin.py)."""
    from . import vddmin
    try:
        fig = vddmin.stated(cell)
    except KeyError:
        return "not stated yet", "not stated yet"
    heavy = fig.get("heavy_load", {})
    fmt = lambda f: f"{f['tt']:.2f} V tt, {f['ss']:.2f} V ss" if f.get("tt") is not None else "-"
    return fmt(fig), fmt(heavy)


def extras_rows(names: list[str]) -> list[tuple[str, list[str]]]:
    """The table's rows that hold for every condition: area, transistors, widths, VDDmin;
    one value per flop cell of `names`, then dfxtp_1's."""
    kit_area = float(kit.hd_cell(KIT_CELL)["area"])
    kd = kit_device_figures()
    dev = {n: device_figures(n) for n in names}
    area = {n: round(cells.layout(n).width * T.ROW_H, 4) for n in names}     # as the datasheets state it
    vdd = {n: _vddmin_text(n) for n in names}
    return [
        ("area", [f"{area[n]:.4g} um2 ({area[n] / kit_area:.2f} x dfxtp_1)" for n in names] + [f"{kit_area:.4g} um2"]),
        ("transistors; in the output latch (its module)",
         [f"{d['transistors']}; {d['latch_transistors']} ({', '.join(d['latch_modules'])})" for d in dev.values()]
         + [f"{kd['transistors']}; -"]),
        ("total transistor width: sense stage (with the D inverter) + output latch",
         [f"{d['sense_width_um']:.4g} + {d['latch_width_um']:.4g} = {d['width_um']:.4g} um" for d in dev.values()]
         + [f"{kd['width_um']:.4g} um"]),
        ("VDDmin, 1 MHz, FO4 loads", [vdd[n][0] for n in names] + ["-"]),
        (f"VDDmin, 1 MHz, 30 fF on Q", [vdd[n][1] for n in names] + ["-"]),
    ]


# ---------------------------------------------------------------- the datasheets' and docs/flip-flops.md's table
def _cell(x: float | None, unit: str) -> str:
    return "-" if x is None else _si(x, unit)


def _works(f: dict) -> str:
    if f["works"]:
        return "yes"
    wrong = ", ".join(f"{p} {f['patterns'][p]['bits_wrong']}/{f['patterns'][p]['bits_judged']}" for p in PATTERNS)
    return f"**no** (bits wrong: {wrong})"


def _move(f: dict, output: str, direction: str, own: str) -> str:
    """One output's move with the other's load, and relative to its delay with the other light."""
    if "independence" not in f:
        return "-"
    k = f"{output}_{direction}_s"
    dt = f["independence_moves"][k][f"own_{own}"]
    if dt is None:
        return "-"
    cfg = ind_key(own, "light") if output == "Q" else ind_key("light", own)
    base = f["independence"][cfg][k]
    return f"{'+' if dt >= 0 else '-'}{_si(abs(dt), 's')} ({100 * dt / base:+.2f} %)"


ING = {"rise": "rising", "fall": "falling"}


def condition_rows(cols: list[dict], c: Condition) -> list[tuple[str, list[str]]]:
    """One condition's rows, one value per flop (`cols`: each flop's figures of the run)."""
    f = [col[c.key] for col in cols]
    rows = [("works (every bit right, full swing)", [_works(x) for x in f])]
    for k, label in (("tcq_rise_s", "clk->Q, Q rising"), ("tcq_fall_s", "clk->Q, Q falling"),
                     ("setup_rise_s", "setup, D rising"), ("setup_fall_s", "setup, D falling"),
                     ("hold_rise_s", "hold, D rising after the edge (captures 0)"),
                     ("hold_fall_s", "hold, D falling after the edge (captures 1)")):
        rows.append((label, [_cell(x[k], "s") for x in f]))
    for p, a in PATTERNS.items():
        label = f"power, {p} (activity {a:g})" if a else "power, D = 0 (clock only)"
        rows.append((label, [_cell(x["patterns"][p]["power_w"], "W") for x in f]))
    for k, label in (("pdp_j", "PDP = P x mean(clk->Q)"), ("pdp_worst_j", "PDP with the worse edge")):
        for p, a in PATTERNS.items():
            if a:
                rows.append((f"{label}, {p} (activity {a:g})", [_cell(x["patterns"][p][k], "J") for x in f]))
    light, heavy = _si(IND_LOADS["light"], "F"), _si(IND_LOADS["heavy"], "F")
    for own in IND_LOADS:
        for o in OUTPUTS:
            other = "QB" if o == "Q" else "Q"
            for d in ("rise", "fall"):
                rows.append((f"{o} {ING[d]}: moves with {other}'s load {light} -> {heavy}, {o} at "
                             f"{_si(IND_LOADS[own], 'F')}", [_move(x, o, d, own) for x in f]))
    return rows


def _header(name: str, fig: dict | None) -> str:
    if name == KIT_CELL:
        return "dfxtp_1 (kit)"
    if fig["netlist"] != PRODUCT_SOURCE:
        return f"{name} ({fig['netlist']} netlist: development, not product figures)"
    return name


def table_md(figs: dict[str, dict] | None = None) -> str:
    """The buyer's flip-flop table: every flop cell beside dfxtp_1 at every condition,
    from one run's figures (`figs`: {cell: its "fftable" figures}; default the stated
    ones), with the comparison extras, the bench, and how closely dfxtp_1 reproduces
    kit-baseline.md."""
    figs = stated_all() if figs is None else figs
    if not figs:
        raise FFTableError("no flip-flop cell to tabulate (none of cells/ has a cell.toml [ff] clocked by CLK into D)")
    names = list(figs)
    first = figs[names[0]]
    cols = [figs[n]["ours"] for n in names] + [first["kit"]]
    head = [_header(n, figs[n]) for n in names] + [_header(KIT_CELL, None)]
    out = [f"| figure | {' | '.join(head)} |", "|---|" + "---|" * len(head)]
    blank = " |" * len(head)
    out += [f"| **every condition** |{blank}"]
    out += [f"| {label} | {' | '.join(vals)} |" for label, vals in extras_rows(names)]
    for c in CONDITIONS:
        out += [f"| **{c.label()}** |{blank}"]
        out += [f"| {label} | {' | '.join(vals)} |" for label, vals in condition_rows(cols, c)]
    dev = first["kit_vs_baseline"]
    agree = (f"{KIT_CELL} from this bench against {dev['source']} (the same definitions, 1.8 V square and sine): "
             f"clock-to-Q within {dev['tcq_s'] * 1e12:.2f} ps, setup and hold within {dev['setup_hold_s'] * 1e12:.2f} ps, "
             f"supply power within {100 * dev['power_rel']:.2f} % (tolerances {BASELINE_TCQ_S * 1e12:g} ps, "
             f"{BASELINE_SH_S * 1e12:g} ps, {100 * BASELINE_POWER_REL:g} %; checked in CI by tests/test_fftable.py)")
    if dev["problems"]:
        agree += "; **outside them**: " + "; ".join(dev["problems"])
    notes = [
        "The output latch is the instance of the hdl21 module cell.toml [output_latch] names (the one wired to Q and QB); the sense stage "
        "is the rest, with the D inverter. Widths are W x m summed over the hdl21 netlist; dfxtp_1's come from the "
        "kit's SPICE netlist. For scale, the paper's Table 2 (another process; each cell.toml [paper] table2): "
        + "; ".join(f"{c}: {cells.meta(c)['paper']['table2']}" for c in figs if "table2" in cells.meta(c).get("paper", {}))
        + ".",
        "VDDmin: figures.json \"vddmin\" (probefabric/vddmin.py; its own bench: 1 MHz, extracted netlists, FO4 loads "
        "or 30 fF on Q, 10 mV steps).",
        f"Q/QB delay independence (the paper's Table 1 column): how far each output's clock-to-output delay moves "
        f"when only the other output's load goes from {_si(IND_LOADS['light'], 'F')} to {_si(IND_LOADS['heavy'], 'F')}, "
        f"its own load fixed; the percentage is of its delay with the other output light; - where a "
        f"configuration's output made no such transition before the next clock edge. Stated, not gated.",
        f"Bench: {first['bench']}.",
        agree + ".",
    ]
    return "\n".join(out) + "\n\n" + "\n\n".join(notes) + "\n"


DOC = ROOT / "docs" / "flip-flops.md"


def doc_md() -> str:
    """docs/flip-flops.md: the library's flip-flops side by side (the datasheets' table)."""
    names = ", ".join(flop_cells())
    return (f"# The flip-flops side by side\n\nGenerated by `make lib` (probefabric/fftable.py) from the stated figures "
            f"(cells/<cell>/figures.json \"fftable\" and \"vddmin\"); do not edit. The buyer's flip-flop table: "
            f"{names} beside sky130_fd_sc_hd__dfxtp_1, all measured in one run on one bench; each datasheet holds the "
            f"same table. In CI an independent bench (tests/bench_fftable.py) re-measures every figure but the 0.5 V "
            f"setup and hold, whose search tests/test_fftable.py re-runs.\n\n" + table_md())


def write_doc() -> Path:
    DOC.write_text(doc_md())
    return DOC


def main(argv: list[str] | None = None) -> int:
    """python -m probefabric.fftable [--schematic CELL ...] [--out DIR]: measure the table
    (every flop cell and dfxtp_1) and print it.  With every cell on its extracted netlist
    the figures are stated (cells/<cell>/figures.json); with --schematic CELL (a cell whose
    layout is not drawn yet) the run is development only and goes to DIR (build/fftable-dev)."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m probefabric.fftable")
    ap.add_argument("--schematic", action="append", default=[], metavar="CELL",
                    help="run CELL on its hdl21 schematic netlist (development figures, not stated)")
    ap.add_argument("--out", type=Path, default=None, help="where a development run's figures go")
    a = ap.parse_args(argv)
    sessions = measure_all(sources={c: "schematic" for c in a.schematic})
    out = a.out or (ROOT / "build" / "fftable-dev" if a.schematic else None)
    paths = write_figures(sessions, out)
    for p in paths:
        print(f"wrote {p}")
    print(" ".join(f"{k} {s.wall_s:.0f} s" for k, s in sessions.items()))
    figs = {c: figures(sessions, c) for c in run_sources(sessions) if c != KIT_CELL}
    print(table_md(figs))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
