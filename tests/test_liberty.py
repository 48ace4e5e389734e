"""Our Liberty files: regenerated figures equal the committed ones, the
tables interpolate to a fresh simulation, OpenSTA reads them cleanly, and a
damaged copy is caught by the compare."""
import math
import re
import subprocess

import pytest

from probefabric import cells, kit, liberty

from conftest import COMBINATIONAL_CELLS, ok, parallel

CORNERS = list(liberty.CORNERS)
CELL_CORNERS = [(c, k) for c in COMBINATIONAL_CELLS for k in CORNERS]


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    """Both corners characterized afresh, each in its own run folder."""
    base = tmp_path_factory.mktemp("liberty")
    return parallel(lambda c: liberty.generate(c, base / "lib", base / "run" / c), CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_regenerated_figures_equal_committed(corner, regenerated):
    committed = liberty.lib_path(corner)
    figs = liberty.figures(liberty.read(committed))
    n1, n2 = len(liberty.CORNERS[corner].slews_ns), len(liberty.LOADS_PF)
    assert sum(k.startswith("inv_1/Y/A/cell_rise[") for k in figs) == n1 * n2
    assert {k.split("/")[0] for k in figs} == set(cells.names())
    assert liberty.compare(committed, regenerated[corner]) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_library_content(corner):
    lib = liberty.read(liberty.lib_path(corner))
    assert [liberty._name(c) for c in lib.get_groups("cell")] == cells.names()
    assert [(p, r, s) for p, r, s, _ in liberty.arcs(lib, "inv_1")] == [("Y", "A", "negative_unate")]
    assert [(p, r, s) for p, r, s, _ in liberty.arcs(lib, "buf_2")] == [("X", "A", "positive_unate")]
    for cell in COMBINATIONAL_CELLS:
        want = [(a.output, a.related, a.sense) for a in liberty.cell_arcs(cell)]
        assert [(p, r, s) for p, r, s, _ in liberty.arcs(lib, cell)] == want, cell
        for _, rel, _, t in liberty.arcs(lib, cell):
            assert set(t) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                              "fall_power"}
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                vals = t[kind][2]
                assert all(v > 0 for row in vals for v in row), (cell, kind)
                assert all(row[j] < row[j + 1] for row in vals for j in range(len(row) - 1)), \
                    f"{cell} {kind} not rising with load"
            assert 0.0005 < liberty.pin_cap(lib, cell, rel) < 0.005, cell
    for c in ("tap_1", "fill_1"):
        g = liberty.cell_group(lib, c)
        assert g.get_groups("pin") == [] and g.get_groups("pg_pin")


def _off_grid_point(corner: str) -> tuple[float, float]:
    """The geometric centre of the grid cell between the two largest slews and
    loads 5..6 (the worst-interpolating region)."""
    s, l = liberty.CORNERS[corner].slews_ns, liberty.LOADS_PF
    return math.sqrt(s[-2] * s[-1]), math.sqrt(l[4] * l[5])


@pytest.fixture(scope="module")
def off_grid(tmp_path_factory):
    base = tmp_path_factory.mktemp("offgrid")
    return parallel(lambda ck: liberty.measure_point(ck[1], ck[0], *_off_grid_point(ck[1]), base / ck[0] / ck[1]),
                    CELL_CORNERS, keep_errors=True)


@pytest.mark.parametrize("cell,corner", CELL_CORNERS)
def test_off_grid_arc_matches_interpolation(cell, corner, off_grid):
    """Each combinational cell's arc re-simulated off the grid, in its own session: within
    5 % or 2 ps of the table."""
    slew, load = _off_grid_point(corner)
    assert slew not in liberty.CORNERS[corner].slews_ns and load not in liberty.LOADS_PF
    (_, _, _, t), = liberty.arcs(liberty.read(liberty.lib_path(corner)), cell)
    assert liberty.resim_problems(t, slew, load, ok(off_grid[(cell, corner)])) == []


def _sta(lib, tmp_path):
    name = f"probefabric__{lib.stem.split('__')[1]}"
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs \"PF_CELLS [llength [get_lib_cells {name}/*]]\"\n"
                   f"report_lib_cell {name}/inv_1\nputs PF_STA_DONE\nexit\n")
    r = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warnings(corner, tmp_path):
    rc, out = _sta(liberty.lib_path(corner), tmp_path)
    assert rc == 0 and "PF_STA_DONE" in out, out
    assert f"PF_CELLS {len(cells.names())}" in out, out
    assert not re.search(r"warning|error", out, re.I), out


def test_halved_delay_is_caught_by_the_compare(regenerated, tmp_path):
    corner = "tt_025C_1v80"
    committed = liberty.lib_path(corner)
    text = committed.read_text()
    m = re.search(r"cell_rise \(\w+\) \{.*?values\(\"([^,\"]+),", text[text.index("  cell (inv_1)"):], re.S)
    assert m, "no cell_rise table found"
    value = float(m.group(1))
    damaged = tmp_path / committed.name
    at = text.index("  cell (inv_1)")
    damaged.write_text(text[:at + m.start(1)] + f"{value / 2:.6g}" + text[at + m.end(1):])
    # the damaged copy is still a well-formed library that OpenSTA accepts ...
    assert liberty.figures(liberty.read(damaged))["inv_1/Y/A/cell_rise[0][0]"] == pytest.approx(value / 2, rel=1e-5)
    rc, out = _sta(damaged, tmp_path)
    assert rc == 0 and not re.search(r"warning|error", out, re.I)
    # ... so it is the compare that catches it, naming that one figure
    assert liberty.compare(committed, regenerated[corner]) == []
    bad = liberty.compare(damaged, regenerated[corner])
    assert len(bad) == 1 and bad[0].startswith("inv_1/Y/A/cell_rise[0][0]:"), bad


