"""The 11-stage ring of extracted inv_1 against its stated figures
(cells/inv_1/figures.json "ring", written by `make lib`).

One ngspice session per corner re-runs our ring at 1.8 V, 0.5 V, the stated
lowest swinging VDD and one 10 mV step below it.  The simulation is
deterministic, so frequency and energy per cycle per stage must agree with
the stated figures within ring.FREQ_TOL = 2 %; the ring must swing within
10 % of both rails at the stated lowest VDD and must not one step below.
The judging functions get just-past-limit cases on edited measured points.
"""
import dataclasses
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from probefabric import ring

CELL = "inv_1"


@pytest.fixture(scope="module")
def stated():
    return ring.stated(CELL)


@pytest.fixture(scope="module")
def measured(tmp_path_factory, stated):
    """corner -> points at ring.recheck_vdds(stated); the corners run concurrently."""
    run = tmp_path_factory.mktemp("ring")
    t0 = time.monotonic()
    net, name = ring.netlist("ours", CELL, run)
    t_net = time.monotonic() - t0

    def job(corner):
        t = time.monotonic()
        pts = ring.simulate(net, name, corner, ring.recheck_vdds(stated["ours"][corner]), run / corner)
        return corner, pts, time.monotonic() - t

    with ThreadPoolExecutor(max_workers=len(ring.CORNERS)) as ex:
        done = list(ex.map(job, ring.CORNERS))
    print(f"ring re-check wall: extraction {t_net:.1f} s; " +
          "; ".join(f"{c} session {dt:.1f} s" for c, _, dt in done) + f"; total {time.monotonic() - t0:.1f} s")
    return {c: pts for c, pts, _ in done}


def test_stated_figures_come_from_this_bench(stated):
    assert stated["bench"] == ring.bench_statement(), "the bench changed since `make lib`: re-run it"
    for which in ring.RINGS:
        for corner in ring.CORNERS:
            fig = stated[which][corner]
            assert set(fig) >= {f"{v:.2f}" for v in ring.VDDS} | {"lowest_swing_v", "first_fail_v"}
            assert fig["first_fail_v"] == pytest.approx(fig["lowest_swing_v"] - ring.V_STEP)


@pytest.mark.parametrize("corner", ring.CORNERS)
def test_frequency_and_energy_as_stated(corner, measured, stated):
    pts = measured[corner]
    assert [p.vdd for p in pts[:len(ring.VDDS)]] == list(ring.VDDS)
    for p in pts[:len(ring.VDDS)]:
        assert ring.judge_point(stated["ours"][corner][f"{p.vdd:.2f}"], p) == []


@pytest.mark.parametrize("corner", ring.CORNERS)
def test_swings_at_stated_lowest_vdd_and_not_one_step_below(corner, measured, stated):
    low = stated["ours"][corner]["lowest_swing_v"]
    at, below = measured[corner][len(ring.VDDS):]
    assert at.vdd == pytest.approx(low) and below.vdd == pytest.approx(low - ring.V_STEP)
    assert at.full_swing, f"{corner}: no full swing at the stated {low:.2f} V ({at})"
    assert not below.full_swing, f"{corner}: full swing one step below the stated {low:.2f} V ({below})"
    assert ring.judge_lowest(low, [at, below]) == []


def _as_stated(p: ring.Point, freq_scale: float = 1.0, energy_scale: float = 1.0) -> dict:
    return {"freq_hz": p.freq_hz * freq_scale, "energy_fj": p.energy_j * 1e15 * energy_scale}


@pytest.mark.parametrize("corner", ring.CORNERS)
def test_judge_frequency_and_energy_just_past_the_tolerance(corner, measured):
    for p in measured[corner][:len(ring.VDDS)]:
        assert ring.judge_point(_as_stated(p), p) == []
        for scale in (1.025, 0.975):        # stated 2.5 % off either way: fails
            why = ring.judge_point(_as_stated(p, freq_scale=scale), p)
            assert len(why) == 1 and why[0].startswith("ring.freq"), why
            why = ring.judge_point(_as_stated(p, energy_scale=scale), p)
            assert len(why) == 1 and why[0].startswith("ring.energy"), why
        for scale in (1.015, 0.985):        # 1.5 % off: passes
            assert ring.judge_point(_as_stated(p, freq_scale=scale, energy_scale=scale), p) == []


@pytest.mark.parametrize("corner", ring.CORNERS)
def test_judge_lowest_vdd_off_by_steps_fails(corner, measured, stated):
    low = stated["ours"][corner]["lowest_swing_v"]
    pts = measured[corner][len(ring.VDDS):]
    assert ring.judge_lowest(low, pts) == []
    for steps in (2, -2, 1, -1):
        why = ring.judge_lowest(round(low + steps * ring.V_STEP, 3), pts)
        assert len(why) == 1 and why[0].startswith("ring.lowest: measured"), why


def test_judge_swing_just_past_the_rails(measured):
    p = measured["tt"][0]
    assert p.full_swing
    for high, low, full in ((0.88, p.low, False), (0.92, p.low, True), (0.90, p.low, False),
                            (p.high, 0.12, False), (p.high, 0.08, True), (p.high, 0.10, False)):
        q = dataclasses.replace(p, high=high, low=low)
        assert q.full_swing is full, (high, low)
        why = ring.judge_point(_as_stated(p), q)
        assert why == [] if full else (len(why) == 1 and why[0].startswith("ring.swing")), why
    # a node stopping at 88 % at the stated lowest VDD fails the lowest-VDD check
    at, below = measured["tt"][len(ring.VDDS):]
    why = ring.judge_lowest(at.vdd, [dataclasses.replace(at, high=0.88), below])
    assert len(why) == 1 and "no full swing at the first" in why[0], why


def test_sweep_must_start_swinging_and_reach_the_limit(measured):
    at, below = measured["tt"][len(ring.VDDS):]
    assert ring.lowest_swing([at, below]) == (at.vdd, below.vdd)
    with pytest.raises(ring.RingError, match="no full swing at the first"):
        ring.lowest_swing([below, at])
    with pytest.raises(ring.RingError, match="does not reach the limit"):
        ring.lowest_swing([at, dataclasses.replace(below, high=at.high, low=at.low)])
