"""The glitch test of a flip-flop: an output that is high, and that the clock edge
re-captures high, must stay high through that edge and the evaluation after it.

Every flip-flop cell (cell.toml has an [ff] group) gets one case per data value:
the data input held at that value from the start, one capturing edge so that the
output the Verilog model then holds high is high, and a second active clock edge
with the data and that output unchanged.  For saff_ccmos_1 and saff_nand_1 (next_state
D) the cases are "Q high" (D = 1, V(Q) watched) and "QB high" (D = 0, V(QB) watched).

The watched output must already be at >= THRESHOLD x VDD just before the second edge
(sim.SAMPLE_BEFORE_NS before its ideal source starts to move); if it is not, the case
is an error (GlitchPrecondition, naming the case), never a pass.  The figure is the
deepest V(output) / VDD from the start of the second edge (its ideal source starts to
move) to the end of the clock's return edge that follows, i.e. through the whole
evaluation while the clock is active: the window ends where V(CLK) at the cell's pin
is back within sim.LOW x VDD of its idle rail (ngspice `meas ... when`; the run fails
when the clock never gets there).  The case passes when that dip stays at or above
THRESHOLD x VDD.

The bench is probefabric.sim's: CLK and D through extracted inv_1 drivers from
ideal sources (sim.bench), the clock period sim.clock_period_ns(cell, corner, VDD), the
flip-flop benches' simulator options (sim.FF_OPTIONS) and time step (period / 200,
sim.vdd_loop: ngspice's truncation-error control still resolves a 1.8 V glitch; on
saff_nand_1, extracted, tt 1.8 V, a step of period / 20000 moved the dips by 0.0005 (Q)
and 0.0008 (QB) of VDD); the DUT netlist is the cell's Magic-extracted R+C one by default, or
any netlist holding its .subckt (the hdl21 schematic, a damaged copy).  Both cases
run as two benches in one ngspice session per (corner, clock period): one session per
corner with both VDDs, except at ss, where 0.5 V has its own clock period.

The load: one extracted inv_1 input on each output (LOAD_FANOUT).  Why the lightest
realistic load is the harshest: a glitch is charge taken off the output node for a
short time (a pull-down stack that conducts before the sense stage has decided, the
clock coupling through the gate-drain capacitance of the clocked devices); the same
charge moves a smaller capacitance further, and a pull-down of a given strength
discharges it faster.  A heavier load (FO4, 30 fF) hides a glitch that a flip-flop
driving one gate, as in a shift register, passes on.  An output drives at least one
gate in use, so one inv_1 input is the lightest realistic load.

The build step `python -m probefabric.glitch CELL CORNER` (`build`) runs both VDDs at one
corner on the built R+C netlists (artifacts.rc_netlist of the cell and of inv_1) and writes
every case's figures once, atomically, to artifacts.result(CELL, "glitch", CORNER).  The
sign-off step (`steps_glitch`) judges that result, and `make lib` stores it as the stated
figures (`characterize`: cells/<cell>/figures.json "glitch"), neither simulating again.
CI checks the stated figures and the pass criterion with the independent bench
(tests/bench_glitch.py), which also runs the planted fault.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from . import artifacts, cells, sim, spice
from .artifacts import ArtifactError
from .steps import StepResult, run_dir

THRESHOLD = sim.HIGH        # 90 % of VDD: the output must stay a '1' as the function check defines it
LOAD_FANOUT = 1             # one extracted inv_1 input on each output (see the docstring)
CORNERS = sim.CORNERS       # tt, ss
VDDS = sim.VDDS             # 1.8 V, 0.5 V
RERUN_TOL = 0.002           # a re-measured dip against the stated one, as a fraction of VDD


class GlitchPrecondition(Exception):
    """The watched output was not high before the edge: the case did not test anything."""


@dataclass(frozen=True)
class Case:
    name: str                  # e.g. "Q high"
    data: int                  # the value the data input holds
    pin: str                   # the output watched (high before the edge)
    tag: str                   # suffix of the case's bench nodes in the shared deck


@dataclass
class Glitch:
    cell: str
    corner: str
    vdd: float
    case: str
    before: float              # V(pin) / VDD just before the second edge
    dip: float                 # the deepest V(pin) / VDD from the edge to the end of the clock's return edge
    window_ns: tuple[float, float]

    @property
    def ok(self) -> bool:
        return self.dip >= THRESHOLD

    def line(self) -> str:
        return (f"{self.case}: deepest {self.dip:.3f} VDD ({'>=' if self.ok else '<'} {THRESHOLD:g}), "
                f"{self.before:.3f} VDD before the edge")


def applies(cell: str) -> bool:
    return sim.flip_flop(cell) is not None


def stimulus(cell: str, data: int, period_ns: float) -> sim.Stimulus:
    """sim's flip-flop stimulus with the data held at `data` for two cycles: the
    capturing edge at P/2, the watched edge at 3P/2 (the first sample, SAMPLE_BEFORE_NS
    before it, is the precondition), the clock's return edge at 2P; the run ends at 5P/2."""
    return sim.ff_stimulus(sim.flip_flop(cell), period_ns, bits=str(data) * 2)


