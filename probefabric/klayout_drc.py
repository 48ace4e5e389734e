"""The kit's KLayout DRC: sky130A_mr.drc with FEOL and BEOL on, plus the FEOL
section of the kit's sky130A.lydrc.

KLayout exits 0 on violations and sky130A_mr.drc leaves FEOL/BEOL off by default
(the deck then checks nothing), so both are switched on and the report is counted.
sky130A_mr.drc has no front-end enclosure rule (no licon.8, licon.8a, licon.5c,
poly.4, poly.7, poly.8 ...); the kit's other deck, sky130A.lydrc, has them, but
its FEOL switch is a constant in the file, set false.  We run a copy of it in
the run folder with that one line set true and its BEOL and OFFGRID sections off
(sky130A_mr.drc covers those); its rules are the kit's, unchanged.
"""
from __future__ import annotations

import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit

# the switches of sky130A.lydrc, as the kit writes them, and as we run it
LYDRC_SWITCHES = {"FEOL    = false": "FEOL    = true", "BEOL    = true": "BEOL    = false",
                  "OFFGRID = true": "OFFGRID = false"}


class KLayoutError(Exception):
    pass


def feol_deck(cwd: Path) -> Path:
    """<cwd>/sky130A_feol.lydrc: the kit's sky130A.lydrc with only its FEOL section on."""
    src = kit.klayout_lydrc()
    lines = src.read_text().splitlines(keepends=True)
    for old, new in LYDRC_SWITCHES.items():
        hits = [i for i, l in enumerate(lines) if l.startswith(old)]
        if len(hits) != 1:
            raise KLayoutError(f"{src}: expected one line starting '{old}', found {len(hits)}")
        lines[hits[0]] = lines[hits[0]].replace(old, new, 1)
    out = Path(cwd) / "sky130A_feol.lydrc"
    out.write_text("".join(lines))
    return out


def _run_deck(cmd: list[str], report: Path, log: Path, what: str) -> dict[str, int]:
    if report.exists():
        report.unlink()
    res = subprocess.run(cmd, cwd=report.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not report.exists():
        raise KLayoutError(f"KLayout DRC ({what}) wrote no report (exit {res.returncode}); see {log}")
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(report))
    return {cat.name(): cat.num_items() for cat in db.each_category() if cat.num_items()}


def run(gds: Path, top: str, cwd: Path) -> dict[str, int]:
    """{rule: items} for `top` in `gds` from both decks (run side by side); empty means clean."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    mr_report, feol_report = cwd / f"{top}.lyrdb", cwd / f"{top}_feol.lyrdb"
    mr = [kit.tool("klayout"), "-b", "-rd", f"input={gds}", "-rd", f"top_cell={top}",
          "-rd", f"report={mr_report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "thr=1",
          "-r", str(kit.klayout_deck())]
    feol = [kit.tool("klayout"), "-b", "-rd", f"input={gds}", "-rd", f"report={feol_report}",
            "-r", str(feol_deck(cwd))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        a = pool.submit(_run_deck, mr, mr_report, cwd / "klayout_drc.log", "sky130A_mr.drc")
        b = pool.submit(_run_deck, feol, feol_report, cwd / "klayout_feol.log", "sky130A.lydrc FEOL")
        counts = dict(a.result())
        for rule, n in b.result().items():
            counts[rule] = counts.get(rule, 0) + n
    return counts
