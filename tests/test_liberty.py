"""Our Liberty files: regenerated figures equal the committed ones, the
tables interpolate to a fresh simulation, OpenSTA reads them cleanly, and a
damaged copy is caught by the compare."""
import math
import re
import subprocess

import pytest

from probefabric import cells, kit, liberty

CORNERS = list(liberty.CORNERS)


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    """Both corners characterized afresh, each in its own run folder."""
    base = tmp_path_factory.mktemp("liberty")
    return {c: liberty.generate(c, base / "lib", base / "run" / c) for c in CORNERS}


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
    (pin, rel, sense, t), = liberty.arcs(lib, "inv_1")
    assert (pin, rel, sense) == ("Y", "A", "negative_unate")
    assert set(t) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        vals = t[kind][2]
        assert all(v > 0 for row in vals for v in row)
        assert all(row[j] < row[j + 1] for row in vals for j in range(len(row) - 1)), f"{kind} not rising with load"
    assert 0.0005 < liberty.pin_cap(lib, "inv_1", "A") < 0.005
    for c in ("tap_1", "fill_1"):
        g = liberty.cell_group(lib, c)
        assert g.get_groups("pin") == [] and g.get_groups("pg_pin")


@pytest.mark.parametrize("corner", CORNERS)
def test_off_grid_arc_matches_interpolation(corner, tmp_path):
    """inv_1 A->Y re-simulated at the geometric centre of the grid cell between
    the two largest slews and loads 5..6 (the worst-interpolating region)."""
    cn = liberty.CORNERS[corner]
    s, l = cn.slews_ns, liberty.LOADS_PF
    slew, load = math.sqrt(s[-2] * s[-1]), math.sqrt(l[4] * l[5])
    assert slew not in s and load not in l
    got = liberty.measure_point(corner, "inv_1", slew, load, tmp_path)
    (_, _, _, t), = liberty.arcs(liberty.read(liberty.lib_path(corner)), "inv_1")
    for kind in liberty.TIME_KINDS:
        table = liberty.interp(t[kind], slew, load)
        tol = max(0.05 * got[kind], 0.002)              # ns: 5 % or 2 ps
        assert abs(table - got[kind]) <= tol, f"{kind}: table {table:.5g} ns, simulated {got[kind]:.5g} ns"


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
    m = re.search(r"cell_rise \(\w+\) \{.*?values\(\"([^,\"]+),", text, re.S)
    assert m, "no cell_rise table found"
    value = float(m.group(1))
    damaged = tmp_path / committed.name
    damaged.write_text(text[:m.start(1)] + f"{value / 2:.6g}" + text[m.end(1):])
    # the damaged copy is still a well-formed library that OpenSTA accepts ...
    assert liberty.figures(liberty.read(damaged))["inv_1/Y/A/cell_rise[0][0]"] == pytest.approx(value / 2, rel=1e-5)
    rc, out = _sta(damaged, tmp_path)
    assert rc == 0 and not re.search(r"warning|error", out, re.I)
    # ... so it is the compare that catches it, naming that one figure
    assert liberty.compare(committed, regenerated[corner]) == []
    bad = liberty.compare(damaged, regenerated[corner])
    assert len(bad) == 1 and bad[0].startswith("inv_1/Y/A/cell_rise[0][0]:"), bad
