"""An independent bench for the buyer's flip-flop table (probefabric.fftable, stated in
cells/<cell>/figures.json "fftable"), for our flip-flops ("ours") and for the kit's dfxtp_1
("kit"): whether the flop works (every captured bit on Q at full swing) and the bits wrong,
clock-to-Q rise and fall, the supply power, energy (and PDP) of each data pattern, the
pattern's own clock-to-Q, the Q/QB delay-independence delays and their moves, and at 1.8 V
setup and hold (D rising and falling) with their reference clock-to-Q.

Written apart from probefabric/fftable.py and probefabric/liberty.py: it shares only the
model header writer and the runner (probefabric.spice.deck, spice.run), tests/bench_inv.py's
netlist port reader, and the device under test, passed in by tests/test_fftable_bench.py
(our Magic-extracted R+C netlist, probefabric.sim.extracted; dfxtp_1's subckt from the kit's
SPICE netlist, fftable.netlist); it reads the stated setup and hold only to place its
first candidates.  The definitions are the ones fftable's docstring states, written down
again here (CONDITIONS, loads, PATTERNS, the samples, SH_TESTS; tests/test_fftable_bench.py
checks that they are still the table's); the decks and their measurements are this file's own:

  sources   CLK and D are PWL sources built here from the edge times (the table uses
            PULSE sources); the sine clock is SIN(V/2, -V/2, f) (the table's is a
            180-degree phase); linear ramps of slew / 0.6, D's bit k crossing 50 % at
            k T, the clock rising through 50 % at (k + 1/2) T.
  copies    one ngspice session per flip-flop and condition, one transient; each copy
            on its own VDD source and D source: the four data patterns (Q 30 fF, QB
            2 fF) and, D = 0101, the other three (Q, QB) load pairs of the independence
            (the pattern copy 0101 is the (30 fF, 2 fF) pair).
  delays    .meas TRIG on the clock NODE's rising VDD/2 crossing number k + 1 (edge k),
            TARG on the output's first VDD/2 crossing in the wanted direction after k T
            (the start of the cycle, not the edge); a delay is counted only when the
            target is after the edge and before the next one (else None: no transition).
  edges     the first edge from FIRST_EDGE at which the output makes the transition,
            found here from the bit sequence (Q takes bit k at edge k, QB its complement).
  bits      Q of each pattern copy SAMPLE_AT T after edges 0 .. SAMPLED_EDGES - 1 (.meas
            FIND), within FULL_SWING of VDD of the bit's rail or wrong.
  power     VDD x the copy's supply charge (.meas INTEG) over the stated window, cycles
            POWER_CYCLES, divided by its time.  The window is the definition, not a
            detail: at 0.5 V a flop that does not work (saff_nand_1 with 30 fF on Q) is not
            periodic, and 8 other cycles (2 .. 9) gave 0.95 % more on 0101.
  accuracy  time step capped at T / STEPS_PER_PERIOD; the run ends after the last sample
            (20 cycles, as the table's); ngspice's KLU solver, as the table's.
            The step is the table's: at T/1000 (and 10 cycles) this bench moved no delay of
            saff_nand_1 by more than 0.1 % and no 1.8 V power by more than 0.06 %, at 1.5 to
            2 times the CI time.
  moves     per output and direction: its delay with the other output heavy less that
            with the other light, its own load fixed (heavy or light), computed here.
  setup, hold  a candidate search per flop, 1.8 V condition and test, each its own
            ngspice session (deck template tests/cases/bench/fftable_sh.sp): several copies
            of the flop in one transient, each with its own D at one candidate offset, so a
            search takes one transient when the stated figure is right and at most
            SH_TRANSIENTS otherwise, where the table's bisection takes 16 (see SH_*).

Tolerances (DELAY_REL, POWER_REL, PDP_REL, SH_TOL_PER_PERIOD; moves from DELAY_REL; flags
and counts exact), bench against stated, per kind of figure, and why each catches a factor
of 2 (and of 1/2), rise and fall swapped, setup and hold swapped, and the independence
loads swapped: see the constants below and tests/test_fftable_bench.py.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from probefabric import spice

from bench_inv import BenchError, subckt_ports

ROOT_CASES = Path(__file__).parent / "cases" / "bench"     # the bench's deck templates

# ------------------------------------------------------------------ the stated definitions, written down again
TEMP, CORNER = 27.0, "tt"
LOAD_HEAVY, LOAD_LIGHT = 30e-15, 2e-15      # Q's load in the table, and our QB's
RAMP_PER_SLEW = 1 / 0.6                     # 0-100 % time of a linear ramp per 20-80 % slew
PATTERNS = {"0101": 1.0, "0011": 0.5, "00001111": 0.25, "0": 0.0}   # bits (repeated) -> activity
FIRST_EDGE = 2                              # the first edge whose delays count (edges 0, 1 set the state)
OUTPUTS = {"Q": True, "QB": False}          # output -> takes D's bit (True) or its complement
# the independence: (Q's load, QB's load) of each configuration, by the table's key names
LOAD_CONFIGS = {"Q_heavy_QB_light": (LOAD_HEAVY, LOAD_LIGHT), "Q_light_QB_heavy": (LOAD_LIGHT, LOAD_HEAVY),
                "Q_heavy_QB_heavy": (LOAD_HEAVY, LOAD_HEAVY), "Q_light_QB_light": (LOAD_LIGHT, LOAD_LIGHT)}
IND_PATTERN = "0101"
TABLE_CONFIG = "Q_heavy_QB_light"           # the table's own loads: the 0101 pattern copy serves it


@dataclass(frozen=True)
class Condition:
    vdd: float
    freq_hz: float
    clock: str          # "square" | "sine"
    slew_s: float       # 20-80 %: D's, and the square clock's

    @property
    def period(self) -> float:
        return 1 / self.freq_hz


CONDITIONS = {
    "1v80_square": Condition(1.8, 200e6, "square", 50e-12),
    "1v80_sine": Condition(1.8, 200e6, "sine", 50e-12),
    "0v50_square": Condition(0.5, 1e6, "square", 10e-9),
}

# ------------------------------------------------------------------ the bench's own settings
STEPS_PER_PERIOD = 500      # time step cap T / 500: 10 ps at 200 MHz, 2 ns at 1 MHz
POWER_CYCLES = (2, 18)      # the stated power window: cycles 2 .. 17 (16 whole cycles)
SAMPLE_AT = 0.9             # a captured bit is judged on Q 0.9 T after its edge ...
SAMPLED_EDGES = 19          # ... for edges 0 .. 18 (the table's count: nothing before edge 0)
FULL_SWING = 0.10           # ... within 10 % of VDD of its rail
CYCLES = 20                 # simulated: up to the last sample (19.4 T)
SOLVER = "klu"              # ngspice's KLU matrix solver (the table's too): on these extracted
                            # netlists a session takes a fifth of the default Sparse solver's time

# ------------------------------------------------------------------ tolerances: bench against stated
# What separates the two benches: their sources (PWL here, PULSE there: the same ramps), where
# the edge is taken (the clock node's crossing here, the ideal time there), the copies beside
# the flop, the solver, and the numerics.  On saff_nand_1 and saff_ccmos_1 they agree within
# 0.09 % on every delay and power (0.01 % at 1.8 V), and this bench at half the step (T/1000)
# moved saff_nand_1's delays by up to 0.1 % and its 1.8 V powers by up to 0.06 %.
# Delays (clock-to-Q of the table and of each pattern, the independence delays): relative.
#   0.5 % is five times the step's effect, and under half of the rise/fall gap of each flop
#   at one condition at least (saff_nand_1 at 0.5 V: 524 ns rise, 538 ns fall, 2.7 % apart),
#   so rise and fall swapped fail there; where they are closer (saff_ccmos_1 at 1.8 V sine:
#   0.16 %) the swap moves neither figure by more than the tolerance.  A factor of 2 or 1/2
#   is 100 % or 50 %.
DELAY_REL = 0.005
# Power per pattern: relative.  1 % is over three times the step's effect on power here and
#   in fftable's kit-baseline note (0.1-0.3 %); the closest two patterns' powers are 6 %
#   apart (saff_nand_1 at 0.5 V: 0101 and 0011), so patterns swapped fail; x2, x1/2 too.
POWER_REL = 0.01
# PDP = power x mean (or worse) clock-to-Q: the product's relative tolerance is the sum.
PDP_REL = POWER_REL + DELAY_REL
# Moves (a delay less another): DELAY_REL of each of the two delays, added.  A factor of 2
#   on a move is caught only where the move is larger than that (the moves of the other
#   output's load on Q and QB falling at 1.8 V, 250-320 ps on saff_nand_1); the sub-ps moves
#   of the rising outputs are below both benches' numerical noise: no factor shows on them.
# Setup and hold (1.8 V: SH_KEYS): absolute, SH_TOL_PER_PERIOD T = 1.0 ps at 200 MHz.  This
#   bench (T/1000, 0.25 ps grid) and the table (T/500, 0.15 ps bisection) agreed within 0.5 ps
#   on every flop, dfxtp_1 too; at the table's step (T/500) this bench put saff_ccmos_1's
#   setup (D rising, square clock) 0.8 ps below its T/1000 and T/2000 value (those two within
#   0.05 ps): near the push-out limit clock-to-Q moves 3 ps per ps of offset, so 0.2 % of
#   clock-to-Q in numerics is 1 ps of setup.  1.0 ps still catches a factor of 2 and of 1/2
#   on the smallest figure (saff_nand_1's setup, D rising, square clock: -3.7 ps, 1.8 ps off
#   at 1/2; with a 0.5 ps grid and 1.5 ps, two tests to a session put it at -3.2 ps and the
#   half passed), and every pair the tests swap (setup and hold, D rising and falling, the
#   smaller of a pair stated for both) differs by 6.9 ps or more.
# The flags and counts (works, bits wrong, bits judged, activity): exact.
SH_TOL_PER_PERIOD = 2e-4


def tolerance(kind: str, bench_value: float, parts: tuple[float, ...] = (), period: float | None = None) -> float:
    """The allowed |stated - bench| of a figure of `kind` ("delay", "power", "pdp",
    "move", "constraint", "exact"; a move's `parts` are the bench delays it is the
    difference of; a constraint's tolerance is a fraction of the clock `period`)."""
    if kind == "exact":
        return 0.0
    if kind == "constraint":
        if period is None:
            raise BenchError("a setup or hold tolerance needs the clock period")
        return SH_TOL_PER_PERIOD * period
    if kind == "delay":
        return DELAY_REL * abs(bench_value)
    if kind == "power":
        return POWER_REL * abs(bench_value)
    if kind == "pdp":
        return PDP_REL * abs(bench_value)
    if kind == "move":
        return DELAY_REL * sum(abs(p) for p in parts)
    raise BenchError(f"unknown kind of figure '{kind}'")


# ------------------------------------------------------------------ the deck
def _f(x: float) -> str:
    return f"{x:.9g}"


def bit(pattern: str, k: int) -> int:
    return int(pattern[k % len(pattern)])


def edge_of(pattern: str, output: str, direction: str, first: int = FIRST_EDGE) -> int | None:
    """The first edge k >= first at which `output` makes `direction` with D running `pattern`
    (the output takes bit k, or its complement, at edge k); None if it never does in the run."""
    for k in range(first, CYCLES):
        before, after = bit(pattern, k - 1), bit(pattern, k)
        if not OUTPUTS[output]:
            before, after = 1 - before, 1 - after
        if (before, after) == ((0, 1) if direction == "rise" else (1, 0)):
            return k
    return None


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{_f(t)} {_f(v)}" for t, v in points) + ")"


