"""netgen LVS of Magic's extraction against the hdl21 schematic.

netgen exits 0 on every outcome and says "match uniquely" even with property
errors, so the verdict is read from its JSON: no bad nets, no bad elements,
no property errors, every pin matched, and the final line says so.

The kit's setup file gives MOSFET W and L a 1 % tolerance; we run it through our own
setup (setup_tcl) that caps every tolerance it sets at TOLERANCE, so a one-grid-step
W or L error is a property error on every device we draw.

compare_many runs many comparisons in one netgen process each after the other (compare is
the batch of one); each is judged from its own report, JSON and netgen output, and one that
netgen does not finish fails.
"""
from __future__ import annotations

import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import artifacts, kit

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


@dataclass(frozen=True)
class Comparison:
    """One netgen comparison: the extraction against the schematic, in its own run folder
    `cwd` (setup.tcl, lvs.txt and lvs.json, netgen.log)."""
    layout: Path
    layout_top: str
    schematic: Path
    schematic_top: str
    cwd: Path


# netgen prints through Tcl, one `puts` per printf, on an unbuffered stderr: reading an hdl21
# netlist prints a warning for every token of its ad/as/pd/ps expressions, about 140 kB in
# 10^5 one-byte writes for saff_ccmos_1.  Buffered channels (the log goes to a file, not a
# pipe) halve the cost of a comparison; one process runs many comparisons, each after a
# `reinitialize` so that it reads its netlists afresh, as a process of its own would.
_BATCH_HEAD = """\
# probefabric LVS batch, written by probefabric/lvs.py: one netgen comparison after another.
fconfigure stdout -buffering full
fconfigure stderr -buffering full
proc probefabric_lvs {index cwd layout schematic setup report} {
    reinitialize
    cd $cwd
    flush stderr
    puts stdout "\\n@@probefabric-lvs-begin $index"
    flush stdout
    if {[catch {lvs $layout $schematic $setup $report -json} msg]} {
        puts stdout "\\n@@probefabric-lvs-tcl-error $index: [string map {"\\n" " "} $msg]"
    }
    flush stderr
    puts stdout "\\n@@probefabric-lvs-end $index"
    flush stdout
}
"""
_MARK = re.compile(r"^@@probefabric-lvs-(begin|end|tcl-error) (\d+)(?::|$)", re.M)


def _tcl_word(text: str) -> str:
    """`text` as one Tcl word (braced); a path Tcl cannot brace is refused, not mangled."""
    if re.search(r"[{}\\\n]", text):
        raise ValueError(f"netgen batch: cannot quote {text!r} for Tcl")
    return "{" + text + "}"


