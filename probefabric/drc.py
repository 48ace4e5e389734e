"""The library's DRC: one layout for the whole library, each deck run on it once, and
every error attributed to the placement it touches.

The layout (build/drc/library.gds, and library.mag with its children in build/drc/mag/)
holds, from the cells' build artifacts (artifacts.gds / artifacts.mag):
- an abutment array: every way two cells of the library can abut (arrays.pairs), each
  once, each pair followed by a tap and each row starting with one (LU.2/LU.3: no
  diffusion is more than one cell width from a tap); odd rows are mirrored about the
  x-axis so that neighbouring rows share a rail, as in a placed block;
- above it, each cell between two taps in a row of its own, not flipped, with at least
  one empty row height between two rows: each such row sees exactly the context of a
  tapped row and nothing else, so an error there is that cell's, while the array holds
  the rows sharing rails.

The decks are Magic drc(full) (counted with `drc listall why`), the kit's sky130A_mr.drc
with feol and beol on, and the FEOL section of the kit's sky130A.lydrc
(probefabric.klayout_drc).  Each error box is attributed to every placement region whose
box it touches (a pair: "a|b N|FN row 3", with the DEF orientation of each cell; a cell's
row: "row inv_1"); an error touching none is "unattributed", never dropped.

    python -m probefabric drc layout        reads every cell's artifacts.gds / .mag
    python -m probefabric drc deck DECK     DECK: magic | klayout_mr | klayout_feol

A deck step exits 0 once its report is written, whatever it found: the tests and
`signoff.step_drc` judge the reports.
"""
from __future__ import annotations

import hashlib
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import arrays, artifacts, cells, klayout_drc, magic, template as T
from .artifacts import ArtifactError

TOP = "library"
DECKS = ("magic", "klayout_mr", "klayout_feol")
ARRAY_ROWS = 8          # the abutment array is cut into this many rows of about equal width,
                        # about 100 um each for this library
Rect = tuple[float, float, float, float]


def gds_path(out: Path | None = None) -> Path:
    return Path(out or artifacts.drc_dir()) / f"{TOP}.gds"


def mag_path(out: Path | None = None) -> Path:
    return Path(out or artifacts.drc_dir()) / "mag" / f"{TOP}.mag"


def placements_path(out: Path | None = None) -> Path:
    return Path(out or artifacts.drc_dir()) / "placements.json"


def report_path(deck: str, out: Path | None = None) -> Path:
    return Path(out or artifacts.drc_dir()) / f"{deck}.json"


def sha(path: Path) -> str:
    return hashlib.sha256(artifacts.require(path).read_bytes()).hexdigest()


# --- the layout --------------------------------------------------------------------------
def orient(row: int, mirrored: bool) -> str:
    """The DEF orientation of a placement (odd rows are flipped about the x-axis)."""
    return {(False, False): "N", (False, True): "FN", (True, False): "FS", (True, True): "S"}[(row % 2 == 1, mirrored)]


def region_name(a: str, b: str, ma: bool, mb: bool, row: int) -> str:
    """A pair's region: "inv_1|buf_2 N|FN row 3" (the cells, their DEF orientations, the row)."""
    return f"{a}|{b} {orient(row, ma)}|{orient(row, mb)} row {row}"


def plan(names: list[str], widths: dict[str, float], rows: int = ARRAY_ROWS
         ) -> tuple[list[arrays.Placement], dict[str, dict]]:
    """(placements, {region: {"bbox": [x0, y0, x1, y1] um, "cells": [...]}}) of the layout."""
    tap = arrays.TAP
    groups = arrays.pairs(names)
    gw = [widths[a] + widths[b] + widths[tap] for a, b, _, _ in groups]
    share = sum(gw) / rows
    placements: list[arrays.Placement] = []
    regions: dict[str, dict] = {}
    row, x, done = -1, 0.0, 0.0
    for (a, b, ma, mb), w in zip(groups, gw):
        # the pair goes in the row its middle falls in, of `rows` rows of equal share
        want = min(rows - 1, int((done + w / 2) / share))
        done += w
        start = x
        if want != row:                      # a new row starts with a tap
            row, start = want, 0.0
            placements.append((tap, 0.0, row, False))
            x = widths[tap]
        for name, m in ((a, ma), (b, mb), (tap, False)):
            placements.append((name, round(x, 3), row, m))
            x += widths[name]
        regions[region_name(a, b, ma, mb, row)] = {
            "bbox": [round(start, 3), round(row * T.ROW_H, 3), round(x, 3), round((row + 1) * T.ROW_H, 3)],
            "cells": sorted({a, b})}
    # the rows of single cells: even rows (not flipped), at least one empty row between two
    row += 2 if row % 2 == 0 else 3
    seq, rows_ = single_rows({f"row {cell}": cell for cell in names}, row, widths)
    return placements + seq, {**regions, **rows_}


