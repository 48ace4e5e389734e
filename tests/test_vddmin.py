"""VDDmin in CI: every stated figure (cells/<cell>/figures.json "vddmin", which `make lib`
writes from the sweep's build results) is re-measured by an independent bench; no product
sweep runs here.

Combinational cells: tests/bench_inv.py (run by tests/test_bench.py) re-measures them; this
file checks that it covers every stated figure on the stated definition, and that the
stated tt figure meets the 0.5 V requirement or has its UNMET.md row.  Flip-flops:
tests/bench_ff_vddmin.py re-checks each stated value (tt and ss, FO4 and the heavy load)
over a 4-step window around it, here.  Both benches read the built R+C netlists.  The
build step's result (`python -m probefabric.vddmin sweep CELL CORNER`), which the sign-off
step and `make lib` read, is checked here without simulation: read back, judged, and
refused when missing, empty or garbled."""
import ast
import json
import re
from pathlib import Path

import pytest

from probefabric import artifacts, sim, vddmin
from probefabric.artifacts import ArtifactError
from probefabric.vddmin import FO4, HEAVY

import bench_ff_vddmin
import bench_inv
import test_bench
from conftest import COMBINATIONAL_CELLS, FF_CELLS, ok, parallel

CORNER_KEYS = ("tt", "ss", "ff", "sf", "fs")        # the keys of figures.json "vddmin" that are corners


# --- combinational cells: the independent bench covers every stated figure ----------------

def test_bench_covers_every_stated_combinational_vddmin():
    """tests/test_bench.py re-measures (cell, corner) for each of CELL_PROCESSES, on the
    stated definition: FO4 of extracted inv_1, 1 MHz vectors, 10 % swing, 10 mV steps, 25 C."""
    assert COMBINATIONAL_CELLS and set(COMBINATIONAL_CELLS) == set(test_bench.CELLS)
    for cell in COMBINATIONAL_CELLS:
        fig = vddmin.stated(cell)
        assert vddmin.loads(cell) == (FO4,) and "heavy_load" not in fig, f"{cell}: a load the bench does not run"
        corners = [k for k in fig if k in CORNER_KEYS]
        assert sorted(corners) == sorted(vddmin.CORNERS), f"{cell}: stated at {corners}"
        for k in corners:
            assert (cell, k) in test_bench.CELL_PROCESSES, f"{cell} {k}: stated, not re-measured by the bench"
    assert (bench_inv.FANOUT, bench_inv.PERIOD_NS, bench_inv.SWING, bench_inv.VDD_STEP, bench_inv.VDDMIN_TEMP,
            bench_inv.LOAD_CELL) == (sim.FANOUT, sim.PERIOD_NS, sim.LOW, vddmin.V_STEP, sim.TEMP, sim.DRIVER)
    assert bench_inv.VDDMIN_STEPS * bench_inv.VDD_STEP == pytest.approx(vddmin.V_STEP)   # the same +-1 step gate


@pytest.mark.parametrize("cell", COMBINATIONAL_CELLS)
def test_combinational_figures_are_stated(cell):
    fig = vddmin.stated(cell)
    assert fig["bench"] == vddmin.bench_statement(cell), "the bench changed since `make lib`: re-run it"
    assert fig["step_v"] == vddmin.V_STEP
    for corner in vddmin.CORNERS:
        assert isinstance(fig[corner], float)
    assert vddmin.required_problems(cell, fig["tt"], "tt") == []    # at or below 0.5 V, or an UNMET.md row


# --- flip-flops: the independent bench's windows (tests/bench_ff_vddmin.py) ----------------

FF_WINDOWS = [(c, k, load) for c in FF_CELLS for k in vddmin.CORNERS for load in bench_ff_vddmin.LOADS]


@pytest.fixture(scope="module")
def ff_windows(tmp_path_factory):
    """Every flip-flop's windows per corner (every load in one ngspice session), the sessions
    side by side, on the built netlists."""
    base = tmp_path_factory.mktemp("ff_vddmin")

    def run(key):
        cell, corner = key
        dut, drv = bench_ff_vddmin.built_netlists(cell)
        stated = {load: vddmin.stated_vddmin(cell, corner, load) for load in bench_ff_vddmin.LOADS}
        return bench_ff_vddmin.windows(cell, corner, stated, dut, drv, base.joinpath(*key))
    return parallel(run, [(c, k) for c in FF_CELLS for k in vddmin.CORNERS], keep_errors=True)


