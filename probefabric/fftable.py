"""The buyer's flip-flop table: our flip-flop beside sky130_fd_sc_hd__dfxtp_1 on one bench.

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
flop each.  A flop *works* when after every rising edge 0 .. CYCLES-2, Q
holds the captured bit with full swing (within 10 % of the rail, sim.HIGH /
sim.LOW) at SAMPLE_AT of the cycle after the edge.  Clock-to-Q: the first Q
rise and fall of the 0101 pattern inside the power window, counted only
before the next rising edge (the other patterns' are kept too).
PDP = P x mean(tcq rise, tcq fall), and with the worse edge.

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

One ngspice session per condition holds both flops side by side, four
copies each on their own supplies and D sources: the pattern transient, then
the bisection transients with the D sources altered (`alter @v[pulse]`).
The sessions run concurrently.  `characterize` stores the figures, ours and
the kit's from the same run, in cells/<cell>/figures.json under "fftable";
`table_md` renders them for the datasheet; tests/test_fftable.py re-runs the
table and judges it (`problems`) and checks the kit's figures against
kit-baseline.md (`baseline_problems`).
"""
from __future__ import annotations

import math
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cells, kit, schematic, sim, spice
from .steps import run_dir

KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
WHICH = ("ours", "kit")                 # our flop and the kit's, side by side in every session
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
# the Q transition each test makes at its test edge
TEST_Q = {"setup_rise": "rise", "setup_fall": "fall", "hold_rise": "fall", "hold_fall": "rise"}
# each flop has one copy per pattern, and the same copies (slots) run the bisections
assert len(TESTS) == len(PATTERNS), "the pattern slots are reused for the bisection: one test per pattern"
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


def kit_subckt(name: str) -> str:
    """The `.subckt name ... .ends` block of the kit's hd SPICE netlist, verbatim."""
    m = re.search(rf"^\.subckt {re.escape(name)}\b.*?^\.ends", kit.hd_spice().read_text(), re.M | re.S | re.I)
    if not m:
        raise FFTableError(f"{kit.hd_spice()}: no .subckt {name}")
    return m.group(0)


def netlist(which: str, cell: str, run: Path, source: str = PRODUCT_SOURCE) -> tuple[Path, str]:
    """(netlist, subckt name): ours from its hdl21 schematic or its Magic-extracted
    R+C netlist (`source`), the kit's dfxtp_1 from the kit's SPICE netlist (schematic,
    as kit-baseline.md simulated it)."""
    run = Path(run)
    if which == "ours":
        if source == "schematic":
            return schematic.write_spice(cell, run / "ours" / f"{cell}.spice"), cell
        if source == "extracted":
            return sim.extracted(cell, run / "ours"), cell
        raise FFTableError(f"unknown netlist source '{source}' (one of {', '.join(NETLIST_SOURCES)})")
    if which == "kit":
        p = run / "kit" / f"{KIT_CELL}.spice"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(f"* {KIT_CELL}, copied from {kit.hd_spice()}\n" + kit_subckt(KIT_CELL) + "\n")
        return p, KIT_CELL
    raise FFTableError(f"unknown flop '{which}' (one of {', '.join(WHICH)})")


# ---------------------------------------------------------------- bench
def bits(pattern: str, k: int) -> int:
    return int(pattern[k % len(pattern)])


def _slot(which: str, slot: int) -> str:
    return f"{which[0]}{slot}"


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


def bench(c: Condition, nets: dict[str, tuple[Path, str]]) -> str:
    """Both flops, one copy per pattern (slot), each on its own VDD source vdd_<w><slot>
    and its own D source vd_<w><slot>, sharing the clock."""
    lines = [clock_source(c)]
    for which in WHICH:
        net, name = nets[which]
        ports = spice.subckt_ports(net, name)
        for slot, pattern in enumerate(PATTERNS):
            s = _slot(which, slot)
            conn = {"CLK": "clk", "D": f"d_{s}", "Q": f"q_{s}", "QB": f"qb_{s}",
                    "VPWR": f"vdd_{s}", "VPB": f"vdd_{s}", "VGND": "0", "VNB": "0"}
            lines += [f"Vdd_{s} vdd_{s} 0 {spice.fmt(c.vdd)}",
                      f"Vd_{s} d_{s} 0 PULSE({pattern_pulse(c, pattern)})",
                      spice.instance(f"ff_{s}", name, ports, conn),
                      f"Cq_{s} q_{s} 0 {spice.fmt(LOAD_Q_F)}"]
            if "QB" in ports:
                lines.append(f"Cqb_{s} qb_{s} 0 {spice.fmt(QB_LOAD_F)}")
    return "\n".join(lines)


