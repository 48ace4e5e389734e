"""pf_block through OpenROAD-flow-scripts on a platform of our own, then sign-off.

`make block` runs main below once, which writes build/block/report.json (the flow's paths,
each check's verdict and figures); tests/test_block.py reads that report:

1. platform  -- $FLOW_HOME/platforms/sky130hd copied to build/flow/platform/probefabric
                (never edited in place), its config.mk and Tcl replaced by flow/platform/*,
                pointed at our tech LEF SITE, cell LEFs, Liberty and cell GDS.
2. orfs      -- flow/block (structural Verilog of every logic cell of the library,
                design config) from netlist to 6_final.gds (the clock tree of buf_2), WORK_HOME under build/flow/, OR_SEED fixed,
                NUM_CORES <= 2, with the SDC that probefabric/block_spec.py writes from
                flow/block/spec.toml for the spec's ORFS corner (and that corner's Liberty).
3. sign-off  -- Magic DRC(full) and the kit's KLayout deck on the merged GDS, Magic
                extraction + netgen LVS against the routed netlist expanded with the
                hdl21 cell subcircuits, instance count and tap spacing from the routed
                DEF; then per Liberty corner of the spec, OpenROAD extraction of
                6_final.odb with the rules of the corner's RC corner and OpenSTA with
                that Liberty, SPEF and the corner's SDC (setup, hold, max slew, max
                capacitance, max fanout), and the constraints OpenSTA holds compared
                with the spec.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT, artifacts, block_spec, cells, kit, klayout_drc, liberty, lvs, magic, schematic, sim, template as T
from .steps import StepResult, run_dir

FLOW_SRC = ROOT / "flow"
BLOCK_SRC = FLOW_SRC / "block"
PLATFORM_SRC = FLOW_SRC / "platform"
TOP = "pf_block"
PLATFORM = "probefabric"
OR_SEED = 11
NUM_CORES = 2
FLOW_VARIANT = "base"
MIN_INSTANCES = 40

TECH_SITE_LEF = ROOT / "lef" / "probefabric_tech.lef"
BLOCK_VERILOG = BLOCK_SRC / f"{TOP}.v"
# The library's cells with logic (signal pins), in its order; pf_block holds each of them.
LOGIC_CELLS = tuple(c for c in cells.names() if sim.has_logic(c))
CLOCK_BUFFER = "buf_2"               # the clock tree's cell (the platform's CTS_BUF_LIST)
TAP_CELL = "tap_1"
FILL_CELL = "fill_1"
PHYSICAL_CELLS = (TAP_CELL, FILL_CELL)
# The platform's copy keeps the kit's names for its KLayout files; config.mk wants $(PLATFORM).*
RENAMED = {"sky130hd.lyt": f"{PLATFORM}.lyt", "drc/sky130hd.lydrc": f"drc/{PLATFORM}.lydrc",
           "cdl/sky130hd.cdl": f"cdl/{PLATFORM}.cdl", "lvs/sky130hd.lylvs": f"lvs/{PLATFORM}.lylvs"}


class FlowError(Exception):
    pass


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError(f"FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder (FLOW_HOME={home!r})")
    return Path(home)


def flow_build() -> Path:
    return BUILD / "flow"


def pf_env() -> dict[str, str]:
    """Figures the platform's Tcl reads, all from probefabric.template."""
    return {"PF_TRACK": f"{T.TRACK:g}", "PF_SITE_W": f"{T.SITE_W:g}", "PF_ROW_H": f"{T.ROW_H:.2f}",
            "PF_RAIL_W": f"{T.RAIL_M1_W:g}", "PF_TAP_DISTANCE": f"{T.TAP_DISTANCE:g}"}


# --- library views -----------------------------------------------------------------

def cell_lef(name: str) -> Path:
    return ROOT / "cells" / name / f"{name}.lef"


def orfs_liberty() -> Path:
    """The Liberty ORFS places and routes against: the spec's ORFS corner."""
    spec = block_spec.load(check_library=False)
    return spec.corners[spec.orfs_corner].liberty


def block_cell_problems(v: Path = BLOCK_VERILOG) -> list[str]:
    """Cells the block's Verilog instantiates that are not logic cells of the library."""
    used = sorted({c for _, c, _ in read_verilog(v).insts})
    return [f"{v}: {c} is not a logic cell of the library (cells: {', '.join(LOGIC_CELLS)}; a cell "
            f"folder needs its stick file)" for c in used if c not in LOGIC_CELLS]


def library_views() -> dict[str, object]:
    """Our tech LEF (the SITE), cell LEFs and Liberty; a missing one is named, and so is
    a cell of the block's Verilog that the library does not hold."""
    bad = block_cell_problems()
    if bad:
        raise FlowError("; ".join(bad))
    lib = orfs_liberty()
    need = [TECH_SITE_LEF, lib] + [cell_lef(c) for c in LOGIC_CELLS + PHYSICAL_CELLS]
    missing = [str(p) for p in need if not p.exists()]
    if missing:
        raise FlowError("missing library views (write them with probefabric.lef / probefabric.liberty): "
                        + ", ".join(missing))
    text = Path(lib).read_text()
    unlisted = [c for c in LOGIC_CELLS + PHYSICAL_CELLS if not re.search(rf'^\s*cell \("?{c}"?\)', text, re.M)]
    if unlisted:
        raise FlowError(f"{lib} has no cell {', '.join(unlisted)}: regenerate it (`make lib`)")
    return {"tech": TECH_SITE_LEF, "lib": lib,
            "lefs": [cell_lef(c) for c in LOGIC_CELLS + PHYSICAL_CELLS]}


