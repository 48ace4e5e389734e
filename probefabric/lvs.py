"""netgen LVS of Magic's extraction against the hdl21 schematic.

netgen exits 0 on every outcome and says "match uniquely" even with property
errors, so the verdict is read from its JSON: no bad nets, no bad elements,
no property errors, every pin matched, and the final line says so.
"""
from __future__ import annotations

import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit


@dataclass
class LvsResult:
    ok: bool
    reason: str
    report: Path


def compare(layout_spice: Path, layout_top: str, schem_spice: Path, schem_top: str, cwd: Path) -> LvsResult:
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    report = cwd / "lvs.txt"
    res = subprocess.run([kit.tool("netgen"), "-batch", "lvs", f"{Path(layout_spice).resolve()} {layout_top}",
                          f"{Path(schem_spice).resolve()} {schem_top}", str(kit.netgen_setup()), str(report), "-json"],
                         cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (cwd / "netgen.log").write_text(res.stdout + res.stderr)
    jpath = report.with_suffix(".json")
    if not report.exists() or not jpath.exists():
        return LvsResult(False, f"netgen wrote no report; see {cwd / 'netgen.log'}", report)
    text = report.read_text()
    top = json.loads(jpath.read_text())[-1]
    if "has no elements and/or nodes" in text:
        # a cell with no devices (tap, fill): netgen compares the pin lists only
        pins = top.get("pins") or [[], []]
        ok = "Cell pin lists are equivalent." in text and sorted(pins[0]) == sorted(pins[1])
        return LvsResult(ok, "no devices; pin lists equivalent" if ok else "pin lists differ", report)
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
    pins = top.get("pins") or [[], []]
    if any("(no matching pin)" in p for side in pins for p in side):
        reasons.append("unmatched pins")
    return LvsResult(not reasons, "; ".join(reasons) or "circuits match uniquely", report)