def _run_batch(cases: list[tuple[int, Comparison]], script: Path) -> tuple[dict[int, str], dict[int, str]]:
    """Run `cases` (index, comparison) in one netgen process.  Returns each finished index's
    netgen output, and the output of the one netgen began and did not finish (it stopped)."""
    lines = [_BATCH_HEAD]
    for i, c in cases:
        lines.append("probefabric_lvs " + " ".join([str(i), _tcl_word(str(c.cwd)),
                     "[list " + _tcl_word(str(c.layout)) + " " + _tcl_word(c.layout_top) + "]",
                     "[list " + _tcl_word(str(c.schematic)) + " " + _tcl_word(c.schematic_top) + "]",
                     _tcl_word(str(c.cwd / "setup.tcl")), _tcl_word(str(c.cwd / "lvs.txt"))]))
    script.write_text("\n".join(lines) + "\n")
    log = script.with_suffix(".log")
    with log.open("w") as out:
        res = subprocess.run([kit.tool("netgen"), "-batch", "source", str(script)], cwd=script.parent,
                             stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    finished: dict[int, str] = {}
    begun = None
    for m in _MARK.finditer(text):
        kind, i = m.group(1), int(m.group(2))
        if kind == "begin":
            begun = (i, m.end())
        elif kind == "end" and begun and begun[0] == i:
            finished[i] = text[begun[1]:m.start()]
            begun = None
    stopped = {begun[0]: text[begun[1]:] + f"\nnetgen exited with status {res.returncode} ({log})\n"} if begun else {}
    return finished, stopped


def compare_many(comparisons: list[Comparison], run: Path, workers: int | None = None) -> list[LvsResult]:
    """Each comparison's verdict, in order.  The comparisons run in batches (netgen processes
    side by side, `workers` of them, default artifacts.cores()), their scripts and logs in
    `run`; a process that stops mid-batch fails the comparison it was running, and the ones
    after it run again in a new process."""
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    cases = []
    for c in comparisons:
        c = Comparison(Path(c.layout).resolve(), c.layout_top, Path(c.schematic).resolve(),
                       c.schematic_top, Path(c.cwd).resolve())
        c.cwd.mkdir(parents=True, exist_ok=True)
        for stale in ("lvs.txt", "lvs.json", "netgen.log"):
            (c.cwd / stale).unlink(missing_ok=True)
        setup_tcl(c.cwd / "setup.tcl")
        cases.append(c)
    if len({c.cwd for c in cases}) != len(cases):
        raise ValueError("netgen batch: two comparisons share a run folder")
    workers = max(1, min(workers or artifacts.cores(), len(cases)))
    logs: dict[int, str] = {}
    stopped: dict[int, str] = {}

    def chunk(k: int) -> None:
        todo = list(range(k, len(cases), workers))
        attempt = 0
        while todo:
            finished, partial = _run_batch([(i, cases[i]) for i in todo], run / f"batch{k}_{attempt}.tcl")
            logs.update(finished)
            unfinished = [j for j, i in enumerate(todo) if i not in finished]
            if not unfinished:
                break
            # the first unfinished one is the one netgen was running when it stopped: it fails
            first = todo[unfinished[0]]
            stopped[first] = partial.get(first, f"netgen stopped before this comparison began ({run})\n")
            todo, attempt = todo[unfinished[0] + 1:], attempt + 1

    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(chunk, range(workers)))
    return [_verdict(c, logs[i]) if i in logs else _stopped(c, stopped[i]) for i, c in enumerate(cases)]


def compare(layout_spice: Path, layout_top: str, schem_spice: Path, schem_top: str, cwd: Path) -> LvsResult:
    """One comparison (a batch of one)."""
    cwd = Path(cwd).resolve()
    return compare_many([Comparison(layout_spice, layout_top, schem_spice, schem_top, cwd)], cwd, 1)[0]


def _stopped(c: Comparison, log: str) -> LvsResult:
    """A comparison netgen did not finish (it crashed or exited): a failure."""
    nlog = c.cwd / "netgen.log"
    nlog.write_text(log)
    return LvsResult(False, f"netgen stopped during this comparison; see {nlog}", c.cwd / "lvs.txt",
                     c.layout, c.schematic)


def _verdict(c: Comparison, log: str) -> LvsResult:
    """The verdict of one finished comparison from its report, its JSON and its netgen output."""
    report = c.cwd / "lvs.txt"
    nlog = c.cwd / "netgen.log"
    nlog.write_text(log)

    def result(ok: bool, reason: str) -> LvsResult:
        return LvsResult(ok, reason, report, c.layout, c.schematic)

    if "@@probefabric-lvs-tcl-error" in log:
        return result(False, f"netgen could not finish the comparison; see {nlog}")
    if "errors reading the setup file" in log:
        return result(False, f"netgen setup file failed; see {nlog}")
    jpath = report.with_suffix(".json")
    if not report.exists() or not jpath.exists():
        return result(False, f"netgen wrote no report; see {nlog}")
    text = report.read_text()
    try:
        top = json.loads(jpath.read_text())
    except json.JSONDecodeError:
        top = None
    if not (isinstance(top, list) and top and isinstance(top[-1], dict)):
        return result(False, f"netgen's JSON report is garbled: {jpath}")
    top = top[-1]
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
