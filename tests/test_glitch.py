"""The glitch test of every flip-flop in CI, run by the independent bench
(tests/bench_glitch.py) on the built R+C netlists: a high output that the clock edge
re-captures high stays at >= 90 % of VDD through the edge and the evaluation after it, at
every corner and VDD the product checks (tt and ss, 1.8 V and 0.5 V), and the stated
figures (cells/<cell>/figures.json "glitch") are re-measured.  The product's own glitch
run is a build step (`python -m probefabric.glitch CELL CORNER`) that `make` judges and
`make lib` states; here its readers and judges are checked without simulation.  The
planted fault: saff_ccmos_1 without its guard NMOS, in the schematic and in the layout,
fails the bench's glitch test, while LVS of the one against the other still matches."""
import importlib.util
import json
import re
from pathlib import Path

import pytest

from probefabric import CELLS_DIR, artifacts, cells, geometry, glitch, schematic, signoff, sim, spice
from probefabric.artifacts import ArtifactError

import bench_glitch
from conftest import ok, parallel

FF_CELLS = [c for c in cells.names() if glitch.applies(c)]
GUARDED = "saff_ccmos_1"
# The planted fault: the two guard NMOS out, each speed-up stack's lower end on VGND.
GUARDS = ("q_guard", "qb_guard")
STACK_ENDS = (("q_pd_set", "GQ"), ("qb_pd_reset", "GQB"))
# The same fault drawn into saff_ccmos_1.stick: (old, new) text edits, each applying once.
# The guards' poly columns go (qb_guard at 33, gate D; q_guard at 57, gate DB), and with them
# their gate contacts and the straps that only fed them: each speed-up strip's diffusion
# then runs straight into its VGND contact (32, 58), as the damaged schematic says.
GUARD_REMOVED_STICK_EDITS: list[tuple[str, str]] = [
    ("  col 33 1 8\n", ""), ("  col 57 1 8\n", ""),
    ("  licon 33 7 h\n", ""), ("  mcon 33 7 h\n", ""),
    ("  licon 57 7 h\n", ""), ("  mcon 57 7 h\n", ""), ("  via1 57 7 h\n", ""),
    ("  D 33 7 33 7\n", ""), ("  D 33 5 33 7\n", ""),
    ("  DB 57 7 57 7\n", ""), ("  DB 57 7 57 12\n", ""),
]


def guard_removed_schematic(out: Path):
    """A damaged copy of cells/saff_ccmos_1/schematic.py, written to `out` as text and
    loaded as a module of its own; its hdl21 module saff_ccmos_1 is returned.  q_guard and qb_guard removed, q_pd_set's s=GQ and
    qb_pd_reset's s=GQB on VGND, the inner nodes GQ and GQB no longer declared."""
    text = (CELLS_DIR / GUARDED / "schematic.py").read_text()
    edits = [(rf"\n[ \t]*{g}\s*=.*", "") for g in GUARDS]
    edits += [(rf"(\n[ \t]*{dev}\s*=.*\bs=){node}\b", r"\1VGND") for dev, node in STACK_ENDS]
    edits += [(r"(\n[ \t]*XQ), GQ, (XQB), GQB = h\.Signals\(4\)", r"\1, \2 = h.Signals(2)")]
    for pattern, repl in edits:
        text, n = re.subn(pattern, repl, text)
        assert n == 1, f"{CELLS_DIR / GUARDED / 'schematic.py'}: the edit {pattern!r} applies {n} times, not once"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    spec = importlib.util.spec_from_file_location(f"probefabric_cell_{GUARDED}_guard_removed", out)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return getattr(mod, GUARDED)