# ---------------------------------------------------------------- control
def _first_edge(pattern: str, direction: str) -> int | None:
    """The first rising clock edge in the power window at which Q makes `direction`."""
    want = (0, 1) if direction == "rise" else (1, 0)
    for k in range(FIRST_CYCLE, LAST_CYCLE):
        if (bits(pattern, k - 1), bits(pattern, k)) == want:
            return k
    return None


def sample_edges() -> range:
    """The rising edges whose captured bit is judged (each with SAMPLE_AT of a cycle after it)."""
    return range(0, CYCLES - 1)


def _pattern_control(c: Condition) -> list[str]:
    T, vh = c.period, c.vdd / 2
    f = spice.fmt
    out = [f"tran {f(c.step)} {f(CYCLES * T)}"]
    for which in WHICH:
        for slot, pattern in enumerate(PATTERNS):
            s = _slot(which, slot)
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


def _bisect_tran(c: Condition, x_of: dict[str, str]) -> list[str]:
    """One bisection transient: D of each test slot set from its offset x (a control
    expression per slot), the run, and per slot ok_ (transition made, captured side
    at the sample) and dq_ (clock-to-Q after the test edge; <= 0 when no transition)."""
    T, r, v, vh = c.period, c.ramp, c.vdd, c.vdd / 2
    f = spice.fmt
    e1 = c.edge(1)
    out = []
    for which in WHICH:
        for j, test in enumerate(TESTS):
            s = _slot(which, j)
            out.append(f"let x_{s} = {x_of[s]}")
            if test.startswith("setup"):      # D changes x before the test edge
                out += [f"let pv_{s}[2] = {f(e1 - r / 2)} - x_{s}", f"let pv_{s}[5] = {f(10 * T)}"]
            else:                             # D changes at T (sets up the test edge), back x after the edge
                out += [f"let pv_{s}[2] = {f(T - r / 2)}", f"let pv_{s}[5] = {f(e1 - T - r)} + x_{s}"]
            out.append(f"alter @vd_{s}[pulse] = pv_{s}")
    out.append(f"tran {f(c.step)} {f(e1 + (SAMPLE_AT + 0.05) * T)}")
    for which in WHICH:
        for j, test in enumerate(TESTS):
            s, d = _slot(which, j), TEST_Q[test]
            side = "gt" if d == "rise" else "lt"
            out += [f"let tq_{s} = -1",
                    f"meas tran tq_{s} when v(q_{s})={f(vh)} {d}=1 td={f(e1)}",
                    f"meas tran fq_{s} find v(q_{s}) at={f(e1 + SAMPLE_AT * T)}",
                    f"let dq_{s} = tq_{s} - {f(e1)}",
                    f"let ok_{s} = (tq_{s} gt 0) * (fq_{s} {side} {f(vh)})",
                    f"let pass_{s} = ok_{s} * (ref_{s} gt 0) * (dq_{s} le {f(1 + PUSHOUT)} * ref_{s})"]
    return out + ["destroy all"]


def _bisect_control(c: Condition) -> list[str]:
    slots = [_slot(w, j) for w in WHICH for j in range(len(TESTS))]
    out = []
    # the reference (+T/4: D far from the test edge); its clock-to-Q is ref_
    out += _bisect_tran(c, {s: f"hi_{s}" for s in slots})
    out += [f"let ref_{s} = dq_{s} * ok_{s} - (1 - ok_{s})" for s in slots]
    out += [f"echo PF ref_{s} $&ref_{s}" for s in slots]
    # the failing end (-T/4) must fail
    out += _bisect_tran(c, {s: f"lo_{s}" for s in slots})
    out += [f"echo PF lo_{s} $&pass_{s}" for s in slots]
    out += ["let n = 0", f"while n lt {BISECT_STEPS}"]
    out += ["  " + l for l in _bisect_tran(c, {s: f"(lo_{s} + hi_{s}) / 2" for s in slots})]
    for s in slots:
        out += [f"  let hi_{s} = hi_{s} + (x_{s} - hi_{s}) * pass_{s}",
                f"  let lo_{s} = lo_{s} + (x_{s} - lo_{s}) * (1 - pass_{s})"]
    out += ["  let n = n + 1", "end"]
    out += [f"echo PF bis_{s} $&lo_{s} $&hi_{s}" for s in slots]
    return out


