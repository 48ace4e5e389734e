"""Command line: `python -m probefabric <step> ...`, one build step per make rule.

Build steps (the Makefile names each artifact and what it is made from):
  views|extract|pex|schematic|lvs|lef|xor CELL   one per-cell artifact (probefabric.build)
  function CELL CORNER                           the extracted cell against its Verilog model
  drc layout | drc deck DECK                     the library's DRC layout; one deck's report
  vddmin sweep CELL CORNER | glitch CELL CORNER  the VDD sweep; the glitch test (figures for `make lib`)
  liberty piece CORNER CELL | liberty constraints CORNER setup|hold | liberty assemble CORNER
  block                                          the routed block and its report
Reading the verdicts:
  signoff [CELL|library|block ...]               one line per step of each (default: every cell,
                                                 the library's Liberty, the block); exit 1 on a
                                                 FAIL or a missing verdict
The committed views and figures (`make lib`):
  lib                                            LEF, Liberty, Verilog, figures, datasheets, docs
"""
from __future__ import annotations

import argparse
import sys

from . import artifacts, build, cells, cost, kit, sim, stick
from .steps import StepResult


def regenerate_views() -> None:
    """`make lib`: every committed view and stated figure, in dependency order."""
    from . import docs, fftable, glitch, lef, liberty, ring, verilog, vddmin
    for p in lef.write_all():
        print(f"wrote {p}")
    for corner in liberty.CORNERS:             # the build's regenerated Liberty, as committed
        new = artifacts.require(artifacts.liberty(corner))
        artifacts.install(new, liberty.lib_path(corner))
        print(f"wrote {liberty.lib_path(corner)} (from {new})")
    for c in cells.names():
        print(f"wrote {verilog.write(c)}")
        if sim.has_logic(c):
            print(f"wrote {vddmin.characterize(c)}")
        if glitch.applies(c):
            print(f"wrote {glitch.characterize(c)}")
        if ring.applies(c):
            print(f"wrote {ring.characterize(c)}")
    if fftable.flop_cells():          # every flip-flop in one run: their figures come from the same sessions
        for p in fftable.characterize():
            print(f"wrote {p}")
    print(f"wrote {docs.write_template_md()}")
    for p in docs.write_datasheets():
        print(f"wrote {p}")
    if fftable.flop_cells():
        print(f"wrote {fftable.write_doc()}")
    print(f"wrote {docs.write_readme_figures()}")


def cell_verdicts(cell: str) -> list[StepResult]:
    """The cell's verdicts as its artifacts hold them; a missing or garbled one is a FAIL."""
    from . import signoff as drc_verdicts
    try:
        out = drc_verdicts.step_drc(cell)
    except artifacts.ArtifactError as e:
        out = [StepResult("drc", False, str(e))]
    for path in build.verdicts(cell):
        try:
            out += build.read_results(path)
        except artifacts.ArtifactError as e:
            out.append(StepResult(path.stem, False, str(e)))
    from . import glitch, vddmin           # the figures' steps: their results against figures.json
    if sim.has_logic(cell):
        out += [vddmin.step_vddmin(cell, k) for k in vddmin.CORNERS]
    if glitch.applies(cell):
        for k in glitch.CORNERS:
            out += glitch.steps_glitch(cell, k)
    return out


def block_verdicts() -> list[StepResult]:
    from . import flow
    try:
        return flow.load_report().results
    except artifacts.ArtifactError as e:
        return [StepResult("block", False, str(e))]


def library_verdicts() -> list[StepResult]:
    """The regenerated Liberty of each corner against the committed one."""
    from . import liberty
    out = []
    for corner in liberty.CORNERS:
        try:
            out.append(liberty.verdict(corner))
        except artifacts.ArtifactError as e:
            out.append(StepResult(f"liberty.{corner}", False, str(e)))
    return out


def signoff(names: list[str]) -> bool:
    ok = True
    for who in names:
        results = block_verdicts() if who == "block" else library_verdicts() if who == "library" \
            else cell_verdicts(who)
        for r in results:
            print(f"{who:<13} {r.line()}", flush=True)
            ok &= r.ok
    print(f"sign-off: {'PASS' if ok else 'FAIL'}")
    return ok


