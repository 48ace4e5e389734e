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
LYDRC_THREADS = "threads(4)"
Rect = tuple[float, float, float, float]


class KLayoutError(Exception):
    pass


def feol_deck(cwd: Path, threads: int = 1) -> Path:
    """<cwd>/sky130A_feol.lydrc: the kit's sky130A.lydrc with only its FEOL section on,
    run on `threads` threads (the kit's copy says threads(4), a constant like its switches)."""
    src = kit.klayout_lydrc()
    lines = src.read_text().splitlines(keepends=True)
    for old, new in {**LYDRC_SWITCHES, LYDRC_THREADS: f"threads({int(threads)})"}.items():
        hits = [i for i, l in enumerate(lines) if l.startswith(old)]
        if len(hits) != 1:
            raise KLayoutError(f"{src}: expected one line starting '{old}', found {len(hits)}")
        lines[hits[0]] = lines[hits[0]].replace(old, new, 1)
    out = Path(cwd) / "sky130A_feol.lydrc"
    out.write_text("".join(lines))
    return out


def _run_deck(cmd: list[str], report: Path, log: Path, what: str) -> None:
    if report.exists():
        report.unlink()
    res = subprocess.run(cmd, cwd=report.parent, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(res.stdout + res.stderr)
    if res.returncode != 0 or not report.exists():
        raise KLayoutError(f"KLayout DRC ({what}) wrote no report (exit {res.returncode}); see {log}")


def _placements(gds: Path, top: str) -> dict[str, list]:
    """{cell: every transformation from that cell into `top`} (um), for each cell under it."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    if t is None:
        raise KLayoutError(f"{gds}: no cell '{top}'")
    out: dict[str, list] = {top: [db.DCplxTrans()]}

    def walk(cell, trans):
        for inst in cell.each_inst():
            child = ly.cell(inst.cell_index)
            for i in range(max(1, inst.na)):           # a plain instance is a 1 x 1 array
                for j in range(max(1, inst.nb)):
                    full = trans * db.DCplxTrans(inst.da * i + inst.db * j) * inst.dcplx_trans
                    out.setdefault(child.name, []).append(full)
                    walk(child, full)
    walk(t, db.DCplxTrans())
    return out


def _items(report: Path, gds: Path, top: str, what: str) -> list[tuple[str, Rect]]:
    """(category, box in um in `top`) for each item of the report.  An item the deck
    stored in a cell below `top` (deep mode keeps an error inside a cell there) stands
    for every placement of that cell, so it is mapped through each of them."""
    import klayout.db as db
    import klayout.rdb as rdb
    rep = rdb.ReportDatabase("")
    rep.load(str(report))
    if not rep.num_items():
        return []
    where = _placements(gds, top)
    cell_names = {c.rdb_id(): c.name() for c in rep.each_cell()}
    out = []
    for item in rep.each_item():
        rule = rep.category_by_id(item.category_id()).name()
        cell = cell_names.get(item.cell_id())
        if cell not in where:
            raise KLayoutError(f"{report}: an item of {rule} lies in cell '{cell}', which {gds} does not place under '{top}'")
        boxes = []
        for v in item.each_value():
            g = v.box() if v.is_box() else v.polygon() if v.is_polygon() else v.edge_pair() if v.is_edge_pair() \
                else v.edge() if v.is_edge() else None
            if g is None:
                raise KLayoutError(f"{report} ({what}): an item of {rule} holds no geometry ({v})")
            boxes.append(g.bbox())
        if not boxes:
            raise KLayoutError(f"{report} ({what}): an item of {rule} holds no geometry")
        bb = db.DBox()
        for b in boxes:
            bb += b
        for tr in where[cell]:
            tb = bb.transformed(tr)
            out.append((rule, (round(tb.left, 3), round(tb.bottom, 3), round(tb.right, 3), round(tb.top, 3))))
    return out


def run_deck(deck: str, gds: Path, top: str, cwd: Path, threads: int = 1) -> list[tuple[str, Rect]]:
    """One deck on `top` in `gds`: (rule, box in um) per item, each item once per placement
    of the cell it was found in.  deck: 'mr' (sky130A_mr.drc, feol and beol on) or 'feol'
    (the FEOL section of sky130A.lydrc)."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    if deck == "mr":
        report = cwd / f"{top}.lyrdb"
        cmd = [kit.tool("klayout"), "-b", "-rd", f"input={gds}", "-rd", f"top_cell={top}",
               "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", f"thr={int(threads)}",
               "-r", str(kit.klayout_deck())]
        what, log = "sky130A_mr.drc", cwd / "klayout_drc.log"
    elif deck == "feol":
        report = cwd / f"{top}_feol.lyrdb"
        cmd = [kit.tool("klayout"), "-b", "-rd", f"input={gds}", "-rd", f"report={report}",
               "-r", str(feol_deck(cwd, threads))]
        what, log = "sky130A.lydrc FEOL", cwd / "klayout_feol.log"
    else:
        raise KLayoutError(f"unknown deck '{deck}' (mr or feol)")
    _run_deck(cmd, report, log, what)
    return _items(report, gds, top, what)


def run(gds: Path, top: str, cwd: Path) -> dict[str, int]:
    """{rule: items} for `top` in `gds` from both decks (run side by side); empty means clean."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_deck, deck, gds, top, cwd) for deck in ("mr", "feol")]
        counts: dict[str, int] = {}
        for job in jobs:
            for rule, _ in job.result():
                counts[rule] = counts.get(rule, 0) + 1
    return counts