def single_rows(rows: dict[str, str], row: int, widths: dict[str, float]
                ) -> tuple[list[arrays.Placement], dict[str, dict]]:
    """(placements, regions) of rows of one cell each ({region name: cell}), each cell
    between two taps, from `row` (even) up, every other row: not flipped, and one empty
    row height (2.38 um) between two rows.  No shape of the library's cells reaches more
    than 0.24 um (the met1 rails) past its cell's outline, so the shapes of two such rows
    are at least 1.9 um apart, more than the widest spacing any of the decks asks between
    the layers the library draws (n-well to n-well, nwell.2a, 1.27 um): no rule reaches
    from one row to the next, and an error box of one row cannot touch another row's box."""
    if row % 2:
        raise ValueError(f"rows of one cell start on an even row (not flipped), not row {row}")
    placements: list[arrays.Placement] = []
    regions: dict[str, dict] = {}
    for region, cell in rows.items():
        seq = arrays.between_taps(cell, row, widths)
        placements += seq
        end = seq[-1][1] + widths[arrays.TAP]
        regions[region] = {
            "bbox": [0.0, round(row * T.ROW_H, 3), round(end, 3), round((row + 1) * T.ROW_H, 3)], "cells": [cell]}
        row += 2
    return placements, regions


def tap_problems(placements: list[arrays.Placement]) -> list[str]:
    """The tap rule of the layout (LU.2/LU.3 with the library's cells at most 15 um wide):
    in each row, every cell other than a tap has a tap right beside it, on its left or on
    its right.  [] when it holds, else one line per cell without one."""
    rows: dict[int, list[arrays.Placement]] = {}
    for p in placements:
        rows.setdefault(p[2], []).append(p)
    problems = []
    for row, seq in sorted(rows.items()):
        seq.sort(key=lambda p: p[1])
        for i, (cell, x, _, _) in enumerate(seq):
            beside = [seq[j][0] for j in (i - 1, i + 1) if 0 <= j < len(seq)]
            if cell != arrays.TAP and arrays.TAP not in beside:
                problems.append(f"row {row}: {cell} at x {x:g} has no tap beside it")
    return problems


def write_layout(sources: dict[str, tuple[Path, Path]], out: Path | None = None,
                 rows: int = ARRAY_ROWS) -> Path:
    """The layout of the cells in `sources` (cell -> (GDS, .mag)), in the library's order,
    and its placements file (written last: the layout's mark of completion)."""
    out = Path(out or artifacts.drc_dir())
    names = [n for n in cells.names() if n in sources] + sorted(set(sources) - set(cells.names()))
    if arrays.TAP not in sources:
        raise ArtifactError(f"the DRC layout needs {arrays.TAP}, the tap cell, among its cells")
    widths = {n: arrays.gds_width(artifacts.require(sources[n][0]), n) for n in names}
    for n in names:
        artifacts.require(sources[n][1])
    placements, regions = plan(names, widths, rows)
    bad = tap_problems(placements)
    if bad:
        raise ValueError("the DRC layout breaks its tap rule: " + "; ".join(bad))
    gds, mag = arrays.write(placements, TOP, out, sources=sources, gds=gds_path(out))
    return artifacts.write_json(placements_path(out), {
        "top": TOP, "layout": sha(gds), "mag": sha(mag), "cells": names, "widths": widths,
        "pairs": sum(1 for r in regions if not r.startswith("row ")), "regions": regions})


