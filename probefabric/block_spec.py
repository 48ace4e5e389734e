"""The block's timing intent: flow/block/spec.toml, the SDC written from it, and
the comparison of what OpenSTA read back with it.

* `load()` reads the spec and checks it: every key present and of its type, no
  unknown key, each corner's limits inside its Liberty's table indices, the RC
  rules present in the kit.  A bad value is named by file, line and key.
* `sdc_text()` / `write_sdc()` is the one SDC writer (one SDC per Liberty corner).
* `read_written_sdc()` evaluates the SDC that OpenSTA writes back (`write_sdc`,
  its own rendering of the constraints it holds) in a Tcl interpreter whose
  set_* commands record their arguments; `compare()` checks every recorded
  value, port by port, against the spec.
"""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, kit, liberty

SPEC = ROOT / "flow" / "block" / "spec.toml"
TIME_UNIT_S = 1e-9          # keys ending in _ns
CAP_UNIT_F = 1e-12          # keys ending in _pf
REL_TOL = 1e-6              # read-back vs spec: OpenSTA keeps limits as float32


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str                         # Liberty corner, lib/probefabric__<name>.lib
    rc: str                           # RC corner name (a [rc.<name>] table)
    period_ns: float
    input_delay_ns: float
    output_delay_ns: float
    drive_input_transition_ns: float
    max_transition_ns: float
    max_capacitance_pf: float

    @property
    def liberty(self) -> Path:
        return liberty.lib_path(self.name)


@dataclass(frozen=True)
class BlockSpec:
    path: Path
    design: str
    orfs_corner: str
    clock: str
    clock_port: str                   # the input pin the clock enters on (its source)
    drive_cell: str
    drive_pin: str
    output_load_pf: float
    derate_early: float
    derate_late: float
    max_fanout: int
    corners: dict[str, Corner]
    rc_rules: dict[str, str]          # RC corner -> rules file under $PDK_ROOT/$PDK
    lines: dict[str, int] = field(default_factory=dict, compare=False)   # dotted key -> line

    def rules(self, corner: str) -> Path:
        """The extraction rules file of `corner`'s RC corner (a missing one is named)."""
        return kit.kit_file(self.rc_rules[self.corners[corner].rc])

    def where(self, key: str) -> str:
        return f"{self.path}:{self.lines.get(key, 0)}"


# --- reading ------------------------------------------------------------------------------

_SCHEMA_TOP = {"design": str, "orfs_corner": str}
_SCHEMA_TABLES = {"clock": {"name": str, "port": str}, "drive": {"cell": str, "pin": str}, "load": {"output_pf": float},
                  "derate": {"early": float, "late": float}, "limits": {"max_fanout": int}}
_SCHEMA_CORNER = {"rc": str, "period_ns": float, "input_delay_ns": float, "output_delay_ns": float,
                  "drive_input_transition_ns": float, "max_transition_ns": float, "max_capacitance_pf": float}
_SCHEMA_RC = {"rules": str}


def _key_lines(text: str) -> dict[str, int]:
    """Dotted key -> line number, for the flat tables spec.toml uses."""
    lines, table = {}, ""
    for n, line in enumerate(text.splitlines(), 1):
        s = line.split("#", 1)[0].strip()
        m = re.fullmatch(r"\[\s*([\w.\-]+)\s*\]", s)
        if m:
            table = m.group(1)
            lines[table] = n
            continue
        m = re.match(r"([\w\-]+)\s*=", s)
        if m:
            lines[f"{table}.{m.group(1)}" if table else m.group(1)] = n
    return lines


def _typed(path: Path, lines: dict, key: str, value, kind: type):
    where = f"{path}:{lines.get(key, 0)}"
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SpecError(f"{where}: {key} must be {kind.__name__}, not {value!r}")
    if kind in (int, float) and not (math.isfinite(value) and value > 0):
        raise SpecError(f"{where}: {key} must be positive, not {value!r}")
    return value


def _table(path: Path, lines: dict, key: str, data, schema: dict) -> dict:
    if not isinstance(data, dict):
        raise SpecError(f"{path}:{lines.get(key, 0)}: [{key}] must be a table")
    for k in data:
        if k not in schema:
            raise SpecError(f"{path}:{lines.get(f'{key}.{k}', 0)}: unknown key {key}.{k} "
                            f"(known: {', '.join(schema)})")
    out = {}
    for k, kind in schema.items():
        if k not in data:
            raise SpecError(f"{path}:{lines.get(key, 0)}: [{key}] has no {k}")
        out[k] = _typed(path, lines, f"{key}.{k}", data[k], kind)
    return out