@pytest.mark.parametrize("cell,corner,load", FF_WINDOWS)
def test_flip_flop_vddmin_as_stated(cell, corner, load, ff_windows):
    w = ok(ff_windows[(cell, corner)])[load]
    print(f"\n{cell} {corner} {load}, independent bench: passes down to {w.vddmin} V, fails at {w.first_fail} V; "
          f"stated {w.stated} V; " + "; ".join(f"{v:.2f} V: {n} wrong {why}".rstrip() for v, n, why in w.steps))
    assert bench_ff_vddmin.problems(w) == [], f"{cell} {corner} {load}: {bench_ff_vddmin.problems(w)}"
    assert w.first_fail == pytest.approx(w.vddmin - vddmin.V_STEP)


def test_ff_bench_covers_every_stated_flip_flop_vddmin():
    """The bench runs every stated (corner, load) of every flip-flop, on the stated definition."""
    B = bench_ff_vddmin
    for cell in FF_CELLS:
        fig = vddmin.stated(cell)
        assert vddmin.loads(cell) == B.LOADS == (FO4, HEAVY)
        assert sorted(k for k in fig if k in CORNER_KEYS) == sorted(vddmin.CORNERS)
        assert sorted(k for k in fig["heavy_load"] if k in CORNER_KEYS) == sorted(vddmin.CORNERS)
        assert fig["heavy_load"]["pin"] == B._pins(cell)[2]
        assert all((cell, k, load) in FF_WINDOWS for k in vddmin.CORNERS for load in B.LOADS)
    assert (B.PERIOD_NS, B.EDGE_NS, B.SAMPLE_BEFORE_NS, B.DATA, B.FANOUT, B.SWING, 1 - B.SWING, B.TEMP, B.DRV_CELL) \
        == (sim.PERIOD_NS, sim.EDGE_NS, sim.SAMPLE_BEFORE_NS, sim.DATA_BITS, sim.FANOUT, sim.LOW, sim.HIGH, sim.TEMP,
            sim.DRIVER)
    assert (B.HEAVY_FF, B.STEP_V) == (vddmin.HEAVY_LOAD_FF, vddmin.V_STEP)


def test_ff_bench_is_written_apart_from_the_product():
    """It reads the cell's definition through sim (functions, the [ff] group), never the product's benches."""
    text = (Path(bench_ff_vddmin.__file__)).read_text()
    imported = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.ImportFrom):
            imported |= {node.module or ""} | {f"{node.module}.{a.name}" for a in node.names}
        elif isinstance(node, ast.Import):
            imported |= {a.name for a in node.names}
    assert {n for n in imported if n.startswith("probefabric")} == \
        {"probefabric", "probefabric.artifacts", "probefabric.kit", "probefabric.sim", "probefabric.artifacts.ArtifactError"}
    used = set(re.findall(r"(?<![\w/])sim\.(\w+)\(", text))
    assert used <= {"flip_flop", "functions"}, used


def _ff_window(stated: float, passes_to_steps: int | None) -> bench_ff_vddmin.Window:
    """A window from stated + 1 step down to stated - 2 that passes down to stated + passes_to_steps."""
    steps = []
    for k in range(4):
        v = round(stated + (1 - k) * vddmin.V_STEP, 3)
        passing = passes_to_steps is not None and v >= round(stated + passes_to_steps * vddmin.V_STEP, 3) - 1e-9
        steps.append((v, 0 if passing else 3, "" if passing else "sample 0 Q: want 1, got 0.1 V"))
    return bench_ff_vddmin.Window(stated, steps)


@pytest.mark.parametrize("passes_to,caught,why", [
    (None, True, "fails at 0.46 V, one step above the stated 0.45 V"),    # the real one is 2 steps above
    (-2, True, "passes at 0.43 V, 2 steps below"),                          # 2 or more below
    (1, False, ""), (0, False, ""), (-1, False, ""),
])
def test_ff_bench_window_at_its_limits(passes_to, caught, why):
    w = _ff_window(0.45, passes_to)
    got = bench_ff_vddmin.problems(w)
    assert (got != []) == caught, got
    if caught:
        assert len(got) == 1 and why in got[0], got
    else:
        assert w.vddmin == round(0.45 + passes_to * vddmin.V_STEP, 3) and w.first_fail == round(w.vddmin - 0.01, 3)


