"""Verilog models written from the Liberty files, and Icarus runs of them.

A cell's model (cells/<cell>/<cell>.v) is generated whole from the Liberty
file: its pins and their directions, its power pins (under USE_POWER_PINS),
the function of each output, and the specify block.  The specify delays are
the Liberty tables read at one stated reference point (REF_* below) for the
1.8 V corner; with `+define+PROBEFABRIC_0V50` the 0.5 V corner's are used.
A test checks that the committed .v equals the regenerated one.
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
# table, and a fanout-of-4 load (4 x inv_1's pin A capacitance).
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


def _ref_delays(lib, cell: str) -> list[tuple[str, str, float, float]]:
    """(related input, output, rise delay, fall delay) in ns at the reference point."""
    load = REF_FANOUT * liberty.pin_cap(lib, "inv_1", "A")
    out = []
    for pin, related, sense, tables in liberty.arcs(lib, cell):
        slew = tables["cell_rise"][0][0]
        out.append((related, pin, liberty.interp(tables["cell_rise"], slew, load),
                    liberty.interp(tables["cell_fall"], slew, load)))
    return out


def model_text(cell: str, lib_dir: Path | None = None) -> str:
    libs = {c: liberty.read(liberty.lib_path(c, lib_dir)) for c in (DEFAULT_CORNER, ALT_CORNER)}
    lib = libs[DEFAULT_CORNER]
    c = liberty.cell_group(lib, cell)
    pins = [(p.args[0].strip('"') if isinstance(p.args[0], str) else str(p.args[0]), p) for p in c.get_groups("pin")]
    pg = [str(g.args[0]).strip('"') for g in c.get_groups("pg_pin")]
    outs = [(n, p) for n, p in pins if str(p["direction"]) == "output"]
    ins = [n for n, p in pins if str(p["direction"]) == "input"]
    ports = [n for n, _ in outs] + ins
    arcs = {k: _ref_delays(l, cell) for k, l in libs.items()}
    L = [f"// {cell}: Verilog model written by probefabric.verilog from lib/*.lib -- do not edit."]
    if arcs[DEFAULT_CORNER]:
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


def simulate(cell: str, vectors: list[dict[str, int]], period_ns: float, cwd: Path,
             model: Path | None = None, defines: tuple[str, ...] = ()) -> list[dict[str, str]]:
    """Icarus run of the model on `vectors` (one per period, applied at k*period);
    each output is sampled 1 ns before the next vector.  Returns one dict of
    output -> '0'/'1'/'x'/'z' per vector."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    model = Path(model or model_path(cell)).resolve()
    text = model.read_text()
    m = re.search(rf"module\s+{re.escape(cell)}\s*\(", text)
    if not m:
        raise VerilogError(f"{model} defines no module {cell}")
    outs = re.findall(r"^\s*output\s+(\w+)\s*;", text, re.M)
    ins = re.findall(r"^\s*input\s+(\w+)\s*;", text, re.M)
    if not outs or set(vectors[0]) != set(ins):
        raise VerilogError(f"vectors drive {sorted(vectors[0])} but {cell} has inputs {ins}")
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    tb += [f"  reg {n};" for n in ins] + [f"  wire {n};" for n in outs]
    tb.append(f"  {cell} dut (" + ", ".join(f".{n}({n})" for n in ins + outs) + ");")
    tb.append("  initial begin")
    for k, v in enumerate(vectors):
        tb.append("    " + " ".join(f"{n} = 1'b{v[n]};" for n in ins))
        tb.append(f"    #{period_ns - 1:.3f};")
        tb.append(f'    $display("PFV {k}' + "".join(f" {n}=%b" for n in outs) + '", ' + ", ".join(outs) + ");")
        tb.append("    #1;")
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
    if r.returncode != 0 or len(rows) != len(vectors):
        raise VerilogError(f"vvp run of {cwd / 'tb.vvp'} gave {len(rows)} of {len(vectors)} samples:\n{r.stdout}{r.stderr}")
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
