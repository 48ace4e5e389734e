"""The 11-stage ring of extracted inv_1: its stated figures (cells/inv_1/figures.json
"ring", written by `make lib`) and the judges that `make lib`'s figures pass through.

CI does not re-run the product's ring of our inv_1 (probefabric.ring.simulate: that is
`make lib`'s): tests/bench_inv.py, run by tests/test_bench.py, re-measures it with its own
deck at tt and ss: the frequency and the energy per cycle per stage at 1.8 V and 0.5 V, the
full swing there, and the lowest swinging VDD with one step below it.  The kit's ring
("kit": sky130_fd_sc_hd__inv_1, extracted from the kit's GDS) is stated beside ours and has
no bench yet, so the product re-runs it here (one session per corner, side by side) at
1.8 V, 0.5 V, the stated lowest swinging VDD and one step below; the simulation is
deterministic, so frequency and energy must agree within ring.FREQ_TOL.

The judging functions get points made from the stated figures, edited just past and just
inside their limits: frequency and energy (ring.FREQ_TOL), the swing (sim.HIGH / sim.LOW),
and the lowest swinging VDD off by steps.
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
def kit_rerun(tmp_path_factory, stated):
    """corner -> the kit's ring at ring.recheck_vdds(stated "kit"); the corners run concurrently."""
    run = tmp_path_factory.mktemp("ring_kit")
    t0 = time.monotonic()
    net, name = ring.netlist("kit", CELL, run)

    def job(corner):
        return corner, ring.simulate(net, name, corner, ring.recheck_vdds(stated["kit"][corner]), run / corner)
    with ThreadPoolExecutor(max_workers=len(ring.CORNERS)) as ex:
        done = dict(ex.map(job, ring.CORNERS))
    print(f"kit ring re-run: {time.monotonic() - t0:.1f} s")
    return done


@pytest.mark.parametrize("corner", ring.CORNERS)
def test_kit_ring_rerun_equals_stated(kit_rerun, stated, corner):
    """The kit's ring (no bench yet): frequency and energy within ring.FREQ_TOL at 1.8 V and
    0.5 V, full swing at the stated lowest VDD and not one step below."""
    pts, fig = kit_rerun[corner], stated["kit"][corner]
    assert [p.vdd for p in pts[:len(ring.VDDS)]] == list(ring.VDDS)
    for p in pts[:len(ring.VDDS)]:
        assert ring.judge_point(fig[f"{p.vdd:.2f}"], p) == []
    assert ring.judge_lowest(fig["lowest_swing_v"], pts[len(ring.VDDS):]) == []


def _point(vdd: float, fig: dict) -> ring.Point:
    """A point as the bench would measure it, from the stated figures at `vdd`."""
    return ring.Point(vdd, 1.0 / fig["freq_hz"], fig["energy_fj"] * 1e-15, fig["high"], fig["low"], 1)


def _stated_points(stated, which: str, corner: str) -> list[ring.Point]:
    return [_point(v, stated[which][corner][f"{v:.2f}"]) for v in ring.VDDS]


def _lowest_pair(low: float) -> list[ring.Point]:
    """The stated lowest swinging VDD swinging fully and one step below not (the swing
    just inside and just outside the rails' bands)."""
    return [ring.Point(low, 1e-6, 1e-16, ring.HIGH + 0.01, ring.LOW - 0.01, 1),
            ring.Point(round(low - ring.V_STEP, 3), 1e-6, 1e-16, ring.HIGH - 0.01, ring.LOW - 0.01, 1)]


def test_stated_figures_come_from_this_bench(stated):
    assert stated["bench"] == ring.bench_statement(), "the bench changed since `make lib`: re-run it"
    for which in ring.RINGS:
        for corner in ring.CORNERS:
            fig = stated[which][corner]
            assert set(fig) >= {f"{v:.2f}" for v in ring.VDDS} | {"lowest_swing_v", "first_fail_v"}
            assert fig["first_fail_v"] == pytest.approx(fig["lowest_swing_v"] - ring.V_STEP)


