"""Function and DC checks of the extracted (R+C) netlists in ngspice.

Function bench (shared with vddmin.py): each input is driven through an
extracted inv_1 (so its edges are a real cell's at every VDD), and each
output drives a fanout-of-4 load: the inputs of four extracted inv_1.
Vectors come one every PERIOD_NS (a 1 MHz vector rate); each output is
sampled 1 ns before the next vector.  A sample is '1' at >= 90 % of VDD,
'0' at <= 10 %, else 'x' (no full swing).  The same vectors go through the
cell's Verilog model in Icarus; the check passes when every sample equals
the model's output.

DC test (cells with no logic: tap_1, fill_1): the current from VPWR to VGND
of the extracted netlist at 1.8 V and 0.5 V must be below LEAK_BOUND_A.
"""
from __future__ import annotations

import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells, geometry, magic, spice, stick, verilog
from .steps import StepResult, run_dir

PERIOD_NS = 1000.0        # one vector per 1 us: a 1 MHz vector rate
EDGE_NS = 1.0             # edge of the ideal source behind the driver inverter
FANOUT = 4                # the load: pin A of four extracted inv_1
VDDS = (1.8, 0.5)
CORNERS = ("tt", "ss")
TEMP = 25.0
LEAK_BOUND_A = 1e-9       # DC test bound: 1 nA from VPWR to VGND (no-logic cells)
HIGH, LOW = 0.9, 0.1      # full swing: within 10 % of each rail
DRIVER = "inv_1"
POWER = ("VPWR", "VGND", "VPB", "VNB")


# ---------------------------------------------------------------- netlists
def extracted(cell: str, run: Path, stick_path: Path | None = None) -> Path:
    """The R+C extracted netlist of `cell` (from its stick file, or from
    `stick_path`, e.g. a damaged copy), built in `run`."""
    run = Path(run)
    lay = geometry.build(stick.parse(stick_path or cells.stick_path(cell)))
    mag = run / "mag" / f"{cell}.mag"
    geometry.write_mag(lay, mag)
    return magic.extract(mag, cell, run / "pex", parasitics=True)


def signal_pins(cell: str, stick_path: Path | None = None) -> tuple[list[str], list[str]]:
    st = stick.parse(stick_path or cells.stick_path(cell))
    return ([p.name for p in st.pins if p.direction == "input"],
            [p.name for p in st.pins if p.direction == "output"])


def has_logic(cell: str) -> bool:
    """True for cells with signal pins (function check); False: DC test instead."""
    ins, outs = signal_pins(cell)
    return bool(ins or outs)


def functions(cell: str) -> dict[str, str]:
    """Output -> Liberty function, from cells/<cell>/cell.toml."""
    f = cells.folder(cell) / "cell.toml"
    if not f.exists():
        return {}
    return dict(tomllib.loads(f.read_text()).get("function", {}))


def vectors(inputs: list[str]) -> list[dict[str, int]]:
    """Every ordered pair of input combinations, one after the other, so every
    transition between two combinations (and every hold) occurs once."""
    combos = list(itertools.product((0, 1), repeat=len(inputs)))
    seq = [c for a in combos for b in combos for c in (a, b)]
    return [dict(zip(inputs, c)) for c in seq]


# ---------------------------------------------------------------- bench
@dataclass
class Bench:
    body: str
    outputs: list[str]         # node names of the cell's outputs in the deck
    sample_ns: list[float]
    includes: list[Path]


def bench(cell: str, dut_net: Path, drv_net: Path, vecs: list[dict[str, int]], vdd: float) -> Bench:
    """The function bench circuit; VDD is source `vvdd`, altered by .control."""
    ins, outs = list(vecs[0]), None
    dut_ports = spice.subckt_ports(dut_net, cell)
    drv_ports = spice.subckt_ports(drv_net, DRIVER)
    outs = [p for p in dut_ports if p not in ins and p not in POWER]
    pw = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    L = [f"VVDD vdd 0 {spice.fmt(vdd)}"]
    n = len(vecs)
    for name in ins:
        # the ideal source is the complement (the driver inverts), 0..1, scaled by VDD
        pts = [(0.0, 1 - vecs[0][name])]
        for k in range(1, n):
            t = k * PERIOD_NS
            pts += [(t, 1 - vecs[k - 1][name]), (t + EDGE_NS, 1 - vecs[k][name])]
        pwl = " ".join(f"{spice.fmt(t)}n {v}" for t, v in pts)
        L.append(f"VS_{name} s_{name} 0 PWL({pwl})")
        L.append(f"BS_{name} sn_{name} 0 V=v(s_{name})*v(vdd)")
        L.append(spice.instance(f"drv_{name}", DRIVER, drv_ports, {**pw, "A": f"sn_{name}", "Y": f"in_{name}"}))
    conn = {**pw, **{p: f"in_{p}" for p in ins}, **{p: f"out_{p}" for p in outs}}
    L.append(spice.instance("dut", cell, dut_ports, conn))
    for p in outs:
        for k in range(FANOUT):
            L.append(spice.instance(f"ld_{p}_{k}", DRIVER, drv_ports, {**pw, "A": f"out_{p}", "Y": f"ldy_{p}_{k}"}))
    includes = [dut_net] if dut_net == drv_net else [dut_net, drv_net]
    return Bench("\n".join(L), [f"out_{p}" for p in outs],
                 [(k + 1) * PERIOD_NS - 1.0 for k in range(n)], includes)