def d_source(c: Condition, pattern: str) -> str:
    """D: bit 0 from t = 0; bit k's ramp centred on k T."""
    r, v = c.slew_s * RAMP_PER_SLEW, c.vdd
    pts = [(0.0, v * bit(pattern, 0))]
    for k in range(1, CYCLES + 1):
        a, b = bit(pattern, k - 1), bit(pattern, k)
        if a != b:
            pts += [(k * c.period - r / 2, v * a), (k * c.period + r / 2, v * b)]
    return _pwl(pts + [((CYCLES + 1) * c.period, v * bit(pattern, CYCLES))])


def clock_source(c: Condition) -> str:
    """The clock at node clk: low from t = 0, rising through VDD/2 at (k + 1/2) T, falling at (k + 1) T."""
    T, v = c.period, c.vdd
    if c.clock == "sine":      # V/2 - V/2 sin(2 pi f t): falling through V/2 at 0, rising at T/2
        return f"SIN({_f(v / 2)} {_f(-v / 2)} {_f(c.freq_hz)})"
    if c.clock != "square":
        raise BenchError(f"unknown clock '{c.clock}' (square or sine)")
    r = c.slew_s * RAMP_PER_SLEW
    pts = [(0.0, 0.0)]
    for k in range(CYCLES + 1):
        pts += [((k + 0.5) * T - r / 2, 0.0), ((k + 0.5) * T + r / 2, v),
                ((k + 1) * T - r / 2, v), ((k + 1) * T + r / 2, 0.0)]
    return _pwl(pts)


