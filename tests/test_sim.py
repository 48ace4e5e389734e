"""ngspice on the extracted (R+C) netlists: function against the Verilog
model (every cell with logic), DC leakage (tap_1, fill_1), and the damaged inner
node.  The simulations run side by side in one module fixture; each test asserts
on one."""
from pathlib import Path

import pytest

from probefabric import cells, sim, spice

from conftest import LOGIC_CELLS, ok, parallel

FUNCTION_RUNS = [(c, k) for c in LOGIC_CELLS for k in sim.CORNERS]

CUT_OLD, CUT_NEW = "  Y 4 3 4 11\n", "  Y 4 3 4 5\n"      # the li1 Y strap shortened: drains apart
LEAKY = ".subckt tap_1 VGND VPWR\nR0 VPWR VGND 1.7647G\n.ends\n"      # 1.02 nA at 1.8 V: 2 % past the bound
SPLIT = ".subckt tap_1 VGND VPWR VPB VNB\nC0 VPWR VGND 1f\n.ends\n"    # wells not merged


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("sim")
    text = cells.stick_path("inv_1").read_text()
    assert text.count(CUT_OLD) == 1
    cut = base / "cut" / "inv_1.stick"
    cut.parent.mkdir()
    cut.write_text(text.replace(CUT_OLD, CUT_NEW))
    (base / "leaky.spice").write_text(LEAKY)
    (base / "split.spice").write_text(SPLIT)

    def failed_run(d):
        with pytest.raises(spice.SpiceError) as e:
            spice.run(spice.deck("broken", "X1 a 0 no_such_subckt", "op", "tt"), d, "broken")
        return str(e.value)

    jobs = {
        **{f"{c}.{k}": (lambda d, c=c, k=k: sim.check_function(c, k, sim.VDDS, d)) for c, k in FUNCTION_RUNS},
        "cut_net": lambda d: sim.extracted("inv_1", d, cut),
        "cut": lambda d: sim.check_function("inv_1", "tt", sim.VDDS, d, cut),
        "tap_1": lambda d: sim.check_dc("tap_1", d),
        "fill_1": lambda d: sim.check_dc("fill_1", d),
        "leaky": lambda d: sim.check_dc("tap_1", d, netlist=base / "leaky.spice"),
        "split": lambda d: sim.check_dc("tap_1", d, netlist=base / "split.spice"),
        "broken": failed_run,
    }
    out = parallel(lambda k: jobs[k](base / k), jobs, keep_errors=True)
    out["base"] = base
    return out


@pytest.mark.parametrize("cell,corner", FUNCTION_RUNS)
def test_matches_model_with_full_swing(cell, corner, runs):
    checks = ok(runs[f"{cell}.{corner}"])
    assert [c.vdd for c in checks] == list(sim.VDDS)
    for c in checks:
        assert c.ok, f"{corner} {c.vdd} V: {c.detail}"
        assert c.mismatches == 0
        assert c.worst_high >= sim.HIGH and c.worst_low <= sim.LOW


def test_inner_node_cut_fails_the_function_check(runs):
    """inv_1 with the li1 Y strap shortened: the n and p drains are separate,
    Y can no longer be pulled up."""
    pfet = [l.split() for l in ok(runs["cut_net"]).read_text().splitlines() if "sky130_fd_pr__pfet" in l]
    assert len(pfet) == 1 and not any(t.split(".")[0] == "Y" for t in pfet[0][1:5])   # p drain is not Y
    for c in ok(runs["cut"]):
        assert not c.ok and c.mismatches > 0, f"the cut inner node passed at {c.vdd} V"


@pytest.mark.parametrize("cell", ["tap_1", "fill_1"])
def test_no_logic_cells_dc(cell, runs):
    r = ok(runs[cell])
    assert r.ok, r.why
    assert set(r.currents) == set(sim.VDDS)
    assert all(i < sim.LEAK_BOUND_A for i in r.currents.values())
    if cell == "tap_1":     # the wells are tied: VPB/VNB merged into VPWR/VGND
        assert sorted(r.ports) == ["VGND", "VPWR"]
    else:
        assert sorted(r.ports) == ["VGND", "VNB", "VPB", "VPWR"]


def test_dc_check_catches_a_leak_and_unmerged_wells(runs):
    r = ok(runs["leaky"])
    assert not r.ok and "bound" in r.why
    assert r.currents[1.8] == pytest.approx(1.02e-9, rel=1e-3)
    r = ok(runs["split"])
    assert not r.ok and "wells not merged" in r.why


def test_failed_run_names_the_deck(runs):
    assert str(runs["base"] / "broken" / "broken.sp") in ok(runs["broken"])


def test_step_results_name_corner_and_vdd(tmp_path, monkeypatch):
    """The step's names and verdicts, from a run whose VDD list is the smallest that shows both."""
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