def _lef_body(text: str) -> str:
    """A LEF's statements minus its header and END LIBRARY (to merge files)."""
    text = re.sub(r"^\s*(VERSION|BUSBITCHARS|DIVIDERCHAR|NAMESCASESENSITIVE)\b[^;]*;\s*$", "", text, flags=re.M)
    text = re.sub(r"^\s*UNITS\b.*?^\s*END UNITS\s*$", "", text, flags=re.M | re.S)
    text = re.sub(r"^\s*END LIBRARY\s*$", "", text, flags=re.M)
    return text.strip() + "\n"


def _site_block(text: str) -> str:
    m = re.search(rf"^\s*SITE\s+{T.SITE_NAME}\b.*?^\s*END\s+{T.SITE_NAME}\s*$", text, re.M | re.S)
    if not m:
        raise FlowError(f"{TECH_SITE_LEF} defines no SITE {T.SITE_NAME}")
    return m.group(0).strip() + "\n"


# --- 1. platform ---------------------------------------------------------------------

def build_platform(out: Path | None = None) -> Path:
    """build/flow/platform/probefabric: sky130hd copied, then pointed at our cells."""
    views = library_views()
    src = flow_home() / "platforms" / "sky130hd"
    plat = Path(out or flow_build() / "platform" / PLATFORM)
    if plat.exists():
        shutil.rmtree(plat)
    shutil.copytree(src, plat, symlinks=False)
    for old, new in RENAMED.items():                      # keep sky130hd.lyp: the .lyt names it
        (plat / old).rename(plat / new)
    for f in PLATFORM_SRC.iterdir():
        if f.is_file():
            shutil.copyfile(f, plat / f.name)
    # the hd cells go: no hd LEF, Liberty or GDS may leak into the block
    for d in ("lef", "lib", "gds"):
        shutil.rmtree(plat / d)
        (plat / d).mkdir()
    # tech LEF: the kit's layers and vias plus our SITE
    tlef = (src / "lef" / "sky130_fd_sc_hd.tlef").read_text()
    site = _site_block(Path(views["tech"]).read_text())
    end = tlef.rstrip().rfind("END LIBRARY")
    (plat / "lef" / f"{PLATFORM}.tlef").write_text(tlef[:end] + "\n" + site + "\nEND LIBRARY\n")
    merged = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    merged += [_lef_body(Path(p).read_text()) for p in views["lefs"]]
    (plat / "lef" / f"{PLATFORM}_merged.lef").write_text("\n".join(merged) + "END LIBRARY\n")
    shutil.copyfile(views["lib"], plat / "lib" / Path(views["lib"]).name)
    for c in LOGIC_CELLS + PHYSICAL_CELLS:                 # the cells' GDS build artifacts
        shutil.copyfile(artifacts.require(artifacts.gds(c)), plat / "gds" / f"{c}.gds")
    return plat


# --- 2. ORFS -------------------------------------------------------------------------------

@dataclass
class FlowRun:
    platform: Path
    work: Path
    results: Path
    reports: Path
    logs: Path
    seconds: float
    log: Path
    sdc: Path                 # the SDC ORFS ran with (the spec's ORFS corner)

    @property
    def gds(self) -> Path:
        return self.results / "6_final.gds"

    def file(self, name: str) -> Path:
        return self.results / name


