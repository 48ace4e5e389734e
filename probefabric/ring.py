"""The 11-stage ring oscillator of an extracted inverter: frequency, energy
per cycle per stage, and the lowest VDD at which it still swings rail to rail.

Bench (the same for our inv_1 and for the kit's sky130_fd_sc_hd__inv_1):
STAGES copies of the cell's Magic-extracted R+C netlist in a ring (pin Y of
stage k drives pin A of stage k+1, no wire load beyond the extraction),
VPWR = VPB = VDD and VGND = VNB = 0 from ideal sources, 25 C.  The ring is
kicked deterministically by `.ic v(n0)=0` (the rest of the ring settles
around it in the initial operating point, so one edge starts round).
Cycles are counted on rising crossings of VDD/2 on node n0: the first SKIP
cycles are start-up; the CYCLES whole cycles after them are measured by .meas:
period = their span / CYCLES, energy per cycle per stage = VDD * (charge
from the VDD source over them) / (CYCLES * STAGES), and the swing = the
lowest maximum and the highest minimum over all ring nodes in that span.
Full swing: every node's maximum > 0.9 VDD and minimum < 0.1 VDD.

Simulated time is bounded by count, from a period estimate: each VDD point
gets at most MAX_RUNS transient runs of SPAN estimated periods at
STEPS_PER_PERIOD time steps per estimated period.  A run that finds the
measured cycles with a period within ACCEPT of its estimate is the
measurement; otherwise its own period (or, with fewer than three cycles,
the estimate times ESCALATE) is the next run's estimate.  The first point of
a session starts from FIRST_ESTIMATE_S; each later point from the period
of the point before, and in the sweep from the last two periods extrapolated
(the period grows by about the same factor per step).  One ngspice session
per (cell, corner) runs every VDD point in a .control loop.

The lowest swinging VDD: the sweep walks VDD down in V_STEP steps from
V_START[corner] (at most SWEEP_COUNT steps, stopping at the first step
without full swing); the lowest VDD of the unbroken run of passing steps
from V_START is the figure.  V_START must itself pass, or there is no figure.

The stated figures live in cells/<cell>/figures.json under "ring", for our
cell ("ours") and the kit's ("kit"), written by `characterize`, read by
`stated` and checked by tests/test_ring.py.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells, kit, magic, sim, spice, vddmin
from .steps import run_dir

STAGES = 11
SKIP = 2                    # start-up cycles, not measured
CYCLES = 6                  # measured whole cycles: cycles 3..8
SPAN = SKIP + CYCLES + 3    # a run lasts SPAN estimated periods
STEPS_PER_PERIOD = 200      # transient time step = estimated period / 200
ACCEPT = 0.10               # a run measures when its period is within 10 % of its estimate
ESCALATE = 5.0              # fewer than 3 cycles in a run: next estimate x5
MAX_RUNS = 12               # transient runs per VDD point (5**11 covers any plausible period)
FIRST_ESTIMATE_S = 100e-12  # below the period of any 11-stage ring of a cell at 1.8 V
HIGH, LOW = sim.HIGH, sim.LOW   # full swing, the library's one definition: within 10 % of each rail on every node
VDDS = (1.8, 0.5)           # the datasheet's supplies, measured in this order
CORNERS = vddmin.CORNERS
TEMP = sim.TEMP             # 25 C
V_STEP = vddmin.V_STEP
# the sweep starts below the fixed points to stay cheap; each start must pass
# (the kit's extracted inv_1 ring swings down to 0.23 V tt / 0.30 V ss)
V_START = {"tt": 0.40, "ss": 0.50}
SWEEP_COUNT = 36            # at most 36 steps: 0.40 .. 0.05 V (tt), 0.50 .. 0.15 V (ss)
FREQ_TOL = 0.02             # CI re-check: frequency and energy within 2 % of the stated figure
RINGS = ("ours", "kit")     # our cell, and the kit's cell of the same name
PORTS_IN, PORTS_OUT = "A", "Y"
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class RingError(Exception):
    pass


@dataclass
class Point:
    """One VDD point of a ring; period None: no three cycles in MAX_RUNS runs."""
    vdd: float
    period_s: float | None
    energy_j: float | None      # per cycle per stage
    high: float | None          # lowest node maximum over the measured cycles / VDD
    low: float | None           # highest node minimum over the measured cycles / VDD
    runs: int

    @property
    def freq_hz(self) -> float | None:
        return None if self.period_s is None else 1.0 / self.period_s

    @property
    def full_swing(self) -> bool:
        return swings(self.high, self.low)


def swings(high: float | None, low: float | None) -> bool:
    """Full swing: every node's maximum above 0.9 VDD and minimum below 0.1 VDD."""
    return high is not None and low is not None and high > HIGH and low < LOW