def guard_removed_stick(out: Path) -> Path:
    """saff_ccmos_1.stick with GUARD_REMOVED_STICK_EDITS applied (each exactly once)."""
    assert GUARD_REMOVED_STICK_EDITS, ("GUARD_REMOVED_STICK_EDITS is empty: the guard-removed layout is drawn "
                                       "when the real saff_ccmos_1.stick lands")
    text = cells.stick_path(GUARDED).read_text()
    for old, new in GUARD_REMOVED_STICK_EDITS:
        assert text.count(old) == 1, f"the stick edit {old!r} applies {text.count(old)} times to {GUARDED}.stick"
        text = text.replace(old, new)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The bench's sessions side by side (one ngspice run each): each flip-flop's built
    netlist per corner, saff_ccmos_1's schematic, intact and guard-removed, per corner,
    and the guard-removed layout (LVS; extraction and the bench per corner)."""
    base = tmp_path_factory.mktemp("glitch")

    def bench(d, cell, corner, dut, drv):
        return bench_glitch.measure(cell, corner, glitch.VDDS, dut, drv, d)

    def built_run(d, cell, corner):
        return bench(d, cell, corner, *bench_glitch.built_netlists(cell))

    def schematic_run(d, corner, damaged):
        mod = guard_removed_schematic(d / "schematic.py") if damaged else None
        net = schematic.write_spice(GUARDED, d / f"{GUARDED}_schematic.spice", mod)
        return bench(d, GUARDED, corner, net, bench_glitch.built_netlists(bench_glitch.DRV_CELL)[1])

    def layout_lvs(d):
        stick_path = guard_removed_stick(d / f"{GUARDED}.stick")
        mod = guard_removed_schematic(d / "schematic.py")
        schem = schematic.write_spice(GUARDED, d / f"{GUARDED}_guard_removed_schematic.spice", mod)
        mag = d / "mag" / f"{GUARDED}.mag"
        geometry.write_mag(cells.layout(GUARDED, stick_path), mag)
        return signoff.lvs_cell(GUARDED, mag, d / "lvs", schem)

    def layout_run(d, corner):
        net = sim.extracted(GUARDED, d / "x", guard_removed_stick(d / f"{GUARDED}.stick"))
        return bench(d, GUARDED, corner, net, bench_glitch.built_netlists(bench_glitch.DRV_CELL)[1])

    jobs = {}
    for k in glitch.CORNERS:
        jobs.update({(c, k): (lambda d, c=c, k=k: built_run(d, c, k)) for c in FF_CELLS})
        jobs[("schematic", k)] = lambda d, k=k: schematic_run(d, k, False)
        jobs[("guard_removed_schematic", k)] = lambda d, k=k: schematic_run(d, k, True)
        jobs[("guard_removed_layout", k)] = lambda d, k=k: layout_run(d, k)
    jobs[("guard_removed_layout_lvs",)] = layout_lvs
    return parallel(lambda key: jobs[key](base.joinpath(*key)), jobs, keep_errors=True)


def _table(corner, points):
    return "; ".join(f"{v:.2f} V {c}: {p.dip:.4f} VDD ({p.before:.4f} before)"
                     for v, pts in points.items() for c, p in pts.items())


def _failures(corner, points):
    return [w for v, pts in points.items() for w in bench_glitch.verdict_problems(corner, v, pts)]


def test_there_is_a_flip_flop():
    assert "saff_nand_1" in FF_CELLS and GUARDED in FF_CELLS


@pytest.mark.parametrize("corner", glitch.CORNERS)
@pytest.mark.parametrize("cell", FF_CELLS)
def test_flip_flop_passes_the_glitch_test(cell, corner, runs):
    """The specification's glitch test, by the bench, at each VDD the product checks."""
    points = ok(runs[(cell, corner)])
    print(f"\n{cell} extracted, {corner}, bench: {_table(corner, points)}")
    assert sorted(points) == sorted(glitch.VDDS)
    for v, pts in points.items():
        assert sorted(pts) == ["Q high", "QB high"], f"{cell} {corner} {v} V: cases {sorted(pts)}"
    assert _failures(corner, points) == []


@pytest.mark.parametrize("corner", glitch.CORNERS)
@pytest.mark.parametrize("cell", FF_CELLS)
def test_independent_bench_agrees_with_stated_figures(cell, corner, runs):
    """tests/bench_glitch.py (its own deck, its waveforms judged in Python) against figures.json."""
    st = glitch.stated(cell)["dip"]
    for v, points in ok(runs[(cell, corner)]).items():
        print(f"\n{cell} {corner} {v:.2f} V, independent bench: " +
              "; ".join(f"{c} {p.dip:.4f} VDD (stated {st[corner][f'{v:.2f}'][c]:.4f})" for c, p in points.items()))
        assert bench_glitch.problems(st, corner, v, points) == []


@pytest.mark.parametrize("cell", FF_CELLS)
def test_stated_figures_are_of_todays_bench_and_cover_every_point(cell):
    """figures.json "glitch" (`make lib`, from the build step's results): today's bench, the
    specification's threshold, every case at every corner and VDD the product checks, and
    nothing else (so the bench, which runs those points, re-measures every stated figure)."""
    st = glitch.stated(cell)
    assert st["bench"] == glitch.bench_statement(cell), "the bench changed since `make lib`: re-run it"
    assert st["threshold"] == glitch.THRESHOLD == bench_glitch.HIGH == 0.9
    assert sorted(st["dip"]) == sorted(glitch.CORNERS)
    for corner, by_v in st["dip"].items():
        assert sorted(by_v) == sorted(f"{v:.2f}" for v in glitch.VDDS), f"{corner}: {sorted(by_v)}"
        for v, by_case in by_v.items():
            assert sorted(by_case) == [c for c, _, _ in sorted(bench_glitch._cases(cell))], f"{corner} {v}"


