"""netgen LVS of Magic's extraction against the hdl21 schematic.

netgen exits 0 on every outcome and says "match uniquely" even with property
errors, so the verdict is read from its JSON: no bad nets, no bad elements,
no property errors, every pin matched, and the final line says so.

The kit's setup file gives MOSFET W and L a 1 % tolerance; we run it through our own
setup (setup_tcl) that caps every tolerance it sets at TOLERANCE, so a one-grid-step
W or L error is a property error on every device we draw.
"""
from __future__ import annotations

import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

# netgen compares a double property relatively: its report gives delta=0.673% for W 0.74
# against 0.745, the difference over the mean.  A one-grid-step (0.005 um) error on a total
# width W (parallel devices are merged, {w add}) is thus about 0.005 / W, which the kit's
# 1 % lets through for any W over 0.5 um (the pfet's 0.74 -> 0.745 passes it).
# Our layouts are drawn on the 0.005 um grid, the hdl21 schematics carry exact W/L and
# Magic writes W/L as multiples of its 0.005 um unit, so a real cell matches with no
# difference at all.  1e-4 catches one grid step with a factor-2 margin up to
# W = 0.005 / 2e-4 = 25 um total per device model in a cell (test_lvs.py,
# test_tolerance_covers_every_device, holds every cell to that), and sits orders of
# magnitude above the float rounding of parsing "0.42" on both sides.
TOLERANCE = 1e-4

_SETUP = """\
# probefabric netgen setup, written by probefabric/lvs.py: the kit's setup file, with
# every property tolerance it sets capped at {tol} (see lvs.TOLERANCE for why).
# netgen runs a setup file line by line and only reports a failing line, so an error
# inside the kit's file is re-raised here and lvs.compare() fails on it.
rename ::netgen::property ::netgen::probefabric_kit_property
proc ::netgen::property {{args}} {{
    if {{[lindex $args 1] eq "tolerance"}} {{
        set capped {{}}
        foreach pair [lrange $args 2 end] {{
            lassign $pair key value
            lappend capped [list $key [expr {{min($value, {tol})}}]]
        }}
        set args [concat [lrange $args 0 1] $capped]
    }}
    ::netgen::probefabric_kit_property {{*}}$args
}}
set probefabric_status [catch {{source {{{kit}}}}} probefabric_msg]
rename ::netgen::property {{}}
rename ::netgen::probefabric_kit_property ::netgen::property
if {{$probefabric_status}} {{error "{kit}: $probefabric_msg"}}
"""


def setup_tcl(path: Path) -> Path:
    """Write our netgen setup file (the kit's, tolerances capped at TOLERANCE) to `path`."""
    path = Path(path)
    path.write_text(_SETUP.format(tol=TOLERANCE, kit=kit.netgen_setup()))
    return path


@dataclass
class LvsResult:
    ok: bool
    reason: str
    report: Path
    layout: Path        # the two netlists compared
    schematic: Path


def compare(layout_spice: Path, layout_top: str, schem_spice: Path, schem_top: str, cwd: Path) -> LvsResult:
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    layout_spice, schem_spice = Path(layout_spice).resolve(), Path(schem_spice).resolve()
    report = cwd / "lvs.txt"
    setup = setup_tcl(cwd / "setup.tcl")

    def result(ok: bool, reason: str) -> LvsResult:
        return LvsResult(ok, reason, report, layout_spice, schem_spice)

    res = subprocess.run([kit.tool("netgen"), "-batch", "lvs", f"{layout_spice} {layout_top}",
                          f"{schem_spice} {schem_top}", str(setup), str(report), "-json"],
                         cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = res.stdout + res.stderr
    (cwd / "netgen.log").write_text(log)
    if "errors reading the setup file" in log:
        return result(False, f"netgen setup file failed; see {cwd / 'netgen.log'}")
    jpath = report.with_suffix(".json")
    if not report.exists() or not jpath.exists():
        return result(False, f"netgen wrote no report; see {cwd / 'netgen.log'}")
    text = report.read_text()
    top = json.loads(jpath.read_text())[-1]
    pins = top.get("pins") or [[], []]
    # A pin one side lacks shows as "(no matching pin)" in the report's pin table; for an
    # unconnected pin netgen still says "Cell pin lists are equivalent." and leaves it out
    # of the JSON, so the table is read too.
    unmatched = "(no matching pin)" in text or any("(no matching pin)" in p for side in pins for p in side)
    if "has no elements and/or nodes" in text:
        # a cell with no devices (tap, fill): netgen compares the pin lists only
        ok = "Cell pin lists are equivalent." in text and sorted(pins[0]) == sorted(pins[1]) and not unmatched
        return result(ok, "no devices; pin lists equivalent" if ok else "pin lists differ")
    reasons = []
    if "Final result: Circuits match uniquely." not in text:
        reasons.append("final result is not a unique match")
    if "property errors" in text or top.get("properties"):
        reasons.append("property errors")
    if "do not match" in text:
        reasons.append("netlists do not match")
    if top.get("badnets"):
        reasons.append(f"{len(top['badnets'])} bad nets")
    if top.get("badelements"):
        reasons.append(f"{len(top['badelements'])} bad elements")
    if unmatched:
        reasons.append("unmatched pins")
    return result(not reasons, "; ".join(reasons) or "circuits match uniquely")