def cases(cell: str, period_ns: float, cwd: Path) -> list[Case]:
    """One case per data value and output the Verilog model holds high before the
    watched edge (saff: D = 1 -> "Q high", D = 0 -> "QB high")."""
    out = []
    for data in (1, 0):
        st = stimulus(cell, data, period_ns)
        before = sim.expected(cell, st, cwd / f"d{data}")[0]
        out += [Case(f"{pin} high", data, pin, f"_d{data}{pin}") for pin, v in before.items() if v == "1"]
    return out


def window_start_ns(st: sim.Stimulus) -> float:
    """The start of the watched edge: the clock's ideal source starts to move."""
    return st.period_ns * 1.5


def judge(case: Case, vdd: float, before_v: float | None, dip_v: float | None, cell: str = "", corner: str = "",
          window_ns: tuple[float, float] = (0.0, 0.0)) -> Glitch:
    """One case's measurement -> Glitch; the output not high before the edge (or a
    measurement missing) is an error naming the case."""
    what = f"{cell} {corner} {vdd:.2f} V case \"{case.name}\"".strip()
    if before_v is None or dip_v is None:
        raise spice.SpiceError(f"{what}: no measurement (before the edge {before_v}, deepest {dip_v})")
    if before_v < THRESHOLD * vdd:
        raise GlitchPrecondition(f"{what}: {case.pin} is {before_v / vdd:.3f} VDD before the edge, not >= "
                                 f"{THRESHOLD:g} VDD: the case tests nothing")
    return Glitch(cell, corner, vdd, case.name, before_v / vdd, dip_v / vdd, window_ns)


def _measures(ff: sim.FlipFlop, case: Case, st: sim.Stimulus) -> list[str]:
    """Control lines after one transient: the precondition sample, the window's end
    (the clock's second return edge reaching its idle rail within sim.LOW x VDD at the
    cell's pin), the deepest V(pin) in the window; one echo per figure, so that a
    missing one is None, not a shifted value."""
    t = case.tag
    out, clk = f"out_{case.pin}{t}", f"in_{ff.clock}{t}"
    idle_rise = ff.active == 0       # a negedge flop's clock returns high
    level = f"{1 - sim.LOW:g} * v" if idle_rise else f"{sim.LOW:g} * v"
    lines = [f"let g_level{t} = {level}",
             f"meas tran g_pre{t} find v({out}) at={spice.fmt(st.sample_ns[0])}n",
             f"meas tran g_end{t} when v({clk})=$&g_level{t} {'rise' if idle_rise else 'fall'}=2",
             f"meas tran g_dip{t} min v({out}) from={spice.fmt(window_start_ns(st))}n to=$&g_end{t}"]
    for q in ("pre", "end", "dip"):
        lines.append(f"echo PF g_{q}{t} $&v $&g_{q}{t}")
    return lines