@pytest.mark.parametrize("factor,caught", [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)])
def test_independent_bench_tolerance_at_its_limit(factor, caught):
    stated = {"ss": {"0.50": {"Q high": 0.95, "QB high": 0.96}}}
    points = {"Q high": bench_glitch.Point("Q high", 1.0, 0.95 + factor * bench_glitch.BENCH_TOL),
              "QB high": bench_glitch.Point("QB high", 1.0, 0.96)}
    assert (bench_glitch.problems(stated, "ss", 0.5, points) != []) == caught
    assert bench_glitch.problems(stated, "ss", 0.5, {"Q high": points["Q high"]})[0].endswith("not measured by the bench")


@pytest.mark.parametrize("field", ["before", "dip"])
@pytest.mark.parametrize("fraction,caught", [(0.888, True), (0.912, False)])
def test_bench_verdict_at_its_limit(field, fraction, caught):
    """The pass criterion as the bench judges it: >= 90 % of VDD, before the edge and through it."""
    points = {"Q high": bench_glitch.Point("Q high", 1.0, 0.99), "QB high": bench_glitch.Point("QB high", 0.99, 1.0)}
    setattr(points["QB high"], field, fraction)
    why = bench_glitch.verdict_problems("tt", 1.8, points)
    assert (why != []) == caught, why
    if caught:
        assert len(why) == 1 and why[0].startswith("tt 1.80 V QB high:"), why


@pytest.mark.parametrize("corner", glitch.CORNERS)
def test_guarded_schematic_stays_high(corner, runs):
    """The control for the planted fault: the intact schematic passes."""
    points = ok(runs[("schematic", corner)])
    print(f"\n{GUARDED} schematic, {corner}: {_table(corner, points)}")
    assert sorted(points) == sorted(glitch.VDDS) and _failures(corner, points) == []


@pytest.mark.parametrize("corner", glitch.CORNERS)
def test_guard_removed_schematic_fails_the_glitch_test(corner, runs):
    points = ok(runs[("guard_removed_schematic", corner)])
    print(f"\n{GUARDED} schematic, guards removed, {corner}: {_table(corner, points)}")
    assert _failures(corner, points), f"the glitch test missed the guards' removal at {corner}: {_table(corner, points)}"


def test_guard_removal_is_schematic_text_edits(tmp_path):
    mod = guard_removed_schematic(tmp_path / "schematic.py")
    net = schematic.spice(GUARDED, mod)
    real = schematic.spice(GUARDED)
    count = lambda t: t.count("\n+ sky130_fd_pr__")
    assert count(real) - count(net) == 2
    assert not any(f"x{g}\n" in net for g in GUARDS) and all(f"x{g}\n" in real for g in GUARDS)


def test_guard_removed_layout_matches_its_schematic_and_fails_the_glitch_test(runs):
    """The planted fault drawn into the layout: LVS against the damaged schematic matches,
    so it is the glitch test that catches it."""
    lvs = ok(runs[("guard_removed_layout_lvs",)])
    assert lvs.ok, f"LVS of the guard-removed layout against the guard-removed schematic: {lvs.reason}"
    bad = {k: _failures(k, ok(runs[("guard_removed_layout", k)])) for k in glitch.CORNERS}
    assert any(bad.values()), "the glitch test missed the guards' removal in the layout: " + \
        "; ".join(f"{k}: {_table(k, ok(runs[('guard_removed_layout', k)]))}" for k in glitch.CORNERS)
    print(f"\n{GUARDED} guards removed (layout): LVS {lvs.reason} against the damaged schematic; the glitch test "
          f"caught it at " + "; ".join(f"{k}: {w}" for k, ws in bad.items() for w in ws))


# --- the bench's inputs: the built netlists --------------------------------------------------

@pytest.fixture
def build(tmp_path, monkeypatch):
    """An empty build/ of its own for the rest of the test."""
    monkeypatch.setattr(artifacts, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def _netlist(cell: str, text: str | None = None):
    p = artifacts.rc_netlist(cell)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text if text is not None else f".subckt {cell}\n+ CLK D Q QB VGND VNB VPB VPWR\n.ends\n")
    return p