@dataclass(frozen=True)
class Copy:
    """One instance of the flop in the session."""
    name: str
    pattern: str
    q_load: float
    qb_load: float
    power: bool                 # a pattern copy: its supply charge is measured
    delays: bool                # clock-to-output of Q (and QB) measured
    config: str | None = None   # the independence configuration it is (None: a pattern copy only)


def copies(has_qb: bool) -> list[Copy]:
    out = [Copy(f"p{p}", p, LOAD_HEAVY, LOAD_LIGHT, True, True,
                TABLE_CONFIG if p == IND_PATTERN and has_qb else None) for p in PATTERNS]
    if has_qb:
        out += [Copy(f"i{k.lower().replace('_', '')}", IND_PATTERN, q, qb, False, True, k)
                for k, (q, qb) in LOAD_CONFIGS.items() if k != TABLE_CONFIG]
    return out


def _outputs(ports: list[str]) -> list[str]:
    return [o for o in OUTPUTS if o in ports]


def meas_name(copy: Copy, output: str, direction: str) -> str:
    return f"t_{copy.name}_{output.lower()}_{direction}"


def deck(cell: str, c: Condition, netlist: Path, ports: list[str]) -> tuple[str, dict[str, tuple]]:
    """The session's deck text and its measurements {name: (copy, output, direction, edge) or (copy,)}."""
    T, vh = c.period, c.vdd / 2
    outs = _outputs(ports)
    if "Q" not in outs:
        raise BenchError(f"{netlist}: {cell} has no output Q ({' '.join(ports)})")
    body = [f"Vclk clk 0 {clock_source(c)}"]
    meas, wanted = [], {}
    for cp in copies("QB" in outs):
        s = cp.name
        conn = {"CLK": "clk", "D": f"d_{s}", "Q": f"q_{s}", "QB": f"qb_{s}",
                "VPWR": f"vdd_{s}", "VPB": f"vdd_{s}", "VGND": "0", "VNB": "0"}
        missing = [p for p in ports if p not in conn]
        if missing:
            raise BenchError(f"{netlist}: {cell} port(s) {', '.join(missing)} unknown to the bench")
        body += [f"* copy {s}: D {cp.pattern}, Q {_f(cp.q_load)} F" + (f", QB {_f(cp.qb_load)} F" if "QB" in outs else ""),
                 f"Vdd_{s} vdd_{s} 0 {_f(c.vdd)}",
                 f"Vd_{s} d_{s} 0 {d_source(c, cp.pattern)}",
                 f"X{s} " + " ".join(conn[p] for p in ports) + f" {cell}",
                 f"Cq_{s} q_{s} 0 {_f(cp.q_load)}"]
        if "QB" in outs:
            body.append(f"Cqb_{s} qb_{s} 0 {_f(cp.qb_load)}")
        if cp.power:
            a, b = POWER_CYCLES
            meas.append(f".meas tran e_{s} INTEG i(vdd_{s}) from={_f(a * T)} to={_f(b * T)}")
            wanted[f"e_{s}"] = (cp,)
            for k in range(SAMPLED_EDGES):
                meas.append(f".meas tran b_{s}_{k} FIND v(q_{s}) AT={_f((k + 0.5 + SAMPLE_AT) * T)}")
                wanted[f"b_{s}_{k}"] = (cp, k)
        if cp.delays:
            for o in outs:
                for d in ("rise", "fall"):
                    k = edge_of(cp.pattern, o, d)
                    if k is None:
                        continue
                    n = meas_name(cp, o, d)
                    meas.append(f".meas tran {n} TRIG v(clk) val={_f(vh)} rise={k + 1} "
                                f"TARG v({o.lower()}_{s}) val={_f(vh)} {d}=1 td={_f(k * T)}")
                    wanted[n] = (cp, o, d, k)
    step = T / STEPS_PER_PERIOD
    control = f"option {SOLVER}\ntran {_f(step)} {_f(CYCLES * T)} 0 {_f(step)}"
    text = spice.deck(f"{cell} buyer's-table bench (tests/bench_fftable.py), {c.vdd:g} V {c.clock}",
                      "\n".join(body + meas), control, CORNER, TEMP, [netlist])
    return text, wanted