def sweep_control(b: Bench, vdd_expr: str, count: int, init: str = "") -> str:
    """A bounded .control loop: `count` transient runs, VDD = vdd_expr(n),
    each echoing `PF step <vdd> <sample per output per vector>`."""
    t_end = (len(b.sample_ns)) * PERIOD_NS
    meas, names = [], []
    for o in b.outputs:
        for k, t in enumerate(b.sample_ns):
            nm = f"s_{o}_{k}"
            meas.append(f"  meas tran {nm} find v({o}) at={spice.fmt(t)}n")
            names.append(nm)
    return "\n".join([
        init,
        "let n = 0",
        f"while n < {count}",
        f"  let v = {vdd_expr}",
        "  alter vvdd dc = v",
        f"  tran {spice.fmt(PERIOD_NS / 200)}n {spice.fmt(t_end)}n",
        *meas,
        "  echo PF step $&v " + " ".join(f"$&{nm}" for nm in names),
        "  destroy all",
        "  let n = n + 1",
        "end",
    ])


def classify(v: float | None, vdd: float) -> str:
    if v is None:
        return "?"
    return "1" if v >= HIGH * vdd else "0" if v <= LOW * vdd else "x"


@dataclass
class Check:
    vdd: float
    ok: bool
    mismatches: int
    worst_high: float          # lowest '1'-expected sample / VDD
    worst_low: float           # highest '0'-expected sample / VDD
    detail: str


def judge(row: list[float | None], expected: list[dict[str, str]], outs: list[str]) -> Check:
    """One VDD's samples against the Verilog model's outputs."""
    vdd, samples = row[0], row[1:]
    nv = len(expected)
    mism, hi, lo, first = 0, 1.0, 0.0, ""
    for i, o in enumerate(outs):
        pin = o[len("out_"):]
        for k in range(nv):
            v = samples[i * nv + k]
            want = expected[k][pin]
            got = classify(v, vdd)
            if want not in "01":
                raise ValueError(f"the Verilog model gave '{want}' for {pin} at vector {k}")
            if v is not None:
                if want == "1":
                    hi = min(hi, v / vdd)
                else:
                    lo = max(lo, v / vdd)
            if got != want:
                mism += 1
                if not first:
                    first = f"vector {k} {pin}: want {want}, got {'none' if v is None else f'{v:.4g} V'}"
    return Check(vdd, mism == 0, mism, hi, lo, first)


def expected(cell: str, vecs, cwd: Path) -> list[dict[str, str]]:
    return verilog.simulate(cell, vecs, PERIOD_NS, cwd)


# ---------------------------------------------------------------- function
def check_function(cell: str, corner: str, vdds=VDDS, run: Path | None = None,
                   stick_path: Path | None = None) -> list[Check]:
    """One ngspice session (one corner): the bench at each VDD in turn."""
    run = Path(run or run_dir("sim", cell, corner))
    ins, outs = signal_pins(cell, stick_path)
    vecs = vectors(ins)
    want = expected(cell, vecs, run / "verilog")
    dut = extracted(cell, run / "dut", stick_path)
    drv = dut if cell == DRIVER and stick_path is None else extracted(DRIVER, run / "drv")
    b = bench(cell, dut, drv, vecs, vdds[0])
    vl = " ".join(spice.fmt(v) for v in vdds)
    ctl = sweep_control(b, "vlist[n]", len(vdds), init=f"compose vlist values {vl}")
    res = spice.run(spice.deck(f"{cell} function {corner}", b.body, ctl, corner, TEMP, b.includes),
                    run, "function")
    rows = res.rows("step")
    if len(rows) != len(vdds):
        raise spice.SpiceError(f"{res.deck}: {len(rows)} of {len(vdds)} VDD steps reported")
    return [judge(r, want, b.outputs) for r in rows]