def control(c: Condition, patterns: bool = True, bisection: bool = True) -> str:
    """The session's .control: state vectors in the const plot first (`let` updates
    them in place while a transient's plot is current, and they outlive its `destroy
    all`; vectors first made in that plot, like the .meas results, do not), then the
    pattern transient, then the bisection."""
    R = BISECT_RANGE * c.period
    out = []
    for which in WHICH:
        for j, test in enumerate(TESTS):
            s = _slot(which, j)
            v1, v2 = (0.0, c.vdd) if TEST_Q[test] == "rise" else (c.vdd, 0.0)
            out += [f"let lo_{s} = {spice.fmt(-R)}", f"let hi_{s} = {spice.fmt(R)}", f"let pv_{s} = vector(7)"]
            out += [f"let {v}_{s} = 0" for v in ("ref", "x", "dq", "ok", "pass")]
            out += [f"let pv_{s}[{i}] = {spice.fmt(x)}" for i, x in
                    enumerate((v1, v2, 0, c.ramp, c.ramp, 0, 20 * c.period))]
    if patterns:
        out += _pattern_control(c)
    if bisection:
        out += _bisect_control(c)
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
    patterns: dict[str, dict[str, PatternRun]]       # which -> pattern -> run
    bisections: dict[str, dict[str, Bisection]]      # which -> test -> bisection
    wall_s: float
    deck: Path


def _none(x: float | None, limit: float = math.inf) -> float | None:
    """A measured delay, or None: no crossing (the deck's -1) or none before `limit`."""
    return None if x is None or x < 0 or x >= limit else x


def parse(c: Condition, res: spice.SpiceResult, patterns: bool = True, bisection: bool = True) -> Session:
    vals = {rec[0]: rec[1:] for rec in res.records}

    def row(name: str, n: int) -> list[float | None]:
        if name not in vals or len(vals[name]) != n:
            raise FFTableError(f"{res.deck}: record {name} missing or malformed ({vals.get(name)}); see {res.log}")
        return [spice._num(t) for t in vals[name]]

    T = c.period
    pats: dict[str, dict[str, PatternRun]] = {w: {} for w in WHICH}
    bis: dict[str, dict[str, Bisection]] = {w: {} for w in WHICH}
    for which in WHICH:
        if patterns:
            for slot, pattern in enumerate(PATTERNS):
                r = row(f"pat_{_slot(which, slot)}", 3 + len(sample_edges()))
                if r[0] is None:
                    raise FFTableError(f"{res.deck}: no supply charge for {which} pattern {pattern}; see {res.log}")
                power = -r[0] * c.vdd / ((LAST_CYCLE - FIRST_CYCLE) * T)
                # a Q edge counts as this edge's only before the next rising edge
                pats[which][pattern] = PatternRun(pattern, power, _none(r[1], T), _none(r[2], T), r[3:], c.vdd)
        if bisection:
            for j, test in enumerate(TESTS):
                s = _slot(which, j)
                (ref,), (lo_pass,), (lo, hi) = row(f"ref_{s}", 1), row(f"lo_{s}", 1), row(f"bis_{s}", 2)
                bis[which][test] = Bisection(test, _none(ref, T), lo_pass == 0, lo, hi)
    return Session(c, pats, bis, 0.0, res.deck)


def simulate(c: Condition, nets: dict[str, tuple[Path, str]], run: Path,
             patterns: bool = True, bisection: bool = True) -> Session:
    """One ngspice session of one condition: both flops, patterns and bisection."""
    t0 = time.monotonic()
    includes = sorted({p for p, _ in nets.values()})
    text = spice.deck(f"flip-flop table, {c.label()}", bench(c, nets),
                      control(c, patterns, bisection), CORNER, TEMP, includes)
    res = spice.run(text, run, f"fftable_{c.key}")
    s = parse(c, res, patterns, bisection)
    s.wall_s = time.monotonic() - t0
    return s


