"""The kit's KLayout deck (sky130A_mr.drc) with FEOL and BEOL on.

KLayout exits 0 on violations and leaves FEOL/BEOL off by default (the deck
then checks nothing), so both are switched on and the report is counted.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import kit


class KLayoutError(Exception):
    pass


def run(gds: Path, top: str, cwd: Path) -> dict[str, int]:
    """{rule: items} for `top` in `gds`; empty means clean."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    report = cwd / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    cmd = [kit.tool("klayout"), "-b", "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "thr=1",
           "-r", str(kit.klayout_deck())]
    res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (cwd / "klayout_drc.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not report.exists():
        raise KLayoutError(f"KLayout DRC of {top} wrote no report (exit {res.returncode}); see {cwd / 'klayout_drc.log'}")
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(report))
    counts: dict[str, int] = {}
    for cat in db.each_category():
        if cat.num_items():
            counts[cat.name()] = cat.num_items()
    return counts
