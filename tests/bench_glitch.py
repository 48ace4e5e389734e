"""An independent bench for the glitch figures of every flip-flop (probefabric.glitch,
stated in cells/<cell>/figures.json "glitch").

It is CI's glitch test: it re-measures the stated figures and judges the specification's
pass criterion itself (the high output at >= HIGH x VDD before the watched edge and
through it, `verdict_problems`) at every corner and VDD the product checks, and it runs
the planted fault (tests/test_glitch.py).

Written apart from probefabric/glitch.py and probefabric/sim.py: it shares only the
stated definition (the clock period sim.clock_period_ns, the outputs' functions in
cell.toml), the kit's paths and the device under test, the Magic-extracted R+C netlists
that the build writes (probefabric.artifacts.rc_netlist, read by `built_netlists`), or
any netlist holding the cell's .subckt (a schematic, a damaged copy).  Its deck is the template
tests/cases/bench/glitch.sp (PULSE and DC sources, no behavioural scaling, its own
accuracy: reltol RELTOL and a time step capped at period / STEPS_PER_PERIOD, ten times
finer than the product bench's); the runner is tests/bench_inv.py's.  Nothing is
measured by ngspice: the waveforms are written out (wrdata) and the precondition, the
window and the deepest point are found here, with linear interpolation between samples.

One session per corner, both cases in it, each VDD in turn (its supply, clock PULSE and
data level altered before its transient, its waveforms written to a file of its own):
  case "<IQ output> high":  D held at 1, the clock's active edges at P/2 and 3P/2
  case "<IQN output> high": D held at 0
  before  V(output) / VDD, interpolated 1 ns before 3P/2
  window  3P/2 (the clock source starts to rise) to the first time after 2P (the clock
          source starts to fall) that V(CLK) at the cell's pin is at or below 10 % of VDD
  dip     the smallest V(output) / VDD over the window (samples and both ends)
BENCH_TOL: how far the bench may be from the stated figure, and why.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from probefabric import artifacts, kit, sim
from probefabric.artifacts import ArtifactError

from bench_inv import BenchError, num, run_ngspice, subckt_ports, template

DRV_CELL = "inv_1"
EDGE_NS = 1.0               # the ideal sources' edges, as the stated bench's
RELTOL = 1e-5
STEPS_PER_PERIOD = 2000     # the time step is capped at period / 2000
BEFORE_NS = 1.0             # the precondition sample, this long before the watched edge
LOW, HIGH = 0.1, 0.9        # the clock at its idle rail: within 10 % of VDD; the pass threshold (a '1')
# The bench against the stated figure, as a fraction of VDD.  Why this much: the deepest
# point of a 1.8 V glitch (tens of ps wide) moves with the time step and the tolerances;
# the product bench itself moved by 0.0005 (Q) and 0.0008 (QB) VDD on saff_nand_1, tt
# 1.8 V, when its step went from period / 200 to period / 20000.  0.003 is about four
# times that; a glitch that matters is a tenth of VDD deep.
BENCH_TOL = 0.003


@dataclass
class Point:
    case: str
    before: float
    dip: float


def built_netlists(cell: str) -> tuple[Path, Path]:
    """(DUT, driver): the built R+C netlists of `cell` and of DRV_CELL, each holding its
    .subckt; ArtifactError when either is missing, empty or garbled."""
    out = []
    for c in (cell, DRV_CELL):
        path = artifacts.require(artifacts.rc_netlist(c))
        try:
            subckt_ports(path, c)
        except (BenchError, UnicodeDecodeError) as e:
            raise ArtifactError(f"{path}: no readable .subckt {c} ({e})") from None
        out.append(path)
    return out[0], out[1]


def _cases(cell: str) -> list[tuple[str, int, str]]:
    """(case name, D, watched output): D = 1 watches the output whose function is IQ."""
    f = {v.strip(): o for o, v in sim.functions(cell).items()}
    return [(f"{f['IQ']} high", 1, f["IQ"]), (f"{f['IQN']} high", 0, f["IQN"])]


def _instance(name: str, cell: str, ports: list[str], conn: dict[str, str]) -> str:
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def _pulse(vdd: float, P: float) -> list[float]:
    """The clock source's PULSE (V1 V2 TD TR TF PW PER, in V and ns): the driver inverts, so
    its input falls at each rising clock edge, P/2 + k P."""
    return [vdd, 0.0, P / 2, EDGE_NS, EDGE_NS, P / 2 - EDGE_NS, P]


def deck(cell: str, corner: str, vdds: list[float], dut: Path, drv: Path,
         data: list[Path]) -> tuple[str, list[str]]:
    """One session: each VDD of `vdds` in turn (the supply, the clock's PULSE and the data
    level altered before its transient), its waveforms written to the matching `data` file."""
    ff = sim.flip_flop(cell)
    if ff.edge != "posedge" or len(ff.data) != 1:
        raise BenchError(f"{cell}: the bench drives a rising-edge flip-flop with one data input")
    if not vdds or len(vdds) != len(data):
        raise BenchError(f"{cell}: {len(vdds)} VDDs, {len(data)} data files")
    clk_pin, d_pin = ff.clock, ff.data[0]
    dut_ports, drv_ports = subckt_ports(dut, cell), subckt_ports(drv, DRV_CELL)
    pw = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    blocks, vectors, cases = [], [], _cases(cell)
    P0 = sim.clock_period_ns(cell, corner, vdds[0])
    for k, (name, d, pin) in enumerate(cases):
        outs = {p: f"o{k}_{p}" for p in dut_ports if p not in (clk_pin, d_pin) and p not in pw}
        v1, v2, *times = _pulse(vdds[0], P0)
        blocks += [f"* case {name}: D held at {d}, {pin} watched",
                   f"Vclk{k} ck{k} 0 PULSE({num(v1)} {num(v2)} " + " ".join(f"{num(x)}n" for x in times) + ")",
                   f"Vd{k} dd{k} 0 {num(vdds[0] * (1 - d))}",
                   _instance(f"clkdrv{k}", DRV_CELL, drv_ports, {**pw, "A": f"ck{k}", "Y": f"clk{k}"}),
                   _instance(f"ddrv{k}", DRV_CELL, drv_ports, {**pw, "A": f"dd{k}", "Y": f"d{k}"}),
                   _instance(f"dut{k}", cell, dut_ports, {**pw, clk_pin: f"clk{k}", d_pin: f"d{k}", **outs})]
        blocks += [_instance(f"ld{k}_{p}", DRV_CELL, drv_ports, {**pw, "A": n, "Y": f"y{k}_{p}"})
                   for p, n in outs.items()]
        vectors += [f"v(clk{k})", f"v({outs[pin]})"]
    runs = []
    for vdd, f in zip(vdds, data):
        P = sim.clock_period_ns(cell, corner, vdd)
        runs.append(f"* {vdd:.2f} V: clock period {num(P)} ns")
        runs.append(f"alter vdd dc = {num(vdd)}")
        for k, (_, d, _) in enumerate(cases):
            v1, v2, *times = _pulse(vdd, P)
            runs += [f"alter @vclk{k}[pulse] = [ {num(v1)} {num(v2)} " + " ".join(f"{num(x * 1e-9)}" for x in times)
                     + " ]", f"alter vd{k} dc = {num(vdd * (1 - d))}"]
        runs += [f"tran {num(P / STEPS_PER_PERIOD)}n {num(2.5 * P)}n 0 {num(P / STEPS_PER_PERIOD)}n",
                 f"wrdata {Path(f).name} {' '.join(vectors)}", "destroy all"]
    includes = [dut] if Path(dut) == Path(drv) else [dut, drv]
    text = template("glitch.sp").format(
        title=f"{cell} glitch bench {corner} " + ", ".join(f"{v:.2f} V" for v in vdds), edge=num(EDGE_NS),
        drv_cell=DRV_CELL, cell=cell, model_lib=kit.spice_lib(), process=corner, temp=num(sim.TEMP),
        includes="\n".join(f".include {Path(n).resolve()}" for n in includes), reltol=num(RELTOL),
        vdd=num(vdds[0]), cases="\n".join(blocks), runs="\n".join(runs))
    return text, vectors


def _interp(t: list[float], v: list[float], at: float) -> float:
    i = next(i for i in range(1, len(t)) if t[i] >= at)
    return v[i - 1] + (v[i] - v[i - 1]) * (at - t[i - 1]) / (t[i] - t[i - 1])


def judge_waves(t: list[float], clk: list[float], out: list[float], vdd: float, period_ns: float,
                name: str) -> Point:
    P = period_ns * 1e-9
    start, fall = 1.5 * P, 2 * P
    before = _interp(t, out, start - BEFORE_NS * 1e-9) / vdd
    end = None
    for i in range(1, len(t)):
        if t[i] > fall and clk[i] <= LOW * vdd:      # the first sample at the idle rail; interpolate the crossing
            end = t[i - 1] + (t[i] - t[i - 1]) * (clk[i - 1] - LOW * vdd) / (clk[i - 1] - clk[i])
            break
    if end is None:
        raise BenchError(f"case {name}: the clock never returned within {LOW:g} VDD of its idle rail")
    inside = [v for tt, v in zip(t, out) if start <= tt <= end]
    dip = min(inside + [_interp(t, out, start), _interp(t, out, end)]) / vdd
    return Point(name, before, dip)


def measure(cell: str, corner: str, vdds: list[float], dut: Path, drv: Path, folder: Path) -> dict[float, dict[str, Point]]:
    """{VDD: {case: Point}} of every VDD of `vdds`, in one ngspice session."""
    folder = Path(folder)
    data = [folder / f"waves_{k}.txt" for k in range(len(vdds))]
    text, vectors = deck(cell, corner, list(vdds), dut, drv, data)
    for f in data:
        f.unlink(missing_ok=True)
    run_ngspice(text, folder, "glitch")
    out = {}
    for vdd, f in zip(vdds, data):
        rows = [list(map(float, l.split())) for l in f.read_text().splitlines() if l.strip() and
                not l.lstrip()[0].isalpha()]
        if not rows or any(len(r) != len(vectors) + 1 for r in rows):
            raise BenchError(f"{f}: want {len(vectors) + 1} columns (time and {', '.join(vectors)})")
        t = [r[0] for r in rows]
        P = sim.clock_period_ns(cell, corner, vdd)
        if not t[-1] >= 2.5 * P * 1e-9 * (1 - 1e-6):
            raise BenchError(f"{f}: the waveforms end at {t[-1]:.4g} s, before 2.5 periods of {P:g} ns")
        out[vdd] = {}
        for k, (name, _, _) in enumerate(_cases(cell)):
            p = judge_waves(t, [r[1 + 2 * k] for r in rows], [r[2 + 2 * k] for r in rows], vdd, P, name)
            if p.before < HIGH:
                raise BenchError(f"{cell} {corner} {vdd:.2f} V case {name}: {p.before:.3f} VDD before the edge")
            out[vdd][name] = p
    return out


def problems(stated_dips: dict, corner: str, vdd: float, points: dict[str, Point]) -> list[str]:
    """Each case's dip within BENCH_TOL of the stated one; every stated case measured."""
    want = stated_dips.get(corner, {}).get(f"{vdd:.2f}", {})
    why = [f"{corner} {vdd:.2f} V {c}: stated, not measured by the bench" for c in want if c not in points]
    for c, p in points.items():
        if c not in want:
            why.append(f"{corner} {vdd:.2f} V {c}: measured by the bench, not stated")
        elif abs(p.dip - want[c]) > BENCH_TOL + 1e-12:
            why.append(f"{corner} {vdd:.2f} V {c}: bench {p.dip:.4f} VDD, stated {want[c]:.4f} "
                       f"(more than {BENCH_TOL:g} apart)")
    return why


def verdict_problems(corner: str, vdd: float, points: dict[str, Point]) -> list[str]:
    """The glitch test's pass criterion: every case's watched output at or above HIGH x VDD
    before the edge and at its deepest through it."""
    why = [f"{corner} {vdd:.2f} V {c}: {p.before:.4f} VDD before the edge, below {HIGH:g}"
           for c, p in points.items() if p.before < HIGH]
    why += [f"{corner} {vdd:.2f} V {c}: deepest {p.dip:.4f} VDD, below {HIGH:g}" for c, p in points.items()
            if p.dip < HIGH]
    return why