# ------------------------------------------------------------------ reading ngspice's own output
_VALUE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.I)
_FAILED = re.compile(r"^\s*\.meas\w*\s+tran\s+(\w+)\b.*failed!", re.I)


def read_meas(log: Path, names: list[str]) -> dict[str, float | None]:
    """Each .meas result from ngspice's log (None: ngspice says it failed); every name must
    appear one way or the other, and once-valued."""
    got: dict[str, set] = {}
    failed = set()
    for line in Path(log).read_text().splitlines():
        if m := _FAILED.match(line):
            failed.add(m.group(1).lower())
        elif m := _VALUE.match(line):
            got.setdefault(m.group(1).lower(), set()).add(float(m.group(2)))
    out = {}
    for n in names:
        vals = got.get(n.lower(), set())
        if len(vals) > 1:
            raise BenchError(f"{log}: measurement {n} has several values {sorted(vals)}")
        if not vals and n.lower() not in failed:
            raise BenchError(f"{log}: measurement {n} neither reported nor failed")
        out[n] = next(iter(vals)) if vals else None
    return out


# ------------------------------------------------------------------ the session
@dataclass
class Measured:
    cell: str
    key: str                                    # the condition
    power_w: dict[str, float]                   # pattern -> W
    delays: dict[str, dict[str, float | None]]  # copy name -> "Q_rise_s".. -> s (None: no transition in the cycle)
    outputs: list[str]
    wall_s: float
    deck: Path
    copies: list[Copy] = field(default_factory=list)
    wrong: dict[str, list[int]] = field(default_factory=dict)     # pattern -> edges whose bit Q does not hold