def measure_all(cell: str, run: Path | None = None, source: str = PRODUCT_SOURCE,
                conditions=CONDITIONS) -> dict[str, Session]:
    """Every condition, one session each, run concurrently: {condition key: session}."""
    run = Path(run or run_dir("fftable", cell))
    nets = {w: netlist(w, cell, run / "netlists", source) for w in WHICH}
    with ThreadPoolExecutor(max_workers=min(4, len(conditions))) as ex:
        futs = {c.key: ex.submit(simulate, c, nets, run / c.key) for c in conditions}
        return {k: f.result() for k, f in futs.items()}


# ---------------------------------------------------------------- figures
def _g(x: float | None) -> float | None:
    """A stated figure: 5 significant digits."""
    return None if x is None else float(f"{x:.5g}")


def resolution(c: Condition) -> float:
    """The bisection's final bracket: the search range / 2**BISECT_STEPS."""
    return 2 * BISECT_RANGE * c.period / 2 ** BISECT_STEPS


def condition_figures(s: Session, which: str) -> dict:
    c, pats = s.cond, s.patterns[which]
    ref = pats["0101"]
    tr, tf = ref.tcq_rise_s, ref.tcq_fall_s
    fig = {"works": all(p.works for p in pats.values()),
           "tcq_rise_s": _g(tr), "tcq_fall_s": _g(tf),
           **{f"{t}_s": _g(b.value_s) for t, b in s.bisections[which].items()},
           **{f"{t}_ref_tcq_s": _g(b.ref_tcq_s) for t, b in s.bisections[which].items()},
           "patterns": {}}
    for name, p in pats.items():
        pf = {"activity": PATTERNS[name], "power_w": _g(p.power_w), "energy_j": _g(p.power_w * c.period),
              "tcq_rise_s": _g(p.tcq_rise_s), "tcq_fall_s": _g(p.tcq_fall_s),
              "bits_wrong": len(p.wrong), "bits_judged": len(sample_edges())}
        if PATTERNS[name] > 0:      # PDP with the flop's clock-to-Q (of the 0101 pattern)
            both = tr is not None and tf is not None
            pf["pdp_j"] = _g(p.power_w * (tr + tf) / 2) if both else None
            pf["pdp_worst_j"] = _g(p.power_w * max(tr, tf)) if both else None
        fig["patterns"][name] = pf
    return fig


def bench_statement(source: str = PRODUCT_SOURCE) -> str:
    conds = "; ".join(c.label() for c in CONDITIONS)
    ours = {"extracted": "its Magic-extracted R+C netlist", "schematic": "its hdl21 schematic netlist"}[source]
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
            f"time step T/{STEPS_PER_PERIOD}; {CYCLES} cycles simulated; ours from {ours}, {KIT_CELL} from the kit's "
            f"schematic netlist (libs.ref/sky130_fd_sc_hd/spice); one ngspice session per condition with both flops")


def figures(sessions: dict[str, Session], cell: str, source: str = PRODUCT_SOURCE) -> dict:
    """The stated figures of a run: bench, and per flop the cell name and per condition its figures."""
    fig = {"bench": bench_statement(source), "netlist": source}
    for which in WHICH:
        fig[which] = {"cell": cell if which == "ours" else KIT_CELL,
                      **{k: condition_figures(s, which) for k, s in sessions.items()}}
    return fig


def write_figures(cell: str, sessions: dict[str, Session], source: str = PRODUCT_SOURCE) -> Path:
    """Store the figures, ours and the kit's, and the kit's agreement with kit-baseline.md
    (`baseline_deviations`), under "fftable" in cells/<cell>/figures.json."""
    fig = figures(sessions, cell, source)
    fig["kit_vs_baseline"] = baseline_deviations(baseline(), fig["kit"])
    return cells.write_stated_figures(cell, "fftable", fig)


def characterize(cell: str, source: str = PRODUCT_SOURCE) -> Path:
    """`make lib`: measure the table (three concurrent sessions) and store it."""
    return write_figures(cell, measure_all(cell, source=source), source)


def stated(cell: str) -> dict:
    return cells.stated_figures(cell, "fftable")


# ---------------------------------------------------------------- judging a re-run
RERUN_REL = 0.005           # clock-to-Q, power, energy, PDP: a deterministic re-run within 0.5 %
RERUN_BRACKETS = 4          # setup and hold: within 4 final bisection brackets (0.6 ps at 200 MHz)
EXACT = ("works", "bits_wrong", "bits_judged", "activity")