def load(path: Path | None = None, check_library: bool = True) -> BlockSpec:
    """Read and check a block spec; any problem is a SpecError naming file, line and key."""
    path = Path(path or SPEC)
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: {e}") from None
    lines = _key_lines(text)
    known = set(_SCHEMA_TOP) | set(_SCHEMA_TABLES) | {"corner", "rc"}
    for k in data:
        if k not in known:
            raise SpecError(f"{path}:{lines.get(k, 0)}: unknown key {k} (known: {', '.join(sorted(known))})")
    for k in _SCHEMA_TOP:
        if k not in data:
            raise SpecError(f"{path}: no key {k}")
    top = {k: _typed(path, lines, k, data[k], t) for k, t in _SCHEMA_TOP.items()}
    tabs = {k: _table(path, lines, k, data.get(k), schema) for k, schema in _SCHEMA_TABLES.items()}
    rcs = data.get("rc")
    if not isinstance(rcs, dict) or not rcs:
        raise SpecError(f"{path}: no [rc.<name>] table")
    rc_rules = {n: _table(path, lines, f"rc.{n}", t, _SCHEMA_RC)["rules"] for n, t in rcs.items()}
    corners_data = data.get("corner")
    if not isinstance(corners_data, dict) or not corners_data:
        raise SpecError(f"{path}: no [corner.<liberty corner>] table")
    corners = {}
    for name, t in corners_data.items():
        c = Corner(name=name, **_table(path, lines, f"corner.{name}", t, _SCHEMA_CORNER))
        if c.rc not in rc_rules:
            raise SpecError(f"{path}:{lines.get(f'corner.{name}.rc', 0)}: corner.{name}.rc = {c.rc!r} "
                            f"is no [rc.<name>] table ({', '.join(rc_rules)})")
        corners[name] = c
    if top["orfs_corner"] not in corners:
        raise SpecError(f"{path}:{lines.get('orfs_corner', 0)}: orfs_corner {top['orfs_corner']!r} "
                        f"is no [corner.<name>] table ({', '.join(corners)})")
    d = tabs["derate"]
    if not d["early"] <= 1.0 <= d["late"]:
        raise SpecError(f"{path}:{lines.get('derate.early', 0)}: derates must bracket 1 "
                        f"(early {d['early']} <= 1 <= late {d['late']})")
    spec = BlockSpec(path=path, design=top["design"], orfs_corner=top["orfs_corner"], clock=tabs["clock"]["name"],
                     clock_port=tabs["clock"]["port"],                      drive_cell=tabs["drive"]["cell"], drive_pin=tabs["drive"]["pin"],
                     output_load_pf=tabs["load"]["output_pf"], derate_early=d["early"], derate_late=d["late"],
                     max_fanout=tabs["limits"]["max_fanout"], corners=corners, rc_rules=rc_rules, lines=lines)
    for n in rc_rules:
        try:
            kit.kit_file(rc_rules[n])
        except kit.KitError as e:
            raise SpecError(f"{spec.where(f'rc.{n}.rules')}: {e}") from None
    if check_library:
        problems = library_problems(spec)
        if problems:
            raise SpecError("; ".join(problems))
    return spec


def table_ranges(lib_path: Path) -> dict[str, tuple[float, float]]:
    """The slew and load ranges that every delay and transition table of a Liberty covers."""
    lib = liberty.read(lib_path)
    slew, load = [0.0, math.inf], [0.0, math.inf]
    for c in lib.get_groups("cell"):
        for _, _, _, tables in liberty.arcs(lib, liberty._name(c)):
            if not set(liberty.TIME_KINDS) <= set(tables):
                continue                    # a timing check (setup, hold): no delay is looked up
            for kind in liberty.TIME_KINDS:
                i1, i2, _ = tables[kind]
                slew = [max(slew[0], min(i1)), min(slew[1], max(i1))]
                load = [max(load[0], min(i2)), min(load[1], max(i2))]
    if not math.isfinite(slew[1]):
        raise SpecError(f"{lib_path}: no timing tables")
    return {"slew": (float(slew[0]), float(slew[1])), "load": (float(load[0]), float(load[1]))}