def measure(cell: str, key: str, netlist: Path, folder: Path) -> Measured:
    """One ngspice session: every copy of `cell` at condition `key`, one transient."""
    t0 = time.monotonic()
    c = CONDITIONS[key]
    ports = subckt_ports(netlist, cell)
    text, wanted = deck(cell, c, netlist, ports)
    res = spice.run(text, folder, f"ffbench_{key}")
    vals = read_meas(res.log, list(wanted))
    outs = _outputs(ports)
    cps = copies("QB" in outs)
    power, delays = {}, {cp.name: {f"{o}_{d}_s": None for o in outs for d in ("rise", "fall")} for cp in cps}
    a, b = POWER_CYCLES
    wrong: dict[str, list[int]] = {cp.pattern: [] for cp in cps if cp.power}
    for n, w in wanted.items():
        cp = w[0]
        if len(w) == 1:
            if vals[n] is None:
                raise BenchError(f"{res.deck}: no supply charge for copy {cp.name}; see {res.log}")
            power[cp.pattern] = -vals[n] * c.vdd / ((b - a) * c.period)
        elif len(w) == 2:
            k = w[1]
            if level(vals[n], c.vdd) != bit(cp.pattern, k):     # no sample is a wrong bit too
                wrong[cp.pattern].append(k)
        else:
            _, o, d, k = w
            t = vals[n]
            # counted only after the edge and before the next one
            delays[cp.name][f"{o}_{d}_s"] = t if t is not None and 0 < t < c.period else None
    return Measured(cell, key, power, delays, outs, time.monotonic() - t0, res.deck, cps, wrong)


def level(v: float | None, vdd: float) -> int | None:
    """A sampled output: 1 or 0 within FULL_SWING of VDD of its rail, else None (no full swing)."""
    if v is None:
        return None
    return 1 if v > (1 - FULL_SWING) * vdd else 0 if v < FULL_SWING * vdd else None


# ------------------------------------------------------------------ setup and hold: a candidate search
# The stated definitions, written down again: the first rising edge (edge 0) sets the state
# opposite to the one under test, the next (edge 1) is the test edge.  An offset x of D's
# VDD/2 crossing from edge 1 passes when Q crosses VDD/2 toward the captured value after
# edge 1 within (1 + PUSHOUT) x the reference clock-to-Q (x = +SH_RANGE T) and is on the
# captured side of VDD/2 at SAMPLE_AT T after edge 1.  The figure is the smallest passing x;
# -SH_RANGE T must fail and +SH_RANGE T pass (else the figure is None, as the reference).
#   setup_rise / setup_fall: D rises / falls x before edge 1 (captures 1 / 0)
#   hold_rise / hold_fall:   D falls / rises at T (edge 1 captures 0 / 1) and rises / falls
#                            back x after edge 1
SH_TESTS = {"setup_rise": (0, 1), "setup_fall": (1, 0), "hold_rise": (1, 0), "hold_fall": (0, 1)}   # D: opposite, captured
PUSHOUT = 0.10
SH_RANGE = 0.25
SH_EDGE = 1                 # the test edge
# The bench's own search, one test of one flop per ngspice session (SH_GROUPS): a session
# costs about 4.4 s to load the models and then grows with its copies, linearly up to about
# a dozen and faster beyond (48 copies in one deck cost 12 times as much as 12; two tests of
# 9 copies in one session took 33-56 s where one took about 12).  Each transient holds several
# copies of the flop, one candidate offset each; the bracket is (largest failing, smallest
# passing) candidate, and the figure its passing end.
#   first transient   the two ends (-SH_RANGE T must fail; +SH_RANGE T is the reference)
#                     and 2 SH_NEAR + 1 offsets a grid step apart centred on the stated figure
#                     (the bench may read the stated figures: they only place candidates,
#                     a wrong one costs transients, not agreement), or SH_CANDIDATES evenly
#                     spread between the ends when the table states none;
#   later transients  while the bracket is wider than a grid step: SH_CANDIDATES offsets evenly
#                     inside it (at most SH_TRANSIENTS transients in all).
# Resolution: SH_GRID_PER_PERIOD T, 0.25 ps at 200 MHz (the table's bisection: 0.15 ps).
# Time step cap T / SH_STEPS_PER_PERIOD, 5 ps at 200 MHz: at the table's T/500 this bench put
# one setup 0.8 ps off its T/1000 value, and T/2000 moved none by more than 0.05 ps.
# Only at 1.8 V (SH_KEYS): at 0.5 V a flop's Q has not settled one cycle after edge 0 with
# 30 fF, so the test edge starts from a state that hangs on the power-up operating point
# (no .ic, by the stated definition), which ngspice resolves differently in a deck of other
# copies: saff_ccmos_1's reference clock-to-Q (setup, D rising) came out 486 ns here and
# 523 ns in the table (Q 0.50 V and 0.30 V at t = 0).  No second bench can re-measure those
# figures; tests/test_fftable.py keeps the table's own re-run of the 0.5 V setup and hold.
SH_KEYS = ("1v80_square", "1v80_sine")
SH_GROUPS = tuple((t,) for t in SH_TESTS)     # the tests of one session: one each
SH_GRID_PER_PERIOD = 5e-5
SH_NEAR = 3                 # grid offsets each side of the stated figure: +-3 grid steps
SH_CANDIDATES = 9           # offsets per later transient: the bracket / 10 each
SH_TRANSIENTS = 7           # the widest bracket the first leaves (T/4) is below a grid step 5 transients on
SH_STEPS_PER_PERIOD = 1000