def _leaves(d: dict, path: tuple = ()) -> dict[tuple, object]:
    out = {}
    for k, v in d.items():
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


def problems(stated_fig: dict, measured_fig: dict) -> list[str]:
    """Figures of a re-run (`figures(...)`) that differ from the stated ones beyond their
    tolerance; each names its check: fftable.<flop>.<condition>.<figure>."""
    why = []
    for which in WHICH:
        for c in CONDITIONS:
            a, b = stated_fig.get(which, {}).get(c.key), measured_fig.get(which, {}).get(c.key)
            if a is None or b is None:
                why.append(f"fftable.{which}.{c.key}: {'stated' if a is None else 'measured'} figures missing")
                continue
            la, lb = _leaves(a), _leaves(b)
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


# ---------------------------------------------------------------- the datasheet's table
def _cell(x: float | None, unit: str) -> str:
    return "-" if x is None else _si(x, unit)


def _works(f: dict) -> str:
    if f["works"]:
        return "yes"
    wrong = ", ".join(f"{p} {f['patterns'][p]['bits_wrong']}/{f['patterns'][p]['bits_judged']}" for p in PATTERNS)
    return f"**no** (bits wrong: {wrong})"


def table_md(cell: str) -> str:
    """The buyer's flip-flop table, ours beside dfxtp_1 at every condition, from the stated
    figures, with the bench and how closely dfxtp_1 reproduces kit-baseline.md."""
    fig = stated(cell)
    cols = [(w, c) for c in CONDITIONS for w in WHICH]
    short = {"ours": cell, "kit": "dfxtp_1"}
    head = [f"{short[w]}, {c.vdd:g} V {c.clock}" for w, c in cols]
    rows: list[tuple[str, list[str]]] = [("works (every bit right, full swing)", [_works(fig[w][c.key]) for w, c in cols])]
    for k, label in (("tcq_rise_s", "clk->Q, Q rising"), ("tcq_fall_s", "clk->Q, Q falling"),
                     ("setup_rise_s", "setup, D rising"), ("setup_fall_s", "setup, D falling"),
                     ("hold_rise_s", "hold, D rising after the edge (captures 0)"),
                     ("hold_fall_s", "hold, D falling after the edge (captures 1)")):
        rows.append((label, [_cell(fig[w][c.key][k], "s") for w, c in cols]))
    for p, a in PATTERNS.items():
        label = f"power, {p} (activity {a:g})" if a else "power, D = 0 (clock only)"
        rows.append((label, [_cell(fig[w][c.key]["patterns"][p]["power_w"], "W") for w, c in cols]))
    for k, label in (("pdp_j", "PDP = P x mean(clk->Q)"), ("pdp_worst_j", "PDP with the worse edge")):
        for p, a in PATTERNS.items():
            if a:
                rows.append((f"{label}, {p}", [_cell(fig[w][c.key]["patterns"][p][k], "J") for w, c in cols]))
    out = [f"| figure | {' | '.join(head)} |", "|---|" + "---|" * len(cols)]
    out += [f"| {label} | {' | '.join(vals)} |" for label, vals in rows]
    dev = fig["kit_vs_baseline"]
    agree = (f"{KIT_CELL} from this bench against {dev['source']} (the same definitions, 1.8 V square and sine): "
             f"clock-to-Q within {dev['tcq_s'] * 1e12:.2f} ps, setup and hold within {dev['setup_hold_s'] * 1e12:.2f} ps, "
             f"supply power within {100 * dev['power_rel']:.2f} % (tolerances {BASELINE_TCQ_S * 1e12:g} ps, "
             f"{BASELINE_SH_S * 1e12:g} ps, {100 * BASELINE_POWER_REL:g} %; checked in CI by tests/test_fftable.py)")
    if dev["problems"]:
        agree += "; **outside them**: " + "; ".join(dev["problems"])
    out += ["", f"Bench: {fig['bench']}.", "", agree + "."]
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    """python -m probefabric.fftable [CELL ...]: measure and store the table, print it."""
    import sys
    names = (argv if argv is not None else sys.argv[1:]) or [c for c in cells.names() if applies(c)]
    for cell in names:
        print(f"wrote {characterize(cell)}")
        print(table_md(cell))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
