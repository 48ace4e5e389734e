"""Command line: python -m probefabric <gds|cell NAME|drc|lvs|all> ..."""
from __future__ import annotations

import argparse
import sys
import time

from . import cells, kit, lef, signoff, stick, xor
from .steps import StepResult


def cell_steps(cell: str):
    """Every sign-off step of one cell, in order; each yields StepResults."""
    yield lambda: [signoff.step_views(cell)]
    yield lambda: signoff.step_drc(cell)
    yield lambda: [xor.step_mag_equals_gds(cell)]
    yield lambda: [signoff.step_lvs(cell)]
    yield lambda: [lef.step_lef(cell)]
    yield lambda: [xor.step_not_kit_cell(cell)]


def run_cell(cell: str) -> bool:
    cells.folder(cell)              # unknown cell: a clear error before anything runs
    ok = True
    for step in cell_steps(cell):
        t = time.time()
        for r in step():
            print(f"{cell:<8} {r.line()}  ({time.time() - t:.1f} s)", flush=True)
            ok &= r.ok
    return ok


def run_block() -> bool:
    from . import flow
    t = time.time()
    ok = True
    for r in flow.step_block():
        print(f"{'block':<8} {r.line()}  ({time.time() - t:.1f} s)", flush=True)
        ok &= r.ok
    return ok


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="probefabric")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("gds", help="write build/gds/<cell>.gds and build/mag/<cell>.mag for every cell")
    c = sub.add_parser("cell", help="every sign-off step of one cell")
    c.add_argument("name")
    sub.add_parser("all", help="every cell, every step, then the routed block")
    sub.add_parser("block", help="the OpenROAD-routed block and its sign-off")
    a = ap.parse_args(argv)
    try:
        kit.check_kit()
        if a.cmd == "gds":
            for n in cells.names():
                g, m = cells.write_views(n)
                print(f"{n:<8} {g} {m}")
            return 0
        if a.cmd == "cell":
            return 0 if run_cell(a.name) else 1
        if a.cmd == "block":
            return 0 if run_block() else 1
        if a.cmd == "all":
            ok = all([run_cell(n) for n in cells.names()])
            ok &= run_block()
            return 0 if ok else 1
    except (kit.KitError, cells.UnknownCell, stick.StickError) as e:
        print(f"probefabric: error: {e}", file=sys.stderr)
        return 2
    return 1


if __name__ == "__main__":
    sys.exit(main())
