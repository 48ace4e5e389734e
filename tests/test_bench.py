"""The independent bench (tests/bench_inv.py, decks tests/cases/bench/*.sp) against
the committed Liberty files and the stated VDDmin of every combinational cell
(inv_1, buf_2), and the stated ring of inv_1.

One module-scoped fixture runs its ngspice sessions side by side (one per core): the 11-stage
ring at tt and at ss (first: the longest), and per cell the Liberty bench at each
corner (every point and both static states in one session) and the re-measured
VDDmin sweep at tt and at ss.  The damaged copies are text edits of inv_1's entry
in the committed files; each must fail the bench, naming the damaged entry."""
import ast
import dataclasses
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import bench_inv as B
from conftest import COMBINATIONAL_CELLS, FF_CELLS, WORKERS
from probefabric import artifacts, liberty

CELLS = COMBINATIONAL_CELLS          # one input and one output each (B.read_lib refuses any other)
CELL_CORNERS = [(c, k) for c in CELLS for k in B.CORNERS]
CELL_PROCESSES = [(c, p) for c in CELLS for p in B.VDDMIN_PROCESSES]


def _figures(cell: str) -> dict:
    """The stated VDDmin (and inv_1's ring) of a cell."""
    return json.loads((Path(__file__).parents[1] / "cells" / cell / "figures.json").read_text())


VDDMIN_HALF_RANGE = 0.05      # the sweep: stated +- 50 mV (11 steps of 10 mV)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    run = tmp_path_factory.mktemp("bench")
    assert B.CELL in CELLS and B.LOAD_CELL in CELLS
    nets = {c: artifacts.require(artifacts.rc_netlist(c)) for c in CELLS}     # the build's R+C extraction
    libs = {(c, k): B.read_lib(liberty.lib_path(k), c) for c, k in CELL_CORNERS}
    stated = {c: _figures(c)["vddmin"] for c in CELLS}
    ring_stated = _figures(B.CELL)["ring"]["ours"]
    ring_lib, load = libs[(B.CELL, B.CORNERS[0])], libs[(B.LOAD_CELL, B.CORNERS[0])]
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        rings = {p: ex.submit(B.ring_session, ring_lib, nets[B.CELL], p, B.ring_vdds(ring_stated[p]),
                              run / f"ring_{p}") for p in B.RING_PROCESSES}
        meas = {ck: ex.submit(B.measure, libs[ck], nets[ck[0]], run / ck[0] / ck[1]) for ck in CELL_CORNERS}
        sweeps = {(c, p): ex.submit(B.vddmin_sweep, libs[(c, B.CORNERS[0])], nets[c], p, run / f"vddmin_{c}_{p}",
                                    round(stated[c][p] + VDDMIN_HALF_RANGE, 3),
                                    round(2 * VDDMIN_HALF_RANGE / B.VDD_STEP) + 1, load, nets[B.LOAD_CELL])
                  for c, p in CELL_PROCESSES}
        out = {"libs": libs, "nets": nets, "stated": stated, "run": run,
               "measured": {ck: f.result() for ck, f in meas.items()},
               "sweeps": {cp: f.result() for cp, f in sweeps.items()},
               "ring_stated": ring_stated, "rings": {p: f.result() for p, f in rings.items()}}
    out["wall_s"] = time.monotonic() - t0
    n = len(rings) + len(meas) + len(sweeps)
    print(f"\nbench sessions ({n}, {WORKERS} concurrent): {out['wall_s']:.1f} s wall")
    return out


# ------------------------------------------------------------------ the committed files pass
@pytest.mark.parametrize("cell,corner", CELL_CORNERS)
def test_committed_liberty_agrees_with_the_bench(bench, cell, corner):
    rows = B.compare(bench["libs"][(cell, corner)], bench["measured"][(cell, corner)])
    print("\n" + B.table(rows))
    # every entry at every point: sense, 4 points x (4 time + 2 power + 3 capacitance), 2 states, the mean
    assert len(rows) == 1 + 4 * 9 + 2 + 1
    assert not B.failures(rows), "\n".join(B.failures(rows))


@pytest.mark.parametrize("cell,corner", CELL_CORNERS)
def test_every_datasheet_figure_is_remeasured(bench, cell, corner):
    """The datasheet prints delays and energies at the stated point, the pin
    capacitance and the leakage: each is a row of the bench."""
    lib = bench["libs"][(cell, corner)]
    rows = B.compare(lib, bench["measured"][(cell, corner)])
    at_stated = {r.entry for r in rows if r.point == "datasheet"}
    assert {"cell_rise", "cell_fall", "rise_power", "fall_power", "capacitance"} <= at_stated
    stated = next(p for p in B.points(lib) if p.tag == "pstated")
    assert (stated.slew, stated.load) == B.STATED[corner]
    a = lib.input
    assert {r.entry for r in rows} >= {f"leakage[!{a}]", f"leakage[{a}]", "cell_leakage_power", "timing_sense"}