@pytest.mark.parametrize("want,fraction,right", [(1, 0.888, False), (1, 0.912, True), (0, 0.112, False),
                                                 (0, 0.088, True)])
def test_ff_bench_sample_at_its_limit(want, fraction, right):
    vdd = 0.5
    got = {"Q": [fraction * vdd, 0.0], "QB": [(1 - want) * vdd, vdd]}
    wrong, first = bench_ff_vddmin.judge(vdd, got, [{"Q": want, "QB": 1 - want}, {"Q": 0, "QB": 1}])
    assert (wrong == 0) == right, (wrong, first)
    if not right:
        assert wrong == 1 and first.startswith(f"sample 0 Q: want {want}")


@pytest.mark.parametrize("which", ["cell", "driver"])
@pytest.mark.parametrize("damage", ["missing", "empty", "no .subckt"])
def test_ff_bench_needs_the_built_netlists(build, which, damage):
    cell = FF_CELLS[0]
    for c in (cell, bench_ff_vddmin.DRV_CELL):
        p = artifacts.rc_netlist(c)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(f".subckt {c}\n+ CLK D Q QB VGND VNB VPB VPWR\n.ends\n")
    bad = artifacts.rc_netlist(cell if which == "cell" else bench_ff_vddmin.DRV_CELL)
    if damage == "missing":
        bad.unlink()
    else:
        bad.write_text("" if damage == "empty" else "* cut short\n")
    with pytest.raises(ArtifactError, match=str(bad)):
        bench_ff_vddmin.built_netlists(cell)


@pytest.mark.parametrize("cell", FF_CELLS)
def test_flip_flop_figures_are_stated(cell):
    fig = vddmin.stated(cell)
    assert fig["bench"] == vddmin.bench_statement(cell), "the bench changed since `make lib`: re-run it"
    assert fig["heavy_load"]["pin"] == vddmin.heavy_pin(cell) == "Q"
    assert fig["heavy_load"]["load_ff"] == vddmin.HEAVY_LOAD_FF
    for corner in vddmin.CORNERS:
        assert isinstance(fig[corner], float) and isinstance(fig["heavy_load"][corner], float)
    assert vddmin.required_problems(cell, fig["tt"], "tt") == []   # at or below 0.5 V, or an UNMET.md row


# --- the results as read: missing, empty or garbled fails (no simulation) ------------------

@pytest.fixture
def build(tmp_path, monkeypatch):
    """An empty build/ of its own for the rest of the test."""
    monkeypatch.setattr(artifacts, "BUILD", tmp_path / "build")
    return tmp_path / "build"


FF = "saff_nand_1"


def _edit(path, edit):
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))


SWEEP_DAMAGE = {
    "missing": lambda p: p.unlink(),
    "empty": lambda p: p.write_text(""),
    "not JSON": lambda p: p.write_text("{\"cell\": "),
    "a load missing": lambda p: _edit(p, lambda d: d["loads"].pop(HEAVY)),
    "a load extra": lambda p: _edit(p, lambda d: d["loads"].update(x=d["loads"][FO4])),
    "steps not a count": lambda p: _edit(p, lambda d: d["loads"][FO4].update(steps="161")),
    "another corner": lambda p: _edit(p, lambda d: d.update(corner="tt")),
    "another bench": lambda p: _edit(p, lambda d: d.update(bench="")),
}


def _sweeps(cell: str, corner: str) -> dict[str, vddmin.Sweep]:
    return {load: vddmin.Sweep(corner, load, vddmin.stated_vddmin(cell, corner, load),
                               round(vddmin.stated_vddmin(cell, corner, load) - vddmin.V_STEP, 3), vddmin.COUNT, None)
            for load in vddmin.loads(cell)}


