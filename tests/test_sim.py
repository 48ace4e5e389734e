"""ngspice on the extracted (R+C) netlists: function against the Verilog
model (inv_1), DC leakage (tap_1, fill_1), and the damaged inner node."""
from pathlib import Path

import pytest

from probefabric import cells, sim, spice


@pytest.mark.parametrize("corner", sim.CORNERS)
def test_inv_1_matches_model_with_full_swing(corner, tmp_path):
    checks = sim.check_function("inv_1", corner, sim.VDDS, tmp_path)
    assert [c.vdd for c in checks] == list(sim.VDDS)
    for c in checks:
        assert c.ok, f"{corner} {c.vdd} V: {c.detail}"
        assert c.mismatches == 0
        assert c.worst_high >= sim.HIGH and c.worst_low <= sim.LOW


def test_inner_node_cut_fails_the_function_check(tmp_path):
    """inv_1 with the li1 Y strap shortened: the n and p drains are separate,
    Y can no longer be pulled up."""
    text = cells.stick_path("inv_1").read_text()
    assert text.count("  Y 4 3 4 11\n") == 1
    damaged = tmp_path / "inv_1.stick"
    damaged.write_text(text.replace("  Y 4 3 4 11\n", "  Y 4 3 4 5\n"))
    net = sim.extracted("inv_1", tmp_path / "x", damaged)
    pfet = [l.split() for l in net.read_text().splitlines() if "sky130_fd_pr__pfet" in l]
    assert len(pfet) == 1 and not any(t.split(".")[0] == "Y" for t in pfet[0][1:5])   # p drain is not Y
    checks = sim.check_function("inv_1", "tt", sim.VDDS, tmp_path / "run", damaged)
    for c in checks:
        assert not c.ok and c.mismatches > 0, f"the cut inner node passed at {c.vdd} V"


@pytest.mark.parametrize("cell", ["tap_1", "fill_1"])
def test_no_logic_cells_dc(cell, tmp_path):
    r = sim.check_dc(cell, tmp_path)
    assert r.ok, r.why
    assert set(r.currents) == set(sim.VDDS)
    assert all(i < sim.LEAK_BOUND_A for i in r.currents.values())
    if cell == "tap_1":     # the wells are tied: VPB/VNB merged into VPWR/VGND
        assert sorted(r.ports) == ["VGND", "VPWR"]
    else:
        assert sorted(r.ports) == ["VGND", "VNB", "VPB", "VPWR"]


def test_dc_check_catches_a_leak_and_unmerged_wells(tmp_path):
    leaky = tmp_path / "leaky.spice"
    leaky.write_text(".subckt tap_1 VGND VPWR\nR0 VPWR VGND 1.7647G\n.ends\n")   # 1.02 nA at 1.8 V: 2 % past the bound
    r = sim.check_dc("tap_1", tmp_path / "a", netlist=leaky)
    assert not r.ok and "bound" in r.why
    assert r.currents[1.8] == pytest.approx(1.02e-9, rel=1e-3)
    split = tmp_path / "split.spice"
    split.write_text(".subckt tap_1 VGND VPWR VPB VNB\nC0 VPWR VGND 1f\n.ends\n")
    r = sim.check_dc("tap_1", tmp_path / "b", netlist=split)
    assert not r.ok and "wells not merged" in r.why


def test_failed_run_names_the_deck(tmp_path):
    text = spice.deck("broken", "X1 a 0 no_such_subckt", "op", "tt")
    with pytest.raises(spice.SpiceError) as e:
        spice.run(text, tmp_path, "broken")
    assert str(tmp_path / "broken.sp") in str(e.value)


def test_step_results_name_corner_and_vdd(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run_dir", lambda *parts: tmp_path.joinpath(*parts))
    rs = sim.steps_function("inv_1", "tt")
    assert [r.step for r in rs] == ["sim.function.tt.1v80", "sim.function.tt.0v50"]
    assert all(r.ok for r in rs), [r.line() for r in rs]


# --- full swing and the DC bound, each at its limits ------------------------------------

@pytest.mark.parametrize("fraction,ok", [(0.88, False), (0.92, True)])
def test_full_swing_at_the_high_rail(fraction, ok):
    vdd = 0.5
    row = [vdd, fraction * vdd, 0.0]                  # one output, vectors: want 1 then 0
    c = sim.judge(row, [{"Y": "1"}, {"Y": "0"}], ["out_Y"])
    assert c.ok == ok and c.mismatches == (0 if ok else 1), c
    assert c.worst_high == pytest.approx(fraction)


@pytest.mark.parametrize("fraction,ok", [(0.12, False), (0.08, True)])
def test_full_swing_at_the_low_rail(fraction, ok):
    vdd = 1.8
    row = [vdd, vdd, fraction * vdd]
    c = sim.judge(row, [{"Y": "1"}, {"Y": "0"}], ["out_Y"])
    assert c.ok == ok and c.mismatches == (0 if ok else 1), c
    assert c.worst_low == pytest.approx(fraction)


@pytest.mark.parametrize("factor,caught", [(1.02, True), (0.98, False)])
@pytest.mark.parametrize("vdd", sim.VDDS)
def test_dc_bound_at_its_limit(vdd, factor, caught):
    currents = {v: 0.0 for v in sim.VDDS}
    currents[vdd] = factor * sim.LEAK_BOUND_A
    why = sim.dc_problems(currents)
    assert (why != []) == caught, why
