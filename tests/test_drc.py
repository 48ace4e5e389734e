"""DRC: the library's cells in one layout (probefabric.drc), Magic drc(full) and the kit's
KLayout decks each run on it once; every error attributed to the row or pair it touches.

The clean check reads the reports under build/drc/ (the make rules write them).  The
damaged copies run on two layouts of their own, each deck once on each: rows of one inv_1
between two taps (each rule at its limit, a cut in its stick file, each in a row of its
own), and a layout built as the library's with two pairs, far apart, each with one shape
pushed across its abutment."""
import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from probefabric import arrays, artifacts, cells, drc, gds_edit, geometry, klayout_drc, magic, template as T
from probefabric.artifacts import ArtifactError
from probefabric.geometry import Rect

from conftest import WORKERS

CELLS = cells.names()


@pytest.fixture(scope="module")
def reports():
    """Every deck's report on the library layout; a missing, garbled or stale one fails
    each test that reads it."""
    return drc.load()


@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean(cell, reports):
    """The cell's own row and every pair it takes part in: no error in any deck, and no
    error of the layout outside every region."""
    want = 1 + sum(cell in (a, b) for a, b, _, _ in arrays.pairs(CELLS))
    assert f"row {cell}" in reports.of_cell(cell) and len(reports.of_cell(cell)) == want, \
        f"{cell}: the layout has {len(reports.of_cell(cell))} regions of it, want its row and {want - 1} pairs"
    _check(cell, reports)


def _check(cell, reports):
    assert reports.errors(cell) == {d: {} for d in drc.DECKS}, f"DRC errors in the regions of {cell}"
    assert reports.unattributed() == {}, "DRC errors outside every row and pair"


def test_layout_holds_every_cell(reports):
    pl = artifacts.read_json(drc.placements_path())
    assert pl["cells"] == CELLS
    assert pl["pairs"] == len(arrays.pairs(CELLS))


def test_spacing_cut_is_caught(limits):
    """The A strap of inv_1's stick file stretched to column 3 (CUT): 0.06 um from the Y
    strap, below li.3's 0.17 um; its row of the limits layout."""
    m, k = limits["li1.cut"]
    assert any("(li.3)" in rule for rule in m), f"Magic missed the li1 spacing cut: {m}"
    assert "li.3" in k, f"KLayout missed the li1 spacing cut: {k}"


# --- two pairs of the library layout damaged ---------------------------------------------
# A shape of one cell of a pair is pushed across the abutment, one manufacturing-grid step
# past a spacing rule with its neighbour.  The damaged cell is a copy placed there alone,
# so every other placement of the cell is as drawn.  Both plants are made in one copy of
# the layout, in pairs far apart (PLANT_GAP): each plant's pair must be the only region
# near it with an error, in Magic and in KLayout, and the error must be that rule.
PLANT_GAP = T.ROW_H       # as between two rows of one cell (drc.single_rows): no rule reaches that far


@dataclass(frozen=True)
class Plant:
    name: str
    a: str                    # the pair: a, then b, each as drawn or mirrored left-right
    b: str
    ma: bool
    mb: bool
    cell: str                 # the cell of the pair that is damaged: a (the left one) if it is a
    layer: str
    box: Rect                 # its rectangle (cell coordinates)
    side: str
    to: float
    magic: str
    klayout: str


INV_W, BUF_W = cells.layout("inv_1").width, cells.layout("buf_2").width
PLANTS = [
    # inv_1's Y strap (right edge 0.375 from its right side) to 0.165 from buf_2's A strap
    # (0.145 from buf_2's left side): li.3 asks 0.17
    Plant("li1", "inv_1", "buf_2", False, False, "inv_1", "li1", (0.835, 0.425, 1.005, 1.955), "right",
          T.snap(INV_W + 0.145 - T.LI_SPACE + T.MFG_GRID), "li.3", "li.3"),
    # inv_1 beside itself, the left one mirrored (their left sides abut, li1 0.145 from each):
    # the mirrored one's A pin stub pushed out to 0.165 from the other's: li.3 asks 0.17
    Plant("li1.mirrored", "inv_1", "inv_1", True, False, "inv_1", "li1", (0.145, 0.935, 0.315, 1.275), "left",
          T.snap(0.145 - (2 * 0.145 - T.LI_SPACE) - T.MFG_GRID), "li.3", "li.3"),
]