# ---------------------------------------------------------------- netlists
def kit_name(cell: str) -> str:
    return f"sky130_fd_sc_hd__{cell}"


def applies(cell: str) -> bool:
    """The ring needs one input A and one output Y = !A (an odd ring of it oscillates)."""
    return sim.signal_pins(cell) == ([PORTS_IN], [PORTS_OUT]) and \
        sim.functions(cell).get(PORTS_OUT, "").replace(" ", "") == f"!{PORTS_IN}"


def netlist(which: str, cell: str, run: Path) -> tuple[Path, str]:
    """(R+C extracted netlist, subckt name) of our cell ("ours") or of the
    kit's cell of the same name ("kit"), extracted by Magic the same way; the
    kit cell is extracted from the kit's GDS into the run folder only."""
    if which == "ours":
        return sim.extracted(cell, Path(run) / "ours"), cell
    if which == "kit":
        name = kit_name(cell)
        return magic.extract(kit.hd_gds(), name, Path(run) / "kit", parasitics=True), name
    raise RingError(f"unknown ring '{which}' (ours or kit)")


def ring_body(net: Path, cell: str, vdd: float) -> str:
    """STAGES instances in a ring on nodes n0..n10, the VDD source vvdd, the kick."""
    ports = spice.subckt_ports(net, cell)
    for p in (PORTS_IN, PORTS_OUT, *SUPPLY):
        if p not in ports:
            raise RingError(f"{net}: .subckt {cell} has no port {p} (ports: {' '.join(ports)})")
    extra = [p for p in ports if p not in (PORTS_IN, PORTS_OUT, *SUPPLY)]
    if extra:
        raise RingError(f"{net}: .subckt {cell} has ports {' '.join(extra)} beyond A, Y and the supplies")
    lines = [f"VVDD vdd 0 {spice.fmt(vdd)}"]
    for k in range(STAGES):
        conn = {**SUPPLY, PORTS_IN: f"n{(k - 1) % STAGES}", PORTS_OUT: f"n{k}"}
        lines.append(spice.instance(f"s{k}", cell, ports, conn))
    lines.append(".ic v(n0)=0")
    return "\n".join(lines)


# ---------------------------------------------------------------- control
# State that must outlive a run lives in vectors made in the const plot
# before the loop (`let` updates them in place; vectors made while a tran
# plot is current go with it at `destroy all`).  In `let`, > and < would be
# redirections: comparisons there are written gt / lt.
_STATE = ("v", "vh", "est", "e", "ts", "tstop", "nxt", "p", "en", "hi", "lo", "runs", "done", "ok", "plast", "pprev")


def control(vdds: list[float], stop_from: int | None = None) -> str:
    """A bounded .control loop over `vdds` (in order), echoing per point
    `PF ring <vdd> <period> <energy per cycle per stage> <high> <low> <runs>`
    (-1 where there is no value).  From index `stop_from` on (the sweep), the
    loop ends after the first point without full swing."""
    r_first, r_last = SKIP + 1, SKIP + CYCLES + 1
    swing = []
    for k in range(STAGES):
        swing += [f"      meas tran mx{k} max v(n{k}) from=$&ta to=$&tb",
                  f"      meas tran mn{k} min v(n{k}) from=$&ta to=$&tb"]
    swing += ["      let hi = mx0", "      let lo = mn0"]
    for k in range(1, STAGES):
        swing += [f"      let hi = hi - (hi - mx{k}) * (mx{k} lt hi)",
                  f"      let lo = lo + (mn{k} - lo) * (mn{k} gt lo)"]
    stop = len(vdds) if stop_from is None else stop_from
    return "\n".join([
        f"compose vlist values {' '.join(spice.fmt(v) for v in vdds)}",
        *[f"let {name} = 0" for name in _STATE],
        f"let est = {spice.fmt(FIRST_ESTIMATE_S)}",
        "let n = 0",
        f"while n < {len(vdds)}",
        "  let v = vlist[n]",
        "  alter vvdd dc = v",
        "  let vh = v / 2",
        "  let runs = 0",
        "  let done = 0",
        # in the sweep, the period grows by about the same factor per step
        f"  if n > {stop + 1}",
        "    let est = plast * plast / pprev",
        "  end",
        f"  while runs < {MAX_RUNS}",
        "    let runs = runs + 1",
        "    let e = est",
        f"    let ts = e / {STEPS_PER_PERIOD}",
        f"    let tstop = e * {SPAN}",
        "    tran $&ts $&tstop",
        "    let t2 = -1",
        "    let t3 = -1",
        "    let ta = -1",
        "    let tb = -1",
        "    meas tran t2 when v(n0)=$&vh rise=2",
        "    meas tran t3 when v(n0)=$&vh rise=3",
        f"    meas tran ta when v(n0)=$&vh rise={r_first}",
        f"    meas tran tb when v(n0)=$&vh rise={r_last}",
        "    if tb > 0",
        f"      let p = (tb - ta) / {CYCLES}",
        "      let nxt = p",
        f"      let done = abs(p / e - 1) lt {ACCEPT}",
        "    else",
        "      if t3 > 0",
        "        let nxt = t3 - t2",
        "      else",
        f"        let nxt = e * {spice.fmt(ESCALATE)}",
        "      end",
        "    end",
        "    if done > 0",
        "      meas tran q integ i(vvdd) from=$&ta to=$&tb",
        f"      let en = -q * v / {CYCLES * STAGES}",
        *swing,
        "      let hi = hi / v",
        "      let lo = lo / v",
        f"      let ok = (hi gt {HIGH}) * (lo lt {LOW})",
        "      echo PF ring $&v $&p $&en $&hi $&lo $&runs",
        "      let pprev = plast",
        "      let plast = p",
        "    end",
        "    let est = nxt",
        "    destroy all",
        "    if done > 0",
        "      break",
        "    end",
        "  end",
        "  if done = 0",
        "    let ok = 0",
        "    echo PF ring $&v -1 -1 -1 -1 $&runs",
        "  end",
        f"  if n >= {stop}",
        "    if ok = 0",
        "      break",
        "    end",
        "  end",
        "  let n = n + 1",
        "end",
    ])


