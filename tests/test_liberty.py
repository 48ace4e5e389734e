"""Our Liberty files: regenerated figures equal the committed ones, the
tables interpolate to a fresh simulation, OpenSTA reads them cleanly, Yosys
maps a D flip-flop onto ours, and a damaged copy is caught by the compare."""
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from probefabric import artifacts, cells, kit, liberty

from conftest import WORKERS, COMBINATIONAL_CELLS, FF_CELLS, ok, parallel

CORNERS = list(liberty.CORNERS)
CELL_CORNERS = [(c, k) for c in COMBINATIONAL_CELLS for k in CORNERS]
CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.fixture(scope="module")
def regenerated():
    """Each corner's Liberty as the build regenerated it (`python -m probefabric.liberty
    assemble CORNER`, from the pieces `python -m probefabric.liberty piece CORNER CELL`):
    read, not made here; a missing or empty one fails every test that compares it."""
    return {c: artifacts.require(artifacts.liberty(c)) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_regenerated_figures_equal_committed(corner, regenerated):
    committed = liberty.lib_path(corner)
    figs = liberty.figures(liberty.read(committed))
    n1, n2 = len(liberty.CORNERS[corner].slews_ns), len(liberty.LOADS_PF)
    assert sum(k.startswith("inv_1/Y/A/cell_rise[") for k in figs) == n1 * n2
    assert {k.split("/")[0] for k in figs} == set(cells.names())
    n_ff, n_load = len(liberty.FF_SLEW_INDEX), len(liberty.LOADS_PF)
    for cell in FF_CELLS:
        ff = liberty.flip_flop(cell)
        for o in ff.outputs:
            assert sum(k.startswith(f"{cell}/{o}/{ff.clock}/rising_edge/cell_rise[") for k in figs) == n_ff * n_load
        for x, _ in liberty.constraint_pins(ff):
            for ttype in ("setup_rising", "hold_rising"):
                assert sum(k.startswith(f"{cell}/{x}/{ff.clock}/{ttype}/rise_constraint[") for k in figs) == \
                    len(liberty.FF_DATA_SLEW_INDEX) * n_ff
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
    """Each combinational cell's arc at its corner's off-grid point: one session per corner
    (the cells side by side in it), the corners side by side."""
    base = tmp_path_factory.mktemp("offgrid")

    def corner(k: str) -> dict:
        pts = [(c, *_off_grid_point(k)) for c in COMBINATIONAL_CELLS]
        return dict(zip(COMBINATIONAL_CELLS, liberty.measure_points(k, pts, base / k)))
    per = parallel(corner, CORNERS, keep_errors=True)
    return {(c, k): per[k] if isinstance(per[k], Exception) else per[k][c] for c, k in CELL_CORNERS}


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
    reports = "".join(f"report_lib_cell {name}/{c}\n" for c in ["inv_1"] + FF_CELLS)
    tcl.write_text(f"read_liberty {lib}\nputs \"PF_CELLS [llength [get_lib_cells {name}/*]]\"\n"
                   f"{reports}puts PF_STA_DONE\nexit\n")
    r = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warnings(corner, tmp_path):
    rc, out = _sta(liberty.lib_path(corner), tmp_path)
    assert rc == 0 and "PF_STA_DONE" in out, out
    assert f"PF_CELLS {len(cells.names())}" in out, out
    assert not re.search(r"warning|error", out, re.I), out
    for cell in FF_CELLS:      # OpenSTA took the flip-flop's checks and its clock-to-output arcs
        report = out[out.index(f"Cell {cell}"):]
        for word in ("width", "setup", "hold", "Reg Clk to Q"):
            assert word in report, f"{cell}: no '{word}' arc in OpenSTA's report:\n{report}"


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


# --- the regenerated file and the pieces it is assembled from, damaged ------------------------

def _without_cell(text: str, cell: str) -> str:
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    return text[:start] + text[end:]


@pytest.mark.parametrize("damage", ["missing", "empty", "cut in half", "not Liberty", "inv_1 taken out"])
def test_a_damaged_regenerated_library_fails_the_compare(regenerated, damage, tmp_path):
    """The compare of a regenerated file that is missing, empty, cut short or garbled is an
    error naming it; one that parses but lacks a cell names each of its figures."""
    corner = "tt_025C_1v80"
    committed, text = liberty.lib_path(corner), regenerated[corner].read_text()
    path = tmp_path / regenerated[corner].name
    edits = {"empty": "", "cut in half": text[:len(text) // 2], "not Liberty": "not a library\n",
             "inv_1 taken out": _without_cell(text, "inv_1")}
    if damage in edits:
        path.write_text(edits[damage])
    if damage in ("missing", "empty"):
        with pytest.raises(artifacts.ArtifactError, match=re.escape(f"{path}: {damage}")):
            liberty.compare(committed, path)
    elif damage in ("cut in half", "not Liberty"):
        with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}: not a Liberty file")):
            liberty.compare(committed, path)
    else:
        bad = liberty.compare(committed, path)
        inv = [k for k in liberty.figures(liberty.read(committed)) if k.startswith("inv_1/")]
        assert inv and {f"{k}: missing in regenerated" for k in inv} <= set(bad), bad[:5]
        assert all(b.startswith("inv_1/") for b in bad), [b for b in bad if not b.startswith("inv_1/")]


def _copied_pieces(corner: str, tmp_path, monkeypatch) -> dict[str, Path]:
    """A copy of the corner's pieces (as the build wrote them) in tmp_path, read in their
    place by the assembly for the rest of the test."""
    copies = {}
    for c in cells.names() + [liberty.constraint_piece_name(s) for s in liberty.CONSTRAINT_SESSIONS]:
        src = artifacts.require(artifacts.liberty_piece(corner, c))
        copies[c] = tmp_path / "pieces" / corner / src.name
        copies[c].parent.mkdir(parents=True, exist_ok=True)
        copies[c].write_bytes(src.read_bytes())
    real = artifacts.liberty_piece
    monkeypatch.setattr(artifacts, "liberty_piece",
                        lambda k, c: tmp_path / "pieces" / k / f"{c}.json" if k == corner else real(k, c))
    return copies


@pytest.mark.parametrize("corner", CORNERS)
def test_the_pieces_assemble_into_the_regenerated_library(regenerated, corner, tmp_path, monkeypatch):
    _copied_pieces(corner, tmp_path, monkeypatch)
    out = liberty.assemble(corner, tmp_path / "lib" / f"{liberty.PREFIX}{corner}.lib")
    assert out.read_text() == regenerated[corner].read_text()


def _damaged_piece(copies: dict[str, Path], corner: str, case: str) -> tuple[str, str]:
    """Damage one copied piece: (the piece's name, the words the error must hold)."""
    comb, ff = COMBINATIONAL_CELLS[0], FF_CELLS[0]
    setup, hold = (liberty.constraint_piece_name(s) for s in ("setup", "hold"))
    other = next(k for k in CORNERS if k != corner)
    edit = {"missing": (comb, None, "missing"), "empty": (ff, "", "empty"),
            "cut short": (comb, copies[comb].read_text()[:100], "not JSON"),
            "setup session missing": (setup, None, "missing")}
    if case in edit:
        cell, text, named = edit[case]
        if text is None:
            copies[cell].unlink()
        else:
            copies[cell].write_text(text)
        return cell, named
    cell = ff if case.startswith("flip-flop") else hold if case.startswith("hold") else comb
    d = json.loads(copies[cell].read_text())
    if case == "another corner's":
        d["corner"], named = other, f"holds {cell} at {other}"
    elif case == "a grid point short":
        d["points"], named = d["points"][:-1], "grid points"
    elif case == "an arc's sense changed":
        d["arcs"][0][2], named = "positive_unate" if d["arcs"][0][2] == "negative_unate" else "negative_unate", "arcs"
    elif case == "flip-flop without arcs":
        d["arcs"], named = [], "no arcs"
    elif case == "hold session of another corner":
        d["corner"], named = other, f"holds the hold session at {other}"
    elif case == "hold session short of a figure":
        d["constraints"], named = d["constraints"][1:], "hold_rising figures, not"
    elif case == "hold session without a pulse width":
        d["pulse"], named = d["pulse"][1:], "min_pulse_width_low for the captured states"
    elif case == "flip-flop as combinational":
        d["kind"], named = "combinational", "a combinational piece of a flip_flop cell"
    elif case == "no leakage":
        del d["leakage"]
        named = "no leakage"
    copies[cell].write_text(json.dumps(d))
    return cell, named


PIECE_DAMAGES = ["missing", "empty", "cut short", "another corner's", "a grid point short", "an arc's sense changed",
                 "flip-flop without arcs", "flip-flop as combinational", "no leakage", "setup session missing",
                 "hold session of another corner", "hold session short of a figure",
                 "hold session without a pulse width"]


@pytest.mark.parametrize("case", PIECE_DAMAGES)
def test_a_damaged_piece_fails_the_assembly_naming_it(case, tmp_path, monkeypatch):
    corner = "tt_025C_0v50"
    copies = _copied_pieces(corner, tmp_path, monkeypatch)
    cell, named = _damaged_piece(copies, corner, case)
    out = tmp_path / "lib" / f"{liberty.PREFIX}{corner}.lib"
    with pytest.raises(artifacts.ArtifactError) as e:
        liberty.assemble(corner, out)
    assert str(e.value).startswith(f"{copies[cell]}") and named in str(e.value), str(e.value)
    assert not out.exists()


def test_the_characterizer_reads_the_built_netlist(tmp_path, monkeypatch):
    """The default netlist source is the build's R+C extraction (artifacts.rc_netlist):
    a missing one is an error naming it, never an extraction of the characterizer's own."""
    assert liberty.extracted_netlist("inv_1") == artifacts.rc_netlist("inv_1")
    monkeypatch.setattr(artifacts, "rc_netlist", lambda c: tmp_path / c / f"{c}_pex.spice")
    with pytest.raises(artifacts.ArtifactError, match=re.escape(f"{tmp_path / 'inv_1' / 'inv_1_pex.spice'}: missing")):
        liberty.extracted_netlist("inv_1")
    with pytest.raises(artifacts.ArtifactError, match="inv_1_pex.spice: missing"):
        liberty.write_piece("tt_025C_1v80", "inv_1", tmp_path / "run")


@pytest.mark.parametrize("argv,refused", [([], None), (["piece", "tt_025C_1v80"], None),
                                          (["piece", "tt_025C_0v80", "inv_1"], "unknown corner 'tt_025C_0v80'"),
                                          (["piece", "tt_025C_1v80", "inv_9"], "unknown cell 'inv_9'"),
                                          (["constraints", "tt_025C_1v80", "width"], "unknown constraint session"),
                                          (["assemble", "ss_100C_1v60"], "unknown corner")])
def test_the_build_entry_points_refuse_what_they_do_not_know(argv, refused, capsys):
    """`python -m probefabric.liberty ...`: a wrong word is an error (usage: exit 2), never a
    silent success."""
    if refused is None:
        assert liberty.main(argv) == 2 and "usage:" in capsys.readouterr().out
    else:
        with pytest.raises(liberty.LibertyError, match=re.escape(refused)):
            liberty.main(argv)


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


@pytest.mark.parametrize("kind", liberty.TIME_KINDS + ("constraint",))
@pytest.mark.parametrize("shift_ps,caught", [(0.6, True), (-0.6, True), (0.4, False), (-0.4, False)])
def test_compare_at_its_half_picosecond_floor(kind, shift_ps, caught):
    """The smallest delay (setup or hold) of the 1.8 V library is a few ps: there 1 % is far
    below 0.5 ps, so the floor is the bound judged."""
    regenerated = COMMITTED["tt_025C_1v80"]
    kinds = liberty.CONSTRAINT_KINDS if kind == "constraint" else (kind,)
    key = min((k for k in regenerated if any(f"/{t}[" in k for t in kinds)), key=lambda k: abs(regenerated[k]))
    assert 0.01 * abs(regenerated[key]) < 0.3e-3, f"{key} = {regenerated[key]} ns: 1 % of it is not under the floor"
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


# --- flip-flops -----------------------------------------------------------------------------

def _ff_kinds(cell: str) -> list[str]:
    """A key prefix (tables: up to '[') or a whole key of every kind of flip-flop entry."""
    ff = liberty.flip_flop(cell)
    c, clk = cell, ff.clock
    kinds = [f"{c}/{x}/{clk}/{t}/{k}[" for x, _ in liberty.constraint_pins(ff)
             for t in ("setup_rising", "hold_rising") for k in liberty.CONSTRAINT_KINDS]
    kinds += [f"{c}/{o}/{clk}/rising_edge/{k}[" for o in ff.outputs for k in liberty.TIME_KINDS]
    kinds += [f"{c}/{o}/{clk}/{k}[" for o in ff.outputs for k in ("rise_power", "fall_power")]
    kinds += [f"{c}/{clk}/self/{k}[" for k in ("rise_power", "fall_power")]
    kinds += [f"{c}/{p}/{k}" for p in (clk, *ff.data) for k in ("capacitance", "rise_capacitance", "fall_capacitance")]
    kinds += [f"{c}/{clk}/{k}" for k in liberty.PULSE_KINDS]
    kinds += [f"{c}/cell_leakage_power"] + [k for k in COMMITTED[CORNERS[0]] if k.startswith(f"{c}/leakage[")]
    return kinds


FF_KINDS = [k for c in FF_CELLS for k in _ff_kinds(c)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", FF_KINDS)
@pytest.mark.parametrize("factor,caught", [(1.012, True), (0.988, True), (1.008, False), (0.992, False)])
def test_compare_flip_flop_entries_at_their_one_percent_limit(corner, kind, factor, caught):
    regenerated = COMMITTED[corner]
    keys = [k for k in regenerated if k.startswith(kind) and (kind.endswith("[") or k == kind)]
    assert keys, f"no {kind} entry in the committed {corner} library"
    key = max(keys, key=lambda k: abs(regenerated[k]))
    if liberty.is_time(key):
        assert abs(regenerated[key]) * 0.008 > liberty.ABS_TOL_PS * 1e-3, f"{key} is under the floor's reach"
    bad = liberty.compare_figures({**regenerated, key: regenerated[key] * factor}, regenerated)
    assert (bad != []) == caught, f"{key} x {factor}: {bad}"
    if caught:
        assert len(bad) == 1 and bad[0].startswith(f"{key}:"), bad


def _swapped(text: str, start: int, a: str, b: str) -> str:
    """`text` with the words a and b swapped inside the group that opens after `start`."""
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    part = text[start:end].replace(a, "\0").replace(b, a).replace("\0", b)
    assert part != text[start:end], f"neither {a} nor {b} in the group at {start}"
    return text[:start] + part + text[end:]


@pytest.mark.parametrize("cell", FF_CELLS)
@pytest.mark.parametrize("edit", ["rising_edge->falling_edge", "setup<->hold", "rise<->fall constraint",
                                  "cell_rise<->cell_fall", "next_state", "clocked_on", "state variables",
                                  "clock false"])
def test_compare_catches_a_changed_flip_flop_word(cell, edit, tmp_path):
    """An edited copy of the committed library: each changed word or swapped table is named."""
    committed = liberty.lib_path("tt_025C_1v80")
    text = committed.read_text()
    ff = liberty.flip_flop(cell)
    out, (x, _) = next(iter(ff.outputs)), liberty.constraint_pins(ff)[0]
    at_cell = text.index(f"  cell ({cell}) {{")
    at_out, at_x = (text.index(f"    pin ({p}) {{", at_cell) for p in (out, x))
    start, a, b, named = {
        "rising_edge->falling_edge": (at_out, "rising_edge", "falling_edge", f"{cell}/{out}/{ff.clock}/timing_type"),
        "setup<->hold": (at_x, "setup_rising", "hold_rising", f"{cell}/{x}/{ff.clock}/timing_type"),
        "rise<->fall constraint": (at_x, "rise_constraint", "fall_constraint",
                                   f"{cell}/{x}/{ff.clock}/setup_rising/rise_constraint["),
        "cell_rise<->cell_fall": (at_out, "cell_rise", "cell_fall", f"{cell}/{out}/{ff.clock}/rising_edge/cell_rise["),
        "next_state": (at_cell, f'next_state : "{ff.next_state}"', f'next_state : "!({ff.next_state})"',
                       f"{cell}/ff/next_state"),
        "clocked_on": (at_cell, f'clocked_on : "{ff.clock}"', f'clocked_on : "{x}"', f"{cell}/ff/clocked_on"),
        "state variables": (at_cell, f"ff ({liberty.STATE}, {liberty.STATE_N})",
                            f"ff ({liberty.STATE_N}, {liberty.STATE})", f"{cell}/ff:"),
        "clock false": (at_cell, "clock : true", "clock : false", f"{cell}/{ff.clock}/clock"),
    }[edit]
    damaged = tmp_path / committed.name
    damaged.write_text(_swapped(text, start, a, b))
    assert liberty.compare(committed, committed) == []
    bad = liberty.compare(damaged, committed)
    assert any(line.startswith(named) for line in bad), f"{edit}: {named} not named in {bad}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FF_CELLS)
def test_regenerated_flip_flop_tables_are_sane(regenerated, corner, cell):
    lib = liberty.read(regenerated[corner])
    assert liberty.flip_flop_problems(liberty.figures(lib), liberty.attributes(lib), cell, corner) == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FF_CELLS)
def test_flip_flop_tables_are_sane(corner, cell):
    lib = liberty.read(liberty.lib_path(corner))
    figs = COMMITTED[corner]
    assert liberty.flip_flop_problems(figs, liberty.attributes(lib), cell, corner) == []
    ff = liberty.flip_flop(cell)
    for o in ff.outputs:
        (_, _, _, t), = [a for a in liberty.arcs(lib, cell) if a[0] == o]
        for kind in liberty.TIME_KINDS:
            assert t[kind][:2] == (list(liberty.ff_slews(liberty.CORNERS[corner])), liberty.LOADS_PF)
    assert 0.0005 < figs[f"{cell}/{ff.clock}/capacitance"] < 0.01
    assert all(figs[k] > 0 for k in figs if k.startswith(f"{cell}/{ff.clock}/self/"))


def _ff_damage(corner: str, cell: str, case: str):
    """(figures, words) of the committed library with one entry moved to just past (or just
    inside) a sanity limit, and the words the problem must name."""
    figs, words = dict(COMMITTED[corner]), liberty.attributes(liberty.read(liberty.lib_path(corner)))
    ff, scale = liberty.flip_flop(cell), liberty.CORNERS[corner].scale_ns
    out, (x, _) = next(iter(ff.outputs)), liberty.constraint_pins(ff)[0]
    arc = f"{cell}/{out}/{ff.clock}/rising_edge/cell_rise"
    setup, hold = (f"{cell}/{x}/{ff.clock}/{t}/rise_constraint[0][0]" for t in ("setup_rising", "hold_rising"))
    mpw, leak = f"{cell}/{ff.clock}/min_pulse_width_high", next(k for k in figs if k.startswith(f"{cell}/leakage["))
    eps = 1e-6
    edits = {
        "setup + hold just negative": ({hold: -figs[setup] - eps}, "[0][0]: setup"),
        "setup + hold just positive": ({hold: -figs[setup] + eps}, None),
        "delay equal at two loads": ({f"{arc}[0][1]": figs[f"{arc}[0][0]"]}, "not rising with load"),
        "delay just rising": ({f"{arc}[0][1]": figs[f"{arc}[0][0]"] + eps}, None),
        "delay zero": ({f"{arc}[0][0]": 0.0}, "not all positive"),
        "setup past the bench's reach": ({setup: 2 * scale * 1.001}, "not finite inside"),
        "setup inside the bench's reach": ({setup: 2 * scale * 0.999}, None),
        "pulse width past a scale": ({mpw: scale * 1.001}, "min_pulse_width_high"),
        "pulse width inside a scale": ({mpw: scale * 0.999}, None),
        "pulse width zero": ({mpw: 0.0}, "min_pulse_width_high"),
        "leakage zero": ({leak: 0.0}, "leakage states"),
        "leakage just positive": ({leak: 1e-9}, None),
    }
    figs_edit, named = edits[case]
    figs.update(figs_edit)
    return figs, words, named


FF_DAMAGES = ["setup + hold just negative", "setup + hold just positive", "delay equal at two loads",
              "delay just rising", "delay zero", "setup past the bench's reach", "setup inside the bench's reach",
              "pulse width past a scale", "pulse width inside a scale", "pulse width zero", "leakage zero",
              "leakage just positive"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FF_CELLS)
@pytest.mark.parametrize("case", FF_DAMAGES)
def test_flip_flop_sanity_at_its_limits(corner, cell, case):
    figs, words, named = _ff_damage(corner, cell, case)
    bad = liberty.flip_flop_problems(figs, words, cell, corner)
    if named is None:
        assert bad == [], f"{case}: {bad}"
    else:
        assert len(bad) == 1 and named in bad[0], f"{case}: {bad}"


@pytest.mark.parametrize("cell", FF_CELLS)
def test_flip_flop_sanity_names_a_changed_word(cell):
    corner = "tt_025C_1v80"
    lib = liberty.read(liberty.lib_path(corner))
    ff = liberty.flip_flop(cell)
    key = f"{cell}/{next(iter(ff.outputs))}/{ff.clock}/timing_type"
    bad = liberty.flip_flop_problems(COMMITTED[corner], {**liberty.attributes(lib), key: "falling_edge"}, cell, corner)
    assert len(bad) == 1 and bad[0].startswith(f"{key} is falling_edge"), bad


def _only_flip_flop(text: str, cell: str | None) -> str:
    """The Liberty text with the ff group of every cell but `cell` taken out (of every cell
    when None): Yosys can map a D flip-flop onto `cell` alone."""
    def strip(m: re.Match) -> str:
        return m.group(0) if m.group(1) == cell else re.sub(r"    ff \(IQ, IQN\) \{.*?\n    \}\n", "", m.group(0),
                                                              flags=re.S)
    return re.sub(r"(?s)  cell \((\w+)\) \{.*?\n  \}\n", strip, text)


def _dff_mapping_problems(lib: Path, tmp_path, cell: str) -> list[str]:
    """Yosys synthesizes tests/cases/liberty/dff.v and maps its flip-flop with dfflibmap onto
    `lib`: what keeps the netlist from being one `cell` and nothing else."""
    out = tmp_path / "mapped.json"
    script = f"read_verilog {CASES / 'dff.v'}; synth -top dff_top; dfflibmap -liberty {lib}; opt_clean; write_json {out}"
    r = subprocess.run([kit.tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=tmp_path)
    if r.returncode != 0:
        return [f"yosys failed: {(r.stdout + r.stderr).strip()}"]
    counts: dict[str, int] = {}
    for c in json.loads(out.read_text())["modules"]["dff_top"]["cells"].values():
        counts[c["type"]] = counts.get(c["type"], 0) + 1
    return [] if counts == {cell: 1} else [f"mapped netlist holds {counts}, not one {cell}"]


@pytest.mark.parametrize("cell", FF_CELLS)
def test_yosys_maps_a_d_flip_flop_onto_each_flip_flop(cell, tmp_path):
    """The committed library with every other flip-flop's ff group taken out (Yosys would
    pick one of them): dfflibmap maps the D flip-flop onto this one."""
    text = liberty.lib_path("tt_025C_1v80").read_text()
    only = _only_flip_flop(text, cell)
    at = only.index(f"  cell ({cell}) {{")
    assert only.count("    ff (IQ, IQN) {") == 1 and only.index("    ff (IQ, IQN) {") > at
    lib = tmp_path / f"only_{cell}.lib"
    lib.write_text(only)
    assert _dff_mapping_problems(lib, tmp_path, cell) == []


def test_yosys_maps_nothing_without_the_ff_group(tmp_path):
    """The mapping check can fail: with the ff groups taken out, Yosys has no flip-flop to map to."""
    text = liberty.lib_path("tt_025C_1v80").read_text()
    stripped = _only_flip_flop(text, None)
    assert stripped != text and "    ff (IQ, IQN) {" not in stripped
    lib = tmp_path / "no_ff.lib"
    lib.write_text(stripped)
    problems = _dff_mapping_problems(lib, tmp_path, FF_CELLS[0])
    assert len(problems) == 1 and "cannot be legalized" in problems[0], problems


# The cases tests/cases/liberty/ff_*.toml are written for a flip-flop with CLK, D, Q and QB.
CASE_CELL = FF_CELLS[0]


def test_flip_flop_table_of_cell_toml_is_read():
    ff = liberty.flip_flop(CASE_CELL, CASES / "ff_good.toml")
    assert (ff.clock, ff.next_state, ff.data, ff.outputs) == ("CLK", "D", ("D",), {"Q": "IQ", "QB": "IQN"})
    assert liberty.flip_flop("inv_1") is None


@pytest.mark.parametrize("case,line,word", [("ff_clear_pin", 5, "clear"), ("ff_clock_not_a_pin", 3, "CK"),
                                            ("ff_next_state_unknown", 4, "SE"), ("ff_output_not_state", 8, "QB")])
def test_a_bad_flip_flop_table_names_file_and_line(case, line, word):
    path = CASES / f"{case}.toml"
    with pytest.raises(liberty.LibertyError) as e:
        liberty.flip_flop(CASE_CELL, path)
    assert str(e.value).startswith(f"{path}:{line}:") and word in str(e.value), str(e.value)


# --- the flip-flop benches' own gates, at their limits (fed numbers, no simulation) -------

@pytest.mark.parametrize("level,end_rel,at_rel,caught", [
    (1, 0.9 * 1.002, 0.999, False), (1, 0.9 * 0.998, 0.999, True),       # ends within 10 % of VDD
    (0, 0.1 * 0.998, 0.999, False), (0, 0.1 * 1.002, 0.999, True),       # ... of ground
    (1, 0.95, 1.001, True)])                                           # push-out judged past the transient
def test_reference_capture_at_its_limits(level, end_rel, at_rel, caught):
    vdd, last = 1.8, 4e-9
    bad = liberty.reference_problems(["Q"], [level], [end_rel * vdd], [at_rel * last], vdd, last)
    assert (bad != []) == caught, bad
    if caught:
        assert len(bad) == 1 and "Q" in bad[0], bad


@pytest.mark.parametrize("n_pass,n_fail,caught", [(1, 1, False), (11, 1, False), (0, 12, True), (12, 0, True)])
def test_bisection_stands_only_with_a_pass_and_a_fail(n_pass, n_fail, caught):
    bad = liberty.bisection_problems(n_pass, n_fail, -0.25, 0.25)
    assert (bad != []) == caught, bad
    if caught:
        assert "outside [-0.25, 0.25] ns" in bad[0]


@pytest.mark.parametrize("level,v_rel,moved_fw,caught", [
    (1, 0.9 * 1.002, 0.0, False), (1, 0.9 * 0.998, 0.0, True),
    (0, 0.1 * 0.998, 0.0, False), (0, 0.1 * 1.002, 0.0, True),
    (1, 1.0, 0.8, False), (1, 1.0, 1.2, True), (1, 1.0, -1.2, True)])
def test_leakage_state_at_its_limits(level, v_rel, moved_fw, caught):
    """The output holds the state's rail, and the supply current at half and at the whole
    hold agree to 1 fW (LEAK_SETTLED_NW)."""
    vdd = 0.5
    i_end = -20e-12
    i_half = i_end + moved_fw * 1e-15 / vdd * (liberty.LEAK_SETTLED_NW / 1e-6)
    bad = liberty.leakage_problems(level, v_rel * vdd, i_end, i_half, vdd)
    assert (bad != []) == caught, bad
    if caught:
        assert len(bad) == 1, bad


def test_every_flip_flop_entry_has_its_limit_cases():
    """Each flip-flop figure of the libraries is of a kind the one-percent limit test covers."""
    for corner in CORNERS:
        for cell in FF_CELLS:
            kinds = _ff_kinds(cell)
            for k in (k for k in COMMITTED[corner] if k.startswith(f"{cell}/") and k != f"{cell}/area"):
                assert any(k.startswith(p) and (p.endswith("[") or k == p) for p in kinds), f"{k}: no limit case"


def test_the_netlist_source_is_one_argument(tmp_path):
    """generate(netlist=...) takes the extracted (the product's) or the schematic netlist:
    both hold the cell with the same ports, and the committed files say which they came from."""
    from probefabric import spice
    for cell in FF_CELLS:
        extracted = liberty.extracted_netlist(cell, tmp_path / "x" / cell)
        schematic = liberty.schematic_netlist(cell, tmp_path / "s" / cell)
        assert sorted(spice.subckt_ports(extracted, cell)) == sorted(spice.subckt_ports(schematic, cell))
    for corner in CORNERS:
        head = liberty.lib_path(corner).read_text().splitlines()[1]
        assert f"ngspice on {liberty.netlist_source(liberty.extracted_netlist)};" in head, head