def check_glitch(cell: str, corner: str, vdds=VDDS, run: Path | None = None, stick_path: Path | None = None,
                 netlist: Path | None = None, driver: Path | None = None) -> list[Glitch]:
    """Every case at every VDD of `vdds` at `corner`: one ngspice session per clock
    period (both cases, each VDD in turn); Glitch records in VDD order, then case order.
    The DUT is `netlist` (else extracted into `run`), the inv_1 drivers and loads `driver`
    (likewise)."""
    run = Path(run or run_dir("glitch", cell, corner))
    ff = sim.flip_flop(cell)
    if ff is None:
        raise ValueError(f"{cell}: not a flip-flop (its cell.toml has no [ff] group)")
    dut, drv = (netlist, driver) if netlist and driver else sim.netlists(cell, run, stick_path, netlist)
    groups: dict[float, list[float]] = {}
    for v in vdds:
        groups.setdefault(sim.clock_period_ns(cell, corner, v), []).append(v)
    found: dict[float, list[Glitch]] = {}
    for period, vs in groups.items():
        sub = run / f"period_{spice.fmt(period)}ns"
        cs = cases(cell, period, sub / "verilog")
        benches = {c: sim.bench(cell, dut, drv, stimulus(cell, c.data, period), c.tag, fanout=LOAD_FANOUT)
                   for c in cs}
        st = stimulus(cell, 1, period)
        body = [line for c in cs for line in _measures(ff, c, st)]
        expr, count, init = sim.vdd_list(vs)
        res = spice.run(spice.deck(f"{cell} glitch {corner}", sim.session_body(list(benches.values()), vs[0]),
                                   sim.vdd_loop(st, expr, count, body, init), corner, sim.TEMP,
                                   next(iter(benches.values())).includes), sub, "glitch")
        for c in cs:
            rows = {q: res.rows(f"g_{q}{c.tag}") for q in ("pre", "end", "dip")}
            if [r[0] for r in rows["pre"]] != list(vs) or any(len(r) != len(vs) for r in rows.values()):
                raise spice.SpiceError(f"{res.deck}: case \"{c.name}\": VDD steps {rows['pre']} reported, not {vs}")
            for k, v in enumerate(vs):
                pre, end, dip = (rows[q][k][1] if len(rows[q][k]) > 1 else None for q in ("pre", "end", "dip"))
                if end is None:
                    raise spice.SpiceError(f"{res.deck}: {cell} {corner} {v:.2f} V case \"{c.name}\": the clock "
                                           f"at the cell's pin never returned within {sim.LOW:g} VDD of its idle rail")
                found.setdefault(v, []).append(judge(c, v, pre, dip, cell, corner,
                                                     (window_start_ns(st), end * 1e9)))
    return [g for v in vdds for g in found[v]]


# ---------------------------------------------------------------- sign-off step
def result_path(cell: str, corner: str) -> Path:
    return artifacts.result(cell, "glitch", corner)


def build(cell: str, corner: str) -> Path:
    """The build step: every case at every VDD of VDDS at `corner` on the built netlists
    -> artifacts.result(cell, "glitch", corner).  A failed run or an unmet precondition
    raises, and nothing is written."""
    dut = artifacts.require(artifacts.rc_netlist(cell))
    drv = artifacts.require(artifacts.rc_netlist(sim.DRIVER))
    return write_result(cell, corner, check_glitch(cell, corner, VDDS, run_dir("glitch", cell, corner),
                                                   netlist=dut, driver=drv))


def write_result(cell: str, corner: str, found: list[Glitch]) -> Path:
    return artifacts.write_json(result_path(cell, corner), {
        "cell": cell, "corner": corner, "bench": bench_statement(cell), "threshold": THRESHOLD,
        "points": [{"vdd": g.vdd, "case": g.case, "before": g.before, "dip": g.dip, "window_ns": list(g.window_ns)}
                   for g in found]})


def _fraction(path: Path, what: str, x) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not -0.5 <= x <= 1.5:
        raise ArtifactError(f"{path}: {what} is {x!r}, not a fraction of VDD")
    return float(x)