def _vtag(vdd: float) -> str:
    return f"{vdd:.2f}".replace(".", "v")


def _fig(c: Check, corner: str) -> str:
    s = f"{corner} {c.vdd:.2f} V, FO{FANOUT}, {PERIOD_NS / 1000:g} us/vector: "
    if c.ok:
        return s + f"matches model; swing low <= {100 * c.worst_low:.1f} %, high >= {100 * c.worst_high:.1f} % VDD"
    return s + f"{c.mismatches} mismatches ({c.detail})"


def steps_function(cell: str, corner: str, vdds=VDDS) -> list[StepResult]:
    """sim.function.<corner>.<vdd> for each VDD, from one ngspice session."""
    try:
        checks = check_function(cell, corner, vdds, run_dir("sim", cell, corner))
    except Exception as e:      # a failed run is a failed step, named
        return [StepResult(f"sim.function.{corner}.{_vtag(v)}", False, str(e).splitlines()[0]) for v in vdds]
    return [StepResult(f"sim.function.{corner}.{_vtag(c.vdd)}", c.ok, _fig(c, corner)) for c in checks]


def step_function(cell: str, corner: str, vdd: float) -> StepResult:
    return steps_function(cell, corner, (vdd,))[0]


# ---------------------------------------------------------------- DC (no logic)
@dataclass
class DcResult:
    ports: list[str]
    currents: dict[float, float]     # VDD -> |I(VPWR -> VGND)| in A
    ok: bool
    why: str


def check_dc(cell: str, run: Path | None = None, netlist: Path | None = None, corner: str = "tt") -> DcResult:
    """Current from VPWR into the cell at each VDD (all of it returns by VGND),
    one ngspice session; for a welltap cell the ports must show the wells
    merged into the rails (no VPB/VNB port)."""
    run = Path(run or run_dir("sim", cell, "dc"))
    net = Path(netlist or extracted(cell, run / "dut"))
    ports = spice.subckt_ports(net, cell)
    why = []
    kind = stick.parse(cells.stick_path(cell)).kind
    if kind == "welltap":
        if sorted(ports) != ["VGND", "VPWR"]:
            why.append(f"ports {ports}: wells not merged into VPWR/VGND")
    extra = [p for p in ports if p not in POWER]
    if extra:
        why.append(f"signal ports {extra} on a no-logic cell")
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    body = [f"VVDD vdd 0 {spice.fmt(VDDS[0])}",
            spice.instance("dut", cell, ports, {**conn, **{p: "0" for p in extra}})]
    vl = " ".join(spice.fmt(v) for v in VDDS)
    ctl = "\n".join([f"compose vlist values {vl}", "let n = 0", f"while n < {len(VDDS)}",
                     "  let v = vlist[n]", "  alter vvdd dc = v", "  op",
                     "  echo PF dc $&v $&vvdd#branch", "  destroy all", "  let n = n + 1", "end"])
    res = spice.run(spice.deck(f"{cell} DC leakage {corner}", "\n".join(body), ctl, corner, TEMP, [net]), run, "dc")
    rows = res.rows("dc")
    if len(rows) != len(VDDS) or any(r[1] is None for r in rows):
        raise spice.SpiceError(f"{res.deck}: DC currents missing ({rows})")
    cur = {r[0]: abs(r[1]) for r in rows}
    why += dc_problems(cur)
    return DcResult(ports, cur, not why, "; ".join(why))


def dc_problems(currents: dict[float, float]) -> list[str]:
    """The DC test's bound: |I(VPWR -> VGND)| below LEAK_BOUND_A at every VDD."""
    return [f"{i:.3g} A at {v:.2f} V >= bound {LEAK_BOUND_A:.0e} A" for v, i in currents.items()
            if not abs(i) < LEAK_BOUND_A]


def step_dc(cell: str) -> StepResult:
    try:
        r = check_dc(cell)
    except Exception as e:
        return StepResult("sim.dc", False, str(e).splitlines()[0])
    cur = ", ".join(f"{i:.2g} A at {v:.2f} V" for v, i in r.currents.items())
    fig = f"I(VPWR->VGND) {cur} (bound {LEAK_BOUND_A:.0e} A); ports {' '.join(r.ports)}"
    return StepResult("sim.dc", r.ok, fig if r.ok else f"{r.why}; {fig}")