# ------------------------------------------------------------------ damaged copies fail
def _swap(text: str, a: str, b: str) -> str:
    assert text.count(a) == 1 and text.count(b) == 1, (a, b)
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


def _scale_table(text: str, kind: str, factor: float) -> str:
    m = re.search(rf"^\s*{kind} \([^)]*\) \{{.*?values\((.*?)\);", text, re.M | re.S)
    assert m and text.count(f" {kind} (") == 1, kind
    scaled = re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", lambda n: f"{float(n.group()) * factor:.6g}", m.group(1))
    return text[:m.start(1)] + scaled + text[m.end(1):]


def _scale_attr(text: str, attr: str, factor: float) -> str:
    pat = rf"^(\s*{attr} : )([-\d.e+]+);"
    assert len(re.findall(pat, text, re.M)) == 1, attr
    return re.sub(pat, lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g};", text, flags=re.M)


def _replace_once(text: str, a: str, b: str) -> str:
    assert text.count(a) == 1, a
    return text.replace(a, b)


def _min_leakage(cell: str) -> str:
    """A cell's cell_leakage_power written as the min over its states."""
    vals = [float(v) for v in re.findall(r'when : "!?A";\s*value : ([-\d.e+]+);', cell)]
    assert len(vals) == 2
    return re.sub(r"(cell_leakage_power : )([-\d.e+]+);", lambda m: f"{m.group(1)}{min(vals):.6g};", cell, count=1)