def library_problems(spec: BlockSpec) -> list[str]:
    """Each corner's limits and driving slew inside its Liberty's tables; the driving
    cell and pin in it; the Liberty's units those of the spec's keys."""
    out = []
    for name, c in spec.corners.items():
        if not c.liberty.exists():
            out.append(f"{spec.where(f'corner.{name}')}: no Liberty {c.liberty} for corner {name}")
            continue
        lib = liberty.read(c.liberty)
        units = (str(lib["time_unit"]).strip('"'), [str(x) for x in lib.get_attributes("capacitive_load_unit")[0]])
        if units != ("1ns", ["1", "pf"]):
            out.append(f"{c.liberty}: units {units} are not the spec's (1ns, 1 pf)")
        try:
            liberty.pin_group(lib, spec.drive_cell, spec.drive_pin)
        except liberty.LibertyError as e:
            out.append(f"{spec.where('drive.cell')}: drive {spec.drive_cell}/{spec.drive_pin}: {e} ({c.liberty.name})")
        r = table_ranges(c.liberty)
        checks = [("max_transition_ns", c.max_transition_ns, "slew", False),
                  ("max_capacitance_pf", c.max_capacitance_pf, "load", False),
                  ("drive_input_transition_ns", c.drive_input_transition_ns, "slew", True)]
        for key, v, axis, need_low in checks:
            lo, hi = r[axis]
            if v > hi or (need_low and v < lo):
                out.append(f"{spec.where(f'corner.{name}.{key}')}: corner.{name}.{key} = {v:g} is outside "
                           f"the {axis} index of {c.liberty.name} ({lo:g} .. {hi:g})")
    return out


# --- writing ------------------------------------------------------------------------------

def _num(x: float) -> str:
    """Shortest text that reads back as the same double."""
    return repr(float(x)) if not isinstance(x, int) else str(x)


def sdc_text(spec: BlockSpec, corner: str) -> str:
    c = spec.corners[corner]
    rel = spec.path.relative_to(ROOT) if spec.path.is_relative_to(ROOT) else spec.path
    t = _num(c.drive_input_transition_ns)
    return "\n".join([
        f"# {spec.design} at {corner}: written by probefabric/block_spec.py from {rel}; do not edit.",
        f"# One real clock on the pin {spec.clock_port}, propagated through the clock tree; io delays relative to it.",
        f"create_clock -name {spec.clock} -period {_num(c.period_ns)} [get_ports {spec.clock_port}]",
        f"set_propagated_clock [get_clocks {spec.clock}]",
        f"set_input_delay {_num(c.input_delay_ns)} -clock {spec.clock} [all_inputs -no_clocks]",
        f"set_output_delay {_num(c.output_delay_ns)} -clock {spec.clock} [all_outputs]",
        f"set_driving_cell -lib_cell {spec.drive_cell} -pin {spec.drive_pin} "
        f"-input_transition_rise {t} -input_transition_fall {t} [all_inputs]",
        f"set_load {_num(spec.output_load_pf)} [all_outputs]",
        f"set_timing_derate -early {_num(spec.derate_early)}",
        f"set_timing_derate -late {_num(spec.derate_late)}",
        f"set_max_transition {_num(c.max_transition_ns)} [current_design]",
        f"set_max_capacitance {_num(c.max_capacitance_pf)} [current_design]",
        f"set_max_fanout {_num(spec.max_fanout)} [current_design]",
    ]) + "\n"


def sdc_name(spec: BlockSpec, corner: str) -> str:
    return f"{spec.design}.{corner}.sdc"


def write_sdc(spec: BlockSpec, corner: str, out_dir: Path) -> Path:
    out = Path(out_dir) / sdc_name(spec, corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sdc_text(spec, corner))
    return out


# --- reading back what OpenSTA holds --------------------------------------------------------

# per command: options that take a value, and flags
_SDC_SYNTAX = {
    "current_design": (set(), set()),
    "create_clock": ({"-name", "-period", "-waveform", "-comment"}, {"-add"}),
    "set_propagated_clock": (set(), set()),
    "set_input_delay": ({"-clock", "-reference_pin"},
                        {"-clock_fall", "-level_sensitive", "-rise", "-fall", "-max", "-min", "-add_delay",
                         "-network_latency_included", "-source_latency_included"}),
    "set_load": (set(), {"-pin_load", "-wire_load", "-subtract_pin_load", "-min", "-max", "-rise", "-fall"}),
    "set_driving_cell": ({"-lib_cell", "-library", "-pin", "-from_pin", "-input_transition_rise",
                          "-input_transition_fall", "-multiply_by"},
                         {"-dont_scale", "-no_design_rule", "-rise", "-fall", "-min", "-max"}),
    "set_timing_derate": (set(), {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-net_delay",
                                  "-cell_delay", "-cell_check"}),
    "set_max_transition": (set(), {"-clock_path", "-data_path", "-rise", "-fall"}),
    "set_max_capacitance": (set(), set()),
    "set_max_fanout": (set(), set()),
}
_SDC_SYNTAX["set_output_delay"] = _SDC_SYNTAX["set_input_delay"]
_GETTERS = ("get_ports", "get_clocks", "get_pins", "get_cells", "get_nets", "get_lib_cells")