@pytest.mark.parametrize("which", ring.RINGS)
@pytest.mark.parametrize("corner", ring.CORNERS)
def test_stated_points_swing_fully_and_pass_their_judge(stated, which, corner):
    for p in _stated_points(stated, which, corner):
        assert p.full_swing, (which, corner, p)
        assert ring.judge_point(stated[which][corner][f"{p.vdd:.2f}"], p) == []
        assert ring.swings(p.high, p.low)


def _as_stated(p: ring.Point, freq_scale: float = 1.0, energy_scale: float = 1.0) -> dict:
    return {"freq_hz": p.freq_hz * freq_scale, "energy_fj": p.energy_j * 1e15 * energy_scale}


@pytest.mark.parametrize("corner", ring.CORNERS)
def test_judge_frequency_and_energy_just_past_the_tolerance(corner, stated):
    for p in _stated_points(stated, "ours", corner):
        assert ring.judge_point(_as_stated(p), p) == []
        # the judge's deviation is measured / stated - 1: stated = measured / (1 + deviation)
        for scale in (1 / (1 + 1.02 * ring.FREQ_TOL), 1 / (1 - 1.02 * ring.FREQ_TOL), 2.0, 0.5):   # just past, x2: fails
            why = ring.judge_point(_as_stated(p, freq_scale=scale), p)
            assert len(why) == 1 and why[0].startswith("ring.freq"), why
            why = ring.judge_point(_as_stated(p, energy_scale=scale), p)
            assert len(why) == 1 and why[0].startswith("ring.energy"), why
        for scale in (1 / (1 + 0.98 * ring.FREQ_TOL), 1 / (1 - 0.98 * ring.FREQ_TOL)):      # just inside: passes
            assert ring.judge_point(_as_stated(p, freq_scale=scale, energy_scale=scale), p) == []


@pytest.mark.parametrize("corner", ring.CORNERS)
def test_judge_lowest_vdd_off_by_steps_fails(corner, stated):
    low = stated["ours"][corner]["lowest_swing_v"]
    pts = _lowest_pair(low)
    assert ring.judge_lowest(low, pts) == []
    for steps in (2, -2, 1, -1):
        why = ring.judge_lowest(round(low + steps * ring.V_STEP, 3), pts)
        assert len(why) == 1 and why[0].startswith("ring.lowest: measured"), why


def test_judge_swing_just_past_the_rails(stated):
    p = _stated_points(stated, "ours", "tt")[0]
    assert p.full_swing
    for high, low, full in ((0.88, p.low, False), (0.92, p.low, True), (0.90, p.low, False),
                            (p.high, 0.12, False), (p.high, 0.08, True), (p.high, 0.10, False)):
        q = dataclasses.replace(p, high=high, low=low)
        assert q.full_swing is full, (high, low)
        why = ring.judge_point(_as_stated(p), q)
        assert why == [] if full else (len(why) == 1 and why[0].startswith("ring.swing")), why
    # a node stopping at 88 % at the stated lowest VDD fails the lowest-VDD check
    at, below = _lowest_pair(stated["ours"]["tt"]["lowest_swing_v"])
    why = ring.judge_lowest(at.vdd, [dataclasses.replace(at, high=0.88), below])
    assert len(why) == 1 and "no full swing at the first" in why[0], why


def test_judge_no_oscillation_fails(stated):
    p = _stated_points(stated, "ours", "tt")[0]
    none = dataclasses.replace(p, period_s=None, energy_j=None, high=None, low=None)
    assert ring.judge_point(_as_stated(p), none) == [f"ring.freq {p.vdd:.2f} V: no oscillation"]


def test_sweep_must_start_swinging_and_reach_the_limit(stated):
    at, below = _lowest_pair(stated["ours"]["tt"]["lowest_swing_v"])
    assert ring.lowest_swing([at, below]) == (at.vdd, below.vdd)
    with pytest.raises(ring.RingError, match="no full swing at the first"):
        ring.lowest_swing([below, at])
    with pytest.raises(ring.RingError, match="does not reach the limit"):
        ring.lowest_swing([at, dataclasses.replace(below, high=at.high, low=at.low)])