def write_rows(rows: dict[str, str], out: Path) -> Path:
    """<out>/library.gds (its children drawn from their stick files) and its placements
    file: each cell of `rows` ({region name: cell}) between two taps in a row of its own,
    spaced as the library layout's rows of one cell (single_rows).  The base of a layout
    of damaged copies: a test replaces one placement per row with a copy of its own
    (gds_edit.replace_placement), edits it, and runs each deck once on the result."""
    out = Path(out)
    names = sorted({*rows.values(), arrays.TAP})
    widths = {n: cells.layout(n).width for n in names}
    placements, regions = single_rows(rows, 0, widths)
    gds, mag = arrays.write(placements, TOP, out, gds=gds_path(out))
    return artifacts.write_json(placements_path(out), {
        "top": TOP, "layout": sha(gds), "mag": sha(mag), "cells": names, "widths": widths,
        "pairs": 0, "regions": regions})


def library_sources() -> dict[str, tuple[Path, Path]]:
    """Every cell's build artifacts (its GDS and .mag); a missing one is an ArtifactError."""
    return {c: (artifacts.require(artifacts.gds(c)), artifacts.require(artifacts.mag(c))) for c in cells.names()}


# --- the decks ---------------------------------------------------------------------------
def deck_boxes(deck: str, src: Path, cwd: Path, threads: int = 1) -> list[tuple[str, Rect]]:
    """(rule, box um) of every error that `deck` finds in the layout `src` (.gds, or for
    Magic the .mag with its children beside it)."""
    if deck == "magic":
        return magic.drc_boxes(src, TOP, cwd)
    if deck == "klayout_mr":
        return klayout_drc.run_deck("mr", src, TOP, cwd, threads)
    if deck == "klayout_feol":
        return klayout_drc.run_deck("feol", src, TOP, cwd, threads)
    raise ValueError(f"unknown deck '{deck}' (one of {', '.join(DECKS)})")


def _touches(a: Rect, b: Rect) -> bool:
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


def attribute(errors: list[tuple[str, Rect]], regions: dict[str, dict]) -> tuple[dict, dict]:
    """({region: {rule: count}} with every region present, {rule: count} unattributed):
    each error counts once in every region whose box it touches."""
    by_region: dict[str, dict[str, int]] = {r: {} for r in regions}
    unattributed: dict[str, int] = {}
    for rule, box in errors:
        hit = [r for r, v in regions.items() if _touches(box, v["bbox"])]
        for r in hit:
            by_region[r][rule] = by_region[r].get(rule, 0) + 1
        if not hit:
            unattributed[rule] = unattributed.get(rule, 0) + 1
    return by_region, unattributed


def run_deck(deck: str, out: Path | None = None, src: Path | None = None, cwd: Path | None = None,
             threads: int | None = None) -> Path:
    """Run `deck` once on the layout and write <out>/<deck>.json.  `src` (default: the
    layout step's GDS, or for Magic its .mag) may be a damaged copy of it with the same
    placements."""
    out = Path(out or artifacts.drc_dir())
    pl = artifacts.read_json(placements_path(out), ("top", "layout", "mag", "regions"))
    if src is None:
        src = mag_path(out) if deck == "magic" else gds_path(out)
        want = pl["mag"] if deck == "magic" else pl["layout"]
        if sha(src) != want:
            raise ArtifactError(f"{src} is not the layout that {placements_path(out)} describes: run the layout step")
        layout = pl["layout"]
    else:
        layout = sha(src)
    cwd = Path(cwd or out / "run" / deck)
    t0 = time.monotonic()
    errors = deck_boxes(deck, artifacts.require(src), cwd, threads or artifacts.cores())
    seconds = round(time.monotonic() - t0, 1)
    regions, unattributed = attribute(errors, pl["regions"])
    return artifacts.write_json(report_path(deck, out), {
        "deck": deck, "layout": layout, "regions": regions, "unattributed": unattributed,
        "errors": len(errors), "seconds": seconds})


