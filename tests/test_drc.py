"""Magic drc(full) and the kit's KLayout deck: zero errors in context; a cut is caught."""
import pytest

from probefabric import cells, signoff

CELLS = cells.names()


@pytest.mark.parametrize("context", ["row", "array"])
@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean(cell, context, tmp_path):
    m, k = signoff.drc_context(cell, context, tmp_path)
    assert m == {}, f"Magic DRC of {cell} in {context}: {m}"
    assert k == {}, f"KLayout DRC of {cell} in {context}: {k}"


def test_spacing_cut_is_caught(damaged, tmp_path):
    # stretch the A strap to column 3: 0.06 um from the Y strap, below li.3's 0.17 um
    damaged("inv_1", "  A 1 6 2 6\n", "  A 1 6 3 6\n")
    m, k = signoff.drc_context("inv_1", "row", tmp_path)
    assert any("(li.3)" in rule for rule in m), f"Magic missed the li1 spacing cut: {m}"
    assert "li.3" in k, f"KLayout missed the li1 spacing cut: {k}"