def _is_number(s: str) -> bool:
    try:
        float(s)
        return True
    except ValueError:
        return False


def _parse_args(cmd: str, args: tuple[str, ...]) -> tuple[dict[str, str], list[str]]:
    valued, flags = _SDC_SYNTAX[cmd]
    opts, pos, i = {}, [], 0
    while i < len(args):
        a = args[i]
        if a.startswith("-") and not _is_number(a):
            if a in valued:
                opts[a] = args[i + 1]
                i += 2
                continue
            if a in flags:
                opts[a] = ""
                i += 1
                continue
            raise SpecError(f"{cmd}: option {a} is not one the spec covers")
        pos.append(a)
        i += 1
    return opts, pos


def _both(opts: dict, a: str, b: str) -> list[str]:
    """-min/-max style pairs: neither given means both."""
    got = [x for x in (a, b) if x in opts]
    return [x.lstrip("-") for x in (got or [a, b])]


@dataclass
class WrittenSdc:
    """What the constraints say, as recorded from OpenSTA's own write_sdc."""
    design: str = ""
    clocks: dict[str, dict] = field(default_factory=dict)                  # name -> {period, sources}
    propagated: list[str] = field(default_factory=list)                    # clocks (or pins) set propagated
    input_delays: dict[tuple[str, str, str], tuple[str, float]] = field(default_factory=dict)  # (port, min|max, rise|fall) -> (clock, v)
    output_delays: dict[tuple[str, str, str], tuple[str, float]] = field(default_factory=dict)
    loads: dict[tuple[str, str], float] = field(default_factory=dict)      # (port, min|max) -> pF
    drives: dict[tuple[str, str, str], dict] = field(default_factory=dict)  # (port, min|max, rise|fall) -> {cell, pin, transition}
    derates: dict[tuple[str, str, str, str], float] = field(default_factory=dict)  # (early|late, kind, clock|data, rise|fall)
    limits: dict[str, dict[str, float]] = field(default_factory=dict)     # command -> object -> value
    unknown: list[str] = field(default_factory=list)


def read_written_sdc(path: Path) -> WrittenSdc:
    """Evaluate an SDC in a plain Tcl interpreter whose SDC commands record their
    arguments (Tcl does the parsing; object getters return the names they are given)."""
    import tkinter
    tcl = tkinter.Tcl()
    w = WrittenSdc()

    def getter(*args):
        return tuple(n for a in args if not a.startswith("-") for n in tcl.tk.splitlist(a))

    def names_of(objs: list[str]) -> list[str]:
        return [n for o in objs for n in tcl.tk.splitlist(o)]

    def record(cmd):
        def f(*args):
            try:
                opts, pos = _parse_args(cmd, args)
                _record(w, cmd, opts, pos, names_of)
            except Exception as e:          # noqa: BLE001 - reported, not raised inside Tcl
                w.unknown.append(f"{cmd} {' '.join(args)}: {e}")
            return w.design if cmd == "current_design" else ""
        return f

    for g in _GETTERS:
        tcl.createcommand(g, getter)
    for cmd in _SDC_SYNTAX:
        tcl.createcommand(cmd, record(cmd))
    tcl.eval("rename unknown {}")
    tcl.createcommand("unknown", lambda *a: w.unknown.append("command not covered by the spec: " + " ".join(a)) or "")
    try:
        tcl.evalfile(str(path))
    except tkinter.TclError as e:
        raise SpecError(f"{path}: Tcl error: {e}") from None
    return w