def read_result(cell: str, corner: str) -> list[Glitch]:
    """The build step's result: every case at every VDD of VDDS, in that order
    (ArtifactError when the file is missing, empty, garbled, short of a point or from
    another bench)."""
    path = result_path(cell, corner)
    data = artifacts.read_json(path, ("cell", "corner", "bench", "threshold", "points"))
    if data["cell"] != cell or data["corner"] != corner:
        raise ArtifactError(f"{path}: holds {data['cell']} {data['corner']}, not {cell} {corner}")
    if data["bench"] != bench_statement(cell) or data["threshold"] != THRESHOLD:
        raise ArtifactError(f"{path}: written by another bench than today's: rebuild it")
    pts = data["points"]
    if not isinstance(pts, list) or not all(isinstance(q, dict) for q in pts):
        raise ArtifactError(f"{path}: points is not a list of objects")
    found = []
    for k, q in enumerate(pts):
        absent = [x for x in ("vdd", "case", "before", "dip", "window_ns") if x not in q]
        if absent:
            raise ArtifactError(f"{path}: point {k} has no {', '.join(absent)}")
        if not isinstance(q["case"], str) or q["vdd"] not in VDDS:
            raise ArtifactError(f"{path}: point {k} is case {q['case']!r} at {q['vdd']!r} V, not a case at a VDD "
                                f"of {list(VDDS)}")
        w = q["window_ns"]
        if (not isinstance(w, list) or len(w) != 2 or not all(isinstance(x, (int, float)) for x in w)
                or not w[0] < w[1]):
            raise ArtifactError(f"{path}: point {k} window_ns is {w!r}, not [start, end]")
        found.append(Glitch(cell, corner, q["vdd"], q["case"], _fraction(path, f"point {k} before", q["before"]),
                            _fraction(path, f"point {k} dip", q["dip"]), (float(w[0]), float(w[1]))))
    got = [(g.vdd, g.case) for g in found]
    want = [(v, c) for v in VDDS for c in dict.fromkeys(g.case for g in found)]
    if not found or sorted(got) != sorted(want) or len(set(got)) != len(got):
        raise ArtifactError(f"{path}: points {got}, not every case once at each VDD of {list(VDDS)}")
    for g in found:
        if g.before < THRESHOLD:
            raise ArtifactError(f"{path}: {g.vdd:.2f} V case \"{g.case}\": {g.before:.3f} VDD before the edge, "
                                f"below the precondition {THRESHOLD:g}, which check_glitch refuses")
    return [g for v in VDDS for g in found if g.vdd == v]


def steps_glitch(cell: str, corner: str, vdds=VDDS) -> list[StepResult]:
    """glitch.<corner>.<vdd>: judge the build step's result: every case at or above
    THRESHOLD, and within RERUN_TOL of its stated figure (figures.json "glitch")."""
    names = [f"glitch.{corner}.{sim._vtag(v)}" for v in vdds]
    try:
        found = read_result(cell, corner)
        st = stated(cell)
        if st["bench"] != bench_statement(cell):
            raise ValueError(f"{cells.figures_path(cell)}: the glitch figures are of another bench: `make lib`")
    except Exception as e:      # a missing or garbled result, or no stated figures, is a failed step, named
        return [StepResult(n, False, str(e).splitlines()[0]) for n in names]
    out = []
    for n, v in zip(names, vdds):
        gs = [g for g in found if g.vdd == v]
        why = rerun_problems({corner: {_vkey(v): st["dip"].get(corner, {}).get(_vkey(v), {})}}, gs)
        out.append(StepResult(n, all(g.ok for g in gs) and not why, f"{corner} {v:.2f} V, inv_1 load: " +
                              "; ".join(g.line() for g in gs) + "".join(f"; {w}" for w in why)))
    return out


# ---------------------------------------------------------------- stated figures
def _vkey(vdd: float) -> str:
    return f"{vdd:.2f}"