def sh_resolution(c: Condition) -> float:
    return SH_GRID_PER_PERIOD * c.period


def sh_d_source(c: Condition, test: str, x: float) -> str:
    """D of one candidate copy (x: D's offset from the test edge, positive away from it)."""
    T, r, v = c.period, c.slew_s * RAMP_PER_SLEW, c.vdd
    e1 = (SH_EDGE + 0.5) * T
    opp, cap = (v * b for b in SH_TESTS[test])
    if test.startswith("setup"):
        t = e1 - x
        return _pwl([(0.0, opp), (t - r / 2, opp), (t + r / 2, cap), (3 * T, cap)])
    t = e1 + x
    return _pwl([(0.0, opp), (T - r / 2, opp), (T + r / 2, cap), (t - r / 2, cap), (t + r / 2, opp), (3 * T, opp)])


def sh_deck(cell: str, c: Condition, netlist: Path, ports: list[str],
            candidates: dict[str, list[float]]) -> tuple[str, dict[str, tuple[str, int, str]]]:
    """One transient of the searches: a copy per test and candidate offset
    (`candidates`: {test: offsets}); the measurements {name: (test, index, "dq" | "fq")}."""
    T, vh = c.period, c.vdd / 2
    e1 = (SH_EDGE + 0.5) * T
    copies_, meas, wanted = [], [], {}
    for test, xs in candidates.items():
        q_dir = "rise" if SH_TESTS[test][1] else "fall"
        for j, x in enumerate(xs):
            s = f"{test.replace('_', '')}{j}"
            conn = {"CLK": "clk", "D": f"d_{s}", "Q": f"q_{s}", "QB": f"qb_{s}",
                    "VPWR": f"vdd_{s}", "VPB": f"vdd_{s}", "VGND": "0", "VNB": "0"}
            missing = [p for p in ports if p not in conn]
            if missing:
                raise BenchError(f"{netlist}: {cell} port(s) {', '.join(missing)} unknown to the bench")
            copies_ += [f"* {test}, candidate {j}: x = {_f(x)} s",
                        f"Vdd_{s} vdd_{s} 0 {_f(c.vdd)}",
                        f"Vd_{s} d_{s} 0 {sh_d_source(c, test, x)}",
                        f"X{s} " + " ".join(conn[p] for p in ports) + f" {cell}",
                        f"Cq_{s} q_{s} 0 {_f(LOAD_HEAVY)}"] + ([f"Cqb_{s} qb_{s} 0 {_f(LOAD_LIGHT)}"] if "QB" in ports else [])
            meas += [f".meas tran dq_{s} TRIG v(clk) val={_f(vh)} rise={SH_EDGE + 1} "
                     f"TARG v(q_{s}) val={_f(vh)} {q_dir}=1 td={_f(e1)}",
                     f".meas tran fq_{s} FIND v(q_{s}) AT={_f(e1 + SAMPLE_AT * T)}"]
            wanted[f"dq_{s}"], wanted[f"fq_{s}"] = (test, j, "dq"), (test, j, "fq")
    tests = ", ".join(candidates)
    text = (ROOT_CASES / "fftable_sh.sp").read_text().format(
        cell=cell, tests=tests, vdd=_f(c.vdd), clock=c.clock, period=_f(T), e0=_f(0.5 * T), e1=_f(e1),
        ramp=_f(c.slew_s * RAMP_PER_SLEW), q_load=_f(LOAD_HEAVY), qb_load=_f(LOAD_LIGHT), sample_at=_f(SAMPLE_AT),
        clock_source=clock_source(c), copies="\n".join(copies_), meas="\n".join(meas))
    step = T / SH_STEPS_PER_PERIOD
    control = f"option {SOLVER}\ntran {_f(step)} {_f(e1 + (SAMPLE_AT + 0.05) * T)} 0 {_f(step)}"
    return spice.deck(f"{cell} buyer's-table bench, {tests}, {c.vdd:g} V {c.clock}", text, control,
                      CORNER, TEMP, [netlist]), wanted


@dataclass
class Search:
    """One test's search: the reference clock-to-Q, whether the failing end failed, the bracket
    and every transient's candidates (offset, passed)."""
    cell: str
    key: str
    test: str
    ref_s: float | None = None
    end_fails: bool = False
    lo: float = 0.0             # largest failing candidate
    hi: float = 0.0             # smallest passing candidate: the figure
    runs: list[list[tuple[float, bool]]] = field(default_factory=list)
    wall_s: float = 0.0

    @property
    def value(self) -> float | None:
        return self.hi if self.ref_s is not None and self.end_fails else None


def _made(test: str, c: Condition, dq: float | None, fq: float | None) -> bool:
    """Q crossed toward the captured value after the test edge, within the cycle, and is on its side at the sample."""
    return dq is not None and 0 < dq < c.period and fq is not None and (fq > c.vdd / 2) == bool(SH_TESTS[test][1])