def _record(w: WrittenSdc, cmd: str, opts: dict, pos: list[str], names_of) -> None:
    if cmd == "current_design":
        if pos:
            w.design = pos[0]
    elif cmd == "create_clock":
        w.clocks[opts["-name"]] = {"period": float(opts["-period"]), "sources": names_of(pos),
                                   "waveform": [float(x) for x in opts.get("-waveform", "").split()]}
    elif cmd == "set_propagated_clock":
        w.propagated += names_of(pos)
    elif cmd in ("set_input_delay", "set_output_delay"):
        table = w.input_delays if cmd == "set_input_delay" else w.output_delays
        if "-reference_pin" in opts or "-clock_fall" in opts:
            raise SpecError("a reference pin or falling clock edge is not in the spec")
        for port in names_of(pos[1:]):
            for mm in _both(opts, "-min", "-max"):
                for rf in _both(opts, "-rise", "-fall"):
                    table[(port, mm, rf)] = (opts.get("-clock", ""), float(pos[0]))
    elif cmd == "set_load":
        for port in names_of(pos[1:]):
            for mm in _both(opts, "-min", "-max"):
                w.loads[(port, mm)] = float(pos[0])
    elif cmd == "set_driving_cell":
        for port in names_of(pos):
            for mm in _both(opts, "-min", "-max"):
                for rf in _both(opts, "-rise", "-fall"):
                    w.drives[(port, mm, rf)] = {
                        "cell": opts.get("-lib_cell", ""), "pin": opts.get("-pin", ""),
                        "from_pin": opts.get("-from_pin", ""),
                        "transition_rise": float(opts.get("-input_transition_rise", 0.0)),
                        "transition_fall": float(opts.get("-input_transition_fall", 0.0))}
    elif cmd == "set_timing_derate":
        if len(pos) != 1:
            raise SpecError("a derate on particular objects is not in the spec")
        kinds = [k.lstrip("-") for k in ("-net_delay", "-cell_delay", "-cell_check") if k in opts] \
            or ["net_delay", "cell_delay"]
        for el in _both(opts, "-early", "-late"):
            for kind in kinds:
                for cd in _both(opts, "-clock", "-data"):
                    for rf in _both(opts, "-rise", "-fall"):
                        w.derates[(el, kind, cd, rf)] = float(pos[0])
    else:                                                   # set_max_transition / _capacitance / _fanout
        if any(k in opts for k in ("-clock_path", "-data_path", "-rise", "-fall")):
            raise SpecError(f"{cmd} by path type or edge is not in the spec")
        for obj in names_of(pos[1:]):
            w.limits.setdefault(cmd, {})[obj] = float(pos[0])


def _close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL_TOL, abs_tol=0.0)


