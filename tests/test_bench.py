"""The independent bench (tests/bench_inv.py, decks tests/cases/bench/*.sp) against
the committed Liberty files and the stated VDDmin of inv_1.

One module-scoped fixture runs six ngspice sessions, four at a time: the
11-stage ring at tt and at ss (first: the longest), the Liberty bench at each
corner (every point and both static states in one session) and the ideal-ramp
VDDmin sweep at tt and at ss.  The damaged copies are text edits
of the committed files; each must fail the bench, naming the damaged entry."""
import ast
import dataclasses
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import bench_inv as B
from probefabric import liberty, sim

FIGURES = Path(__file__).parents[1] / "cells" / B.CELL / "figures.json"     # the stated VDDmin and ring

VDDMIN_HALF_RANGE = 0.05      # the sweep: stated +- 50 mV (11 steps of 10 mV)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    run = tmp_path_factory.mktemp("bench")
    net = sim.extracted(B.CELL, run / "dut")
    libs = {c: B.read_lib(liberty.lib_path(c)) for c in B.CORNERS}
    figures = json.loads(FIGURES.read_text())
    stated, ring_stated = figures["vddmin"], figures["ring"]["ours"]
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=4) as ex:
        rings = {p: ex.submit(B.ring_session, libs[B.CORNERS[0]], net, p, B.ring_vdds(ring_stated[p]),
                              run / f"ring_{p}") for p in B.RING_PROCESSES}
        meas = {c: ex.submit(B.measure, libs[c], net, run / c) for c in B.CORNERS}
        sweeps = {p: ex.submit(B.vddmin_sweep, libs[B.CORNERS[0]], net, p, run / f"vddmin_{p}",
                               round(stated[p] + VDDMIN_HALF_RANGE, 3),
                               round(2 * VDDMIN_HALF_RANGE / B.VDD_STEP) + 1)
                  for p in B.VDDMIN_PROCESSES}
        out = {"libs": libs, "net": net, "stated": stated, "run": run,
               "measured": {c: f.result() for c, f in meas.items()},
               "sweeps": {p: f.result() for p, f in sweeps.items()},
               "ring_stated": ring_stated, "rings": {p: f.result() for p, f in rings.items()}}
    out["wall_s"] = time.monotonic() - t0
    print(f"\nbench sessions (6, 4 concurrent): {out['wall_s']:.1f} s wall")
    return out


# ------------------------------------------------------------------ the committed files pass
@pytest.mark.parametrize("corner", B.CORNERS)
def test_committed_liberty_agrees_with_the_bench(bench, corner):
    rows = B.compare(bench["libs"][corner], bench["measured"][corner])
    print("\n" + B.table(rows))
    # every entry at every point: sense, 4 points x (4 time + 2 power + 3 capacitance), 2 states, the mean
    assert len(rows) == 1 + 4 * 9 + 2 + 1
    assert not B.failures(rows), "\n".join(B.failures(rows))


@pytest.mark.parametrize("corner", B.CORNERS)
def test_every_datasheet_figure_is_remeasured(bench, corner):
    """The datasheet prints delays and energies at the stated point, the pin
    capacitance and the leakage: each is a row of the bench."""
    rows = B.compare(bench["libs"][corner], bench["measured"][corner])
    at_stated = {r.entry for r in rows if r.point == "datasheet"}
    assert {"cell_rise", "cell_fall", "rise_power", "fall_power", "capacitance"} <= at_stated
    stated = next(p for p in B.points(bench["libs"][corner]) if p.tag == "pstated")
    assert (stated.slew, stated.load) == B.STATED[corner]
    assert {r.entry for r in rows} >= {"leakage[!A]", "leakage[A]", "cell_leakage_power", "timing_sense"}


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


def _min_leakage(text: str) -> str:
    """inv_1's cell_leakage_power written as the min over its states."""
    start = text.index("  cell (inv_1)")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)
    cell = text[start:end]
    vals = [float(v) for v in re.findall(r'when : "!?A";\s*value : ([-\d.e+]+);', cell)]
    assert len(vals) == 2
    return text[:start] + re.sub(r"(cell_leakage_power : )([-\d.e+]+);", lambda m: f"{m.group(1)}{min(vals):.6g};",
                                 cell, count=1) + text[end:]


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
    # the damage goes into inv_1's cell group only (the library holds other cells' tables too)
    start = text.index("  cell (inv_1)")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    damaged = text[:start] + edit(text[start:end]) + text[end:]
    assert damaged != text
    path = tmp_path / committed.name
    path.write_text(damaged)
    lib = B.read_lib(path)
    # the bench's deck reads only the header, pins and indices: the damaged copy gives the
    # same deck, so the corner's one measurement judges it
    assert B.deck(lib, bench["net"]) == B.deck(bench["libs"][corner], bench["net"])
    rows = B.compare(lib, bench["measured"][corner])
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
@pytest.mark.parametrize("process", B.VDDMIN_PROCESSES)
def test_ideal_ramp_vddmin_agrees_with_the_stated(bench, process):
    s, stated = bench["sweeps"][process], bench["stated"][process]
    print(f"\n{process}: ideal-ramp VDDmin {s.vddmin:.2f} V (first fail {s.first_fail:.2f} V, "
          f"crossing {s.crossing:.4f} V), stated {stated:.2f} V")
    assert s.first_fail == pytest.approx(s.vddmin - B.VDD_STEP)
    assert s.first_fail < s.crossing <= s.vddmin
    assert B.vddmin_problems(s.vddmin, stated) == []


@pytest.mark.parametrize("steps,caught", [(1, True), (0, False), (-1, False), (-2, True)])
def test_vddmin_margin_at_its_limits(steps, caught):
    stated = 0.41
    ideal = round(stated + steps * B.VDD_STEP, 3)
    why = B.vddmin_problems(ideal, stated)
    assert (why != []) == caught, why
    if caught:
        assert why[0].startswith(f"ideal-ramp VDDmin {ideal:.2f} V")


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
    deck = B.ring_deck(bench["libs"][B.CORNERS[0]], bench["net"], "tt", B.ring_vdds(stated))
    assert ".ic" not in deck.lower() and B.ring_node(B.KICK_NODE) != B.ring_node(B.MEAS_NODE)
    doubled = {k: ({**v, "freq_hz": 2 * v["freq_hz"], "energy_fj": 2 * v["energy_fj"]} if isinstance(v, dict) else v)
               for k, v in stated.items()}
    assert B.ring_deck(bench["libs"][B.CORNERS[0]], bench["net"], "tt", B.ring_vdds(doubled)) == deck


def test_ring_session_wants_vdd_going_down(tmp_path):
    with pytest.raises(B.BenchError, match="not going down"):
        B.ring_session(None, tmp_path / "none.spice", "tt", [0.5, 1.8], tmp_path)