def first_candidates(c: Condition, prior: float | None) -> list[float]:
    """The first transient's offsets, ascending: the ends, and the grid about `prior`
    (the stated figure) or SH_CANDIDATES offsets evenly between the ends."""
    R, g = SH_RANGE * c.period, sh_resolution(c)
    if prior is None:
        inner = [-R + 2 * R * (j + 1) / (SH_CANDIDATES + 1) for j in range(SH_CANDIDATES)]
    else:
        inner = [prior + g * i for i in range(-SH_NEAR, SH_NEAR + 1) if -R < prior + g * i < R]
    return [-R, *inner, R]


Trial = Callable[[int, dict[str, list[float]]], dict[str, list[tuple[float | None, float | None]]]]


def search(cell: str, key: str, priors: dict[str, float | None], trial: Trial) -> dict[str, Search]:
    """The candidate searches of the tests `priors` ({test: stated figure or None}) side by
    side; `trial(n, {test: offsets})` runs transient n with a copy per test and offset and
    gives each copy's (dq, fq) (None: not measured)."""
    c = CONDITIONS[key]
    out = {t: Search(cell, key, t) for t in priors}
    xs = {t: first_candidates(c, p) for t, p in priors.items()}
    for n in range(SH_TRANSIENTS):
        got = trial(n, xs)
        nxt = {}
        for t, cand in xs.items():
            s, res = out[t], got.get(t, [])
            if len(res) != len(cand):
                raise BenchError(f"{cell} {key} {t}: transient {n} gave {len(res)} results for {len(cand)} candidates")
            if n == 0:      # the reference: D at the far end of the range
                s.ref_s = res[-1][0] if _made(t, c, *res[-1]) else None
            passed = [s.ref_s is not None and _made(t, c, dq, fq) and dq <= (1 + PUSHOUT) * s.ref_s for dq, fq in res]
            s.runs.append(list(zip(cand, passed)))
            if n == 0:
                s.end_fails = not passed[0]
                if s.value is None:         # no reference, or the failing end passes: no figure
                    continue
                pts = list(zip(cand, passed))
            else:
                pts = [(s.lo, False), *zip(cand, passed), (s.hi, True)]
            j = next(i for i, (_, ok) in enumerate(pts) if ok)
            s.lo, s.hi = pts[j - 1][0], pts[j][0]
            if s.hi - s.lo > sh_resolution(c) * (1 + 1e-6):
                nxt[t] = [s.lo + (s.hi - s.lo) * (i + 1) / (SH_CANDIDATES + 1) for i in range(SH_CANDIDATES)]
        if not nxt:
            return out
        xs = nxt
    raise BenchError(f"{cell} {key}: " + "; ".join(f"{t} bracket {out[t].lo:.4g} .. {out[t].hi:.4g} s" for t in xs)
                     + f" still wider than {sh_resolution(c):.3g} s after {SH_TRANSIENTS} transients")


def measure_sh(cell: str, key: str, netlist: Path, folder: Path, priors: dict[str, float | None]) -> dict[str, Search]:
    """Setup and hold figures of `cell` at condition `key`, the tests of `priors` ({test:
    the stated figure, or None}) searched side by side in ngspice."""
    t0 = time.monotonic()
    c = CONDITIONS[key]
    ports = subckt_ports(netlist, cell)
    if "Q" not in ports:
        raise BenchError(f"{netlist}: {cell} has no output Q ({' '.join(ports)})")

    def trial(n: int, xs: dict[str, list[float]]) -> dict[str, list[tuple[float | None, float | None]]]:
        text, wanted = sh_deck(cell, c, netlist, ports, xs)
        res = spice.run(text, folder, f"ffbench_sh_{key}_{n}")
        vals = read_meas(res.log, list(wanted))
        got = {t: [{} for _ in x] for t, x in xs.items()}
        for name, (t, j, what) in wanted.items():
            got[t][j][what] = vals[name]
        return {t: [(g["dq"], g["fq"]) for g in v] for t, v in got.items()}

    out = search(cell, key, priors, trial)
    for s in out.values():
        s.wall_s = time.monotonic() - t0
    return out