def test_sweep_result_is_read_back_judged_and_stated(build, monkeypatch):
    for corner in vddmin.CORNERS:
        vddmin.write_sweeps(FF, corner, _sweeps(FF, corner))
    got = vddmin.read_sweeps(FF, "tt")
    assert {k: (s.vddmin, s.first_fail) for k, s in got.items()} == \
        {k: (s.vddmin, s.first_fail) for k, s in _sweeps(FF, "tt").items()}
    r = vddmin.step_vddmin(FF, "tt")
    assert r.ok and r.step == "vddmin.tt", r.line()
    written = {}
    monkeypatch.setattr(vddmin.cells, "write_stated_figures", lambda c, k, f: written.update({(c, k): f}))
    vddmin.characterize(FF)       # `make lib`: from the results, without a sweep
    assert written[(FF, "vddmin")] == vddmin.stated(FF)


@pytest.mark.parametrize("damage", SWEEP_DAMAGE)
def test_sweep_result_missing_empty_or_garbled_fails(build, damage, monkeypatch):
    for corner in vddmin.CORNERS:
        path = vddmin.write_sweeps(FF, corner, _sweeps(FF, corner))
    SWEEP_DAMAGE[damage](path)      # the ss one
    with pytest.raises(ArtifactError, match=str(path)):
        vddmin.read_sweeps(FF, "ss")
    r = vddmin.step_vddmin(FF, "ss")
    assert not r.ok and str(path) in r.figure, r.line()
    monkeypatch.setattr(vddmin.cells, "write_stated_figures", lambda *a: pytest.fail("wrote figures"))
    with pytest.raises(ArtifactError, match=str(path)):
        vddmin.characterize(FF)


@pytest.mark.parametrize("which", ["cell", "driver"])
@pytest.mark.parametrize("damage", ["missing", "empty"])
def test_build_steps_need_the_built_netlists(build, which, damage):
    cell = "buf_2"
    for c in (cell, sim.DRIVER):
        p = artifacts.rc_netlist(c)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(f".subckt {c} A Y VGND VNB VPB VPWR\n.ends\n")
    bad = artifacts.rc_netlist(cell if which == "cell" else sim.DRIVER)
    bad.unlink() if damage == "missing" else bad.write_text("")
    with pytest.raises(ArtifactError, match=str(bad)):
        vddmin.build_sweep(cell, "tt")
    assert not vddmin.sweep_path(cell, "tt").exists()


# --- the gate at its limits (no simulation: the measured value is given) -------------------

@pytest.mark.parametrize("load", [FO4, HEAVY])
@pytest.mark.parametrize("corner", vddmin.CORNERS)
@pytest.mark.parametrize("steps,caught", [(2, True), (-2, True), (1, False), (-1, False), (0, False)])
def test_stated_value_at_its_one_step_limit(corner, steps, caught, load):
    measured = 0.45
    stated = round(measured + steps * vddmin.V_STEP, 3)
    why = vddmin.problems(measured, stated, corner, load)
    assert (why != []) == caught, why
    if caught:
        assert len(why) == 1 and "stated" in why[0], why


@pytest.mark.parametrize("steps,listed,caught", [
    (1, None, True),      # one step above 0.5 V and not listed
    (1, 1, False),        # listed in UNMET.md with the measured value
    (1, 2, True),         # listed with another value
    (0, None, False), (-1, None, False),
    (0, 0, True),         # meets it, but UNMET.md still lists it
])
def test_required_half_volt_at_tt(steps, listed, caught):
    measured = round(vddmin.REQUIRED["tt"] + steps * vddmin.V_STEP, 3)
    unmet = "" if listed is None else \
        vddmin.unmet_row("x_1", "tt", round(vddmin.REQUIRED["tt"] + listed * vddmin.V_STEP, 3)) + " | <= 0.50 V | t |\n"
    assert vddmin.problems(measured, measured, "tt") == []      # stated right: only the requirement judges
    why = vddmin.required_problems("x_1", measured, "tt", FO4, unmet)
    assert (why != []) == caught, why
    if caught:
        assert len(why) == 1 and "required 0.50 V at tt" in why[0] and "UNMET.md" in why[0], why
    assert vddmin.required_problems("x_1", measured, "ss", FO4, "") == []      # no requirement at ss
    assert vddmin.required_problems("x_1", measured, "tt", HEAVY, "") == []    # nor for the heavy load
