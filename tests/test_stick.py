"""The stick reader: malformed files (tests/cases/stick_*.stick) fail naming file,
line and cause, and write nothing; the library's own cells parse and build.

Each case file carries its expected cause as a header comment `# expect: <substring>`
and marks the faulty line with a trailing comment `# <- error here` (no mark: line 0,
an error about the whole file)."""
from pathlib import Path

import pytest

from probefabric import cells, geometry, stick

CASES = sorted((Path(__file__).parent / "cases").glob("stick_*.stick"))


def _expected(path: Path) -> tuple[str, int]:
    lines = path.read_text().splitlines()
    expect = [l.split("# expect:", 1)[1].strip() for l in lines if l.startswith("# expect:")]
    marked = [i + 1 for i, l in enumerate(lines) if l.rstrip().endswith("# <- error here")]
    assert len(expect) == 1 and expect[0], f"{path}: needs one '# expect: <cause>' line"
    assert len(marked) <= 1, f"{path}: more than one '# <- error here' mark"
    return expect[0], marked[0] if marked else 0


def _build(path: Path, out: Path) -> None:
    """Stick -> GDS and .mag, as the library builds a cell."""
    lay = geometry.build(stick.parse(path))
    geometry.write_gds(lay, out / "gds" / f"{lay.name}.gds")
    geometry.write_mag(lay, out / "mag" / f"{lay.name}.mag")


def test_enough_cases():
    names = {p.stem for p in CASES}
    for need in ("stick_unknown_layer", "stick_off_grid", "stick_poly_outside",
                 "stick_unclosed_block", "stick_duplicate_pin", "stick_wrong_version"):
        assert need in names
    assert len(CASES) >= 6


@pytest.mark.parametrize("case", CASES, ids=lambda p: p.stem)
def test_malformed(case: Path, tmp_path: Path):
    cause, line = _expected(case)
    out = tmp_path / "out"
    with pytest.raises(stick.StickError) as info:
        _build(case, out)
    err = info.value
    assert err.path == str(case)
    assert err.line == line, f"{case.name}: error at line {err.line}, expected {line}: {err}"
    assert cause in err.cause, f"{case.name}: cause {err.cause!r} lacks {cause!r}"
    assert str(err) == f"{case}:{line}: {err.cause}"
    assert not out.exists() or not any(p.is_file() for p in out.rglob("*")), "a file was written"


def test_missing_file(tmp_path: Path):
    with pytest.raises(stick.StickError) as info:
        stick.parse(tmp_path / "nope.stick")
    assert info.value.line == 0 and "cannot read" in info.value.cause
    assert str(tmp_path / "nope.stick") in str(info.value)


@pytest.mark.parametrize("name", cells.names())
def test_good_cells_parse(name: str, tmp_path: Path):
    st = stick.parse(cells.stick_path(name))
    assert st.name == name and st.sites >= 1
    _build(cells.stick_path(name), tmp_path)
    assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
    assert (tmp_path / "mag" / f"{name}.mag").read_text().startswith("magic\n")


def test_inv_1_content():
    st = stick.parse(cells.stick_path("inv_1"))
    assert (st.sites, st.kind) == (3, "core")
    assert [(r.kind, r.w) for r in st.rows] == [("ndiff", 0.42), ("pdiff", 0.74)]
    assert [(p.name, p.direction) for p in st.pins] == [("A", "input"), ("Y", "output")]
    assert {s.net for s in st.straps} == {"VGND", "VPWR", "A", "Y"}
