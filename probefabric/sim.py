"""Function and DC checks of the extracted (R+C) netlists in ngspice.

Function bench (shared with vddmin.py): each input is driven through an
extracted inv_1 (so its edges are a real cell's at every VDD), and each
output drives a fanout-of-4 load: the inputs of four extracted inv_1.
A sample is '1' at >= 90 % of VDD, '0' at <= 10 %, else 'x' (no full
swing).  The same stimulus goes through the cell's Verilog model in Icarus
(verilog.simulate); the check passes when every sample equals the model's
output.  The DUT netlist is one argument: the Magic-extracted one by default,
or any netlist holding the cell's .subckt (the hdl21 schematic, a damaged copy).

Combinational cells: every ordered pair of input combinations (`vectors`),
one vector every PERIOD_NS (a 1 MHz vector rate); each output is sampled
SAMPLE_BEFORE_NS before the next vector.

Flip-flops (cells whose cell.toml has an [ff] group): the clock runs at one
period per cycle, its active edge half a period into each cycle; the data
input changes at the start of each cycle, half a period away from the active
edge, and takes DATA_BITS (0101..., 0011..., 00001111...: every transition
0->0, 0->1, 1->1, 1->0 of the captured bit).  Each output is sampled
SAMPLE_BEFORE_NS before the next active edge, i.e. at the end of each cycle.
Every bench starts from a clock edge: at power-up the NAND latch of
saff_nand_1 sits metastable (Q = QB ~ 0.3 V at 0.5 V), the model's state is
X until the first active edge, and no sample is taken before it (no .ic).
The clock period is PERIOD_NS (1 MHz) at every (corner, VDD) of the function
check except those the cell's cell.toml states in [clock_period_ns], a stated
figure per cell (`clock_period_ns`).  Why a cell may need one: a sense-amplifier
flip-flop's sense stage pulls SET or RESET low only while the clock is high, half
the period, and its output latch must have flipped far enough to hold itself
before SET/RESET return high.  saff_nand_1 states a 10 us clock at ss, 0.5 V (its
cell.toml says why).  The VDD sweep (vddmin.py) keeps 1 MHz at both corners and
states the lowest VDD where 1 MHz still works.

DC test (cells with no logic: tap_1, fill_1): the current from VPWR to VGND
of the extracted netlist at 1.8 V and 0.5 V must be below LEAK_BOUND_A.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from . import artifacts, cells, geometry, magic, spice, stick, verilog
from .steps import StepResult, run_dir

PERIOD_NS = 1000.0        # one vector / one clock cycle per 1 us: 1 MHz
SAMPLE_BEFORE_NS = 1.0    # outputs sampled this long before the next vector / active clock edge
EDGE_NS = 1.0             # edge of the ideal source behind the driver inverter
FANOUT = 4                # the load: pin A of four extracted inv_1
VDDS = (1.8, 0.5)
CORNERS = ("tt", "ss")
TEMP = 25.0
LEAK_BOUND_A = 1e-9       # DC test bound: 1 nA from VPWR to VGND (no-logic cells)
HIGH, LOW = 0.9, 0.1      # full swing: within 10 % of each rail
DRIVER = "inv_1"
POWER = ("VPWR", "VGND", "VPB", "VNB")
# Flip-flops: the captured data, cycle by cycle: 0101 covers 0->1 and 1->0, 0011 adds
# 0->0 and 1->1, 00001111 holds each value for four cycles.
DATA_BITS = "01010101" + "00110011" + "00001111"
FF_STATE = ("IQ", "IQN")  # the state and its complement, as the outputs' functions name them
# Flip-flop benches: ngspice's default reltol (1e-3) lets the time step (up to period/200)
# step over the sense stage's decision, a small differential that the cross-coupled pair
# then amplifies: saff_nand_1 latched the wrong value in 6 of 48 samples (extracted, ss,
# 1.8 V) and in most cycles (schematic, tt, 1.8 V).  With these options the four function
# points (first 8 cycles) and the VDDmin windows (FO4 and 30 fF, tt and ss) gave the same
# bits and the same VDDmin as runs at reltol 1e-6 / 1e-5 with a 10x / 5x smaller step.
FF_OPTIONS = ".option reltol=1e-4 trtol=1"


CellTomlError = cells.CellTomlError


# ---------------------------------------------------------------- netlists
def extracted(cell: str, run: Path, stick_path: Path | None = None) -> Path:
    """The R+C extracted netlist of `cell`: the cell's build artifact (made once by its make
    rule, probefabric.build.extract_rc) when it is the committed stick file; a copy's (a
    damaged stick file, given as `stick_path` or put in place of the cell's) is extracted
    here, in `run`."""
    src = Path(stick_path or cells.stick_path(cell))
    if src.resolve() == (cells.folder(cell) / f"{cell}.stick").resolve():
        return artifacts.require(artifacts.rc_netlist(cell))
    run = Path(run)
    lay = geometry.build(stick.parse(src))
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


# ---------------------------------------------------------------- cell.toml
def _cell_toml(cell: str) -> tuple[Path, dict]:
    return cells.meta_path(cell), cells.meta(cell)


def _toml_error(path: Path, key: str, cause: str) -> CellTomlError:
    """An error naming the file, the line that sets `key` (or the [ff] header) and the cause."""
    lines = path.read_text().splitlines()
    n = next((i + 1 for i, l in enumerate(lines) if re.match(rf"\s*{re.escape(key)}\s*=", l)), None)
    n = n or next((i + 1 for i, l in enumerate(lines) if l.strip() == "[ff]"), 1)
    return CellTomlError(f"{path}:{n}: {cause}")


def functions(cell: str) -> dict[str, str]:
    """Output -> Liberty function, from cells/<cell>/cell.toml."""
    return dict(_cell_toml(cell)[1].get("function", {}))


@dataclass(frozen=True)
class FlipFlop:
    clock: str                 # the clocked_on pin
    edge: str                  # "posedge" or "negedge"
    next_state: str            # Liberty expression of the data inputs
    data: tuple[str, ...]      # the inputs next_state reads

    @property
    def active(self) -> int:
        """The clock's level after its active edge."""
        return 1 if self.edge == "posedge" else 0