# ------------------------------------------------------------------ the bench's figures, in the table's shape
def figures(m: Measured, sh: dict[str, "Search"] | None = None) -> dict:
    """The figures this bench re-measures, keyed as the table states them under "ours"
    (or "kit").<condition>: works, tcq, patterns.<p>.{activity, power_w, energy_j, tcq_*,
    pdp_j, pdp_worst_j, bits_wrong, bits_judged}, independence.<config>.<delay>,
    independence_moves.<delay>.own_<load>, and with the searches `sh` (1.8 V) setup and
    hold, each with its reference clock-to-Q."""
    T = CONDITIONS[m.key].period
    by_pattern = {cp.pattern: m.delays[cp.name] for cp in m.copies if cp.power}
    ref = by_pattern[IND_PATTERN]
    tr, tf = ref["Q_rise_s"], ref["Q_fall_s"]
    fig = {"works": not any(m.wrong.values()), "tcq_rise_s": tr, "tcq_fall_s": tf, "patterns": {}}
    for p, a in PATTERNS.items():
        pf = {"activity": a, "power_w": m.power_w[p], "energy_j": m.power_w[p] * T,
              "tcq_rise_s": by_pattern[p]["Q_rise_s"], "tcq_fall_s": by_pattern[p]["Q_fall_s"],
              "bits_wrong": len(m.wrong[p]), "bits_judged": SAMPLED_EDGES}
        if a > 0:
            both = tr is not None and tf is not None
            pf["pdp_j"] = m.power_w[p] * (tr + tf) / 2 if both else None
            pf["pdp_worst_j"] = m.power_w[p] * max(tr, tf) if both else None
        fig["patterns"][p] = pf
    if "QB" in m.outputs:
        fig["independence"] = {cp.config: dict(m.delays[cp.name]) for cp in m.copies if cp.config}
        fig["independence_moves"] = moves(fig["independence"])
    for t, srch in (sh or {}).items():
        fig[f"{t}_s"] = srch.value
        fig[f"{t}_ref_tcq_s"] = srch.ref_s
    return fig


def _config(q: str, qb: str) -> str:
    return f"Q_{q}_QB_{qb}"


def moves(ind: dict) -> dict:
    """{"<O>_<dir>_s": {"own_heavy": dt, "own_light": dt}}: the other output's load light -> heavy."""
    out = {}
    for o in OUTPUTS:
        for d in ("rise", "fall"):
            k = f"{o}_{d}_s"
            out[k] = {}
            for own in ("heavy", "light"):
                hi = ind[_config(own, "heavy") if o == "Q" else _config("heavy", own)][k]
                lo = ind[_config(own, "light") if o == "Q" else _config("light", own)][k]
                out[k][f"own_{own}"] = None if hi is None or lo is None else hi - lo
    return out


def move_parts(fig: dict, delay: str, own: str) -> tuple[float, ...]:
    """The two bench delays a move is the difference of."""
    o = delay.split("_")[0]
    ind = fig["independence"]
    cfgs = [_config(own, x) if o == "Q" else _config(x, own) for x in ("heavy", "light")]
    return tuple(ind[c][delay] for c in cfgs)


def judged(fig: dict) -> list[tuple[tuple, str]]:
    """(path, kind) of every figure the bench judges."""
    out = [(("works",), "exact"), (("tcq_rise_s",), "delay"), (("tcq_fall_s",), "delay")]
    out += [((f"{t}_s",), "constraint") for t in SH_TESTS if f"{t}_s" in fig]
    out += [((f"{t}_ref_tcq_s",), "delay") for t in SH_TESTS if f"{t}_ref_tcq_s" in fig]
    for p, pf in fig["patterns"].items():
        out += [(("patterns", p, "power_w"), "power"), (("patterns", p, "energy_j"), "power"),
                (("patterns", p, "tcq_rise_s"), "delay"), (("patterns", p, "tcq_fall_s"), "delay")]
        out += [(("patterns", p, k), "exact") for k in ("activity", "bits_wrong", "bits_judged")]
        out += [(("patterns", p, k), "pdp") for k in ("pdp_j", "pdp_worst_j") if k in pf]
    for cfg, ds in fig.get("independence", {}).items():
        out += [(("independence", cfg, k), "delay") for k in ds]
    for k, mv in fig.get("independence_moves", {}).items():
        out += [(("independence_moves", k, own), "move") for own in mv]
    return out


def get(fig: dict, path: tuple):
    for p in path:
        fig = fig[p]
    return fig


def problems(cell: str, key: str, stated: dict, bench: dict) -> list[str]:
    """The stated figures ("ours".<key> or "kit".<key> of figures.json "fftable") that the
    bench's differ from beyond their tolerance; each named fftable_bench.<cell>.<key>.<path>."""
    why = []
    T = CONDITIONS[key].period
    for path, kind in judged(bench):
        name = f"fftable_bench.{cell}.{key}.{'.'.join(path)}"
        try:
            want = get(stated, path)
        except (KeyError, TypeError):
            why.append(f"{name}: not stated")
            continue
        got = get(bench, path)
        if want is None or got is None:
            if want != got:
                why.append(f"{name}: stated {want}, bench {got}")
            continue
        if kind == "exact":
            if want != got:
                why.append(f"{name}: stated {want}, bench {got}")
            continue
        parts = move_parts(bench, path[1], path[2][4:]) if kind == "move" else ()
        tol = tolerance(kind, got, parts, T)
        if not abs(want - got) <= tol:
            why.append(f"{name}: stated {want:.5g}, bench {got:.5g} (tolerance {tol:.3g})")
    return why