def makevars() -> str:
    """The Makefile's cell lists, from the cells' folders and cell.toml (one source), the
    driver of every function check and the Liberty corners."""
    names = cells.names()
    central = [c for c in names if cells.central(c)]
    lists = {"CELLS": names, "CENTRAL_CELLS": central, "OTHER_CELLS": [c for c in names if c not in central],
             "LOGIC_CELLS": [c for c in names if sim.has_logic(c)],
             "FF_CELLS": [c for c in names if sim.flip_flop(c)]}
    lines = ["# Written by `python -m probefabric makevars` from cells/*/ (do not edit)."]
    lines += [f"{k} := {' '.join(v)}" for k, v in lists.items()]
    lines.append(f"DRIVER := {sim.DRIVER}")
    from . import liberty
    lines.append(f"LIB_CORNERS := {' '.join(liberty.CORNERS)}")
    from . import glitch, vddmin
    lines.append(f"VDDMIN_CORNERS := {' '.join(vddmin.CORNERS)}")
    lines.append(f"GLITCH_CELLS := {' '.join(c for c in names if glitch.applies(c))}")
    lines.append(f"GLITCH_CORNERS := {' '.join(glitch.CORNERS)}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="probefabric")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn in build.STEPS.items():
        p = sub.add_parser(name, help=(fn.__doc__ or "").strip().splitlines()[0])
        p.add_argument("cell")
    for name, fn in build.CORNER_STEPS.items():
        p = sub.add_parser(name, help=(fn.__doc__ or "").strip().splitlines()[0])
        p.add_argument("cell")
        p.add_argument("corner", choices=sim.CORNERS)
    d = sub.add_parser("drc", help="the library's DRC layout (drc layout) or one deck's report (drc deck DECK)")
    d.add_argument("args", nargs="+")
    for name, what in (("vddmin", "the VDD sweep (vddmin sweep CELL CORNER)"), ("glitch", "the glitch test (glitch CELL CORNER)")):
        x = sub.add_parser(name, help=what)
        x.add_argument("args", nargs="+")
    li = sub.add_parser("liberty", help="one Liberty piece, a constraint session, or a corner's assembly")
    li.add_argument("args", nargs="+")
    sub.add_parser("block", help="the OpenROAD-routed block and its sign-off, written to build/block/report.json")
    s = sub.add_parser("signoff", help="print the verdicts of cells ('block', 'library'); exit 1 on any FAIL")
    s.add_argument("names", nargs="*")
    sub.add_parser("cost", help="the wall and CPU seconds of every make rule and test file of this build")
    sub.add_parser("makevars", help="the cell lists the Makefile's rules are made for (build/cells.mk)")
    sub.add_parser("lib", help="regenerate LEF, Liberty, Verilog specify blocks, stated figures, datasheets and docs")
    a = ap.parse_args(argv)
    meter = cost.Meter(from_start=True)     # the step's whole process: imports too
    rc = 2
    try:
        rc = _run(a)
        return rc
    except (kit.KitError, cells.UnknownCell, cells.CellTomlError, stick.StickError, artifacts.ArtifactError) as e:
        print(f"probefabric: error: {e}", file=sys.stderr)
        return 2
    finally:
        if a.cmd in build.STEPS or a.cmd in build.CORNER_STEPS or a.cmd in ("block", "drc", "liberty", "vddmin", "glitch"):
            cost.append(cost.RULES, " ".join(sys.argv[1:] if argv is None else argv), *meter.read(),
                        "ok" if rc == 0 else f"exit {rc}")


def _run(a) -> int:
    kit.check_kit()
    if a.cmd in build.STEPS:
        cells.folder(a.cell)            # an unknown cell: a clear error before anything runs
        build.STEPS[a.cmd](a.cell)
        return 0
    if a.cmd in build.CORNER_STEPS:
        cells.folder(a.cell)
        build.CORNER_STEPS[a.cmd](a.cell, a.corner)
        return 0
    if a.cmd == "drc":
        from . import drc
        return drc.main(a.args)
    if a.cmd in ("liberty", "vddmin", "glitch"):
        import importlib
        return importlib.import_module(f"probefabric.{a.cmd}").main(a.args)
    if a.cmd == "block":
        from . import flow
        flow.save_report(flow.run_block())
        return 0
    if a.cmd == "signoff":
        names = a.names or cells.names() + ["library", "block"]
        for n in names:
            if n not in ("block", "library"):
                cells.folder(n)
        return 0 if signoff(names) else 1
    if a.cmd == "lib":
        regenerate_views()
        return 0
    if a.cmd == "cost":
        print(cost.report())
        return 0
    if a.cmd == "makevars":
        print(makevars(), end="")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