def _points(res: spice.SpiceResult) -> list[Point]:
    pts = []
    for r in res.rows("ring"):
        if len(r) != 6 or any(x is None for x in r):
            raise RingError(f"{res.deck}: malformed ring record {r} (see {res.log})")
        vdd, per, en, hi, lo, runs = r
        found = per > 0
        pts.append(Point(round(vdd, 3), per if found else None, en if found else None,
                         hi if found else None, lo if found else None, int(runs)))
    return pts


def simulate(net: Path, cell: str, corner: str, vdds: list[float], run: Path,
             stop_from: int | None = None) -> list[Point]:
    """One ngspice session: the ring of `cell` at each VDD of `vdds` in order."""
    text = spice.deck(f"{STAGES}-stage ring of {cell}, {corner}", ring_body(net, cell, vdds[0]),
                      control(list(vdds), stop_from), corner, TEMP, [net])
    res = spice.run(text, run, "ring")
    pts = _points(res)
    want = len(vdds) if stop_from is None else stop_from + 1
    if len(pts) < want or [p.vdd for p in pts] != [round(v, 3) for v in vdds[:len(pts)]]:
        raise RingError(f"{res.deck}: {len(pts)} points reported for VDDs {list(vdds)} (see {res.log})")
    return pts


# ---------------------------------------------------------------- sweep
def sweep_vdds(corner: str) -> list[float]:
    return [round(V_START[corner] - k * V_STEP, 3) for k in range(SWEEP_COUNT)]


def lowest_swing(points: list[Point]) -> tuple[float, float]:
    """(lowest VDD of the unbroken run of full-swing points from the first,
    the first point below it without full swing); `points` go down in VDD.
    The first point must swing and some point must fail, else RingError."""
    if not points or not points[0].full_swing:
        top = f"{points[0].vdd:.2f} V" if points else "no point"
        raise RingError(f"no full swing at the first (highest) point, {top}: a sweep must start at a passing VDD")
    lowest = points[0].vdd
    for p in points[1:]:
        if not p.full_swing:
            return lowest, p.vdd
        lowest = p.vdd
    raise RingError(f"still full swing at the last step ({lowest:.2f} V): the sweep does not reach the limit")


@dataclass
class Ring:
    """One ring at one corner: the fixed supplies and the sweep."""
    which: str
    cell: str
    corner: str
    fixed: list[Point]
    sweep: list[Point]
    wall_s: float

    @property
    def lowest(self) -> tuple[float, float]:
        return lowest_swing(self.sweep)


def session(which: str, cell: str, corner: str, run: Path) -> Ring:
    """One ngspice session: VDDS, then the sweep down from V_START[corner]."""
    t0 = time.monotonic()
    run = Path(run)
    net, name = netlist(which, cell, run)
    vdds = list(VDDS) + sweep_vdds(corner)
    pts = simulate(net, name, corner, vdds, run / "spice", stop_from=len(VDDS))
    fixed, swept = pts[:len(VDDS)], pts[len(VDDS):]
    for p in fixed:
        if p.period_s is None:
            raise RingError(f"{name} ring at {corner} {p.vdd:.2f} V: no oscillation in {p.runs} runs")
    return Ring(which, name, corner, fixed, swept, time.monotonic() - t0)


# ---------------------------------------------------------------- figures
def _point_figures(p: Point) -> dict:
    return {"freq_hz": float(f"{p.freq_hz:.5g}"), "energy_fj": float(f"{p.energy_j * 1e15:.5g}"),
            "high": round(p.high, 4), "low": round(p.low, 4)}