def flip_flop(cell: str) -> FlipFlop | None:
    """The [ff] group of cells/<cell>/cell.toml (Liberty's ff (IQ, IQN): clocked_on,
    next_state), checked against the cell's pins; None for a cell without one."""
    path, data = _cell_toml(cell)
    ff = data.get("ff")
    if ff is None:
        return None
    for key in ff:
        if key not in ("clocked_on", "next_state"):
            raise _toml_error(path, key, f"[ff] key '{key}' is not supported (clocked_on, next_state)")
    for key in ("clocked_on", "next_state"):
        if not isinstance(ff.get(key), str):
            raise _toml_error(path, key, f"[ff] needs {key} as a string")
    ins, outs = signal_pins(cell)
    m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*('?)\s*", ff["clocked_on"])
    if not m or m.group(2) not in ins or (m.group(1) and m.group(3)):
        raise _toml_error(path, "clocked_on", f"clocked_on '{ff['clocked_on']}' is not an input pin or its "
                                               f"negation (inputs: {', '.join(ins)})")
    clock, edge = m.group(2), "negedge" if (m.group(1) or m.group(3)) else "posedge"
    names = set(re.findall(r"[A-Za-z_]\w*", ff["next_state"]))
    if not names or not names <= set(ins) - {clock}:
        raise _toml_error(path, "next_state", f"next_state '{ff['next_state']}' must read input pins other "
                                              f"than the clock (inputs: {', '.join(ins)})")
    funcs = functions(cell)
    for o in outs:
        if funcs.get(o, "").strip() not in FF_STATE:
            raise _toml_error(path, o, f"output {o}: function '{funcs.get(o)}' must be one of {', '.join(FF_STATE)}")
    return FlipFlop(clock, edge, ff["next_state"], tuple(sorted(names)))


# ---------------------------------------------------------------- stimulus
@dataclass
class Stimulus:
    """What every input does and when the outputs are sampled (times in ns)."""
    waves: dict[str, list[tuple[float, int]]]   # input -> [(time, value)], the first at 0, ascending
    sample_ns: list[float]
    period_ns: float                            # the vector / clock period
    end_ns: float


def vectors(inputs: list[str]) -> list[dict[str, int]]:
    """Every ordered pair of input combinations, one after the other, so every
    transition between two combinations (and every hold) occurs once."""
    combos = list(itertools.product((0, 1), repeat=len(inputs)))
    seq = [c for a in combos for b in combos for c in (a, b)]
    return [dict(zip(inputs, c)) for c in seq]


def vector_stimulus(vecs: list[dict[str, int]], period_ns: float = PERIOD_NS) -> Stimulus:
    """One vector per period, applied at k * period; sampled just before the next."""
    n = len(vecs)
    waves = {name: [(k * period_ns, v[name]) for k, v in enumerate(vecs)] for name in vecs[0]}
    return Stimulus(waves, [(k + 1) * period_ns - SAMPLE_BEFORE_NS for k in range(n)], period_ns, n * period_ns)


def clock_periods_ns(cell: str) -> dict[tuple[str, float], float]:
    """{(corner, VDD): period} of cell.toml's [clock_period_ns]: one key per function-check
    point, `<corner>.<VDD as in the step name>` (e.g. ss.0v50 = 10000.0, the step
    sim.function.ss.0v50); a key or value that is not one is an error naming file and line."""
    path, data = _cell_toml(cell)
    table = data.get("clock_period_ns", {})
    table = table if isinstance(table, dict) else {"": table}
    out = {}
    for corner, points in table.items():
        for tag, ns in (points.items() if isinstance(points, dict) else [("", points)]):
            line = cells.toml_line(path, corner, "clock_period_ns")
            m = re.fullmatch(r"(\d+)v(\d\d)", tag)
            vdd = float(f"{m.group(1)}.{m.group(2)}") if m else None
            if corner not in CORNERS or vdd not in VDDS:
                raise CellTomlError(f"{path}:{line}: [clock_period_ns] key '{corner}.{tag}' is not a function-check "
                                    f"point (<corner>.<VDD>: {', '.join(f'{k}.{_vtag(v)}' for k in CORNERS for v in VDDS)})")
            if not isinstance(ns, (int, float)) or isinstance(ns, bool) or not ns > 0:
                raise CellTomlError(f"{path}:{line}: [clock_period_ns] {corner}.{tag} = {ns!r} is not a period in ns")
            out[(corner, vdd)] = float(ns)
    return out


def clock_period_ns(cell: str, corner: str, vdd: float) -> float:
    """The flip-flop function check's clock period at (corner, VDD): cell.toml's, else PERIOD_NS."""
    return clock_periods_ns(cell).get((corner, round(vdd, 3)), PERIOD_NS)


def ff_stimulus(ff: FlipFlop, period_ns: float = PERIOD_NS, bits: str = DATA_BITS) -> Stimulus:
    """Cycle k spans [k P, (k+1) P): the data takes bits[k] at k P, the clock's active
    edge comes at k P + P/2 and its other edge at (k+1) P; the outputs are sampled
    just before the next active edge."""
    if len(ff.data) != 1:
        raise CellTomlError(f"the flip-flop bench drives one data input; next_state '{ff.next_state}' "
                            f"reads {', '.join(ff.data)}")
    P, n = period_ns, len(bits)
    idle = 1 - ff.active
    clk = [(0.0, idle)] + [t for k in range(n) for t in ((k * P + P / 2, ff.active), ((k + 1) * P, idle))]
    data = [(k * P, int(b)) for k, b in enumerate(bits)]
    return Stimulus({ff.clock: clk, ff.data[0]: data},
                    [(k + 1) * P + P / 2 - SAMPLE_BEFORE_NS for k in range(n)], P, (n + 0.5) * P)


def stimulus(cell: str, corner: str, vdd: float, stick_path: Path | None = None, fixed_period: bool = False) -> Stimulus:
    """The cell's function stimulus: a flip-flop's clocked data sequence (at the
    function check's period for (corner, VDD), or at PERIOD_NS with fixed_period)
    or a combinational cell's vectors."""
    ff = flip_flop(cell)
    if ff is None:
        return vector_stimulus(vectors(signal_pins(cell, stick_path)[0]))
    return ff_stimulus(ff, PERIOD_NS if fixed_period else clock_period_ns(cell, corner, vdd))


# ---------------------------------------------------------------- bench
@dataclass
class Bench:
    body: str
    outputs: list[str]         # node names of the cell's outputs in the deck
    stim: Stimulus
    includes: list[Path]
    options: str = ""          # simulator options the bench needs (FF_OPTIONS for flip-flops)

    @property
    def sample_ns(self) -> list[float]:
        return self.stim.sample_ns


def bench(cell: str, dut_net: Path, drv_net: Path, stim: Stimulus, tag: str = "",
          cap_load_ff: dict[str, float] | None = None, fanout: int = FANOUT) -> Bench:
    """One function bench circuit (its node and instance names end in `tag`, so
    several benches can share a deck); the supply is node `vdd` (see `session_body`).
    Each output drives the inputs of `fanout` extracted inv_1 (FO4 unless stated);
    an output named in `cap_load_ff` drives a capacitor of that many fF instead."""
    cap_load_ff = cap_load_ff or {}
    ins = list(stim.waves)
    dut_ports = spice.subckt_ports(dut_net, cell)
    drv_ports = spice.subckt_ports(drv_net, DRIVER)
    missing = [p for p in ins if p not in dut_ports]
    if missing:
        raise spice.SpiceError(f"{dut_net}: .subckt {cell} has no port(s) {', '.join(missing)}")
    outs = [p for p in dut_ports if p not in ins and p not in POWER]
    pw = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    L = []
    for name, wave in stim.waves.items():
        # the ideal source is the complement (the driver inverts), 0..1, scaled by VDD
        pts = [(0.0, 1 - wave[0][1])]
        for (_, prev), (t, v) in zip(wave, wave[1:]):
            if v != prev:
                pts += [(t, 1 - prev), (t + EDGE_NS, 1 - v)]
        pwl = " ".join(f"{spice.fmt(t)}n {v}" for t, v in pts)
        L.append(f"VS_{name}{tag} s_{name}{tag} 0 PWL({pwl})")
        L.append(f"BS_{name}{tag} sn_{name}{tag} 0 V=v(s_{name}{tag})*v(vdd)")
        L.append(spice.instance(f"drv_{name}{tag}", DRIVER, drv_ports,
                                {**pw, "A": f"sn_{name}{tag}", "Y": f"in_{name}{tag}"}))
    conn = {**pw, **{p: f"in_{p}{tag}" for p in ins}, **{p: f"out_{p}{tag}" for p in outs}}
    L.append(spice.instance(f"dut{tag}", cell, dut_ports, conn))
    for p in outs:
        if p in cap_load_ff:
            L.append(f"CL_{p}{tag} out_{p}{tag} 0 {spice.fmt(cap_load_ff[p])}f")
            continue
        for k in range(fanout):
            L.append(spice.instance(f"ld_{p}_{k}{tag}", DRIVER, drv_ports,
                                    {**pw, "A": f"out_{p}{tag}", "Y": f"ldy_{p}_{k}{tag}"}))
    includes = [dut_net] if dut_net == drv_net else [dut_net, drv_net]
    return Bench("\n".join(L), [f"out_{p}{tag}" for p in outs], stim, includes,
                 FF_OPTIONS if flip_flop(cell) else "")


def output_pin(node: str, tag: str = "") -> str:
    return node[len("out_"):len(node) - len(tag)]


def session_body(benches: list[Bench], vdd: float) -> str:
    """A deck's circuit: the benches' options, the one supply (source `vvdd` on
    node `vdd`, altered by .control) and the benches."""
    opts = sorted({b.options for b in benches if b.options})
    return "\n".join(opts + [f"VVDD vdd 0 {spice.fmt(vdd)}"] + [b.body for b in benches])


def sweep_control(benches: list[Bench], vdd_expr: str, count: int, init: str = "") -> str:
    """A bounded .control loop: `count` transient runs of the benches (one
    stimulus timing), VDD = vdd_expr(n), each echoing
    `PF step <vdd> <sample per output per sample time, bench after bench>`."""
    stim = benches[0].stim
    if any(b.stim.sample_ns != stim.sample_ns or b.stim.end_ns != stim.end_ns for b in benches):
        raise ValueError("benches of one transient need one stimulus timing")
    meas, names = [], []
    for b in benches:
        for o in b.outputs:
            for k, t in enumerate(b.sample_ns):
                nm = f"s_{o}_{k}"
                meas.append(f"meas tran {nm} find v({o}) at={spice.fmt(t)}n")
                names.append(nm)
    return vdd_loop(stim, vdd_expr, count, meas + ["echo PF step $&v " + " ".join(f"$&{nm}" for nm in names)], init)


def vdd_loop(stim: Stimulus, vdd_expr: str, count: int, body: list[str], init: str = "") -> str:
    """A bounded .control loop: `count` transient runs of one stimulus timing (time
    step period / 200), VDD = vdd_expr(n) in the vector `v`; after each run the
    control lines `body` (measures and their echoes)."""
    return "\n".join([
        init,
        "let n = 0",
        f"while n < {count}",
        f"  let v = {vdd_expr}",
        "  alter vvdd dc = v",
        f"  tran {spice.fmt(stim.period_ns / 200)}n {spice.fmt(stim.end_ns)}n",
        *(f"  {line}" for line in body),
        "  destroy all",
        "  let n = n + 1",
        "end",
    ])


def vdd_list(vdds) -> tuple[str, int, str]:
    """(vdd_expr, count, init) of a vdd_loop over the listed VDDs."""
    vs = list(vdds)
    if len(vs) == 1:            # a one-value `compose` makes a scalar, which cannot be indexed
        return spice.fmt(vs[0]), 1, ""
    return "vlist[n]", len(vs), f"compose vlist values {' '.join(spice.fmt(v) for v in vs)}"


def split_row(row: list[float | None], benches: list[Bench]) -> list[list[float | None]]:
    """One `PF step` row of several benches -> one [vdd, samples...] row per bench."""
    out, i = [], 1
    for b in benches:
        n = len(b.outputs) * len(b.sample_ns)
        out.append([row[0]] + row[i:i + n])
        i += n
    if i != len(row):
        raise spice.SpiceError(f"a step row has {len(row) - 1} samples, the benches {i - 1}")
    return out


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
    period_ns: float = PERIOD_NS


def judge(row: list[float | None], expected: list[dict[str, str]], outs: list[str], tag: str = "") -> Check:
    """One VDD's samples against the Verilog model's outputs."""
    vdd, samples = row[0], row[1:]
    nv = len(expected)
    if vdd is None or len(samples) != nv * len(outs):
        raise ValueError(f"a row of {len(samples)} samples at VDD {vdd}; want {nv} for each of {', '.join(outs)}")
    mism, hi, lo, first = 0, 1.0, 0.0, ""
    for i, o in enumerate(outs):
        pin = output_pin(o, tag)
        for k in range(nv):
            v = samples[i * nv + k]
            want = expected[k][pin]
            got = classify(v, vdd)
            if want not in "01":
                raise ValueError(f"the Verilog model gave '{want}' for {pin} at sample {k}")
            if v is not None:
                if want == "1":
                    hi = min(hi, v / vdd)
                else:
                    lo = max(lo, v / vdd)
            if got != want:
                mism += 1
                if not first:
                    first = f"sample {k} {pin}: want {want}, got {'none' if v is None else f'{v:.4g} V'}"
    return Check(vdd, mism == 0, mism, hi, lo, first)


def expected(cell: str, stim: Stimulus, cwd: Path) -> list[dict[str, str]]:
    """The Verilog model's outputs at the stimulus' sample times."""
    return verilog.simulate(cell, stim.waves, stim.sample_ns, cwd)


def netlists(cell: str, run: Path, stick_path: Path | None = None, netlist: Path | None = None) -> tuple[Path, Path]:
    """(DUT netlist, driver netlist): `netlist` when given, else the cell's extracted one."""
    dut = Path(netlist) if netlist else extracted(cell, run / "dut", stick_path)
    drv = dut if cell == DRIVER and stick_path is None and netlist is None else extracted(DRIVER, run / "drv")
    return dut, drv


# ---------------------------------------------------------------- function
def check_function(cell: str, corner: str, vdds=VDDS, run: Path | None = None,
                   stick_path: Path | None = None, netlist: Path | None = None) -> list[Check]:
    """The bench at each VDD in turn: one ngspice session per (corner, stimulus
    timing), i.e. one per corner unless a flip-flop's clock period differs
    between the VDDs (cell.toml [clock_period_ns])."""
    run = Path(run or run_dir("sim", cell, corner))
    dut, drv = netlists(cell, run, stick_path, netlist)
    groups: dict[float, list[float]] = {}
    stims = {}
    for v in vdds:
        st = stimulus(cell, corner, v, stick_path)
        groups.setdefault(st.period_ns, []).append(v)
        stims[st.period_ns] = st
    checks: dict[float, Check] = {}
    for period, vs in groups.items():
        sub = run if len(groups) == 1 else run / f"period_{spice.fmt(period)}ns"
        st = stims[period]
        want = expected(cell, st, sub / "verilog")
        b = bench(cell, dut, drv, st)
        expr, count, init = vdd_list(vs)
        ctl = sweep_control([b], expr, count, init)
        res = spice.run(spice.deck(f"{cell} function {corner}", session_body([b], vs[0]), ctl, corner,
                                   TEMP, b.includes), sub, "function")
        rows = res.rows("step")
        if [r[0] for r in rows] != list(vs):
            raise spice.SpiceError(f"{res.deck}: VDD steps {[r[0] for r in rows]} reported, not {list(vs)}")
        for v, r in zip(vs, rows):
            c = judge(r, want, b.outputs)
            c.period_ns = period
            checks[v] = c
    return [checks[v] for v in vdds]


def _vtag(vdd: float) -> str:
    return f"{vdd:.2f}".replace(".", "v")


def _fig(c: Check, corner: str, clocked: bool = False) -> str:
    s = f"{corner} {c.vdd:.2f} V, FO{FANOUT}, {c.period_ns / 1000:g} us{' clock' if clocked else '/vector'}: "
    if c.ok:
        return s + f"matches model; swing low <= {100 * c.worst_low:.1f} %, high >= {100 * c.worst_high:.1f} % VDD"
    return s + f"{c.mismatches} mismatches ({c.detail})"


def function_results(cell: str, corner: str, checks: list[Check]) -> list[StepResult]:
    """sim.function.<corner>.<vdd>, one verdict for each VDD checked."""
    clocked = flip_flop(cell) is not None
    return [StepResult(f"sim.function.{corner}.{_vtag(c.vdd)}", c.ok, _fig(c, corner, clocked)) for c in checks]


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


def dc_result(r: DcResult) -> StepResult:
    cur = ", ".join(f"{i:.2g} A at {v:.2f} V" for v, i in r.currents.items())
    fig = f"I(VPWR->VGND) {cur} (bound {LEAK_BOUND_A:.0e} A); ports {' '.join(r.ports)}"
    return StepResult("sim.dc", r.ok, fig if r.ok else f"{r.why}; {fig}")