def cts_leaf_fanout(spec: block_spec.BlockSpec | None = None, v: Path = BLOCK_VERILOG) -> int:
    """How many register clock pins one clock-tree leaf may drive: at every corner of the
    spec, as many of the block's largest clock pin (Liberty) as fit in the spec's
    max_capacitance, and never more than its max_fanout.  Why: TritonCTS splits its H-tree
    until a leaf holds at most the design's max fanout (CTS-0032), and a leaf of the
    spec's max_fanout (10) saff_ccmos_1 (8.4 fF each) is 84 fF, over the 30 fF limit;
    its own sink clustering does not start on a tree this small (24 sinks)."""
    spec = spec or block_spec.load(check_library=False)
    used = sorted({c for _, c, _ in read_verilog(v).insts})
    flops = [c for c in used if sim.flip_flop(c)]
    if not flops:
        return 0
    n = []
    for c in spec.corners.values():
        lib = liberty.read(c.liberty)
        pin = max(liberty.pin_cap(lib, f, sim.flip_flop(f).clock) for f in flops)
        n.append(min(int(c.max_capacitance_pf // pin), spec.max_fanout))
    if min(n) < 1:
        raise FlowError(f"{spec.path}: one clock pin of {', '.join(flops)} exceeds max_capacitance")
    return min(n)


def orfs_env(plat: Path, work: Path, sdc: Path) -> dict[str, str]:
    env = dict(os.environ)
    env.update(pf_env())
    spec = block_spec.load(check_library=False)
    env["PF_CTS_LEAF_FANOUT"] = str(cts_leaf_fanout(spec))
    env["PF_MAX_FANOUT"] = str(spec.max_fanout)
    env.update({"PF_PLATFORM_DIR": str(plat), "PF_BLOCK_DIR": str(BLOCK_SRC), "PF_SDC_FILE": str(sdc),
                "PF_LIBERTY": orfs_liberty().name, "PF_CLOCK_BUFFER": CLOCK_BUFFER, "WORK_HOME": str(work),
                "FLOW_VARIANT": FLOW_VARIANT, "OR_SEED": str(OR_SEED), "NUM_CORES": str(NUM_CORES),
                "TMPDIR": "/tmp"})
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    return env


def run_orfs(target: str = "finish", out: Path | None = None) -> FlowRun:
    """A fresh platform and work folder, the SDC of the spec's ORFS corner, then
    ORFS `make <target>` on pf_block."""
    base = Path(out or flow_build())
    spec = block_spec.load()
    plat = build_platform(base / "platform" / PLATFORM)
    work = base / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    sdc = block_spec.write_sdc(spec, spec.orfs_corner, base / "sdc")
    log = base / "orfs.log"
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={BLOCK_SRC / 'config.mk'}",
           f"WORK_HOME={work}", f"FLOW_VARIANT={FLOW_VARIANT}", f"NUM_CORES={NUM_CORES}", f"OR_SEED={OR_SEED}", target]
    t0 = time.monotonic()
    with open(log, "w") as fh:
        res = subprocess.run(cmd, cwd=base, env=orfs_env(plat, work, sdc), stdout=fh, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t0
    sub = Path(PLATFORM) / TOP / FLOW_VARIANT
    fr = FlowRun(plat, work, work / "results" / sub, work / "reports" / sub, work / "logs" / sub, seconds, log, sdc)
    if res.returncode != 0:
        raise FlowError(f"ORFS `make {target}` failed (rc={res.returncode}); see {log}:\n"
                        + log.read_text()[-3000:])
    return fr


# --- 3. sign-off -----------------------------------------------------------------------------

def gds_pins_to_drawing(src: Path, dst: Path) -> Path:
    """The flow writes the block's pin shapes on datatype 16 only; the kit's KLayout
    deck checks drawing (20).  Copy every x/16 shape to x/20 (pin shapes stay)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype == 16:
            to = ly.layer(info.layer, 20)
            for c in ly.each_cell():
                c.shapes(to).insert(c.shapes(li))
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def openroad(script: str, cwd: Path, name: str) -> str:
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script + "\nputs PF_OPENROAD_DONE\nexit\n")
    res = subprocess.run([kit.tool("openroad"), "-no_init", "-exit", str(tcl)], cwd=cwd, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    out = res.stdout + res.stderr
    (cwd / f"{name}.log").write_text(out)
    if res.returncode != 0 or "PF_OPENROAD_DONE" not in out:
        raise FlowError(f"openroad script {tcl} failed; see {cwd / (name + '.log')}:\n{out[-2000:]}")
    return out


def routed_verilog(fr: FlowRun, cwd: Path) -> Path:
    """The routed netlist with supply connections, written from 6_final.odb."""
    out = Path(cwd).resolve() / f"{TOP}_routed_pg.v"
    openroad(f"read_db {fr.file('6_final.odb')}\nwrite_verilog -include_pwr_gnd {out}\n", cwd, "write_verilog")
    return out


# a tiny reader for OpenROAD's flat structural Verilog
_ID = r"(?:\\\S+|[A-Za-z_][\w$]*)"


def _net(tok: str) -> str:
    tok = tok.strip()
    return tok[1:].strip() if tok.startswith("\\") else tok


@dataclass
class Netlist:
    top: str
    ports: list[str] = field(default_factory=list)                  # bits, e.g. yt[3]
    insts: list[tuple[str, str, dict[str, str]]] = field(default_factory=list)   # (name, cell, pin->net)


def read_verilog(path: Path) -> Netlist:
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    m = re.search(rf"module\s+({_ID})\s*\((.*?)\)\s*;(.*?)endmodule", text, re.S)
    if not m:
        raise FlowError(f"{path}: no module")
    nl = Netlist(_net(m.group(1)))
    body = m.group(3)
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    for s in stmts:
        d = re.match(r"^(input|output|inout)\s*(\[(\d+):(\d+)\])?\s*(.*)$", s, re.S)
        if d:
            names = [_net(n) for n in d.group(5).split(",")]
            for n in names:
                if d.group(2):
                    hi, lo = int(d.group(3)), int(d.group(4))
                    nl.ports += [f"{n}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)]
                else:
                    nl.ports.append(n)
            continue
        if re.match(r"^(wire|assign|reg|supply0|supply1)\b", s):
            if s.startswith("assign"):
                raise FlowError(f"{path}: assign statements are not handled: {s}")
            continue
        i = re.match(rf"^({_ID})\s+({_ID})\s*\((.*)\)$", s, re.S)
        if not i:
            raise FlowError(f"{path}: cannot read statement: {s[:200]}")
        pins = {p: _net(n) for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", i.group(3))}
        nl.insts.append((_net(i.group(2)), i.group(1), pins))
    return nl


def _spice_name(n: str) -> str:
    return re.sub(r"[^\w\[\].$]", "_", n)


def schematic_netlist(v: Path, out: Path) -> tuple[Path, Netlist]:
    """The routed Verilog as a SPICE top cell, with each used cell's hdl21 subcircuit
    (and the subcircuits it instantiates).  An output pin left open (saff_nand_1's QB)
    gets a net of its own; any other pin left open is an error."""
    nl = read_verilog(v)
    used = sorted({c for _, c, _ in nl.insts})
    parts = [f"* {TOP}: routed netlist {v.name} with the hdl21 subcircuits of {', '.join(used)}\n"]
    orders: dict[str, list[str]] = {}
    outputs: dict[str, list[str]] = {}
    for c in used:
        sp = schematic.spice(c)
        m = re.search(rf"^\.SUBCKT\s+{re.escape(c)}\s*\n((?:\+[^\n]*\n)*)", sp, re.M | re.I)
        if not m:
            raise FlowError(f"hdl21 netlist of {c} has no .SUBCKT {c}")
        orders[c] = m.group(1).replace("+", " ").split()
        outputs[c] = sim.signal_pins(c)[1]
        parts.append(sp)
    lines = [f".SUBCKT {TOP} " + " ".join(_spice_name(p) for p in nl.ports)]
    for name, c, pins in nl.insts:
        open_ = [p for p in orders[c] if not pins.get(p)]
        missing = [p for p in open_ if p not in outputs[c]]
        if missing:
            raise FlowError(f"instance {name} ({c}) leaves pins unconnected in {v}: {missing}")
        nets = {p: pins[p] if p not in open_ else f"{name}.{p}.open" for p in orders[c]}
        lines.append(f"X{_spice_name(name)} " + " ".join(_spice_name(nets[p]) for p in orders[c]) + f" {c}")
    lines.append(".ENDS")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts) + "\n" + "\n".join(lines) + "\n.end\n")
    return out, nl


def extract_spef(fr: FlowRun, rules: Path, cwd: Path, name: str) -> tuple[Path, Path]:
    """OpenROAD (OpenRCX) extraction of 6_final.odb with the rules file `rules`.
    Returns the SPEF and the rules file that OpenROAD's own log says it read."""
    cwd = Path(cwd).resolve()
    spef = cwd / f"{TOP}.{name}.spef"
    out = openroad(f"read_db {fr.file('6_final.odb')}\n"
                   "define_process_corner -ext_model_index 0 X\n"
                   f"extract_parasitics -ext_model_file {rules}\n"
                   f"write_spef {spef}\n", cwd, f"extract_{name}")
    m = re.search(r"RCX-0435\]\s+Reading extraction model file\s+(\S+)", out)
    if not m or not spef.exists():
        raise FlowError(f"extraction with {rules} wrote no SPEF or named no rules file; see {cwd}/extract_{name}.log")
    return spef, Path(m.group(1))


# The checks one OpenSTA run judges, each named in a failure.
STA_CHECKS = ("timed_path", "check_setup", "warnings", "parasitics", "setup", "hold",
              "max_slew", "max_capacitance", "max_fanout")
NO_LIMIT = 1e29                     # OpenSTA's limit when none is set is about 1e30


def run_sta(fr: FlowRun, corner: str, cwd: Path, sdc: Path, spef: Path) -> dict[str, object]:
    """OpenSTA on the routed netlist with the Liberty of `corner`, `sdc` and `spef`.
    Reports worst setup and hold path (slack, arrival, required), the max slew,
    capacitance and fanout checks (violations, limit and slack at the worst pin),
    the library and units it used, the ports, and writes back the constraints it
    holds (write_sdc) for the comparison with the spec."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    lib = liberty.lib_path(corner)
    readback = cwd / "readback.sdc"
    script = f"""
read_liberty {lib}
read_verilog {fr.file('6_final.v')}
link_design {TOP}
read_sdc {sdc}
read_spef {spef}
set pf_lib [lindex [get_libs *] 0]
puts "PF_LIBRARY [get_name $pf_lib] [get_property $pf_lib filename]"
puts "PF_UNITS [sta::unit_scale time] [sta::unit_scale capacitance]"
foreach p [get_ports *] {{ puts "PF_PORT [get_full_name $p] [get_property $p direction]" }}
write_sdc -digits 9 {readback}
puts "PF_ANNOTATION_BEGIN"
report_parasitic_annotation -report_unannotated
puts "PF_ANNOTATION_END"
foreach pin [get_pins -hierarchical *] {{
  if {{ [get_property $pin direction] eq "output" && [$pin net] eq "NULL" }} {{
    puts "PF_OPEN_OUTPUT [get_full_name $pin]"
  }}
}}
puts "PF_CHECK_SETUP_BEGIN"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "PF_CHECK_SETUP_END"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap input_pins fanout}} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap input_pins fanout}} -digits 4
foreach mm {{max min}} {{
  set pe [lindex [find_timing_paths -path_delay $mm] 0]
  if {{ $pe ne "" }} {{
    puts "PF_PATH $mm [sta::format_time [$pe slack] 9] [sta::format_time [$pe data_arrival_time] 9] [sta::format_time [$pe data_required_time] 9]"
  }}
}}
report_check_types -max_slew -max_capacitance -max_fanout -verbose
puts "PF_VIOLATORS_BEGIN"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "PF_VIOLATORS_END"
foreach c {{slew capacitance fanout}} {{
  puts "PF_LIMIT max_$c [sta::max_${{c}}_violation_count] [sta::max_${{c}}_check_limit] [sta::max_${{c}}_check_slack]"
}}
puts "PF_CLOCK_PERIOD [get_property [get_clocks *] period]"
puts "PF_DONE"
exit
"""
    tcl = cwd / "sta.tcl"
    tcl.write_text(script)
    res = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], cwd=cwd,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = res.stdout + res.stderr
    (cwd / "sta.log").write_text(out)
    if "PF_DONE" not in out:
        raise FlowError(f"OpenSTA did not finish; see {cwd / 'sta.log'}:\n{out[-2000:]}")

    def between(tag: str) -> str:
        return out.split(f"PF_{tag}_BEGIN")[1].split(f"PF_{tag}_END")[0].strip()

    def tagged(tag: str) -> list[list[str]]:
        return [l.split()[1:] for l in out.splitlines() if l.startswith(f"PF_{tag} ")]

    paths = {f[0]: {"slack": float(f[1]), "arrival": float(f[2]), "required": float(f[3])} for f in tagged("PATH")}
    limits = {f[0]: {"violations": int(f[1]), "limit": float(f[2]), "slack": float(f[3])} for f in tagged("LIMIT")}
    for v in limits.values():                      # the worst pin's value: limit less slack
        v["worst"] = v["limit"] - v["slack"]
    annot = between("ANNOTATION")
    # drivers OpenSTA lists as unannotated, less the output pins left open (no net, nothing
    # to extract: saff_nand_1's QB); each partially annotated driver counts
    open_outputs = {f[0] for f in tagged("OPEN_OUTPUT")}
    counts = [int(n) for n in re.findall(r"Found (\d+) (?:partially )?unannotated drivers", annot)]
    listed = [l.strip() for l in annot.split("Found", 2)[1].splitlines()[1:]] if len(counts) == 2 else []
    unannotated = len([p for p in listed if p and p not in open_outputs]) + (counts[1] if len(counts) == 2 else 0)
    library = tagged("LIBRARY")[0]
    units = tagged("UNITS")[0]
    period = tagged("CLOCK_PERIOD")
    nan = {"slack": math.nan, "arrival": math.nan, "required": math.nan}
    warnings = [l for l in out.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    return {"corner": corner, "setup": paths.get("max", nan), "hold": paths.get("min", nan), "limits": limits,
            "period": float(period[0][0]) if period and period[0] else math.nan,
            "check_setup": between("CHECK_SETUP"), "warnings": warnings,
            "annotation": annot, "unannotated": unannotated if len(counts) == 2 else -1,
            "open_outputs": sorted(open_outputs),
            "violators": between("VIOLATORS"), "library": library[0], "liberty": Path(library[1]),
            "units": {"time": float(units[0]), "capacitance": float(units[1])},
            "ports": dict(tagged("PORT")), "readback": readback, "sdc": Path(sdc), "spef": Path(spef),
            "log": cwd / "sta.log", "has_path": "max" in paths and "min" in paths}


def sta_corner(fr: FlowRun, spec: block_spec.BlockSpec, corner: str, cwd: Path, spef: Path | None = None,
               extra_sdc: str = "") -> dict[str, object]:
    """STA of the routed block at one Liberty corner of `spec`: the corner's SDC from
    the spec (plus `extra_sdc`), parasitics extracted with the rules of the corner's
    RC corner (or the given `spef`), then OpenSTA."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    sdc = block_spec.write_sdc(spec, corner, cwd)
    if extra_sdc:
        with open(sdc, "a") as fh:
            fh.write(extra_sdc)
    rules = None
    if spef is None:
        spef, rules = extract_spef(fr, spec.rules(corner), cwd, spec.corners[corner].rc)
    s = run_sta(fr, corner, cwd, sdc, spef)
    s["rules"] = rules
    return s


