"""The block's tap check (probefabric.flow.tap_check) at its limits, on placements
written here: no flow run.  Taps at most 2 x TAP_DISTANCE apart in a row, and every
logic cell's diffusion within TAP_DISTANCE of a tap's diffusion."""
import pytest

from probefabric import flow, template as T

ROW = [(0.0, 0.0, 60.0)]                       # one row at y = 0, 60 um long


def _tap_diff_right() -> float:
    """Right edge of tap_1's tap diffusion, in its own coordinates."""
    return max(r[2] for r in flow._diffusions(flow.TAP_CELL, "tap"))


def _inv_diff_right() -> float:
    return max(r[2] for r in flow._diffusions("inv_1", "diff"))


@pytest.mark.parametrize("over,ok", [(T.SITE_W, False), (0.0, True)])
def test_tap_gap_in_a_row(over, ok):
    """Two taps 2 x TAP_DISTANCE apart pass; one site (0.46 um) further apart fails."""
    gap = 2 * T.TAP_DISTANCE + over
    pl = flow.Placement((0.0, 0.0, 60.0, T.ROW_H), ROW,
                        [("tap_a", flow.TAP_CELL, 0.0, 0.0, "N"), ("tap_b", flow.TAP_CELL, gap, 0.0, "N")])
    passed, fig, f = flow.tap_check(pl)
    assert passed == ok, fig
    assert f["max_gap"] == pytest.approx(gap)
    if not ok:
        assert f"taps {gap:.2f} um apart in a row" in fig


@pytest.mark.parametrize("distance,ok", [(T.TAP_DISTANCE + 0.1, False), (T.TAP_DISTANCE - 0.1, True)])
def test_diffusion_distance_to_a_tap(distance, ok):
    """inv_1 placed so that its farthest diffusion edge is `distance` from the tap's diffusion."""
    x = _tap_diff_right() + distance - _inv_diff_right()
    pl = flow.Placement((0.0, 0.0, 60.0, T.ROW_H), ROW,
                        [("tap_a", flow.TAP_CELL, 0.0, 0.0, "N"), ("u1", "inv_1", round(x, 3), 0.0, "N")])
    passed, fig, f = flow.tap_check(pl)
    assert passed == ok, fig
    assert f["worst"] == pytest.approx(distance, abs=1e-6)
    if not ok:
        assert f"u1: diffusion {distance:.2f} um from a tap (> {T.TAP_DISTANCE:g})" in fig


# --- the library's DRC layout (probefabric.drc): a tap beside every cell ----------------
def _library_plan():
    from probefabric import arrays, cells, drc
    names = cells.names()
    return drc.plan(names, {n: cells.layout(n).width for n in names})


def test_library_layout_has_a_tap_beside_every_cell():
    """Each row starts with a tap and each pair is followed by one, so every cell abuts a
    tap (no diffusion further than the widest cell, 13.8 um, from a tap: LU.2's 15 um)."""
    from probefabric import drc
    placements, regions = _library_plan()
    assert drc.tap_problems(placements) == []
    assert max(flow.cell_widths().values()) < T.LU_MAX_DIST


@pytest.mark.parametrize("drop", ["first", "middle", "last"])
def test_library_layout_without_one_tap_fails(drop):
    """The same plan with one tap of row 0 taken out: the cells on either side of it (or the
    one beside it at the row's end) now have no tap beside them."""
    from probefabric import arrays, drc
    placements, _ = _library_plan()
    taps = [i for i, p in enumerate(placements) if p[0] == arrays.TAP and p[2] == 0]
    i = {"first": taps[0], "middle": taps[len(taps) // 2], "last": taps[-1]}[drop]
    bad = drc.tap_problems(placements[:i] + placements[i + 1:])
    assert bad and all(line.startswith("row 0:") for line in bad), bad
    assert len(bad) == (1 if drop in ("first", "last") else 2), bad
