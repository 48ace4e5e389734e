"""Verilog models written from the Liberty files, and Icarus runs of them.

A cell's model (cells/<cell>/<cell>.v) is generated whole: its pins and
their directions, its power pins (under USE_POWER_PINS) and the function of
each output from the Liberty file, and the specify block from its tables.
The specify figures are the Liberty tables read at one stated reference
point (REF_* below) for the 1.8 V corner; with `+define+PROBEFABRIC_0V50`
the 0.5 V corner's are used.  A test checks that the committed .v equals the
regenerated one.

Flip-flops (an [ff] group in cells/<cell>/cell.toml, which the Liberty ff
group must repeat): the state IQ takes next_state on the active clock edge
and is X until the first one; IQN = ~IQ; the outputs are their functions of
IQ/IQN.  The specify block holds the edge paths ((posedge CLK => (Q +: D))
and QB's) from the rising_edge (falling_edge) arcs, and $setup/$hold from
the setup_rising/hold_rising (…_falling) constraints, rise_constraint for the
data's rising edge, fall_constraint for its falling edge, at the smallest
slew of both pins.  $setup/$hold take no negative limit: a negative Liberty
constraint is written as 0 (never violated).  A violation toggles `notifier`,
which sets the state to X.  Icarus (13) parses timing checks but does not run
them ("Timing checks are not supported"), so under `__ICARUS__` the model
checks the same limits in always blocks and prints
"<module path>: $setup(...) violated at <time>" (or $hold).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import CELLS_DIR, kit, liberty

# The specify delays: the default and the `ifdef` corner.
DEFAULT_CORNER = "tt_025C_1v80"
ALT_CORNER, ALT_DEFINE = "tt_025C_0v50", "PROBEFABRIC_0V50"
# Reference point of the specify delays: the smallest input slew of the
# table, and a fanout-of-4 load (4 x inv_1's pin A capacitance).  Setup and
# hold: the smallest slew of the clock and of the data.
REF_FANOUT = 4


class VerilogError(Exception):
    pass


def model_path(cell: str) -> Path:
    return CELLS_DIR / cell / f"{cell}.v"


def to_verilog_expr(func: str) -> str:
    """A Liberty function ('!A', 'A&B', '(A|B)^C', 'A*B', 'A+B', "A'") in Verilog."""
    s = func.strip().strip('"')
    if not re.fullmatch(r"[A-Za-z0-9_!&|^*+'() ]+", s):
        raise VerilogError(f"unsupported Liberty function '{func}'")
    s = re.sub(r"([A-Za-z_][A-Za-z0-9_]*)'", r"!\1", s)
    return s.replace("!", "~").replace("*", "&").replace("+", "|")


def _unquote(x) -> str:
    return str(x).strip().strip('"')


def _timings(lib, cell: str) -> list[tuple[str, str, str, dict]]:
    """(pin, related pin, timing_type, {table kind: values}) of every timing group
    of the cell; a group without timing_type is combinational."""
    out = []
    for p in liberty.cell_group(lib, cell).get_groups("pin"):
        for t in p.get_groups("timing"):
            ttype = _unquote(t["timing_type"]) if "timing_type" in t else "combinational"
            tables = {}
            for g in t.groups:
                i1 = list(g.get_array("index_1")[0])
                i2 = list(g.get_array("index_2")[0]) if "index_2" in g else [0.0]
                vals = g.get_array("values")
                rows = [list(r) for r in (vals if vals.ndim == 2 else vals.reshape(len(i1), -1))]
                tables[g.group_name] = (i1, i2, rows)
            out.append((_unquote(p.args[0]), _unquote(t["related_pin"]), ttype, tables))
    return out


def _ref_delays(lib, cell: str, ttype: str = "combinational") -> list[tuple[str, str, float, float]]:
    """(related input, output, rise delay, fall delay) in ns at the reference point,
    of every arc of `ttype`."""
    load = REF_FANOUT * liberty.pin_cap(lib, "inv_1", "A")
    out = []
    for pin, related, tt, tables in _timings(lib, cell):
        if tt == ttype:
            slew = tables["cell_rise"][0][0]
            out.append((related, pin, liberty.interp(tables["cell_rise"], slew, load),
                        liberty.interp(tables["cell_fall"], slew, load)))
    return out


def _ref_constraints(lib, cell: str, ttype: str) -> dict[tuple[str, str], tuple[float, float]]:
    """{(data pin, clock pin): (rise, fall) constraint} in ns at the smallest slews, for `ttype`."""
    out = {}
    for pin, related, tt, tables in _timings(lib, cell):
        if tt == ttype:
            for kind in ("rise_constraint", "fall_constraint"):
                if kind not in tables:
                    raise VerilogError(f"{cell}/{pin}: the {ttype} timing on {related} has no {kind}")
            out[(pin, related)] = tuple(tables[k][2][0][0] for k in ("rise_constraint", "fall_constraint"))
    return out


def _ff_lines(cell: str, libs: dict, outs: list[tuple[str, object]], lib_paths: dict[str, Path]) -> list[str]:
    """The body of a flip-flop's model: state, outputs, specify and the Icarus checks."""
    from .sim import FF_STATE, flip_flop
    ff = flip_flop(cell)
    iq, iqn = FF_STATE
    want = {"clocked_on": ("!" if ff.edge == "negedge" else "") + ff.clock, "next_state": ff.next_state}
    norm = lambda d: {k: to_verilog_expr(v).replace(" ", "") for k, v in d.items()}
    for corner, lib in libs.items():
        for g in liberty.cell_group(lib, cell).get_groups("ff"):
            got = {k: _unquote(g[k]) for k in ("clocked_on", "next_state") if k in g}
            if norm(got) != norm(want):
                raise VerilogError(f"{lib_paths[corner]}: {cell}'s ff group says {got}, cells/{cell}/cell.toml {want}")
    edge = ff.edge
    side = "rising" if edge == "posedge" else "falling"
    data = ff.data[0] if len(ff.data) == 1 else None
    ns = ff.next_state.strip()
    polarity = "+" if ns == data else "-" if data and re.fullmatch(rf"!\s*{data}|{data}\s*'", ns) else ""
    L = [f"  reg {iq};", "  reg notifier;            // toggled by a timing violation: the state goes X",
         f"  wire {iqn} = ~{iq};",
         f"  initial {iq} = 1'bx;       // unknown until the first {edge} of {ff.clock}",
         f"  always @({edge} {ff.clock}) {iq} <= {to_verilog_expr(ns)};",
         # after the edge's own capture (#0: once every active event of the time step has run)
         f"  always @(notifier) begin #0; {iq} <= 1'bx; end"]
    for n, p in outs:
        L.append(f"  assign {n} = {to_verilog_expr(str(p['function']))};")
    spec: dict[str, list[str]] = {}
    checks: dict[str, list[tuple[str, str, str, float]]] = {}
    for corner, lib in libs.items():
        paths = {y: (r, f) for a, y, r, f in _ref_delays(lib, cell, f"{side}_edge") if a == ff.clock}
        setup = _ref_constraints(lib, cell, f"setup_{side}")
        hold = _ref_constraints(lib, cell, f"hold_{side}")
        lines, chk = [], []
        for n, p in outs:
            if n not in paths:
                raise VerilogError(f"{lib_paths[corner]}: {cell}/{n} has no {side}_edge timing on {ff.clock}")
            r, f = paths[n]
            pol = polarity if _unquote(p["function"]) == iq else {"+": "-", "-": "+"}.get(polarity, "")
            src = data if pol else to_verilog_expr(ns)
            lines.append(f"    ({edge} {ff.clock} => ({n} {pol}: {src})) = ({r:.4f}, {f:.4f});")
        for d in ff.data:
            for kind, table in (("setup", setup), ("hold", hold)):
                if (d, ff.clock) not in table:
                    raise VerilogError(f"{lib_paths[corner]}: {cell}/{d} has no {kind}_{side} timing on {ff.clock}")
            for kind, table in (("setup", setup), ("hold", hold)):
                for k, dedge in enumerate(("posedge", "negedge")):      # rise_, fall_constraint
                    lim = max(0.0, table[(d, ff.clock)][k])
                    args = f"{dedge} {d}, {edge} {ff.clock}" if kind == "setup" else f"{edge} {ff.clock}, {dedge} {d}"
                    lines.append(f"    ${kind}({args}, {lim:.4f}, notifier);")
                    chk.append((kind, dedge, d, lim))
        spec[corner], checks[corner] = lines, chk
    L += ["  specify", f"`ifdef {ALT_DEFINE}", *spec[ALT_CORNER], "`else", *spec[DEFAULT_CORNER], "`endif",
          "  endspecify"]
    # Icarus: the same checks, run (see the module docstring)
    clk = ff.clock
    stamps = [f"t_{d}_{de}" for d in ff.data for de in ("posedge", "negedge")]
    L += ["`ifdef __ICARUS__",
          "  realtime " + ", ".join([f"t_{clk}"] + stamps) + ";",
          "  initial begin " + " ".join(f"{t} = -1.0e30;" for t in [f"t_{clk}"] + stamps) + " end",
          f"`ifdef {ALT_DEFINE}"]
    for corner in (ALT_CORNER, DEFAULT_CORNER):
        if corner == DEFAULT_CORNER:
            L.append("`else")
        L += [f"  localparam real {kind.upper()}_{d}_{dedge} = {lim:.4f};" for kind, dedge, d, lim in checks[corner]]
    L.append("`endif")

    def report(kind: str, args: str, lim: str) -> list[str]:
        return [f'      $display("%m: ${kind}({args}, %0.4f) violated at %0.3f ns", {lim}, $realtime);',
                "      notifier = (notifier === 1'b0);", "    end"]

    L += [f"  always @({edge} {clk}) begin", f"    t_{clk} = $realtime;"]
    for d in ff.data:
        for de in ("posedge", "negedge"):
            L.append(f"    if ($realtime - t_{d}_{de} < SETUP_{d}_{de}) begin")
            L += report("setup", f"{de} {d}, {edge} {clk}", f"SETUP_{d}_{de}")
    L.append("  end")
    for d in ff.data:
        for de in ("posedge", "negedge"):
            L += [f"  always @({de} {d}) begin", f"    t_{d}_{de} = $realtime;",
                  f"    if ($realtime - t_{clk} < HOLD_{d}_{de}) begin"]
            L += report("hold", f"{edge} {clk}, {de} {d}", f"HOLD_{d}_{de}")
            L.append("  end")
    L.append("`endif")
    return L