def _fmt(x: float) -> str:
    return f"{x:.4g}"


def check_sta(s: dict) -> tuple[bool, str, dict]:
    """The one judge of an OpenSTA run (the sign-off step and its limit cases):
    setup and hold slack >= 0, no max slew / capacitance / fanout violation, every
    driver annotated, no check_setup finding or warning.  s['failed'] names the
    checks that failed (STA_CHECKS)."""
    failed: dict[str, str] = {}
    setup, hold, lim = s["setup"], s["hold"], s["limits"]
    if not s["has_path"] or not (math.isfinite(setup["slack"]) and math.isfinite(hold["slack"])):
        failed["timed_path"] = "no timed setup and hold path"
    if s["check_setup"]:
        failed["check_setup"] = "check_setup: " + s["check_setup"].replace("\n", " | ")[:200]
    if s["warnings"]:
        failed["warnings"] = "warnings: " + " | ".join(s["warnings"])[:200]
    if s["unannotated"] != 0:
        failed["parasitics"] = f"{s['unannotated']} drivers without parasitics"
    if setup["slack"] < 0:
        failed["setup"] = f"setup slack {_fmt(setup['slack'])} ns"
    if hold["slack"] < 0:
        failed["hold"] = f"hold slack {_fmt(hold['slack'])} ns"
    for c in ("max_slew", "max_capacitance", "max_fanout"):
        v = lim.get(c)
        if v is None or not 0 < v["limit"] < NO_LIMIT:
            failed[c] = f"{c}: no limit"
        elif v["violations"] > 0 or v["slack"] < 0:
            # by the worst slack's sign too: OpenSTA counts a slack within 1e-15 (SI
            # units, so 1 fF) of zero as met, and a cap 1 % over a 7 fF limit is less
            failed[c] = (f"{c}: worst {_fmt(v['worst'])} over the limit {_fmt(v['limit'])} "
                         f"({v['violations']} violations counted by OpenSTA)")
    s["failed"] = list(failed)
    fig = f"{s['corner']}: setup {_fmt(setup['slack'])} ns at a {s['period']:g} ns clock, hold {_fmt(hold['slack'])} ns"
    parts = [f"{c.split('_', 1)[1]} {_fmt(lim[c]['worst'])}/{_fmt(lim[c]['limit'])}" for c in
             ("max_slew", "max_capacitance", "max_fanout") if c in lim]
    if parts:
        fig += "; worst/limit " + ", ".join(parts)
    if failed:
        fig += "; FAILED " + "; ".join(failed.values())
    return not failed, fig, s