@pytest.mark.parametrize("which", ["cell", "driver"])
@pytest.mark.parametrize("damage", ["missing", "empty", "no .subckt", "binary"])
def test_bench_needs_the_built_netlists(build, which, damage):
    good = {c: _netlist(c) for c in (GUARDED, bench_glitch.DRV_CELL)}
    assert bench_glitch.built_netlists(GUARDED) == (good[GUARDED], good[bench_glitch.DRV_CELL])
    bad = good[GUARDED if which == "cell" else bench_glitch.DRV_CELL]
    if damage == "missing":
        bad.unlink()
    elif damage == "binary":
        bad.write_bytes(b"\xff\xfe\x00garbled")
    else:
        bad.write_text("" if damage == "empty" else "* truncated by the extraction\n")
    with pytest.raises(ArtifactError, match=str(bad)):
        bench_glitch.built_netlists(GUARDED)


# --- the judge at its limits ------------------------------------------------------------
CASES = [glitch.Case("Q high", 1, "Q", "_d1Q"), glitch.Case("QB high", 0, "QB", "_d0QB")]


@pytest.mark.parametrize("case", CASES, ids=lambda c: c.name)
@pytest.mark.parametrize("fraction,passes", [(0.888, False), (0.912, True)])
@pytest.mark.parametrize("vdd", glitch.VDDS)
def test_dip_at_its_limit(case, fraction, passes, vdd):
    g = glitch.judge(case, vdd, vdd, fraction * vdd)
    assert g.ok == passes and g.dip == pytest.approx(fraction), g


@pytest.mark.parametrize("case", CASES, ids=lambda c: c.name)
@pytest.mark.parametrize("fraction,refused", [(0.0, True), (0.888, True), (0.912, False)])
def test_output_not_high_before_the_edge_is_refused(case, fraction, refused):
    vdd = 0.5
    if refused:
        with pytest.raises(glitch.GlitchPrecondition) as e:
            glitch.judge(case, vdd, fraction * vdd, vdd, "saff_x", "tt")
        assert f'case "{case.name}"' in str(e.value) and "before the edge" in str(e.value)
    else:
        assert glitch.judge(case, vdd, fraction * vdd, vdd).ok


def test_missing_measurement_is_an_error():
    with pytest.raises(spice.SpiceError, match="no measurement"):
        glitch.judge(CASES[0], 1.8, 1.8, None)


@pytest.mark.parametrize("factor,caught", [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)])
def test_rerun_tolerance_at_its_limit(factor, caught):
    stated = {"tt": {"1.80": {"Q high": 0.95, "QB high": 0.96}}}
    found = [glitch.Glitch("x", "tt", 1.8, "Q high", 1.0, 0.95 + factor * glitch.RERUN_TOL, (0, 1)),
             glitch.Glitch("x", "tt", 1.8, "QB high", 1.0, 0.96, (0, 1))]
    why = glitch.rerun_problems(stated, found)
    assert (why != []) == caught, why
    assert glitch.rerun_problems(stated, found[1:]) == ["tt 1.80 V Q high: not re-measured"]


def test_stimulus_holds_the_data_over_two_active_edges():
    P = 1000.0
    st = glitch.stimulus("saff_nand_1", 1, P)
    assert [v for _, v in st.waves["D"]] == [1, 1]
    rising = [t for t, v in st.waves["CLK"] if v == 1]
    assert rising == [P / 2, 3 * P / 2] and glitch.window_start_ns(st) == rising[1]
    assert st.sample_ns[0] == rising[1] - sim.SAMPLE_BEFORE_NS      # the precondition, just before the edge
    assert (3 * P / 2 + P / 2, 0) in st.waves["CLK"] and st.end_ns > 2 * P


def _found(cell: str, corner: str, dips: dict | None = None) -> list[glitch.Glitch]:
    """A build step's outcome: the stated dips, or `dips` {(vdd, case): dip} in their place."""
    st = glitch.stated(cell)["dip"][corner]
    return [glitch.Glitch(cell, corner, v, c, 1.0, (dips or {}).get((v, c), st[f"{v:.2f}"][c]), (1.0, 2.0))
            for v in glitch.VDDS for c in ("Q high", "QB high")]


def test_result_is_read_back_judged_and_stated(build, monkeypatch):
    for k in glitch.CORNERS:
        path = glitch.write_result(GUARDED, k, _found(GUARDED, k))
    assert path == build / "cells" / GUARDED / "glitch_ss.json"
    assert glitch.read_result(GUARDED, "ss") == _found(GUARDED, "ss")
    rs = glitch.steps_glitch(GUARDED, "ss")
    assert [r.step for r in rs] == ["glitch.ss.1v80", "glitch.ss.0v50"] and all(r.ok for r in rs), rs
    written = {}
    monkeypatch.setattr(glitch.cells, "write_stated_figures", lambda c, k, f: written.update({(c, k): f}))
    glitch.characterize(GUARDED)        # `make lib`: from the results, without a simulation
    assert written[(GUARDED, "glitch")] == glitch.stated(GUARDED)