def model_text(cell: str, lib_dir: Path | None = None) -> str:
    from .sim import flip_flop
    paths = {c: liberty.lib_path(c, lib_dir) for c in (DEFAULT_CORNER, ALT_CORNER)}
    libs = {c: liberty.read(p) for c, p in paths.items()}
    lib = libs[DEFAULT_CORNER]
    c = liberty.cell_group(lib, cell)
    pins = [(p.args[0].strip('"') if isinstance(p.args[0], str) else str(p.args[0]), p) for p in c.get_groups("pin")]
    pg = [str(g.args[0]).strip('"') for g in c.get_groups("pg_pin")]
    outs = [(n, p) for n, p in pins if str(p["direction"]) == "output"]
    ins = [n for n, p in pins if str(p["direction"]) == "input"]
    ports = [n for n, _ in outs] + ins
    ff = flip_flop(cell)
    arcs = {k: _ref_delays(l, cell) for k, l in libs.items()}
    src = f"cells/{cell}/cell.toml and lib/*.lib" if ff else "lib/*.lib"
    L = [f"// {cell}: Verilog model written by probefabric.verilog from {src} -- do not edit."]
    if ff:
        L += [f"// A flip-flop: the state takes {ff.next_state} on each {ff.edge} of {ff.clock}; X until the first.",
              f"// Specify: edge delays at the smallest table slew and a {REF_FANOUT}x inv_1 pin A load; $setup/$hold "
              "at the smallest",
              "// slews (a negative constraint as 0); a violation sets the state to X.  Under __ICARUS__, which does not "
              "run",
              "// timing checks, always blocks check the same limits and print the violation.",
              f"// {DEFAULT_CORNER} by default, {ALT_CORNER} with +define+{ALT_DEFINE}."]
    elif arcs[DEFAULT_CORNER]:
        L += [f"// Specify delays: Liberty tables at the smallest table slew and a {REF_FANOUT}x inv_1 pin A load;",
              f"// {DEFAULT_CORNER} by default, {ALT_CORNER} with +define+{ALT_DEFINE}."]
    else:
        L += ["// No logic: power pins only."]
    L += ["`timescale 1ns / 1ps",
         "`celldefine",
         f"module {cell} (" + ", ".join(ports)]
    if pg:
        L += ["`ifdef USE_POWER_PINS", ("  , " if ports else "  ") + ", ".join(pg), "`endif"]
    L.append(");")
    L += [f"  output {n};" for n, _ in outs] + [f"  input {n};" for n in ins]
    if pg:
        L += ["`ifdef USE_POWER_PINS"] + [f"  inout {n};" for n in pg] + ["`endif"]
    if ff:
        L += _ff_lines(cell, libs, outs, paths)
    else:
        for n, p in outs:
            L.append(f"  assign {n} = {to_verilog_expr(str(p['function']))};")
        if arcs[DEFAULT_CORNER]:
            L += ["  specify", f"`ifdef {ALT_DEFINE}"]
            L += [f"    ({a} => {y}) = ({r:.4f}, {f:.4f});" for a, y, r, f in arcs[ALT_CORNER]]
            L += ["`else"]
            L += [f"    ({a} => {y}) = ({r:.4f}, {f:.4f});" for a, y, r, f in arcs[DEFAULT_CORNER]]
            L += ["`endif", "  endspecify"]
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def write(cell: str, lib_dir: Path | None = None) -> Path:
    p = model_path(cell)
    p.write_text(model_text(cell, lib_dir))
    return p