def compare(spec: BlockSpec, corner: str, w: WrittenSdc, ports: dict[str, str],
            units: dict[str, float]) -> list[str]:
    """Every value OpenSTA holds against the spec; each mismatch names the spec key.
    `ports`: port -> direction as OpenSTA has them; `units`: OpenSTA's time and
    capacitance scales (seconds, farads)."""
    c = spec.corners[corner]
    bad: list[str] = []

    def diff(key: str, what: str, spec_v, got) -> None:
        same = _close(float(spec_v), float(got)) if isinstance(spec_v, (int, float)) else spec_v == got
        if not same:
            bad.append(f"{key}{' ' + what if what else ''}: spec {spec_v!r} ({spec.where(key)}), OpenSTA holds {got!r}")

    ck = f"corner.{corner}"
    if not _close(units.get("time", 0.0), TIME_UNIT_S) or not _close(units.get("capacitance", 0.0), CAP_UNIT_F):
        bad.append(f"units: OpenSTA works in {units} (s, F), the spec's keys in ns and pF")
    diff("design", "", spec.design, w.design)
    diff("clock.name", "(the clocks)", [spec.clock], sorted(w.clocks))
    clk = w.clocks.get(spec.clock)
    if clk:
        diff(f"{ck}.period_ns", "", c.period_ns, clk["period"])
        diff("clock.port", "(the clock's sources)", [spec.clock_port], clk["sources"])
    diff("clock.name", "(the propagated clocks)", [spec.clock], sorted(w.propagated))
    if ports.get(spec.clock_port) != "input":
        bad.append(f"clock.port: {spec.clock_port!r} ({spec.where('clock.port')}) is no input of the design "
                   f"(OpenSTA: {ports.get(spec.clock_port)})")
    data_inputs = sorted(p for p, d in ports.items() if d == "input" and p != spec.clock_port)
    inputs = sorted(p for p, d in ports.items() if d == "input")
    outputs = sorted(p for p, d in ports.items() if d == "output")
    if not data_inputs or not outputs:
        bad.append(f"ports: OpenSTA reports inputs {inputs} and outputs {outputs}")
    def io_delay(kind: str, delays: dict, want: float, p: str, mm: str, rf: str) -> None:
        """One port's input or output delay for one min/max and rise/fall, against the spec."""
        got = delays.get((p, mm, rf))
        if got is None:
            bad.append(f"{ck}.{kind}_delay_ns at {p} ({mm} {rf}): spec {want!r}, OpenSTA holds none")
        else:
            diff(f"{ck}.{kind}_delay_ns", f"at {p} ({mm} {rf})", want, got[1])
            diff("clock.name", f"({kind} delay at {p})", spec.clock, got[0])

    for p in inputs:
        for mm in ("min", "max"):
            for rf in ("rise", "fall"):
                if p in data_inputs:
                    io_delay("input", w.input_delays, c.input_delay_ns, p, mm, rf)
                d = w.drives.get((p, mm, rf))
                if d is None:
                    bad.append(f"drive.cell at {p} ({mm} {rf}): spec {spec.drive_cell!r}, OpenSTA holds none")
                    continue
                diff("drive.cell", f"at {p}", spec.drive_cell, d["cell"])
                diff("drive.pin", f"at {p}", spec.drive_pin, d["pin"])
                diff("drive.pin", f"(from pin) at {p}", "", d["from_pin"])
                diff(f"{ck}.drive_input_transition_ns", f"at {p} ({mm}, rise)", c.drive_input_transition_ns,
                     d["transition_rise"])
                diff(f"{ck}.drive_input_transition_ns", f"at {p} ({mm}, fall)", c.drive_input_transition_ns,
                     d["transition_fall"])
    for p in outputs:
        for mm in ("min", "max"):
            for rf in ("rise", "fall"):
                io_delay("output", w.output_delays, c.output_delay_ns, p, mm, rf)
            if (p, mm) not in w.loads:
                bad.append(f"load.output_pf at {p} ({mm}): spec {spec.output_load_pf!r}, OpenSTA holds none")
            else:
                diff("load.output_pf", f"at {p} ({mm})", spec.output_load_pf, w.loads[(p, mm)])
    extra = sorted({k[0] for k in w.input_delays} - set(data_inputs)) \
        + sorted({k[0] for k in w.drives} - set(inputs)) \
        + sorted({k[0] for k in list(w.output_delays) + list(w.loads)} - set(outputs))
    if extra:
        bad.append(f"io constraints on objects that are no port of that direction: {extra}")
    early = {k: v for k, v in w.derates.items() if k[0] == "early"}
    late = {k: v for k, v in w.derates.items() if k[0] == "late"}
    for key, want, got in (("derate.early", spec.derate_early, early), ("derate.late", spec.derate_late, late)):
        needed = {(key.split(".")[1], kind, cd, rf) for kind in ("net_delay", "cell_delay")
                  for cd in ("clock", "data") for rf in ("rise", "fall")}
        if not needed <= set(got):
            bad.append(f"{key}: OpenSTA holds no derate for {sorted(needed - set(got))[:3]}")
        for k, v in sorted(got.items()):
            diff(key, "(" + " ".join(k[1:]) + ")", want, v)
    for cmd, key, want in (("set_max_transition", f"{ck}.max_transition_ns", c.max_transition_ns),
                           ("set_max_capacitance", f"{ck}.max_capacitance_pf", c.max_capacitance_pf),
                           ("set_max_fanout", "limits.max_fanout", spec.max_fanout)):
        got = w.limits.get(cmd, {})
        diff(key, "(objects)", [spec.design], sorted(got))
        for obj, v in got.items():
            diff(key, f"on {obj}", want, v)
    bad += [f"not in the spec: {u}" for u in w.unknown]
    return bad


def corner_problems(spec: BlockSpec, corner: str, used: dict[str, object]) -> list[str]:
    """The Liberty / RC pair the STA step actually used against the spec's pair.
    `used`: {'liberty': Liberty file OpenSTA read, 'library': its library name,
    'rules': the extraction rules file OpenROAD read}."""
    c = spec.corners[corner]
    bad = []
    if Path(str(used.get("liberty", ""))).resolve() != c.liberty.resolve() \
            or used.get("library") != f"{liberty.PREFIX}{corner}":
        bad.append(f"corner.{corner}: STA read Liberty {used.get('liberty')} (library {used.get('library')}), "
                   f"the spec's corner is {c.liberty}")
    want = spec.rules(corner).resolve()
    if Path(str(used.get("rules", ""))).resolve() != want:
        bad.append(f"corner.{corner}.rc / rc.{c.rc}.rules: extraction read {used.get('rules')}, "
                   f"the spec's RC corner {c.rc!r} is {want} ({spec.where(f'rc.{c.rc}.rules')})")
    return bad