def check_constraints(spec: block_spec.BlockSpec, s: dict) -> tuple[bool, str, list[str]]:
    """What the STA run held (OpenSTA's write_sdc, its library, the extraction's
    rules file) against the spec: every value, and the Liberty / RC pair."""
    w = block_spec.read_written_sdc(s["readback"])
    bad = block_spec.compare(spec, s["corner"], w, s["ports"], s["units"])
    bad += block_spec.corner_problems(spec, s["corner"], {"liberty": s["liberty"], "library": s["library"],
                                                          "rules": s["rules"]})
    n = len(w.input_delays) + len(w.output_delays) + len(w.loads) + len(w.drives) + len(w.derates) \
        + sum(len(v) for v in w.limits.values()) + len(w.clocks)
    fig = (f"{s['corner']}: {n} constraint values read back through OpenSTA agree with {spec.path.name}; "
           f"Liberty {s['liberty'].name}, RC rules {Path(str(s['rules'])).name}")
    if bad:
        fig = f"{s['corner']}: {len(bad)} mismatches with {spec.path.name}: " + " | ".join(bad)[:400]
    return not bad, fig, bad


@dataclass
class Placement:
    die: tuple[float, float, float, float]
    rows: list[tuple[float, float, float]]                 # (y, x0, x1)
    comps: list[tuple[str, str, float, float, str]]        # (name, cell, x, y, orient)