def simulate(cell: str, waves: dict[str, list[tuple[float, int]]], sample_ns: list[float], cwd: Path,
             model: Path | None = None, defines: tuple[str, ...] = ()) -> list[dict[str, str]]:
    """Icarus run of the model: each input takes the values of its wave
    ([(time ns, value)], ascending) and each output is sampled at every time of
    `sample_ns`.  Returns one dict of output -> '0'/'1'/'x'/'z' per sample, and
    the model's printed messages (e.g. timing violations) are in <cwd>/vvp.log."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    model = Path(model or model_path(cell)).resolve()
    text = model.read_text()
    m = re.search(rf"module\s+{re.escape(cell)}\s*\(", text)
    if not m:
        raise VerilogError(f"{model} defines no module {cell}")
    outs = re.findall(r"^\s*output\s+(\w+)\s*;", text, re.M)
    ins = re.findall(r"^\s*input\s+(\w+)\s*;", text, re.M)
    if not outs or set(waves) != set(ins):
        raise VerilogError(f"the stimulus drives {sorted(waves)} but {cell} has inputs {ins}")
    # events in whole picoseconds (the timescale's precision): inputs first, then samples
    events: dict[int, list[str]] = {}
    for n, wave in waves.items():
        for t, v in wave:
            events.setdefault(round(t * 1000), []).append(f"{n} = 1'b{v};")
    for k, t in enumerate(sample_ns):
        events.setdefault(round(t * 1000), []).append(
            f'$display("PFV {k}' + "".join(f" {n}=%b" for n in outs) + '", ' + ", ".join(outs) + ");")
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    tb += [f"  reg {n};" for n in ins] + [f"  wire {n};" for n in outs]
    tb.append(f"  {cell} dut (" + ", ".join(f".{n}({n})" for n in ins + outs) + ");")
    tb.append("  initial begin")
    now = 0
    for t in sorted(events):
        if t < 0:
            raise VerilogError(f"stimulus event at {t} ps, before 0")
        if t > now:
            tb.append(f"    #{(t - now) / 1000:.3f};")
            now = t
        tb += ["    " + e for e in events[t]]
    tb += ["    $finish;", "  end", "endmodule", ""]
    (cwd / "tb.v").write_text("\n".join(tb))
    cmd = [kit.tool("iverilog"), "-g2012", "-gspecify", "-o", "tb.vvp"] + \
          [f"-D{d}" for d in defines] + [str(model), "tb.v"]
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise VerilogError(f"iverilog failed on {model}:\n{r.stdout}{r.stderr}")
    r = subprocess.run([kit.tool("vvp"), "-n", "tb.vvp"], cwd=cwd, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (cwd / "vvp.log").write_text(r.stdout + r.stderr)
    rows = re.findall(r"^PFV (\d+) (.*)$", r.stdout, re.M)
    if r.returncode != 0 or len(rows) != len(sample_ns):
        raise VerilogError(f"vvp run of {cwd / 'tb.vvp'} gave {len(rows)} of {len(sample_ns)} samples:\n{r.stdout}{r.stderr}")
    return [dict(kv.split("=") for kv in rest.split()) for _, rest in rows]


def step_model(cell: str):
    """verilog.model: the committed cells/<cell>/<cell>.v equals the one regenerated from lib/."""
    from .steps import StepResult
    try:
        same = model_path(cell).read_text() == model_text(cell)
    except Exception as e:
        return StepResult("verilog.model", False, str(e).splitlines()[0])
    return StepResult("verilog.model", same, "equals the model written from lib/*.lib" if same
                      else f"{model_path(cell)} differs from the model written from lib/*.lib")