def ring_figures(r: Ring) -> dict:
    lowest, fail = r.lowest
    return {**{f"{p.vdd:.2f}": _point_figures(p) for p in r.fixed},
            "lowest_swing_v": lowest, "first_fail_v": fail}


def bench_statement() -> str:
    starts = " / ".join(f"{V_START[c]:.2f} V ({c})" for c in CORNERS)
    return (f"{STAGES}-stage ring of the Magic-extracted (R+C) cell, no wire load beyond the extraction; ideal supplies, "
            f"VPB = VPWR = VDD, VNB = VGND = 0; {TEMP:g} C; kicked by .ic v(n0)=0; cycles counted on rising VDD/2 "
            f"crossings of n0, the first {SKIP} skipped and cycles {SKIP + 1}..{SKIP + CYCLES} measured by .meas; "
            f"frequency = {CYCLES} / their span; energy per cycle per stage = VDD x supply charge over them / "
            f"({CYCLES} x {STAGES}); time step = period / {STEPS_PER_PERIOD}; full swing = every ring node's max above "
            f"{100 * HIGH:.0f} % and min below {100 * LOW:.0f} % of VDD over those cycles; lowest swinging VDD: "
            f"{V_STEP * 1000:.0f} mV steps down from {starts}, the lowest of the unbroken run of full-swing steps; "
            f"one ngspice session per ring and corner")


def measure_all(cell: str, run: Path | None = None) -> dict[tuple[str, str], Ring]:
    """Both rings at both corners: four sessions, run concurrently."""
    run = Path(run or run_dir("ring", cell))
    jobs = [(w, c) for w in RINGS for c in CORNERS]
    with ThreadPoolExecutor(max_workers=4) as ex:
        futs = {j: ex.submit(session, j[0], cell, j[1], run / f"{j[0]}_{j[1]}") for j in jobs}
        return {j: f.result() for j, f in futs.items()}


def write_figures(cell: str, rings: dict[tuple[str, str], Ring]) -> Path:
    """Store the stated ring figures in cells/<cell>/figures.json under "ring" (other keys kept)."""
    fig = {"bench": bench_statement(), "stages": STAGES, "step_v": V_STEP, "temp_c": TEMP}
    for w in RINGS:
        fig[w] = {"cell": rings[(w, CORNERS[0])].cell,
                  **{c: ring_figures(rings[(w, c)]) for c in CORNERS}}
    return cells.write_stated_figures(cell, "ring", fig)


def characterize(cell: str) -> Path:
    return write_figures(cell, measure_all(cell))


def stated(cell: str) -> dict:
    """The "ring" figures of cells/<cell>/figures.json: bench, and per ring
    ("ours", "kit") the cell name and per corner {"1.80": {freq_hz, energy_fj,
    high, low}, "0.50": {...}, lowest_swing_v, first_fail_v}."""
    return cells.stated_figures(cell, "ring")


# ---------------------------------------------------------------- judging
def recheck_vdds(stated_corner: dict) -> list[float]:
    """The CI re-check's supplies: VDDS, the stated lowest swinging VDD and one step below."""
    low = stated_corner["lowest_swing_v"]
    return [*VDDS, low, round(low - V_STEP, 3)]


def judge_point(stated_point: dict, p: Point, tol: float = FREQ_TOL) -> list[str]:
    """Failures (each naming its check) of a measured point against its stated figures."""
    if p.period_s is None:
        return [f"ring.freq {p.vdd:.2f} V: no oscillation"]
    why = []
    for check, got, want, unit in (("ring.freq", p.freq_hz, stated_point["freq_hz"], "Hz"),
                                   ("ring.energy", p.energy_j * 1e15, stated_point["energy_fj"], "fJ")):
        dev = got / want - 1
        if not abs(dev) <= tol:
            why.append(f"{check} {p.vdd:.2f} V: measured {got:.5g} {unit}, stated {want:.5g} {unit} "
                       f"({100 * dev:+.2f} %, tolerance {100 * tol:g} %)")
    if not p.full_swing:
        why.append(f"ring.swing {p.vdd:.2f} V: no full swing (max {100 * p.high:.1f} %, min {100 * p.low:.1f} % of VDD)")
    return why


def judge_lowest(stated_v: float, points: list[Point]) -> list[str]:
    """Failures of the stated lowest swinging VDD against measured points
    going down in VDD (e.g. the stated VDD and one step below)."""
    try:
        lowest, _ = lowest_swing(points)
    except RingError as e:
        return [f"ring.lowest: {e}"]
    if abs(lowest - stated_v) > 1e-9:
        return [f"ring.lowest: measured {lowest:.2f} V, stated {stated_v:.2f} V"]
    return []
