"""An independent bench for the stated VDDmin of every flip-flop (cells/<cell>/figures.json
"vddmin": FO4 and the heavy load, tt and ss), re-checked over a window around each stated
value.

Written apart from probefabric/vddmin.py and probefabric/sim.py: it shares only the stated
definition (the outputs' functions in cell.toml, read through sim.functions and
sim.flip_flop; the figures' definition is restated below as constants, which
tests/test_vddmin.py compares with the product's), the kit's paths and the devices, the
Magic-extracted R+C netlists the build writes (probefabric.artifacts.rc_netlist, read by
`built_netlists`).  Its deck is the template tests/cases/bench/ff_vddmin.sp: the clock a
PULSE source, the data a PWL, both 0..1 scaled by VDD, through extracted inv_1 as stated;
its own accuracy (RELTOL, STEPS_PER_PERIOD); its own samples (.meas in the deck, read back by
tests/bench_inv.py's runner) and its own judge (the D flip-flop's captured bit, here).

The window: VDD from one step above the stated value down to two steps below, every load
of the cell in one session (a circuit per load, each on its own supply).  It must pass down to within one step of the
stated value and fail above two steps below it (`problems`).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from probefabric import artifacts, kit, sim
from probefabric.artifacts import ArtifactError

from bench_inv import BenchError, num, run_ngspice, subckt_ports, template

DRV_CELL = "inv_1"
PERIOD_NS = 1000.0          # the clock at 1 MHz
EDGE_NS = 1.0               # the ideal sources' edges
SAMPLE_BEFORE_NS = 1.0      # every output sampled this long before each next rising edge
DATA = "01010101" + "00110011" + "00001111"     # bit k is captured at the k-th rising edge
FANOUT = 4                  # FO4: the inputs of four extracted inv_1 on every output
HEAVY_FF = 30.0             # the heavy load: 30 fF on the true output in place of its FO4
SWING = 0.10                # a right output is within 10 % of VDD of its rail
TEMP = 25.0
STEP_V = 0.01
ABOVE, BELOW = 1, 2         # the window: from ABOVE steps above the stated value to BELOW below
# Its own accuracy: reltol 1e-5 (the product's bench: 1e-4 and trtol 1) with the time step
# capped at period / 200.  At a step of period / 500 instead, saff_ccmos_1 ss, 30 fF on Q
# (0.61 V down to 0.58 V) gave the same wrong samples at every step, within 0.3 mV, at twice
# the cost.
RELTOL = 1e-5
STEPS_PER_PERIOD = 200
LOADS = ("fo4", "heavy")


@dataclass
class Window:
    stated: float
    steps: list[tuple[float, int, str]]     # (VDD, wrong samples, the first wrong one), from the top

    @property
    def vddmin(self) -> float | None:
        """The lowest VDD of the unbroken passing run from the top (None: the top fails)."""
        v = None
        for vdd, wrong, _ in self.steps:
            if wrong:
                break
            v = vdd
        return v

    @property
    def first_fail(self) -> float | None:
        return next((vdd for vdd, wrong, _ in self.steps if wrong), None)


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


def _pins(cell: str) -> tuple[str, str, str, str]:
    """(clock, data, true output, complement output) of a rising-edge D flip-flop."""
    ff = sim.flip_flop(cell)
    if ff is None or ff.edge != "posedge" or len(ff.data) != 1 or ff.next_state.strip() != ff.data[0]:
        raise BenchError(f"{cell}: the bench drives a rising-edge D flip-flop")
    f = {v.strip(): o for o, v in sim.functions(cell).items()}
    return ff.clock, ff.data[0], f["IQ"], f["IQN"]


def _instance(name: str, cell: str, ports: list[str], conn: dict[str, str]) -> str:
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def expected(cell: str) -> list[dict[str, int]]:
    """Each sample's right outputs: after the k-th rising edge the true output holds DATA[k]."""
    _, _, q, qb = _pins(cell)
    return [{q: int(b), qb: 1 - int(b)} for b in DATA]