@pytest.mark.parametrize("dip,ok_", [(0.888, False), (0.912, True)])
def test_step_judges_the_threshold(build, dip, ok_, monkeypatch):
    """The sign-off step on the result: a dip below 90 % of VDD fails its VDD's line, naming the case
    (the stated figure moved with it, so that only the threshold judges)."""
    found = _found(GUARDED, "tt", {(0.5, "QB high"): dip})
    glitch.write_result(GUARDED, "tt", found)
    monkeypatch.setattr(glitch, "stated", lambda c: {"bench": glitch.bench_statement(c), "dip": glitch.figures(found)})
    rs = glitch.steps_glitch(GUARDED, "tt")
    assert [r.ok for r in rs] == [True, ok_], rs
    assert f"QB high: deepest {dip:.3f} VDD" in rs[1].figure


@pytest.mark.parametrize("factor,caught", [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)])
def test_step_judges_the_stated_figures(build, factor, caught):
    """The sign-off step on the result: a dip off its stated figure by more than RERUN_TOL fails."""
    want = glitch.stated(GUARDED)["dip"]["tt"]["1.80"]["Q high"]
    glitch.write_result(GUARDED, "tt", _found(GUARDED, "tt", {(1.8, "Q high"): want + factor * glitch.RERUN_TOL}))
    rs = glitch.steps_glitch(GUARDED, "tt")
    assert [r.ok for r in rs] == [not caught, True], rs
    if caught:
        assert "tt 1.80 V Q high: re-measured" in rs[0].figure


def _edit(path, edit):
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))


RESULT_DAMAGE = {
    "missing": lambda p: p.unlink(),
    "empty": lambda p: p.write_text(""),
    "not JSON": lambda p: p.write_text(p.read_text()[:60]),
    "no points": lambda p: _edit(p, lambda d: d.pop("points")),
    "a point missing": lambda p: _edit(p, lambda d: d["points"].pop()),
    "a point twice": lambda p: _edit(p, lambda d: d["points"].append(d["points"][0])),
    "a dip not a number": lambda p: _edit(p, lambda d: d["points"][1].update(dip="0.99")),
    "a case not a name": lambda p: _edit(p, lambda d: d["points"][1].update(case=1)),
    "a VDD not checked": lambda p: _edit(p, lambda d: d["points"][1].update(vdd=1.2)),
    "a point with no window": lambda p: _edit(p, lambda d: d["points"][2].pop("window_ns")),
    "a window backwards": lambda p: _edit(p, lambda d: d["points"][2].update(window_ns=[2.0, 1.0])),
    "not high before the edge": lambda p: _edit(p, lambda d: d["points"][0].update(before=0.5)),
    "another bench": lambda p: _edit(p, lambda d: d.update(bench="")),
    "another threshold": lambda p: _edit(p, lambda d: d.update(threshold=0.8)),
    "another corner": lambda p: _edit(p, lambda d: d.update(corner="ss")),
}


@pytest.mark.parametrize("damage", RESULT_DAMAGE)
def test_result_missing_empty_or_garbled_fails(build, damage, monkeypatch):
    for k in glitch.CORNERS:
        glitch.write_result(GUARDED, k, _found(GUARDED, k))
    path = glitch.result_path(GUARDED, "tt")
    RESULT_DAMAGE[damage](path)
    with pytest.raises(ArtifactError, match=str(path)):
        glitch.read_result(GUARDED, "tt")
    rs = glitch.steps_glitch(GUARDED, "tt")
    assert len(rs) == 2 and not any(r.ok for r in rs) and all(str(path) in r.figure for r in rs), rs
    monkeypatch.setattr(glitch.cells, "write_stated_figures", lambda *a: pytest.fail("wrote figures"))
    with pytest.raises(ArtifactError, match=str(path)):
        glitch.characterize(GUARDED)


@pytest.mark.parametrize("which", [GUARDED, "inv_1"])
def test_build_step_needs_the_built_netlists(build, which):
    for c in (GUARDED, "inv_1"):
        _netlist(c)
    artifacts.rc_netlist(which).unlink()
    with pytest.raises(ArtifactError, match=str(artifacts.rc_netlist(which))):
        glitch.build(GUARDED, "tt")
    assert not glitch.result_path(GUARDED, "tt").exists()