def _gap(a, b) -> float:
    """How far apart two boxes are (0 if they touch or overlap), in x or in y."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3], 0.0)


@pytest.fixture(scope="module")
def planted(tmp_path_factory) -> tuple[dict[str, str], drc.Reports]:
    """({plant: its region}, Reports): every plant in one copy of a layout built as the
    library's (from the cells' build artifacts), each deck once on it."""
    out = tmp_path_factory.mktemp("planted")
    drc.write_layout(drc.library_sources(), out)
    regions = artifacts.read_json(drc.placements_path(out))["regions"]
    gds = Path(shutil.copy(drc.gds_path(out), out / "planted.gds"))
    where = {}
    for p in PLANTS:
        name = [r for r in regions if r in {drc.region_name(p.a, p.b, p.ma, p.mb, row) for row in range(len(regions))}]
        assert len(name) == 1, f"{p}: {name}"
        where[p.name] = name[0]
        copy = f"{p.cell}_planted_{p.name.replace('.', '_')}"
        gds_edit.replace_placement(gds, drc.TOP, p.cell, regions[name[0]]["bbox"], copy, gds,
                                   count=(p.a, p.b).count(p.cell), which=0 if p.cell == p.a else -1)
        gds_edit.move_edge(gds, copy, p.layer, p.box, p.side, p.to, gds)
    for a in where.values():
        for b in where.values():
            assert a == b or _gap(regions[a]["bbox"], regions[b]["bbox"]) >= PLANT_GAP, \
                f"plants in {a} and {b} are closer than {PLANT_GAP} um"
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for j in [pool.submit(drc.run_deck, deck, out, gds, out / "run" / deck, 1) for deck in drc.DECKS]:
            j.result()
    return where, drc.load(out, layout=drc.sha(gds))


@pytest.mark.parametrize("p", PLANTS, ids=lambda p: p.name)
def test_one_damaged_pair_fails_alone(p, planted):
    where, rep = planted
    region = where[p.name]
    others = set(where.values()) - {region}          # the other plants' pairs, judged by their own case
    dirty = {d: r - others for d, r in rep.dirty().items()}
    assert dirty["magic"] == {region}, f"Magic: errors in {sorted(dirty['magic'])}, want only {region}"
    assert dirty["klayout_mr"] | dirty["klayout_feol"] == {region}, \
        f"KLayout: errors in {sorted(dirty['klayout_mr'] | dirty['klayout_feol'])}, want only {region}"
    assert magic.rule_names(rep.decks["magic"]["regions"][region]) == {p.magic}
    k = set(rep.decks["klayout_mr"]["regions"][region]) | set(rep.decks["klayout_feol"]["regions"][region])
    assert k == {p.klayout}, f"KLayout on {region}: {k}"
    assert rep.unattributed() == {}
    # the cells of the pair fail, the others pass (leaving the other plants' pairs aside)
    for cell in CELLS:
        bad = {d: set(r) - others for d, r in rep.errors(cell).items() if set(r) - others}
        assert bool(bad) == (cell in region.split(" ")[0].split("|")), f"{cell}: {bad}"


# --- the reports: a missing, empty, garbled or stale file fails ----------------------------
def _fake(out, regions=("row inv_1", "inv_1|inv_1 N|N row 0")):
    """A layout file, its placements and a clean report of each deck, by hand."""
    out.mkdir(parents=True, exist_ok=True)
    drc.gds_path(out).write_bytes(b"not a real GDS, only its bytes are hashed")
    layout = drc.sha(drc.gds_path(out))
    artifacts.write_json(drc.placements_path(out), {
        "top": drc.TOP, "layout": layout, "mag": "", "cells": ["inv_1"],
        "regions": {r: {"bbox": [0, 0, 1, 1], "cells": ["inv_1"]} for r in regions}})
    for deck in drc.DECKS:
        artifacts.write_json(drc.report_path(deck, out), {
            "deck": deck, "layout": layout, "regions": {r: {} for r in regions}, "unattributed": {}})
    return out


def test_fake_reports_load(tmp_path):
    rep = drc.load(_fake(tmp_path))
    assert rep.errors("inv_1") == {d: {} for d in drc.DECKS} and rep.unattributed() == {}


DAMAGES = {
    "missing": lambda p: p.unlink(),
    "empty": lambda p: p.write_text(""),
    "garbled": lambda p: p.write_text(p.read_text()[:40]),
    "another layout": lambda p: p.write_text(json.dumps({**json.loads(p.read_text()), "layout": "0" * 64})),
    "another deck": lambda p: p.write_text(json.dumps({**json.loads(p.read_text()), "deck": "magic2"})),
    "a region short": lambda p: p.write_text(json.dumps({**json.loads(p.read_text()), "regions": {"row inv_1": {}}})),
    "a count not a number": lambda p: p.write_text(json.dumps(
        {**json.loads(p.read_text()), "unattributed": {"li.3": "1"}})),
}


@pytest.mark.parametrize("deck", drc.DECKS)
@pytest.mark.parametrize("damage", DAMAGES)
def test_a_damaged_report_fails(deck, damage, tmp_path):
    out = _fake(tmp_path)
    DAMAGES[damage](drc.report_path(deck, out))
    with pytest.raises(ArtifactError):
        drc.load(out)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_a_damaged_placements_file_fails(damage, tmp_path):
    out = _fake(tmp_path)
    DAMAGES[damage](drc.placements_path(out))
    with pytest.raises(ArtifactError):
        drc.load(out)


def test_a_changed_layout_fails(tmp_path):
    """Reports made on the layout before it was rebuilt: stale, so the check fails."""
    out = _fake(tmp_path)
    drc.gds_path(out).write_bytes(b"another layout")
    with pytest.raises(ArtifactError):
        drc.load(out)


# --- attribution: an error box in no region is reported, and fails -----------------------
REGIONS = {"row inv_1": {"bbox": [0.0, 0.0, 3.22, 2.38], "cells": ["inv_1"]},
           "inv_1|inv_1 N|N row 0": {"bbox": [0.0, 4.76, 4.6, 7.14], "cells": ["inv_1"]}}


@pytest.mark.parametrize("box,where", [
    ((3.22, 1.0, 3.3, 1.1), "row inv_1"),                           # touching the row's right edge
    ((3.225, 1.0, 3.3, 1.1), None),                                 # one grid step right of it
    ((1.0, 2.385, 1.1, 2.4), None),                                 # one grid step above the row
    ((1.0, 4.755, 1.1, 4.76), "inv_1|inv_1 N|N row 0"),             # touching the pair from below
    ((1.0, 2.0, 1.1, 5.0), "both"),                                 # across both
])
def test_attribution_at_the_region_edges(box, where):
    by_region, lost = drc.attribute([("li.3", box)], REGIONS)
    hit = {r for r, v in by_region.items() if v}
    assert hit == ({"row inv_1", "inv_1|inv_1 N|N row 0"} if where == "both" else {where} if where else set())
    assert lost == ({} if where else {"li.3": 1})


def test_an_unattributed_error_fails_the_check(tmp_path):
    out = _fake(tmp_path, tuple(REGIONS))
    by_region, lost = drc.attribute([("li.3", (10.0, 10.0, 10.1, 10.1))], REGIONS)
    p = drc.report_path("klayout_mr", out)
    p.write_text(json.dumps({**json.loads(p.read_text()), "regions": by_region, "unattributed": lost}))
    rep = drc.load(out)
    assert rep.errors("inv_1") == {d: {} for d in drc.DECKS}
    assert rep.unattributed() == {"klayout_mr": {"li.3": 1}}
    with pytest.raises(AssertionError, match="outside every row and pair"):
        _check("inv_1", rep)


# --- both decks at their limits ----------------------------------------------------------
# One inv_1 rectangle in a tapped row is moved so that exactly one rule is broken by
# exactly one manufacturing-grid step; the same edit to exactly the rule passes, and so
# does the unedited row.  Every edit is a row of one layout (drc.write_rows: one empty row
# between two, farther than any rule reaches), each row's inv_1 a copy placed there alone
# whose own shapes are edited (in its coordinates, um); each deck runs once on the layout
# and its errors are attributed to the rows they touch.  Rule figures are the template's;
# Magic names a rule at the end of its message ("... (li.3)"), the KLayout decks as their
# category.
CELL = "inv_1"
# the cut: the A strap stretched to column 3 of inv_1's stick file
CUT = ("  A 1 6 2 6\n", "  A 1 6 3 6\n")
# the right-hand tap_1 starts at inv_1's right edge; its p-tap and n-tap share a left edge
RIGHT_TAP_X = cells.layout(CELL).width + min(r[0] for r in cells.layout(arrays.TAP).shapes["tap"])


@dataclass(frozen=True)
class Limit:
    name: str
    magic: str                # rule name at the end of Magic's message
    klayout: str              # the KLayout decks' category
    layer: str
    box: Rect                 # the one inv_1 rectangle edited
    side: str                 # its side that is moved
    rule_at: float            # where that side puts the figure exactly at the rule
    worse: int                # direction (+1 / -1) in which moving the side breaks the rule

    @property
    def at(self) -> float:
        return T.snap(self.rule_at)

    @property
    def past(self) -> float:
        return T.snap(self.rule_at + self.worse * T.MFG_GRID)

    @property
    def drawn(self) -> float:
        return self.box[gds_edit.SIDES.index(self.side)]


LIMITS = [
    # A's pin stub above its strap, 0.17 wide on its own from y 1.105 to 1.275
    Limit("li1.width", "li.1", "li.1", "li1", (0.145, 0.935, 0.315, 1.275), "right",
          0.145 + T.LI_W, -1),
    # A's strap across the gate contact, stretched towards the Y strap (left edge x 0.835)
    Limit("li1.spacing", "li.3", "li.3", "li1", (0.295, 0.935, 0.625, 1.105), "right",
          0.835 - T.LI_SPACE, +1),
    # li1 over the left n-diffusion contact (licon top y 0.595): as wide as the licon, so its
    # ends must keep 0.08; the lower end is covered by the strap to VGND
    Limit("li1.enclosure", "li.5", "li.5", "li1", (0.375, 0.345, 0.545, 0.675), "top",
          0.595 + T.LI_ENC_LICON, -1),
    # the gate: L below 0.15.  Magic and KLayout both name poly.1a (not a device rule).
    Limit("poly.width", "poly.1a", "poly.1a", "poly", (0.615, 0.170, 0.765, 2.210), "right",
          0.615 + T.POLY_W, -1),
    # Poly spacing (poly.2) cannot be broken by moving one side of one rectangle here: inv_1 has
    # one poly polygon and the taps none.  The n-diffusion is stretched towards the right tap's
    # p-tap instead.  Magic spells the rule diff/tap.3, the KLayout deck difftap.3.
    Limit("diff.spacing", "diff/tap.3", "difftap.3", "diff", (0.315, 0.300, 1.065, 0.720), "right",
          RIGHT_TAP_X - T.DIFF_SPACE, +1),
    # The gate contact's poly pad (licon 0.375..0.545 x 0.935..1.105).  sky130A_mr.drc has no
    # front-end enclosure rule; the FEOL section of the kit's sky130A.lydrc (run beside it by
    # probefabric.klayout_drc) names these licon.8 and licon.8a.
    Limit("poly.enclosure", "licon.8", "licon.8", "poly", (0.295, 0.885, 0.625, 1.155), "bottom",
          0.935 - T.POLY_ENC_PCON, +1),
    # its ends keep only 0.05, so its sides must keep 0.08 (one pair of opposite sides)
    Limit("poly.enclosure.end", "licon.8a", "licon.8a", "poly", (0.295, 0.885, 0.625, 1.155), "left",
          0.375 - T.POLY_ENC_PCON_END, +1),
]


def _at_run(lim: Limit) -> str:
    # inv_1 is drawn at most of these rules: then the unedited row is the at-the-rule case
    return "unedited" if lim.at == lim.drawn else f"{lim.name}.at"


def _runs() -> list[str]:
    """Every row of the limits layout: the unedited one, each edit, and the cut."""
    runs = ["unedited"]
    for lim in LIMITS:
        runs += [f"{lim.name}.past"] + ([_at_run(lim)] if _at_run(lim) != "unedited" else [])
    return runs + ["li1.cut"]


@pytest.fixture(scope="module")
def limits_layout(tmp_path_factory) -> drc.Reports:
    """Each deck's report on the limits layout: a row per run (region "row <run>"), each
    deck once, the jobs side by side (each in its own folder)."""
    out = tmp_path_factory.mktemp("limits")
    runs = _runs()
    drc.write_rows({f"row {run}": CELL for run in runs}, out)
    regions = artifacts.read_json(drc.placements_path(out))["regions"]
    gds = Path(shutil.copy(drc.gds_path(out), out / "edited.gds"))
    text = cells.stick_path(CELL).read_text()
    assert text.count(CUT[0]) == 1, f"the cut '{CUT[0]}' does not apply to {CELL}.stick"
    (out / "cut").mkdir()
    (out / "cut" / f"{CELL}.stick").write_text(text.replace(*CUT))
    cut = out / "cut" / f"{CELL}.gds"
    geometry.write_gds(cells.layout(CELL, out / "cut" / f"{CELL}.stick"), cut)
    edits = {f"{lim.name}.{k}": (lim, to) for lim in LIMITS for k, to in (("past", lim.past), ("at", lim.at))}
    for i, run in enumerate(runs):
        if run == "unedited":
            continue
        copy = f"{CELL}_{i}"
        gds_edit.replace_placement(gds, drc.TOP, CELL, regions[f"row {run}"]["bbox"], copy, gds,
                                   shapes_from=cut if run == "li1.cut" else None)
        if run in edits:
            lim, to = edits[run]
            gds_edit.move_edge(gds, copy, lim.layer, lim.box, lim.side, to, gds)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for j in [pool.submit(drc.run_deck, deck, out, gds, out / "run" / deck, 1) for deck in drc.DECKS]:
            j.result()
    return drc.load(out, layout=drc.sha(gds))


@pytest.fixture(scope="module")
def limits(limits_layout) -> dict[str, tuple[dict[str, int], dict[str, int]]]:
    """{run: (Magic errors, KLayout errors, both decks)} of each row of the limits layout."""
    regions = {d: rep["regions"] for d, rep in limits_layout.decks.items()}
    out = {}
    for run in _runs():
        k: dict[str, int] = {}
        for d in ("klayout_mr", "klayout_feol"):
            for rule, n in regions[d][f"row {run}"].items():
                k[rule] = k.get(rule, 0) + n
        out[run] = (regions["magic"][f"row {run}"], k)
    return out


def test_limits_layout_has_no_error_outside_its_rows(limits_layout):
    assert limits_layout.unattributed() == {}, f"errors outside every row: {limits_layout.unattributed()}"


def test_unedited_row_is_clean(limits):
    assert limits["unedited"] == ({}, {}), f"unedited row of {CELL}: {limits['unedited']}"


@pytest.mark.parametrize("lim", LIMITS, ids=lambda lim: lim.name)
def test_one_step_past_the_rule_is_flagged(lim, limits):
    m, k = limits[f"{lim.name}.past"]
    edit = f"{lim.layer} {lim.box} {lim.side} to {lim.past}"
    assert magic.rule_names(m) == {lim.magic}, f"Magic on {edit}: want only {lim.magic}, got {m}"
    assert set(k) == {lim.klayout}, f"KLayout on {edit}: want only {lim.klayout}, got {k}"


@pytest.mark.parametrize("lim", LIMITS, ids=lambda lim: lim.name)
def test_at_the_rule_passes(lim, limits):
    assert limits[_at_run(lim)] == ({}, {}), f"{lim.layer} {lim.box} {lim.side} at {lim.at}: {limits[_at_run(lim)]}"


@pytest.fixture(scope="module")
def two_rows(tmp_path_factory) -> tuple[Path, dict[str, dict]]:
    out = tmp_path_factory.mktemp("two_rows")
    drc.write_rows({"row a": CELL, "row b": CELL}, out)
    return drc.gds_path(out), artifacts.read_json(drc.placements_path(out))["regions"]


def test_write_rows_spaces_its_rows(two_rows):
    _, regions = two_rows
    assert _gap(regions["row a"]["bbox"], regions["row b"]["bbox"]) == T.ROW_H


@pytest.mark.parametrize("case", ["no placement", "two asked", "name taken", "cell not in shapes_from"])
def test_replace_placement_refuses_(case, two_rows, tmp_path):
    """A copy that would stand nowhere, or stand in for the wrong placement, is an error:
    its edit would be seen in no row or another one."""
    gds, regions = two_rows
    a = regions["row a"]["bbox"]
    args = {"no placement": dict(region=(a[0], a[1] + 100, a[2], a[3] + 100)),
            "two asked": dict(count=2),
            "name taken": dict(name=arrays.TAP),
            "cell not in shapes_from": dict(shapes_from=gds.parent / "gds" / f"{arrays.TAP}.gds")}[case]
    kw = dict(region=a, name=f"{CELL}_copy") | args
    with pytest.raises(gds_edit.GdsEditError):
        gds_edit.replace_placement(gds, drc.TOP, CELL, kw.pop("region"), kw.pop("name"), tmp_path / "x.gds", **kw)
    # the same call as asked for is accepted, and the copy stands in the row
    out = gds_edit.replace_placement(gds, drc.TOP, CELL, a, f"{CELL}_copy", tmp_path / "ok.gds")
    assert gds_edit.move_edge(out, f"{CELL}_copy", LIMITS[0].layer, LIMITS[0].box, LIMITS[0].side,
                              LIMITS[0].past, tmp_path / "edited.gds").exists()


@pytest.mark.parametrize("line", [*klayout_drc.LYDRC_SWITCHES, klayout_drc.LYDRC_THREADS])
def test_feol_deck_without_a_line_it_sets_fails(line, tmp_path, monkeypatch):
    """The FEOL copy of sky130A.lydrc sets its switches and thread count by replacing the
    kit's lines: a kit file without one of them is an error, not a deck run as it stands."""
    from probefabric import kit
    text = kit.klayout_lydrc().read_text()
    assert klayout_drc.feol_deck(tmp_path, 2).read_text().count("threads(2)") == 1
    bad = tmp_path / "sky130A.lydrc"
    bad.write_text("\n".join(l for l in text.splitlines() if not l.startswith(line)) + "\n")
    monkeypatch.setattr(kit, "klayout_lydrc", lambda: bad)
    with pytest.raises(klayout_drc.KLayoutError, match="expected one line"):
        klayout_drc.feol_deck(tmp_path / "run")


def test_magic_without_a_child_cell_fails(tmp_path):
    """The library's .mag with one child's file missing: Magic would check an empty cell
    in its place; the deck must fail instead."""
    src = tmp_path / "mag"
    shutil.copytree(drc.mag_path().parent, src)
    (src / "inv_1.mag").unlink()
    with pytest.raises(magic.MagicError, match="inv_1"):
        magic.drc_boxes(src / drc.mag_path().name, drc.TOP, tmp_path / "run")