def deck(cell: str, process: str, tops: dict[str, float], count: int, dut: Path, drv: Path) -> str:
    """One session: a circuit per load of `tops` ({load: the top of its window}), each on its
    own supply vdd_<load>, all stepped down together."""
    if not tops or not set(tops) <= set(LOADS):
        raise BenchError(f"loads {list(tops)}: the bench has {LOADS}")
    clk, d, q, qb = _pins(cell)
    dut_ports, drv_ports = subckt_ports(dut, cell), subckt_ports(drv, DRV_CELL)
    if set(dut_ports) != {clk, d, q, qb, "VPWR", "VPB", "VGND", "VNB"}:
        raise BenchError(f"{dut}: .subckt {cell} has the ports {dut_ports}, not {clk}, {d}, {q}, {qb} and power")
    P, bits = PERIOD_NS, [int(b) for b in DATA]
    pwl = [(0.0, 1 - bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pwl += [(k * P, 1 - bits[k - 1]), (k * P + EDGE_NS, 1 - bits[k])]
    circuits, alters = [], []
    for load, top in tops.items():
        s = f"vdd_{load}"
        pw = {"VPWR": s, "VPB": s, "VGND": "0", "VNB": "0"}
        outs = {p: f"o_{load}_{p}" for p in (q, qb)}
        circuits += [f"* {load}: " + (f"{num(HEAVY_FF)} fF on {q}, FO{FANOUT} on {qb}" if load == "heavy"
                                      else f"FO{FANOUT} on every output"),
                     f"V{s} {s} 0 {num(top)}",
                     f"Bck_{load} ck_{load} 0 V=v(ck_raw)*v({s})", f"Bd_{load} dd_{load} 0 V=v(d_raw)*v({s})",
                     _instance(f"clkdrv_{load}", DRV_CELL, drv_ports, {**pw, "A": f"ck_{load}", "Y": f"clk_{load}"}),
                     _instance(f"ddrv_{load}", DRV_CELL, drv_ports, {**pw, "A": f"dd_{load}", "Y": f"d_{load}"}),
                     _instance(f"dut_{load}", cell, dut_ports, {**pw, clk: f"clk_{load}", d: f"d_{load}", **outs})]
        for p, node in outs.items():
            if load == "heavy" and p == q:
                circuits.append(f"C_{load}_{p} {node} 0 {num(HEAVY_FF)}f")
            else:
                circuits += [_instance(f"ld_{load}_{p}_{k}", DRV_CELL, drv_ports,
                                       {**pw, "A": node, "Y": f"ly_{load}_{p}_{k}"}) for k in range(FANOUT)]
        circuits += [f".meas tran s_{load}_{p}_{k} find v({node}) at={num((k + 1.5) * P - SAMPLE_BEFORE_NS)}n"
                     for p, node in outs.items() for k in range(len(bits))]
        alters += [f"  let {s} = {num(top)} - k * {num(STEP_V)}", f"  alter v{s} dc = {s}"]
    includes = dict.fromkeys(Path(n).resolve() for n in (dut, drv))
    return template("ff_vddmin.sp").format(
        title=f"{cell} VDDmin windows, {', '.join(tops)} load, {process} {num(TEMP)} C", data_pin=d,
        edge=num(EDGE_NS), drv_cell=DRV_CELL, fanout=FANOUT, period=num(P), half=num(P / 2),
        high=num(P / 2 - EDGE_NS), before=num(SAMPLE_BEFORE_NS), model_lib=kit.spice_lib(), process=process,
        temp=num(TEMP), includes="\n".join(f".include {n}" for n in includes), reltol=num(RELTOL),
        data_pwl=" ".join(f"{num(t)}n {x}" for t, x in pwl), circuits="\n".join(circuits),
        alters="\n".join(alters), step=num(STEP_V), count=count,
        tstep=num(P / STEPS_PER_PERIOD), tstop=num((len(bits) + 0.5) * P))


def judge(vdd: float, got: dict[str, list[float]], want: list[dict[str, int]]) -> tuple[int, str]:
    """(wrong samples, the first wrong one) of one VDD step."""
    wrong, first = 0, ""
    for k, w in enumerate(want):
        for p, bit in w.items():
            v = got[p][k]
            right = v >= (1 - SWING) * vdd if bit else v <= SWING * vdd
            if not right:
                wrong += 1
                first = first or f"sample {k} {p}: want {bit}, got {v:.4g} V"
    return wrong, first


def windows(cell: str, process: str, stated: dict[str, float], dut: Path, drv: Path,
            folder: Path) -> dict[str, Window]:
    """{load: the window around its stated value of `stated`}, every load in one ngspice session."""
    tops = {load: round(v + ABOVE * STEP_V, 3) for load, v in stated.items()}
    count = ABOVE + BELOW + 1
    r = run_ngspice(deck(cell, process, tops, count, dut, drv), folder, f"ff_vddmin_{cell}_{process}")
    want = expected(cell)
    pins = list(want[0])
    groups: list[dict[str, float]] = []
    for name, x in r.values:
        if name == "bench_step":
            groups.append({})
        elif name.startswith("s_") and groups:
            groups[-1][name] = x
    names = sorted(f"s_{load}_{p}_{k}".lower() for load in tops for p in pins for k in range(len(want)))
    if len(groups) != count or any(sorted(g) != names for g in groups):
        raise BenchError(f"{r.deck}: {len(groups)} of {count} VDD steps reported in full")
    out = {}
    for load, top in tops.items():
        steps = []
        for k, g in enumerate(groups):
            vdd = round(top - k * STEP_V, 3)
            got = {p: [g[f"s_{load}_{p}_{i}".lower()] for i in range(len(want))] for p in pins}
            steps.append((vdd, *judge(vdd, got, want)))
        out[load] = Window(stated[load], steps)
    return out


def problems(w: Window) -> list[str]:
    """The window must hold the step where the flip-flop stops working, within one step of
    the stated value: it passes at stated - 1 step or above and fails above stated - 2 steps."""
    top, bottom = w.steps[0][0], w.steps[-1][0]
    if w.vddmin is None:
        return [f"fails at {top:.2f} V, one step above the stated {w.stated:.2f} V ({w.steps[0][2]})"]
    if w.first_fail is None:
        return [f"passes at {bottom:.2f} V, {BELOW} steps below the stated {w.stated:.2f} V"]
    if abs(w.vddmin - w.stated) > STEP_V + 1e-9:
        return [f"passes down to {w.vddmin:.2f} V, more than one step from the stated {w.stated:.2f} V"]
    return []
