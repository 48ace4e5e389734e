"""VDDmin: re-run the one-session sweep per cell with logic and corner; it must agree
with the stated value (cells/<cell>/figures.json) within one step, and every cell
must work at 0.50 V at tt."""
import pytest

from probefabric import vddmin

from conftest import LOGIC_CELLS, ok, parallel

SWEEPS = [(c, k) for c in LOGIC_CELLS for k in vddmin.CORNERS]


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """Each cell's sweeps at both corners, run side by side (one ngspice session each)."""
    base = tmp_path_factory.mktemp("vddmin")
    return parallel(lambda ck: vddmin.sweep(ck[0], ck[1], base / ck[0] / ck[1]), SWEEPS, keep_errors=True)


@pytest.mark.parametrize("cell,corner", SWEEPS)
def test_vddmin_as_stated(cell, corner, sweeps):
    stated = vddmin.stated(cell)
    s = ok(sweeps[(cell, corner)])
    assert s.vddmin is not None, f"{cell} fails at {vddmin.V_START} V at {corner}"
    assert s.first_fail is not None and s.first_fail == pytest.approx(s.vddmin - vddmin.V_STEP)
    assert abs(s.vddmin - stated[corner]) <= vddmin.V_STEP + 1e-9, \
        f"{corner}: measured {s.vddmin} V, stated {stated[corner]} V"
    if corner in vddmin.REQUIRED:
        assert s.vddmin <= vddmin.REQUIRED[corner] + 1e-9


# --- the gate at its limits (no simulation: the measured value is given) -------------------

@pytest.mark.parametrize("corner", vddmin.CORNERS)
@pytest.mark.parametrize("steps,caught", [(2, True), (-2, True), (1, False), (-1, False), (0, False)])
def test_stated_value_at_its_one_step_limit(corner, steps, caught):
    measured = 0.45
    stated = round(measured + steps * vddmin.V_STEP, 3)
    why = vddmin.problems(measured, stated, corner)
    assert (why != []) == caught, why
    if caught:
        assert len(why) == 1 and "stated" in why[0], why


@pytest.mark.parametrize("steps,caught", [(1, True), (0, False), (-1, False)])
def test_required_half_volt_at_tt(steps, caught):
    measured = round(vddmin.REQUIRED["tt"] + steps * vddmin.V_STEP, 3)
    why = vddmin.problems(measured, measured, "tt")          # stated right: only the requirement judges
    assert (why != []) == caught, why
    if caught:
        assert why == [f"above the required {vddmin.REQUIRED['tt']:.2f} V at tt"]
    assert vddmin.problems(measured, measured, "ss") == []   # no requirement at ss
