"""Generated documents are committed as generated: template figures and datasheets."""
import pytest

from probefabric import ROOT, cells, docs


def test_template_md_is_generated():
    assert (ROOT / "docs" / "template.md").read_text() == docs.template_md(), "run `make lib`"


@pytest.mark.parametrize("cell", cells.names())
def test_datasheet_is_generated(cell):
    assert docs.datasheet_path(cell).read_text() == docs.datasheet_md(cell), "run `make lib`"


def test_datasheet_states_vddmin_and_area():
    text = docs.datasheet_path("inv_1").read_text()
    assert "V at tt" in text and "V at ss" in text and "3.7536" in text


def test_readme_figure_table_is_generated():
    text = (ROOT / "README.md").read_text()
    assert text == docs.readme_with_figures(text), "run `make lib`"
    assert "| area |" in text