def read_def(path: Path) -> Placement:
    text = Path(path).read_text()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    d = [float(v) / dbu for v in re.search(r"DIEAREA\s*\(\s*(\S+)\s+(\S+)\s*\)\s*\(\s*(\S+)\s+(\S+)\s*\)", text).groups()]
    rows = []
    for m in re.finditer(r"^ROW\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+DO\s+(\d+)\s+BY\s+\d+\s+STEP\s+(\S+)", text, re.M):
        x0, y, n, step = float(m.group(2)) / dbu, float(m.group(3)) / dbu, int(m.group(4)), float(m.group(5)) / dbu
        rows.append((y, x0, x0 + n * step))
    comps = []
    sect = text.split("COMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    for m in re.finditer(r"-\s+(\S+)\s+(\S+)\s+[^;]*?\+\s+(?:PLACED|FIXED)\s+\(\s*(\S+)\s+(\S+)\s*\)\s+(\w+)", sect):
        comps.append((m.group(1), m.group(2), float(m.group(3)) / dbu, float(m.group(4)) / dbu, m.group(5)))
    return Placement(tuple(d), rows, comps)


def cell_widths() -> dict[str, float]:
    return {c: cells.layout(c).width for c in LOGIC_CELLS + PHYSICAL_CELLS}


def _diffusions(cell: str, layer: str) -> list[tuple[float, float, float, float]]:
    """The cell's `layer` rectangles ('diff' or 'tap') in its own coordinates."""
    return [tuple(r) for r in cells.layout(cell).shapes.get(layer, [])]


def _placed(r, x: float, y: float, w: float, orient: str):
    """A cell-local rectangle at placement (x, y, orient) of a cell w wide, ROW_H high."""
    x0, y0, x1, y1 = r
    if orient in ("FN", "S"):                    # mirrored about the y axis
        x0, x1 = w - x1, w - x0
    if orient in ("FS", "S"):                    # mirrored about the x axis
        y0, y1 = T.ROW_H - y1, T.ROW_H - y0
    return (x + x0, y + y0, x + x1, y + y1)


def _point_rect(px: float, py: float, r) -> float:
    return math.hypot(max(r[0] - px, 0.0, px - r[2]), max(r[1] - py, 0.0, py - r[3]))


def tap_check(pl: Placement) -> tuple[bool, str, dict[str, float]]:
    """The taps as the datasheet states them (tapcell -distance TAP_DISTANCE): in each
    row a tap every 2 x TAP_DISTANCE at most, rows checkerboarded, so that every
    diffusion of every logic cell is within TAP_DISTANCE, horizontally, of the tap
    diffusion of a tap in its own row or a neighbouring one; and -- the rule that
    spacing serves, LU.2 -- every diffusion corner closer than LU_MAX_DIST to a tap."""
    w = cell_widths()
    rows = sorted(y for y, _, _ in pl.rows)
    row_of = {round(y, 3): i for i, y in enumerate(rows)}
    taps_in: dict[int, list[tuple]] = {i: [] for i in range(len(rows))}
    tap_x: dict[int, list[float]] = {i: [] for i in range(len(rows))}
    problems: list[str] = []
    for n, c, x, y, o in pl.comps:
        if c == TAP_CELL:
            i = row_of.get(round(y, 3))
            if i is None:
                problems.append(f"tap {n} is on no row")
                continue
            taps_in[i] += [_placed(r, x, y, w[c], o) for r in _diffusions(c, "tap")]
            tap_x[i].append(x)
    ntaps = sum(len(v) for v in tap_x.values())
    max_gap = 0.0
    for xs in tap_x.values():
        xs.sort()
        max_gap = max([max_gap] + [b - a for a, b in zip(xs, xs[1:])])
    if max_gap > 2 * T.TAP_DISTANCE + 1e-6:
        problems.append(f"taps {max_gap:.2f} um apart in a row (> {2 * T.TAP_DISTANCE:g})")
    worst_h, worst_lu = 0.0, 0.0
    for n, c, x, y, o in pl.comps:
        if c not in LOGIC_CELLS:
            continue
        i = row_of.get(round(y, 3))
        if i is None:
            problems.append(f"{n} is on no row")
            continue
        near = [t for j in (i - 1, i, i + 1) for t in taps_in.get(j, [])]
        if not near:
            problems.append(f"{n}: no tap in its row or the rows beside it")
            continue
        for d in (_placed(r, x, y, w[c], o) for r in _diffusions(c, "diff")):
            h = max(min(max(t[0] - px, 0.0, px - t[2]) for t in near) for px in (d[0], d[2]))
            lu = max(min(_point_rect(px, py, t) for t in near) for px in (d[0], d[2]) for py in (d[1], d[3]))
            worst_h, worst_lu = max(worst_h, h), max(worst_lu, lu)
            if h > T.TAP_DISTANCE + 1e-6:
                problems.append(f"{n}: diffusion {h:.2f} um from a tap (> {T.TAP_DISTANCE:g})")
            if lu >= T.LU_MAX_DIST:
                problems.append(f"{n}: diffusion {lu:.2f} um from a tap (LU.2: < {T.LU_MAX_DIST:g})")
    if ntaps == 0:
        problems.insert(0, "no taps")
    fig = (f"{ntaps} taps in {len(rows)} rows, widest in-row gap {max_gap:.2f} um (<= {2 * T.TAP_DISTANCE:g}); "
           f"diffusion to tap at most {worst_h:.2f} um across (<= {T.TAP_DISTANCE:g}), {worst_lu:.2f} um "
           f"corner to tap (LU.2 < {T.LU_MAX_DIST:g})")
    if problems:
        fig += "; " + "; ".join(dict.fromkeys(problems[:5]))
    return not problems, fig, {"taps": ntaps, "max_gap": max_gap, "worst": worst_h, "worst_lu": worst_lu}


# Each check: (ok, figure, details).  Standalone, so the tests can also feed them
# a broken input and see them fail.

def check_drc_magic(gds: Path, cwd: Path, top: str = TOP) -> tuple[bool, str, dict[str, int]]:
    errs = magic.drc(gds, top, cwd)
    n = sum(errs.values())
    return n == 0, f"{n} errors" + (": " + "; ".join(f"{v} x {k}" for k, v in errs.items())[:300] if n else ""), errs


def check_drc_klayout(gds: Path, cwd: Path, top: str = TOP) -> tuple[bool, str, dict[str, int]]:
    cwd = Path(cwd)
    pins20 = gds_pins_to_drawing(gds, cwd / f"{top}_pins20.gds")
    errs = klayout_drc.run(pins20, top, cwd)
    n = sum(errs.values())
    return n == 0, f"{n} items" + (": " + "; ".join(f"{v} x {k}" for k, v in errs.items())[:300] if n else ""), errs


def check_lvs(layout_spice: Path, schem_spice: Path, cwd: Path, top: str = TOP) -> tuple[bool, str, object]:
    res = lvs.compare(layout_spice, top, schem_spice, top, cwd)
    return res.ok, f"{res.reason} ({res.report})", res


@dataclass
class BlockReport:
    flow: FlowRun | None = None
    results: list[StepResult] = field(default_factory=list)
    figures: dict[str, object] = field(default_factory=dict)
    paths: dict[str, Path] = field(default_factory=dict)
    placement: Placement | None = None

    def result(self, step: str) -> StepResult:
        for r in self.results:
            if r.step == step:
                return r
        raise KeyError(f"no step {step}: {[r.step for r in self.results]}")


def _guard(rep: BlockReport, step: str, fn) -> None:
    """Run one check; a crash is that check's FAIL, not the end of the others."""
    try:
        ok, fig, detail = fn()
        rep.figures[step] = detail
    except Exception as e:          # noqa: BLE001 - reported as the step's failure
        ok, fig = False, f"{type(e).__name__}: {e}".splitlines()[0][:300]
    rep.results.append(StepResult(step, ok, fig))


def block_figures(pl: Placement) -> dict[str, object]:
    w = cell_widths()
    counts: dict[str, int] = {}
    for _, c, *_ in pl.comps:
        counts[c] = counts.get(c, 0) + 1
    core = sum((x1 - x0) * T.ROW_H for _, x0, x1 in pl.rows)
    logic_area = sum(counts.get(c, 0) * w[c] * T.ROW_H for c in LOGIC_CELLS)
    std_area = logic_area + counts.get(TAP_CELL, 0) * w[TAP_CELL] * T.ROW_H
    d = pl.die
    return {"instances": counts, "logic_instances": sum(counts.get(c, 0) for c in LOGIC_CELLS),
            "rows": len(pl.rows), "die_um": (round(d[2] - d[0], 3), round(d[3] - d[1], 3)),
            "core_area_um2": core, "logic_area_um2": logic_area, "utilization": std_area / core if core else 0.0}


def run_block() -> BlockReport:
    """ORFS on pf_block, then each sign-off check as its own StepResult."""
    rep = BlockReport()
    try:
        kit.check_kit()
        spec = block_spec.load()
    except Exception as e:          # noqa: BLE001
        rep.results.append(StepResult("block.spec", False, f"{type(e).__name__}: {e}".splitlines()[0][:300]))
        return rep
    rep.results.append(StepResult("block.spec", True, f"{spec.path.relative_to(ROOT)}: corners "
                                  f"{', '.join(f'{n} (RC {c.rc})' for n, c in spec.corners.items())}; "
                                  f"limits inside each Liberty's tables"))
    try:
        fr = run_orfs("finish")
    except Exception as e:          # noqa: BLE001
        rep.results.append(StepResult("block.orfs", False, f"{type(e).__name__}: {e}".splitlines()[0][:300]))
        return rep
    rep.flow = fr
    rep.figures["orfs_seconds"] = fr.seconds
    ok = fr.gds.exists()
    rep.results.append(StepResult("block.orfs", ok, f"6_final.gds in {fr.seconds:.0f} s on {NUM_CORES} cores"
                                  if ok else f"no {fr.gds}"))
    if not ok:
        return rep
    rep.paths["gds"] = fr.gds

    pl = read_def(fr.file("6_final.def"))
    rep.placement = pl
    f = block_figures(pl)
    rep.figures.update(f)
    n = f["instances"]
    rep.results.append(StepResult("block.instances", f["logic_instances"] >= MIN_INSTANCES,
                                  f"{f['logic_instances']} logic cells (>= {MIN_INSTANCES}), {n.get(TAP_CELL, 0)} taps, "
                                  f"{n.get(FILL_CELL, 0)} fills; die {f['die_um'][0]:.2f} x {f['die_um'][1]:.2f} um, "
                                  f"utilization {100 * f['utilization']:.1f} %"))
    _guard(rep, "block.taps", lambda: tap_check(pl))
    _guard(rep, "block.drc.magic", lambda: check_drc_magic(fr.gds, run_dir("block", "drc_magic")))
    _guard(rep, "block.drc.klayout", lambda: check_drc_klayout(fr.gds, run_dir("block", "drc_klayout")))

    def do_lvs():
        d = run_dir("block", "lvs")
        rep.paths["layout_spice"] = magic.extract(fr.gds, TOP, d / "extract")
        v = routed_verilog(fr, d)
        rep.paths["schematic_spice"], _ = schematic_netlist(v, d / f"{TOP}_schematic.spice")
        return check_lvs(rep.paths["layout_spice"], rep.paths["schematic_spice"], d / "netgen")
    _guard(rep, "block.lvs", do_lvs)
    for corner in spec.corners:
        def do_sta(corner=corner):
            return check_sta(sta_corner(fr, spec, corner, run_dir("block", "sta", corner)))
        _guard(rep, f"block.sta.{corner}", do_sta)
        run = rep.figures.get(f"block.sta.{corner}")
        if run is None:
            rep.results.append(StepResult(f"block.sdc.{corner}", False, "no STA run to read back"))
        else:
            _guard(rep, f"block.sdc.{corner}", lambda run=run: check_constraints(spec, run))
    return rep


def report_path() -> Path:
    """build/block/report.json: the block's verdicts, figures and the flow's paths."""
    return artifacts.block_dir() / "report.json"


# The report's JSON: a path is {"__path__": str}, the LVS verdict {"__lvs__": {...}}, so
# that the tests read back what the checks returned (tuples become lists).
def _encode(x):
    if isinstance(x, Path):
        return {"__path__": str(x)}
    if isinstance(x, lvs.LvsResult):
        return {"__lvs__": {f.name: _encode(getattr(x, f.name)) for f in dataclasses.fields(x)}}
    if isinstance(x, dict):
        return {str(k): _encode(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_encode(v) for v in x]
    if x is None or isinstance(x, (str, int, float, bool)):
        return x
    raise TypeError(f"the block report cannot hold a {type(x).__name__}: {x!r}")


def _decode(d: dict):
    if set(d) == {"__path__"}:
        return Path(d["__path__"])
    if set(d) == {"__lvs__"}:
        return lvs.LvsResult(**d["__lvs__"])
    return d


def save_report(rep: BlockReport, path: Path | None = None) -> Path:
    """The report as JSON, written atomically."""
    data = {"results": [dataclasses.asdict(r) for r in rep.results], "figures": _encode(rep.figures),
            "paths": _encode(rep.paths),
            "flow": None if rep.flow is None else _encode({f.name: getattr(rep.flow, f.name)
                                                           for f in dataclasses.fields(rep.flow)})}
    return artifacts.write_json(Path(path or report_path()), data)


def load_report(path: Path | None = None) -> BlockReport:
    """The block's report as `make block` wrote it, its placement read back from the routed
    DEF; a missing or garbled report (or a missing DEF) is an ArtifactError."""
    import json
    path = Path(path or report_path())
    artifacts.read_json(path, ("results", "figures", "paths", "flow"))
    data = json.loads(path.read_text(), object_hook=_decode)
    try:
        rep = BlockReport(results=[StepResult(**r) for r in data["results"]], figures=data["figures"],
                          paths=dict(data["paths"]))
        if data["flow"] is not None:
            rep.flow = FlowRun(**data["flow"])
            if not isinstance(rep.flow.results, Path):
                raise TypeError(f"the flow's results folder is {rep.flow.results!r}")
            rep.placement = read_def(artifacts.require(rep.flow.file("6_final.def")))
    except (TypeError, KeyError, ValueError, AttributeError) as e:
        raise artifacts.ArtifactError(f"{path}: not a block report ({type(e).__name__}: {e})") from None
    return rep


def main(argv: list[str] | None = None) -> int:
    """`make block`: run it, write its report, print one line per step, exit 1 on any failure."""
    rep = run_block()
    save_report(rep)
    for r in rep.results:
        print(r.line())
    f = rep.figures
    if "orfs_seconds" in f:
        print(f"  ORFS {f['orfs_seconds']:.0f} s (NUM_CORES={NUM_CORES}, OR_SEED={OR_SEED})")
    if "instances" in f:
        print(f"  cells {f['instances']}, die {f['die_um'][0]:.2f} x {f['die_um'][1]:.2f} um, "
              f"core {f['core_area_um2']:.1f} um2, utilization {100 * f['utilization']:.1f} %")
    return 0 if rep.results and all(r.ok for r in rep.results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