# --- the compare and the re-simulation, each at its limits ---------------------------------

COMMITTED = {c: liberty.figures(liberty.read(liberty.lib_path(c))) for c in CORNERS}
TABLE_KINDS = liberty.TIME_KINDS + ("rise_power", "fall_power")
SCALAR_KINDS = ("capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power", "leakage[A]",
                "leakage[!A]")


def _entry(figs: dict, kind: str) -> str:
    """The key of the largest-magnitude entry of one kind (tables: of inv_1's arc;
    so that for time figures the 1 % bound, not the 0.5 ps floor, is the one judged)."""
    keys = [k for k in figs if k.startswith("inv_1/") and (f"/{kind}[" in k or k.endswith(f"/{kind}"))]
    assert keys, f"no {kind} entry in the committed library"
    return max(keys, key=lambda k: abs(figs[k]))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", TABLE_KINDS + SCALAR_KINDS)
@pytest.mark.parametrize("factor,caught", [(1.012, True), (0.988, True), (1.008, False), (0.992, False)])
def test_compare_at_its_one_percent_limit(corner, kind, factor, caught):
    regenerated = COMMITTED[corner]
    key = _entry(regenerated, kind)
    if any(f"/{t}[" in key for t in liberty.TIME_KINDS):
        assert abs(regenerated[key]) * 0.008 > liberty.ABS_TOL_PS * 1e-3, f"{key} is under the floor's reach"
    damaged = {**regenerated, key: regenerated[key] * factor}
    bad = liberty.compare_figures(damaged, regenerated)
    assert (bad != []) == caught, f"{key} x {factor}: {bad}"
    if caught:
        assert len(bad) == 1 and bad[0].startswith(f"{key}:"), bad


@pytest.mark.parametrize("kind", liberty.TIME_KINDS)
@pytest.mark.parametrize("shift_ps,caught", [(0.6, True), (-0.6, True), (0.4, False), (-0.4, False)])
def test_compare_at_its_half_picosecond_floor(kind, shift_ps, caught):
    """The smallest delay of the 1.8 V library is a few ps: there 1 % is far below 0.5 ps,
    so the floor is the bound judged."""
    regenerated = COMMITTED["tt_025C_1v80"]
    key = min((k for k in regenerated if f"/{kind}[" in k), key=lambda k: abs(regenerated[k]))
    assert 0.01 * regenerated[key] < 0.3e-3, f"{key} = {regenerated[key]} ns: 1 % of it is not under the floor"
    damaged = {**regenerated, key: regenerated[key] + shift_ps * 1e-3}
    bad = liberty.compare_figures(damaged, regenerated)
    assert (bad != []) == caught, f"{key} {shift_ps:+} ps: {bad}"


@pytest.mark.parametrize("attr,value", [("timing_sense", "positive_unate"), ("timing_type", "rising_edge"),
                                        ("function", "A")])
def test_compare_catches_a_changed_word(attr, value):
    lib = liberty.read(liberty.lib_path("tt_025C_1v80"))
    words = liberty.attributes(lib)
    key = next(k for k in words if k.endswith(f"/{attr}") and words[k] != value)
    assert liberty.compare_attributes(words, dict(words)) == []
    bad = liberty.compare_attributes({**words, key: value}, words)
    assert len(bad) == 1 and bad[0].startswith(f"{key}:"), bad


def _resim_case(corner: str, kind: str, off: float, relative: bool, cell: int = 2):
    """inv_1's tables at the off-grid centre of grid cell (cell, cell), and a 'simulation'
    that differs from them by `off` (a fraction of the table value, or ps) in one figure."""
    cn = liberty.CORNERS[corner]
    s, l = cn.slews_ns, liberty.LOADS_PF
    slew, load = math.sqrt(s[cell] * s[cell + 1]), math.sqrt(l[cell] * l[cell + 1])
    (_, _, _, t), = liberty.arcs(liberty.read(liberty.lib_path(corner)), "inv_1")
    table = {k: liberty.interp(t[k], slew, load) for k in liberty.TIME_KINDS}
    # sim such that table = sim * (1 + off)  (5 % of the simulation is the bound)
    sim = dict(table)
    sim[kind] = table[kind] / (1 + off) if relative else table[kind] - off * 1e-3
    return liberty.resim_problems(t, slew, load, sim), table[kind]


@pytest.mark.parametrize("kind", liberty.TIME_KINDS)
@pytest.mark.parametrize("off,caught", [(0.06, True), (-0.06, True), (0.04, False), (-0.04, False)])
def test_resimulation_at_its_five_percent_limit(kind, off, caught):
    bad, value = _resim_case("tt_025C_0v50", kind, off, relative=True)    # ns-scale figures: 5 % >> 2 ps
    assert value * 0.04 > liberty.RESIM_ABS_PS * 1e-3
    assert (bad != []) == caught, bad
    if caught:
        assert len(bad) == 1 and bad[0].startswith(kind), bad


@pytest.mark.parametrize("kind", liberty.TIME_KINDS)
@pytest.mark.parametrize("off_ps,caught", [(2.4, True), (-2.4, True), (1.6, False), (-1.6, False)])
def test_resimulation_at_its_two_picosecond_floor(kind, off_ps, caught):
    bad, value = _resim_case("tt_025C_1v80", kind, off_ps, relative=False, cell=0)   # ~10 ps: 5 % < 2 ps
    assert value * 0.05 < liberty.RESIM_ABS_PS * 1e-3 * 0.8, f"{kind} = {value} ns: 5 % of it is not under 2 ps"
    assert (bad != []) == caught, bad