# --- reading the reports -----------------------------------------------------------------
@dataclass
class Reports:
    regions: dict[str, dict]                              # placements.json's regions
    decks: dict[str, dict]                                # deck -> its report

    def of_cell(self, cell: str) -> list[str]:
        """The regions `cell` takes part in: its own row and every pair it is in."""
        return [r for r, v in self.regions.items() if cell in v["cells"]]

    def errors(self, cell: str) -> dict[str, dict[str, dict[str, int]]]:
        """{deck: {region: {rule: count}}} of the regions of `cell` that have errors."""
        return {d: {r: rep["regions"][r] for r in self.of_cell(cell) if rep["regions"][r]}
                for d, rep in self.decks.items()}

    def unattributed(self) -> dict[str, dict[str, int]]:
        return {d: rep["unattributed"] for d, rep in self.decks.items() if rep["unattributed"]}

    def dirty(self) -> dict[str, set[str]]:
        """{deck: the regions with any error}."""
        return {d: {r for r, v in rep["regions"].items() if v} for d, rep in self.decks.items()}


def _counts(where: Path, what: str, v) -> dict[str, int]:
    if not isinstance(v, dict) or not all(isinstance(k, str) and type(n) is int and n > 0 for k, n in v.items()):
        raise ArtifactError(f"{where}: {what} is not a {{rule: count}} table: {v!r}")
    return v


def load(out: Path | None = None, decks: tuple[str, ...] = DECKS, check_layout: bool = True,
         layout: str | None = None) -> Reports:
    """Every deck's report on the layout.  Each file must be there and parse, name its
    deck and the layout of the placements file (whose GDS must be the one on disk), and
    list every region; else ArtifactError."""
    out = Path(out or artifacts.drc_dir())
    pl_path = placements_path(out)
    pl = artifacts.read_json(pl_path, ("top", "layout", "regions"))
    if not isinstance(pl["regions"], dict) or not pl["regions"]:
        raise ArtifactError(f"{pl_path}: no regions")
    if check_layout and sha(gds_path(out)) != pl["layout"]:
        raise ArtifactError(f"{gds_path(out)} is not the layout that {pl_path} describes: run the layout step")
    want = layout or pl["layout"]
    reports = {}
    for deck in decks:
        p = report_path(deck, out)
        rep = artifacts.read_json(p, ("deck", "layout", "regions", "unattributed"))
        if rep["deck"] != deck:
            raise ArtifactError(f"{p}: the report of deck '{rep['deck']}', not '{deck}'")
        if rep["layout"] != want:
            raise ArtifactError(f"{p}: made on layout {str(rep['layout'])[:12]}, not {want[:12]} ({pl_path})")
        if not isinstance(rep["regions"], dict) or set(rep["regions"]) != set(pl["regions"]):
            raise ArtifactError(f"{p}: its regions are not those of {pl_path}")
        for r, v in rep["regions"].items():
            if v:
                _counts(p, r, v)
        if rep["unattributed"]:
            _counts(p, "unattributed", rep["unattributed"])
        reports[deck] = rep
    return Reports(pl["regions"], reports)


def main(argv: list[str]) -> int:
    if argv[:1] == ["layout"] and len(argv) == 1:
        p = write_layout(library_sources())
        pl = artifacts.read_json(p)
        print(f"{gds_path()}: {pl['pairs']} pairs, {len(pl['regions']) - pl['pairs']} rows of one cell")
        return 0
    if argv[:1] == ["deck"] and len(argv) == 2 and argv[1] in DECKS:
        rep = artifacts.read_json(run_deck(argv[1]))
        bad = {r: v for r, v in rep["regions"].items() if v}
        print(f"{argv[1]}: {rep['errors']} errors in {len(bad)} regions, "
              f"{sum(rep['unattributed'].values())} unattributed, {rep['seconds']} s")
        return 0
    print(f"usage: python -m probefabric drc layout | deck {{{'|'.join(DECKS)}}}", file=sys.stderr)
    return 2
