"""Generated documents are committed as generated: template figures and datasheets."""
import ast
import importlib
import pkgutil
from pathlib import Path

import pytest

import probefabric
from probefabric import ROOT, cells, docs


def test_template_md_is_generated():
    assert (ROOT / "docs" / "template.md").read_text() == docs.template_md(), "run `make lib`"


def test_flip_flops_md_is_generated():
    """docs/flip-flops.md: the flip-flop table as the datasheets hold it, found from the README."""
    from probefabric import fftable
    assert fftable.DOC.read_text() == fftable.doc_md(), "run `make lib`"
    assert "(docs/flip-flops.md)" in (ROOT / "README.md").read_text()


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


def test_area_aims():
    """Every cell with an area aim (cell.toml [kit] area_aim) meets it, or UNMET.md lists it
    with the measured ratio."""
    from probefabric import ROOT
    unmet = (ROOT / "UNMET.md").read_text()
    checked = 0
    for cell in cells.names():
        a = docs.area_aim(cell)
        if a and a[3] is not None:
            checked += 1
            assert docs.area_problems(cell, docs.kit_cell(cell), a[2], a[3], unmet) == []
    assert checked >= 1


@pytest.mark.parametrize("factor,listed,ok", [(1.01, False, False), (1.01, True, True),
                                              (0.99, True, False), (0.99, False, True)],
                         ids=["1pct-over-unlisted-fails", "1pct-over-listed-passes",
                              "1pct-under-listed-fails", "1pct-under-unlisted-passes"])
def test_area_aim_limit(factor, listed, ok):
    """The area gate on both sides of its aim: over it only a UNMET.md row lets it pass,
    under it a stale row fails."""
    ratio = round(0.8 * factor, 3)
    text = docs.area_row("x_1", "sky130_fd_sc_hd__dfxtp_1", ratio) + " ... |\n" if listed else ""
    assert (docs.area_problems("x_1", "sky130_fd_sc_hd__dfxtp_1", ratio, 0.8, text) == []) == ok


# ------------------------------------------------------------------ documents sit on top
# docs.py reads every other module's results; no module below it may import it (an import
# circle through docs would make a figure's module depend on how its documents are written).
# __main__ (the command line) sits above docs.
ON_TOP = {"docs", "__main__"}
PACKAGE = Path(probefabric.__file__).parent
MODULES = sorted(m.name for m in pkgutil.iter_modules(probefabric.__path__))


def docs_imports(source: str, filename: str = "<source>") -> list[int]:
    """The lines of `source` (a module of probefabric) that import probefabric.docs, in any
    form and at any depth (a function's local import too), read with ast; a source that does
    not parse raises SyntaxError."""
    lines = []
    for n in ast.walk(ast.parse(source, filename)):
        if isinstance(n, ast.Import):
            hit = any(a.name == "probefabric.docs" or a.name.startswith("probefabric.docs.") for a in n.names)
        elif isinstance(n, ast.ImportFrom):
            mod = n.module or ""
            package = (n.level == 1 and mod == "") or (n.level == 0 and mod == "probefabric")
            hit = (package and any(a.name == "docs" for a in n.names)) or \
                (n.level == 1 and (mod == "docs" or mod.startswith("docs."))) or \
                (n.level == 0 and (mod == "probefabric.docs" or mod.startswith("probefabric.docs.")))
        else:
            continue
        if hit:
            lines.append(n.lineno)
    return sorted(lines)


def test_every_module_is_read():
    assert {"docs", "fftable", "liberty", "sim", "glitch", "ring", "vddmin", "verilog", "kit", "template"} <= set(MODULES)


def module_docs_imports(module: str, folder: Path = PACKAGE) -> list[int]:
    """docs_imports of probefabric/<module>.py (in `folder`); a missing file raises."""
    path = Path(folder) / f"{module}.py"
    return docs_imports(path.read_text(), str(path))


@pytest.mark.parametrize("module", [m for m in MODULES if m not in ON_TOP])
def test_no_module_below_docs_imports_it(module):
    importlib.import_module(f"probefabric.{module}")
    lines = module_docs_imports(module)
    assert lines == [], f"{PACKAGE / module}.py imports probefabric.docs at line(s) {', '.join(map(str, lines))}"


@pytest.mark.parametrize("source,lines", [
    ("from . import docs\n", [1]),
    ("from . import cells, docs as d\n", [1]),
    ("from .docs import STATED\n", [1]),
    ("def f():\n    from .docs import STATED\n    return STATED\n", [2]),
    ("import probefabric.docs\n", [1]),
    ("from probefabric import docs\n", [1]),
    ("from probefabric.docs import area_aim\n", [1]),
    ("from . import cells\nfrom .template import STATED\nimport docs_tables\nfrom .docsx import y\n", []),
    ("from .. import docs\n", []),          # another package's docs
])
def test_docs_imports_finds_every_form(source, lines):
    assert docs_imports(source) == lines


def test_docs_imports_fails_on_a_garbled_source():
    with pytest.raises(SyntaxError):
        docs_imports("from . import (docs\n")


def test_a_missing_or_planted_module_fails(tmp_path):
    """A module whose source is gone cannot be judged (it fails); a copy of fftable.py with
    the import planted in a function is caught at that line."""
    with pytest.raises(FileNotFoundError):
        module_docs_imports("fftable", tmp_path)
    text = (PACKAGE / "fftable.py").read_text()
    planted = text.replace('    """dfxtp_1\'s transistor count', '    from .docs import STATED\n    """dfxtp_1\'s transistor count', 1)
    assert planted != text
    (tmp_path / "fftable.py").write_text(planted)
    line = planted.splitlines().index("    from .docs import STATED") + 1
    assert module_docs_imports("fftable", tmp_path) == [line]
