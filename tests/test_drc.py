"""Magic drc(full) and the kit's KLayout deck: zero errors in context; a cut is caught;
both decks at their limits, one grid step either side of a rule."""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from probefabric import arrays, cells, gds_edit, klayout_drc, magic, signoff, template as T
from probefabric.geometry import Rect

from conftest import WORKERS, parallel

CELLS = cells.names()


CONTEXTS = [(cell, context) for cell in CELLS for context in ("row", "array")]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """(Magic, KLayout) errors of every cell in each context, the runs side by side."""
    base = tmp_path_factory.mktemp("drc")
    return parallel(lambda cc: signoff.drc_context(*cc, base / f"{cc[1]}_{cc[0]}"), CONTEXTS)


@pytest.mark.parametrize("cell,context", CONTEXTS)
def test_drc_clean(cell, context, clean):
    m, k = clean[(cell, context)]
    assert m == {}, f"Magic DRC of {cell} in {context}: {m}"
    assert k == {}, f"KLayout DRC of {cell} in {context}: {k}"


def test_spacing_cut_is_caught(damaged, tmp_path):
    # stretch the A strap to column 3: 0.06 um from the Y strap, below li.3's 0.17 um
    damaged("inv_1", "  A 1 6 2 6\n", "  A 1 6 3 6\n")
    m, k = signoff.drc_context("inv_1", "row", tmp_path)
    assert any("(li.3)" in rule for rule in m), f"Magic missed the li1 spacing cut: {m}"
    assert "li.3" in k, f"KLayout missed the li1 spacing cut: {k}"


# --- both decks at their limits (issue 5) ---------------------------------------------
# One inv_1 rectangle in the tapped row is moved so that exactly one rule is broken by
# exactly one manufacturing-grid step; the same edit to exactly the rule passes, and so
# does the unedited row.  inv_1 is placed once, so its own shapes are edited (in its
# coordinates, um).  Rule figures are the template's; Magic names a rule at the end of
# its message ("... (li.3)"), the KLayout deck (sky130A_mr.drc) as its category.
CELL = "inv_1"
TOP = f"row_{CELL}"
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


@pytest.fixture(scope="module")
def limits(tmp_path_factory) -> dict[str, tuple[dict[str, int], dict[str, int]]]:
    """{run: (Magic errors, KLayout errors)} for the unedited row and each edit, the deck
    jobs run concurrently (each in its own folder)."""
    out = tmp_path_factory.mktemp("limits")
    gds, _ = arrays.write(arrays.between_taps(CELL), TOP, out / "unedited")
    inputs = {"unedited": gds}
    for lim in LIMITS:
        edits = {f"{lim.name}.past": lim.past}
        if _at_run(lim) != "unedited":
            edits[_at_run(lim)] = lim.at
        for run, to in edits.items():
            inputs[run] = gds_edit.move_edge(gds, CELL, lim.layer, lim.box, lim.side, to, out / run / f"{TOP}.gds")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {run: (pool.submit(magic.drc, g, TOP, out / run / "magic"),
                      pool.submit(klayout_drc.run, g, TOP, out / run / "klayout"))
                for run, g in inputs.items()}
        return {run: (m.result(), k.result()) for run, (m, k) in jobs.items()}


def test_unedited_row_is_clean(limits):
    assert limits["unedited"] == ({}, {}), f"unedited {TOP}: {limits['unedited']}"


@pytest.mark.parametrize("lim", LIMITS, ids=lambda lim: lim.name)
def test_one_step_past_the_rule_is_flagged(lim, limits):
    m, k = limits[f"{lim.name}.past"]
    edit = f"{lim.layer} {lim.box} {lim.side} to {lim.past}"
    assert magic.rule_names(m) == {lim.magic}, f"Magic on {edit}: want only {lim.magic}, got {m}"
    assert set(k) == {lim.klayout}, f"KLayout on {edit}: want only {lim.klayout}, got {k}"


@pytest.mark.parametrize("lim", LIMITS, ids=lambda lim: lim.name)
def test_at_the_rule_passes(lim, limits):
    assert limits[_at_run(lim)] == ({}, {}), f"{lim.layer} {lim.box} {lim.side} at {lim.at}: {limits[_at_run(lim)]}"
