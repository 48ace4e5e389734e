"""netgen LVS against the hdl21 schematic; damaged layouts must fail it."""
import pytest

from probefabric import cells, schematic, signoff


@pytest.mark.parametrize("cell", cells.names())
def test_lvs_matches(cell, tmp_path):
    _, mag = cells.write_views(cell, tmp_path)
    r = signoff.lvs_cell(cell, mag, tmp_path)
    assert r.ok, f"{cell}: {r.reason} ({r.report})"


def test_transistor_count():
    devs = schematic.devices("inv_1")
    assert sorted(d[0] for d in devs) == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]
    assert all(w >= 0.42 and l == 0.15 for _, w, l, _ in devs)
    assert schematic.devices("tap_1") == [] and schematic.devices("fill_1") == []


def _lvs(tmp_path):
    _, mag = cells.write_views("inv_1", tmp_path)
    return signoff.lvs_cell("inv_1", mag, tmp_path)


def test_only_contact_removed_fails_lvs(damaged, tmp_path):
    damaged("inv_1", "  licon 4 3             # n drain\n", "")
    r = _lvs(tmp_path)
    assert not r.ok, "LVS passed with the n drain's only contact removed"


def test_inner_node_cut_fails_lvs(damaged, tmp_path):
    # the li1 strap between the two drains, cut: Y keeps the n drain only
    damaged("inv_1", "  Y 4 3 4 11", "  Y 4 3 4 4\n  Yp 4 9 4 11")
    r = _lvs(tmp_path)
    assert not r.ok, "LVS passed with the Y strap between the drains cut"
