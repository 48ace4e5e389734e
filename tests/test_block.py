"""pf_block (45 inv_1) through ORFS on the probefabric platform, then its sign-off.

The flow runs once for the module (about half a minute on 2 cores); each check is
asserted on its own.  The last tests feed the same checks a damaged input, to
prove each one can fail.
"""
import dataclasses
import math
import re

import pytest

from probefabric import flow, template as T


@pytest.fixture(scope="module")
def block():
    return flow.run_block()


def _step(block, name):
    return block.result(name)


def test_orfs_reaches_final_gds(block):
    r = _step(block, "block.orfs")
    assert r.ok, r.figure
    assert block.flow.gds.exists() and block.flow.gds.stat().st_size > 0


def test_instances(block):
    r = _step(block, "block.instances")
    assert r.ok, r.figure
    n = block.figures["instances"]
    assert n["inv_1"] >= flow.MIN_INSTANCES
    assert set(n) <= {"inv_1", "tap_1", "fill_1"}, f"cells not of our library in the block: {n}"
    assert n.get("fill_1", 0) > 0, "no fill cells: rows are not filled"


def test_taps_at_stated_spacing(block):
    r = _step(block, "block.taps")
    assert r.ok, r.figure
    f = block.figures["block.taps"]
    assert f["taps"] > 0
    assert f["max_gap"] <= 2 * T.TAP_DISTANCE
    assert f["worst"] <= T.TAP_DISTANCE
    assert f["worst_lu"] < T.LU_MAX_DIST


def test_drc_magic(block):
    r = _step(block, "block.drc.magic")
    assert r.ok, r.figure
    assert block.figures["block.drc.magic"] == {}


def test_drc_klayout(block):
    r = _step(block, "block.drc.klayout")
    assert r.ok, r.figure
    assert block.figures["block.drc.klayout"] == {}


def test_lvs(block):
    r = _step(block, "block.lvs")
    assert r.ok, r.figure
    text = block.figures["block.lvs"].report.read_text()
    assert "Final result: Circuits match uniquely." in text
    # the top cell was really compared: all the inverters on both sides
    m = re.search(r"inv_1 \((\d+)\)\s*\|inv_1 \((\d+)\)", text)
    assert m and int(m.group(1)) == int(m.group(2)) == block.figures["instances"]["inv_1"]


def test_sta(block):
    r = _step(block, "block.sta")
    assert r.ok, r.figure
    s = block.figures["block.sta"]
    assert math.isfinite(s["worst_slack"]) and s["has_path"]
    assert s["check_setup"] == "", s["check_setup"]
    assert s["warnings"] == [], s["warnings"]
    assert s["worst_slack"] >= 0, f"timing not met at {s['period']} ns: {s['worst_slack']}"


# --- each check can fail -----------------------------------------------------------------

def test_drc_checks_catch_a_thin_wire(block, tmp_path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(block.flow.gds))
    top = ly.cell(flow.TOP)
    top.shapes(ly.layer(68, 20)).insert(db.Box(500, 500, 600, 1500))     # met1 0.10 um wide (m1.1: 0.14)
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    ok, fig, errs = flow.check_drc_magic(bad, tmp_path / "magic")
    assert not ok and any("(met1.1)" in k for k in errs), fig
    ok, fig, errs = flow.check_drc_klayout(bad, tmp_path / "klayout")
    assert not ok and "m1.1" in errs, fig


def test_lvs_catches_a_miswired_inverter(block, tmp_path):
    schem = block.paths["schematic_spice"].read_text()
    # ca_5 now takes the block input a instead of ca_4's output
    bad, n = re.subn(r"^(Xca_5 )(\S+)", r"\1a", schem, count=1, flags=re.M)
    assert n == 1
    p = tmp_path / "bad.spice"
    p.write_text(bad)
    ok, fig, _ = flow.check_lvs(block.paths["layout_spice"], p, tmp_path / "netgen")
    assert not ok, fig


def test_sta_catches_an_unconstrained_output(block, tmp_path):
    sdc = tmp_path / "no_output_delay.sdc"
    sdc.write_text("\n".join(l for l in flow.BLOCK_SRC.joinpath("constraint.sdc").read_text().splitlines()
                             if "set_output_delay" not in l) + "\n")
    ok, fig, s = flow.check_sta(flow.run_sta(block.flow, tmp_path / "sta", sdc=sdc))
    assert not ok and "unconstrained" in s["check_setup"].lower(), fig


def test_tap_check_catches_missing_taps(block):
    pl = block.placement
    keep_one_row = min(y for _, c, _, y, _ in pl.comps if c == "tap_1")
    fewer = dataclasses.replace(pl, comps=[c for c in pl.comps if c[1] != "tap_1" or c[3] == keep_one_row])
    ok, fig, _ = flow.tap_check(fewer)
    assert not ok, fig
