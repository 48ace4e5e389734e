"""VDDmin: re-run the one-session sweep per corner; it must agree with the
stated value (cells/<cell>/figures.json) within one step, and inv_1 must
work at 0.50 V at tt."""
import pytest

from probefabric import vddmin


@pytest.mark.parametrize("corner", vddmin.CORNERS)
def test_inv_1_vddmin_as_stated(corner, tmp_path):
    stated = vddmin.stated("inv_1")
    s = vddmin.sweep("inv_1", corner, tmp_path)
    assert s.vddmin is not None, f"inv_1 fails at {vddmin.V_START} V at {corner}"
    assert s.first_fail is not None and s.first_fail == pytest.approx(s.vddmin - vddmin.V_STEP)
    assert abs(s.vddmin - stated[corner]) <= vddmin.V_STEP + 1e-9, \
        f"{corner}: measured {s.vddmin} V, stated {stated[corner]} V"
    if corner in vddmin.REQUIRED:
        assert s.vddmin <= vddmin.REQUIRED[corner] + 1e-9