def _in_cell(text: str, cell: str, edit) -> str:
    """`edit` applied to one cell's group of a Liberty text only."""
    start = text.index(f"  cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    return text[:start] + edit(text[start:end]) + text[end:]


DAMAGES = {
    "rise and fall delay tables swapped": (lambda t: _swap(t, " cell_rise (", " cell_fall ("), {"cell_rise", "cell_fall"}),
    "rise and fall transition tables swapped": (lambda t: _swap(t, " rise_transition (", " fall_transition ("),
                                                {"rise_transition", "fall_transition"}),
    "timing_sense flipped": (lambda t: _replace_once(t, "timing_sense : negative_unate", "timing_sense : positive_unate"),
                             {"timing_sense"}),
    "capacitance doubled": (lambda t: _scale_attr(t, "capacitance", 2), {"capacitance"}),
    "rise_capacitance doubled": (lambda t: _scale_attr(t, "rise_capacitance", 2), {"rise_capacitance"}),
    "fall_capacitance doubled": (lambda t: _scale_attr(t, "fall_capacitance", 2), {"fall_capacitance"}),
    "rise_power halved": (lambda t: _scale_table(t, "rise_power", 0.5), {"rise_power"}),
    "fall_power halved": (lambda t: _scale_table(t, "fall_power", 0.5), {"fall_power"}),
    "cell_rise doubled": (lambda t: _scale_table(t, "cell_rise", 2), {"cell_rise"}),
    "leakage states swapped": (lambda t: _swap(t, 'when : "!A";', 'when : "A";'), {"leakage[!A]", "leakage[A]"}),
    "cell_leakage_power the min over states, not the mean": (_min_leakage, {"cell_leakage_power"}),
}


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("corner", B.CORNERS)
def test_damaged_copy_fails_naming_the_entry(bench, corner, damage, tmp_path):
    edit, entries = DAMAGES[damage]
    committed = liberty.lib_path(corner)
    text = committed.read_text()
    damaged = _in_cell(text, B.CELL, edit)
    assert damaged != text
    path = tmp_path / committed.name
    path.write_text(damaged)
    lib = B.read_lib(path, B.CELL)
    # the bench's deck reads only the header, pins and indices: the damaged copy gives the
    # same deck, so the corner's one measurement judges it
    net = bench["nets"][B.CELL]
    assert B.deck(lib, net) == B.deck(bench["libs"][(B.CELL, corner)], net)
    rows = B.compare(lib, bench["measured"][(B.CELL, corner)])
    failed = {r.entry for r in rows if not r.ok}
    assert failed == entries, f"{damage}: failed {sorted(failed)}\n" + "\n".join(B.failures(rows))


# ------------------------------------------------------------------ each tolerance at its limits
# (bench value, entry, keyword arguments of the tolerance): the relative part and each floor
LIMIT_CASES = {
    "time on the grid, relative": ("cell_rise", 0.2, dict(on_grid=True, tstep_ns=0.0005)),
    "time off the grid, relative": ("fall_transition", 0.2, dict(on_grid=False, tstep_ns=0.0005)),
    "time, one-step floor": ("cell_fall", 0.01, dict(on_grid=True, tstep_ns=0.0005)),
    "power, relative": ("rise_power", 0.05, dict(load_pf=0.008, vdd=1.8)),
    "power, 1/2 C V^2 floor": ("fall_power", 1e-5, dict(load_pf=0.008, vdd=1.8)),
    "capacitance": ("rise_capacitance", 0.002, {}),
    "leakage": ("leakage[A]", 0.29, {}),
    "cell_leakage_power": ("cell_leakage_power", 0.146, {}),
}


@pytest.mark.parametrize("case", LIMIT_CASES)
@pytest.mark.parametrize("side", (1, -1))
@pytest.mark.parametrize("where,caught", [(1.01, True), (0.99, False)])
def test_tolerance_at_its_limits(case, side, where, caught):
    entry, bench_value, kw = LIMIT_CASES[case]
    tol, why = B.tolerance(entry, bench_value, **kw)
    if "floor" in case:
        assert tol > B.POWER_REL * bench_value and tol > B.TIME_REL_GRID * bench_value, "the floor must rule here"
    row = B.Row(entry, "c", "p", bench_value + side * where * tol, bench_value, tol, why)
    assert row.ok is not caught
    assert (B.failures([row]) != []) == caught
    if caught:
        assert B.failures([row])[0].startswith(entry + " ")


def test_tolerances_as_stated():
    """The numbers the report and the comments give."""
    assert (B.TIME_REL_GRID, B.TIME_REL_OFF, B.POWER_REL, B.POWER_FLOOR_CV2, B.CAP_REL, B.LEAK_REL) == \
        (0.01, 0.05, 0.02, 0.01, 0.01, 0.01)
    assert B.LEAK_REL < 0.06


def test_timing_sense_must_be_equal():
    assert B.Row("timing_sense", "c", "p", "negative_unate", "negative_unate", None).ok
    assert not B.Row("timing_sense", "c", "p", "positive_unate", "negative_unate", None).ok


# ------------------------------------------------------------------ VDDmin, second definition
@pytest.mark.parametrize("cell,process", CELL_PROCESSES)
def test_remeasured_vddmin_agrees_with_the_stated(bench, cell, process):
    s, stated = bench["sweeps"][(cell, process)], bench["stated"][cell][process]
    print(f"\n{cell} {process}: re-measured VDDmin {s.vddmin:.2f} V (first fail {s.first_fail:.2f} V, "
          f"crossing {s.crossing:.4f} V), stated {stated:.2f} V")
    assert s.first_fail == pytest.approx(s.vddmin - B.VDD_STEP)
    assert s.first_fail < s.crossing <= s.vddmin
    assert B.vddmin_problems(s.vddmin, stated) == []


@pytest.mark.parametrize("steps,caught", [(2, True), (1, False), (0, False), (-1, False), (-2, True)])
def test_vddmin_margin_at_its_limits(steps, caught):
    stated = 0.41
    measured = round(stated + steps * B.VDD_STEP, 3)
    why = B.vddmin_problems(measured, stated)
    assert (why != []) == caught, why
    if caught:
        assert why[0].startswith(f"re-measured VDDmin {measured:.2f} V")


# ------------------------------------------------------------------ the runner fails loudly
def test_runner_names_the_deck_and_the_failed_measurement(tmp_path):
    deck = ("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.meas tran vb find v(b) at=1n\n"
            ".meas tran never when v(b)=5 cross=1\n.control\nset num_threads=1\ntran 0.1n 2n\n"
            f"echo {B.DONE}\nquit\n.endc\n.end\n")
    with pytest.raises(B.BenchError, match=r"divider\.sp failed: .*never"):
        B.run_ngspice(deck, tmp_path, "divider")
    ok = B.run_ngspice(deck.replace(".meas tran never when v(b)=5 cross=1\n", ""), tmp_path / "ok", "divider")
    assert ok.get("vb") == pytest.approx(0.5)
    with pytest.raises(B.BenchError, match=r"divider\.sp: measurement missing_one missing"):
        ok.get("missing_one")


def test_runner_fails_on_a_broken_deck(tmp_path):
    deck = f"* broken\nV1 a 0 1\nX1 a b nosuchcell\n.control\nset num_threads=1\nop\necho {B.DONE}\nquit\n.endc\n.end\n"
    with pytest.raises(B.BenchError, match=r"broken\.sp failed"):
        B.run_ngspice(deck, tmp_path, "broken")


def test_liberty_function_evaluator():
    assert [B.evaluate("!A", {"A": a}) for a in (0, 1)] == [1, 0]
    assert [B.evaluate("(A&!B)|A'", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]
    with pytest.raises(B.BenchError, match="unknown pin"):
        B.evaluate("!C", {"A": 0})
    assert B.when_state("!A", ["A"]) == {"A": 0}
    with pytest.raises(B.BenchError, match="not a full state"):
        B.when_state("B", ["A"])


# ------------------------------------------------------------------ the 11-stage ring
def _ring_points(bench, process):
    return bench["rings"][process], bench["ring_stated"][process]


@pytest.mark.parametrize("process", B.RING_PROCESSES)
def test_ring_frequency_energy_and_swing_agree_with_the_stated(bench, process):
    pts, stated = _ring_points(bench, process)
    print("\n" + B.ring_table(process, stated, pts))
    assert [p.vdd for p in pts] == B.ring_vdds(stated)
    for p in pts:
        if p.period_s is not None:     # start-up is over: the last cycle is the mean cycle
            assert abs(p.last_period_s / p.period_s - 1) < 1e-3, p
    for v in B.RING_VDDS:
        assert B.ring_problems(stated[f"{v:.2f}"], B.ring_at(pts, v)) == []


@pytest.mark.parametrize("process", B.RING_PROCESSES)
def test_ring_swings_at_the_stated_lowest_vdd_and_not_one_step_below(bench, process):
    pts, stated = _ring_points(bench, process)
    low = stated["lowest_swing_v"]
    assert B.ring_at(pts, low).full_swing and not B.ring_at(pts, round(low - B.VDD_STEP, 3)).full_swing
    assert B.ring_lowest_problems(low, pts) == []


@pytest.mark.parametrize("process", B.RING_PROCESSES)
@pytest.mark.parametrize("steps", (2, -2, 1, -1))
def test_ring_lowest_vdd_stated_steps_off_fails(bench, process, steps):
    """A stated value off by steps is judged on the bench's own points at it and one
    step below (LOWEST_STEPS simulates them): too high, the ring still swings one
    step below; too low, it does not swing at the stated value."""
    pts, stated = _ring_points(bench, process)
    off = round(stated["lowest_swing_v"] + steps * B.VDD_STEP, 3)
    assert B.ring_at(pts, off) is not None and (steps < 0 or B.ring_at(pts, round(off - B.VDD_STEP, 3)))
    why = B.ring_lowest_problems(off, pts)
    want = "still full swing at" if steps > 0 else "no full swing at the stated"
    assert len(why) == 1 and why[0].startswith("ring lowest VDD: " + want), why


def _stated_as(p: B.RingPoint, freq: float = 1.0, energy: float = 1.0) -> dict:
    return {"freq_hz": p.freq_hz * freq, "energy_fj": p.energy_j * 1e15 * energy}


@pytest.mark.parametrize("process", B.RING_PROCESSES)
@pytest.mark.parametrize("side", (1, -1))
@pytest.mark.parametrize("where,caught", [(1.01, True), (0.99, False)])
def test_ring_tolerances_at_their_limits(bench, process, side, where, caught):
    pts, _ = _ring_points(bench, process)
    for v in B.RING_VDDS:
        p = B.ring_at(pts, v)
        for check, kw, rel in (("ring frequency", "freq", B.RING_FREQ_REL), ("ring energy", "energy", B.RING_ENERGY_REL)):
            why = B.ring_problems(_stated_as(p, **{kw: 1 + side * where * rel}), p)
            assert (why != []) == caught, why
            if caught:
                assert len(why) == 1 and why[0].startswith(f"{check} {v:.2f} V"), why


@pytest.mark.parametrize("factor", (2.0, 0.5, 1.1, 0.9))
def test_ring_catches_a_factor_of_two_and_a_ten_percent_frequency(bench, factor):
    p = B.ring_at(bench["rings"]["tt"], B.RING_VDDS[0])
    assert B.ring_problems(_stated_as(p, freq=factor), p)[0].startswith("ring frequency")
    if factor in (2.0, 0.5):
        assert B.ring_problems(_stated_as(p, energy=factor), p)[0].startswith("ring energy")


@pytest.mark.parametrize("high,low,full", [(0.899, 0.05, False), (0.901, 0.05, True), (0.95, 0.101, False),
                                           (0.95, 0.099, True)])
def test_ring_swing_at_its_limits(bench, high, low, full):
    """Just past and just inside each rail limit, at a stated point and at the stated lowest VDD."""
    pts, stated = _ring_points(bench, "tt")
    p = dataclasses.replace(B.ring_at(pts, B.RING_VDDS[0]), high=high, low=low)
    assert p.full_swing is full
    why = B.ring_problems(_stated_as(p), p)
    assert why == [] if full else (len(why) == 1 and why[0].startswith("ring swing 1.80 V")), why
    lowest = stated["lowest_swing_v"]
    edited = [dataclasses.replace(q, high=high, low=low) if abs(q.vdd - lowest) < 1e-6 else q for q in pts]
    why = B.ring_lowest_problems(lowest, edited)
    assert why == [] if full else (len(why) == 1 and why[0].startswith("ring lowest VDD: no full swing")), why


def test_ring_tolerances_as_stated():
    assert (B.RING_FREQ_REL, B.RING_ENERGY_REL) == (0.005, 0.01)


def test_ring_deck_is_independent_of_the_ring_code_and_of_the_stated_figures(bench):
    """bench_inv imports neither probefabric.ring nor probefabric.spice; the deck has no
    .ic (ring.py starts from .ic v(n0)=0) and measures another node than the kicked one;
    only the VDD points come from the stated figures."""
    tree = ast.parse(Path(B.__file__).read_text())
    imported = {a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
    imported |= {f"{n.module}.{a.name}" for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) for a in n.names}
    assert not {m for m in imported if m.startswith(("probefabric.ring", "probefabric.spice"))}, imported
    stated = bench["ring_stated"]["tt"]
    lib, net = bench["libs"][(B.CELL, B.CORNERS[0])], bench["nets"][B.CELL]
    deck = B.ring_deck(lib, net, "tt", B.ring_vdds(stated))
    assert ".ic" not in deck.lower() and B.ring_node(B.KICK_NODE) != B.ring_node(B.MEAS_NODE)
    doubled = {k: ({**v, "freq_hz": 2 * v["freq_hz"], "energy_fj": 2 * v["energy_fj"]} if isinstance(v, dict) else v)
               for k, v in stated.items()}
    assert B.ring_deck(lib, net, "tt", B.ring_vdds(doubled)) == deck


def test_ring_session_wants_vdd_going_down(tmp_path):
    with pytest.raises(B.BenchError, match="not going down"):
        B.ring_session(None, tmp_path / "none.spice", "tt", [0.5, 1.8], tmp_path)


# ================================================================== the flip-flop (tests/bench_ff.py)
import bench_ff as F


def ff_netlist(cell: str) -> Path:
    """The device under test: the Magic-extracted R+C netlist of the flip-flop, as the build
    wrote it (artifacts.rc_netlist); a missing one fails the bench."""
    return artifacts.require(artifacts.rc_netlist(cell))


@pytest.fixture(scope="module", params=FF_CELLS)
def ff_bench(request, tmp_path_factory):
    """Each flip-flop in turn (every test of one runs before the next's bench): per corner
    four ngspice sessions (leakage beside the arcs, then setup beside hold); the two
    corners side by side: at most four sessions at once."""
    cell = request.param
    run = tmp_path_factory.mktemp(f"ff_bench_{cell}")
    net = ff_netlist(cell)
    libs = {c: F.read_ff_lib(liberty.lib_path(c), cell) for c in F.CORNERS}
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as ex:
        meas = {c: ex.submit(F.measure, libs[c], net, run / c) for c in F.CORNERS}
        out = {"cell": cell, "libs": libs, "net": net, "measured": {c: f.result() for c, f in meas.items()}, "tmp": run}
    out["wall_s"] = time.monotonic() - t0
    print(f"\n{cell} bench sessions (8, 4 concurrent): {out['wall_s']:.1f} s wall")
    return out


def _ff_rows(ff_bench, corner, lib=None):
    return F.compare(lib or ff_bench["libs"][corner], ff_bench["measured"][corner])


FF_ENTRIES = {"ff clocked_on", "ff next_state", "CLK clock", "D clock", "D timing_type", "cell_leakage_power",
              "CLK capacitance", "CLK rise_capacitance", "CLK fall_capacitance", "CLK rise_power", "CLK fall_power",
              "Q rise_power + QB fall_power", "Q fall_power + QB rise_power",
              *(f"{o} {k}" for o in ("Q", "QB") for k in ("function", "timing_type", "timing_sense", *B.TIME)),
              *(f"D {t} {k}" for t in ("setup_rising", "hold_rising") for k in ("rise_constraint", "fall_constraint")),
              *(f"leakage[{'' if c else '!'}CLK&{'' if d else '!'}D&{'' if q else '!'}Q]" for c, d, q in F.STATES)}


@pytest.mark.parametrize("corner", F.CORNERS)
def test_ff_committed_liberty_agrees_with_the_bench(ff_bench, corner):
    rows = _ff_rows(ff_bench, corner)
    m = ff_bench["measured"][corner]
    print("\n" + B.table(rows))
    print(f"point {F.point(ff_bench['libs'][corner]).label}; time unit {m.unit:.4g} ns; widest bisection "
          f"bracket {m.bracket:.3g} ns")
    assert {r.entry for r in rows} == FF_ENTRIES
    assert not B.failures(rows), "\n".join(B.failures(rows))


def _caught_if_swapped(rows, a: str, b: str) -> bool:
    """Whether the bench's figures of entries a and b lie further apart than their two
    tolerances: then a file with the two swapped fails on both."""
    ra, rb = (next(r for r in rows if r.entry == e) for e in (a, b))
    return abs(ra.bench - rb.bench) > ra.tol + rb.tol


@pytest.mark.parametrize("corner", F.CORNERS)
def test_ff_bench_sees_a_rising_edge_flip_flop_capturing_d(ff_bench, corner):
    """What the simulation says, apart from any file: the outputs change after rising
    CLK edges only, Q takes D and QB its complement; setup and hold lie further apart
    than their tolerances (a swap cannot hide; for clk->Q rise and fall see
    test_ff_clock_to_output_swap_is_caught); the bisection's bracket is well inside the
    constraint tolerance."""
    m = ff_bench["measured"][corner]
    rows = _ff_rows(ff_bench, corner)
    assert m.active_edge == "rising" and m.follows == {"Q": True, "QB": False}
    for o in ("Q", "QB"):
        assert set(m.arcs[o]) == set(B.TIME)
    for k in ("rise_constraint", "fall_constraint"):
        assert _caught_if_swapped(rows, f"D setup_rising {k}", f"D hold_rising {k}")
    refs = [x for b in m.bisected.values() for x in b.refs.values()]
    assert m.bracket < F.CONSTRAINT_FLOOR_REF * min(refs) / 4


def test_ff_clock_to_output_swap_is_caught(ff_bench):
    """Each output's clk->Q rise and fall swapped fail, naming both, at one corner at
    least; and at every corner where the bench's rise and fall lie further apart than
    their tolerances.  Where they agree within their tolerances (saff_ccmos_1's QB at
    0.5 V in a 10 us clock: 452 and 455 ns, 0.7 % apart; in the file's 8 us clock 442
    and 462 ns), a swap moves neither entry by more than its
    tolerance: the swapped file is as true to the cell as the committed one, no bench can see it
    (as tests/test_fftable_bench.py asks the clock-to-Q swap at some condition only)."""
    cell = ff_bench["cell"]
    for o in ("Q", "QB"):
        caught = []
        for corner in F.CORNERS:
            if not _caught_if_swapped(_ff_rows(ff_bench, corner), f"{o} cell_rise", f"{o} cell_fall"):
                continue
            path = ff_bench["tmp"] / f"{o}_swapped" / liberty.lib_path(corner).name
            path.parent.mkdir(exist_ok=True)
            path.write_text(_clk_to_output_swapped(liberty.lib_path(corner).read_text(), cell, o))
            rows = _ff_rows(ff_bench, corner, F.read_ff_lib(path, cell))
            assert {r.entry for r in rows if not r.ok} == {f"{o} cell_rise", f"{o} cell_fall"}, \
                "\n".join(B.failures(rows))
            caught.append(corner)
        print(f"{cell} {o}: clk->Q rise and fall swapped caught at {caught}")
        assert caught, f"{cell}: {o} clk->Q rise and fall swapped pass at every corner"


# ------------------------------------------------------------------ damaged copies
def _cell_span(text: str, cell: str) -> tuple[int, int]:
    start = text.index(f"cell ({cell})") if f"cell ({cell})" in text else text.index(f'cell ("{cell}")')
    depth, i = 0, text.index("{", start)
    for i in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
    return start, i + 1


def _group_span(text: str, start: int, head: str) -> tuple[int, int]:
    """The span of the first group whose head matches `head` (a regex) at or after `start`."""
    m = re.compile(head).search(text, start)
    assert m, head
    depth, i = 0, text.index("{", m.start())
    for i in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
    return m.start(), i + 1


def _in_group(text: str, cell: str, path: list[str], edit) -> str:
    """Apply `edit` to the text of the group reached by `path` (regexes of nested group
    heads) inside the flip-flop's cell group."""
    a, b = _cell_span(text, cell)
    for head in path:
        a, b = _group_span(text, a, head)
    new = edit(text[a:b])
    assert new != text[a:b], path
    return text[:a] + new + text[b:]


def _pin(name: str) -> str:
    return rf'\bpin \("?{name}"?\)'


def _timing_of(kind: str) -> str:
    """The timing group whose timing_type is `kind` (a group head regex that looks ahead)."""
    return rf"(?s)\btiming \(\) \{{(?=(?:(?!\btiming \(\)).)*?timing_type : \"?{kind}\"?;)"


def _scale_values(text: str, kind: str, factor: float) -> str:
    m = re.search(rf"\b{kind} \([^)]*\) \{{.*?values\s*\((.*?)\);", text, re.S)
    assert m and len(re.findall(rf"\b{kind} \(", text)) == 1, kind
    scaled = re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", lambda n: f"{float(n.group()) * factor:.6g}", m.group(1))
    return text[:m.start(1)] + scaled + text[m.end(1):]


def _scale_attr_in(text: str, attr: str, factor: float) -> str:
    pat = rf"(\b{attr} : )([-\d.e+]+);"
    assert len(re.findall(pat, text)) == 1, attr
    return re.sub(pat, lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g};", text)


def _swap_words(text: str, a: str, b: str) -> str:
    assert text.count(a) == 1 and text.count(b) == 1, (a, b)
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


def _replace_one(text: str, a: str, b: str) -> str:
    assert text.count(a) == 1, a
    return text.replace(a, b)


def _clk_to_output_swapped(text: str, cell: str, output: str) -> str:
    return _in_group(text, cell, [_pin(output), r"\btiming \(\)"], lambda g: _swap_words(g, " cell_rise (", " cell_fall ("))


FF_DAMAGES = {
    "clk->Q rise and fall swapped on Q": (lambda t, c: _clk_to_output_swapped(t, c, "Q"), {"Q cell_rise", "Q cell_fall"}),
    "setup and hold swapped": (
        lambda t, c: _in_group(t, c, [_pin("D")], lambda g: re.sub(
            r"timing_type : (\"?)(setup|hold)_rising", lambda m: f"timing_type : {m.group(1)}"
            f"{'hold' if m.group(2) == 'setup' else 'setup'}_rising", g)),
        {f"D {t} {k}" for t in ("setup_rising", "hold_rising") for k in ("rise_constraint", "fall_constraint")}),
    "Q's clock edge written falling": (
        lambda t, c: _in_group(t, c, [_pin("Q"), r"\btiming \(\)"], lambda g: re.sub(r"rising_edge", "falling_edge", g)),
        {"Q timing_type"}),
    "every clock edge written falling": (
        lambda t, c: _in_group(t, c, [], lambda g: re.sub(r'clocked_on : ("?)CLK\1;', 'clocked_on : "!CLK";', re.sub(
            r"(rising_edge|setup_rising|hold_rising)", lambda m: m.group(1).replace("rising", "falling"), g))),
        {"Q timing_type", "QB timing_type", "D timing_type", "ff clocked_on"}),
    "Q cell_rise doubled": (
        lambda t, c: _in_group(t, c, [_pin("Q"), r"\btiming \(\)"], lambda g: _scale_values(g, "cell_rise", 2)),
        {"Q cell_rise"}),
    "setup rise_constraint doubled": (
        lambda t, c: _in_group(t, c, [_pin("D"), _timing_of("setup_rising")], lambda g: _scale_values(g, "rise_constraint", 2)),
        {"D setup_rising rise_constraint"}),
    "hold fall_constraint doubled": (
        lambda t, c: _in_group(t, c, [_pin("D"), _timing_of("hold_rising")], lambda g: _scale_values(g, "fall_constraint", 2)),
        {"D hold_rising fall_constraint"}),
    "CLK capacitance doubled": (
        lambda t, c: _in_group(t, c, [_pin("CLK")], lambda g: _scale_attr_in(g, "capacitance", 2)), {"CLK capacitance"}),
    "CLK rise_power doubled": (
        lambda t, c: _in_group(t, c, [_pin("CLK"), r"\binternal_power \(\)"], lambda g: _scale_values(g, "rise_power", 2)),
        {"CLK rise_power"}),
    "CLK fall_power halved": (
        lambda t, c: _in_group(t, c, [_pin("CLK"), r"\binternal_power \(\)"], lambda g: _scale_values(g, "fall_power", 0.5)),
        {"CLK fall_power"}),
    "Q rise_power doubled": (
        lambda t, c: _in_group(t, c, [_pin("Q"), r"\binternal_power \(\)"], lambda g: _scale_values(g, "rise_power", 2)),
        {"Q rise_power + QB fall_power"}),
    "CLK not a clock": (
        lambda t, c: _in_group(t, c, [_pin("CLK")], lambda g: re.sub(r"clock : (\"?)true", r"clock : \1false", g)),
        {"CLK clock"}),
    "Q and QB functions swapped": (
        lambda t, c: _in_group(t, c, [], lambda g: _swap_words(g, 'function : "IQ";', 'function : "IQN";')),
        {"Q function", "QB function"}),
}


@pytest.mark.parametrize("damage", FF_DAMAGES)
@pytest.mark.parametrize("corner", F.CORNERS)
def test_ff_damaged_copy_fails_naming_the_entry(ff_bench, corner, damage, tmp_path):
    edit, entries = FF_DAMAGES[damage]
    cell = ff_bench["cell"]
    committed = liberty.lib_path(corner)
    text = committed.read_text()
    damaged = edit(text, cell)
    assert damaged != text
    path = tmp_path / committed.name
    path.write_text(damaged)
    lib, real = F.read_ff_lib(path, cell), ff_bench["libs"][corner]
    # the decks read only the header, pins and indices: the damaged copy gives the same
    # decks, so the corner's one measurement judges it
    net, unit = ff_bench["net"], ff_bench["measured"][corner].unit
    assert F.arcs_deck(lib, net) == F.arcs_deck(real, net)
    assert F.leakage_deck(lib, net) == F.leakage_deck(real, net)
    for tags in F.CONSTRAINT_SESSIONS:
        assert F.constraints_deck(lib, net, unit, tags) == F.constraints_deck(real, net, unit, tags)
    rows = _ff_rows(ff_bench, corner, lib)
    failed = {r.entry for r in rows if not r.ok}
    # judged against what the committed file already fails (nothing, when it agrees)
    already = {r.entry for r in _ff_rows(ff_bench, corner) if not r.ok}
    assert entries - already, f"{damage}: the committed file already fails {sorted(entries)}: not shown"
    assert failed == entries | already, f"{damage}: failed {sorted(failed)}\n" + "\n".join(B.failures(rows))


# ------------------------------------------------------------------ each tolerance at its limits
@pytest.mark.parametrize("corner", F.CORNERS)
@pytest.mark.parametrize("side", (1, -1))
@pytest.mark.parametrize("where,caught", [(1.01, True), (0.99, False)])
def test_ff_tolerances_at_their_limits(ff_bench, corner, side, where, caught):
    """Every measured row of the real comparison, with the Liberty value put just past
    (or just inside) its tolerance on each side: caught (or not), naming the entry."""
    rows = [r for r in _ff_rows(ff_bench, corner) if r.tol is not None]
    kinds = {r.why.split(" ")[0] for r in rows}
    assert len(rows) >= 2 * 4 + 4 + 3 + 2 + 1 + 1 and len(kinds) >= 3
    for r in rows:
        edited = dataclasses.replace(r, lib=r.bench + side * where * r.tol)
        assert edited.ok is not caught, edited
        if caught:
            assert B.failures([edited])[0].startswith(r.entry + " ")


def test_ff_tolerances_as_stated():
    assert (F.CONSTRAINT_REL, F.CONSTRAINT_FLOOR_REF, F.CLK_POWER_REL, F.PUSH_OUT, F.END_BAND) == \
        (0.05, 0.02, 0.02, 0.10, 0.10)


@pytest.mark.parametrize("corner", F.CORNERS)
def test_ff_point_is_a_grid_point_of_every_compared_table(ff_bench, corner):
    """The point is the grid point nearest the datasheet's stated slew and load, per
    variable: no comparison goes through an interpolation."""
    lib = ff_bench["libs"][corner]
    p = F.point(lib)
    slew, load = F.STATED[corner]
    assert (p.clk, p.data, p.load) == {"tt_025C_1v80": (0.07, 0.01, 0.008), "tt_025C_0v50": (70, 10, 0.008)}[corner]
    assert p.load == load and min(p.clk, p.data) <= slew <= max(p.clk, p.data)
    tables = [tab for t in lib.timings if t.timing_type != "min_pulse_width" for tab in t.tables.values()]
    tables += [tab for pin in ("CLK", "Q", "QB") for g in lib.pin_power[pin] for tab in g.tables.values()]
    assert len(tables) == 2 * 4 + 2 * 2 + 2 + 2 * 2
    assert all(F.at_point(tab, p)[1] for tab in tables)


def test_ff_words_must_be_equal():
    assert B.Row("Q timing_type", "c", "p", "rising_edge", "rising_edge", None).ok
    assert not B.Row("Q timing_type", "c", "p", "falling_edge", "rising_edge", None).ok


def test_ff_leakage_when_states(ff_bench):
    lib = ff_bench["libs"][F.CORNERS[0]]
    assert F.when_states(lib, "CLK&D&!Q") == [(1, 1, 0)]
    assert F.when_states(lib, "!CLK&!D&QB") == [(0, 0, 0)]
    assert F.when_states(lib, f"CLK&!D&{lib.ff['state']}") == [(1, 0, 1)]
    assert F.when_states(lib, "!CLK") == [s for s in F.STATES if s[0] == 0]


@pytest.mark.parametrize("edit", ["no period", "two periods"])
def test_ff_bench_needs_the_stated_period(edit, tmp_path):
    """The arcs' windows come from the clock period the header states: a file that states
    none (or two) is an error naming the file."""
    src = liberty.lib_path(F.CORNERS[0])
    text = src.read_text()
    assert len(F.PERIOD_STATED.findall(text)) == 1
    m = F.PERIOD_STATED.search(text)
    bad = text.replace(m.group(0), "") if edit == "no period" else \
        text.replace(m.group(0), m.group(0).replace(m.group(1), "1") + ", " + m.group(0))
    path = tmp_path / src.name
    path.write_text(bad)
    with pytest.raises(F.BenchError, match=re.escape(str(path))):
        F.stated_period(path)


def test_ff_bench_imports_only_the_reader():
    """bench_ff takes from probefabric only the Liberty reader, the kit's paths and the
    stated point (the netlist is an argument); never the characterizer."""
    tree = ast.parse(Path(F.__file__).read_text())
    imported = {a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
    imported |= {f"{n.module}.{a.name}" for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) for a in n.names}
    assert {m for m in imported if "probefabric" in m} == {"probefabric.kit", "probefabric.liberty",
                                                            "probefabric.template.STATED"}, imported
    used = {n.attr for n in ast.walk(tree) if isinstance(n, ast.Attribute) and isinstance(n.value, ast.Name)
            and n.value.id == "liberty"}
    assert used <= {"read", "cell_group", "_name", "interp"}, used