def bench_statement(cell: str) -> str:
    return (f"data held, one capturing edge, then a second active clock edge with the data and the watched output "
            f"unchanged; deepest V(output) / VDD from the start of that edge to the end of the clock's return edge "
            f"(the clock at the cell's pin within {100 * sim.LOW:.0f} % of its idle rail); the output must be at "
            f">= {100 * THRESHOLD:.0f} % of VDD before the edge and stay there; CLK and D through extracted inv_1, "
            f"one extracted inv_1 input on each output, clock period the function check's ("
            + ", ".join(f"{c} {v:g} V {sim.clock_period_ns(cell, c, v) / 1000:g} us"
                        for c in sim.CORNERS for v in sim.VDDS)
            + f"), extracted R+C netlist, {sim.TEMP:g} C")


def figures(found: list[Glitch]) -> dict:
    """{corner: {vdd: {case: dip / VDD}}} of a set of measurements."""
    out: dict = {}
    for g in found:
        out.setdefault(g.corner, {}).setdefault(_vkey(g.vdd), {})[g.case] = round(g.dip, 4)
    return out


def characterize(cell: str) -> Path:
    """`make lib`: the build step's results at both corners stored under "glitch" (no simulation)."""
    found = [g for c in CORNERS for g in read_result(cell, c)]
    return cells.write_stated_figures(cell, "glitch", {"bench": bench_statement(cell), "threshold": THRESHOLD,
                                                       "dip": figures(found)})


def stated(cell: str) -> dict:
    return cells.stated_figures(cell, "glitch")


def rerun_problems(stated_dips: dict, found: list[Glitch]) -> list[str]:
    """Measured dips (the build step's) against the stated ones: each within RERUN_TOL
    (fraction of VDD), none missing, none extra."""
    got = figures(found)
    why = []
    for corner, by_v in stated_dips.items():
        for v, by_case in by_v.items():
            for case, want in by_case.items():
                have = got.get(corner, {}).get(v, {}).get(case)
                if have is None:
                    why.append(f"{corner} {v} V {case}: not re-measured")
                elif abs(have - want) > RERUN_TOL + 1e-12:
                    why.append(f"{corner} {v} V {case}: re-measured {have:.4f} VDD, stated {want:.4f} "
                               f"(more than {RERUN_TOL:g} apart)")
    extra = [(c, v, k) for c, by_v in got.items() for v, by_case in by_v.items() for k in by_case
             if k not in stated_dips.get(c, {}).get(v, {})]
    why += [f"{c} {v} V {k}: measured, not stated" for c, v, k in extra]
    return why


def datasheet_section(cell: str) -> list[str]:
    """The datasheet's glitch table: the cell's deepest dip per case, corner and VDD,
    beside every other flip-flop of the library with stated figures."""
    others = [c for c in cells.names() if c != cell and applies(c) and _has_stated(c)]
    figs = {c: stated(c) for c in [cell] + others}
    own = figs[cell]
    out = ["", "## Glitch test", "",
           "| case | corner | VDD | " + " | ".join(figs) + " |", "|---|---|---|" + "---|" * len(figs)]
    for case in sorted({k for by_v in own["dip"].values() for by_case in by_v.values() for k in by_case}):
        for corner in CORNERS:
            for v in VDDS:
                vals = [f["dip"].get(corner, {}).get(_vkey(v), {}).get(case) for f in figs.values()]
                out.append(f"| {case} | {corner} | {v:.2f} V | " +
                           " | ".join("-" if x is None else f"{100 * x:.2f} %" for x in vals) + " |")
    out += ["", f"The deepest voltage of the watched output (Q in case \"Q high\", QB in \"QB high\"), in % of "
                f"VDD; each must stay at or above {100 * own['threshold']:.0f} % of VDD. Bench: {own['bench']}."]
    return out


def _has_stated(cell: str) -> bool:
    try:
        stated(cell)
    except KeyError:
        return False
    return True


def main(argv: list[str]) -> int:
    """python -m probefabric glitch CELL CORNER"""
    if len(argv) != 2 or argv[1] not in CORNERS:
        print(f"usage: python -m probefabric glitch CELL {{{','.join(CORNERS)}}}", file=sys.stderr)
        return 2
    print(f"wrote {build(argv[0], argv[1])}")
    return 0
