"""The independent bench for the buyer's flip-flop table (tests/bench_fftable.py: its own
decks, sources, .meas statements and setup/hold search) against every figure the table
states at each condition (cells/<cell>/figures.json "fftable"), for our flip-flops ("ours")
and for dfxtp_1 ("kit"): works and the bits wrong, clock-to-Q rise and fall, the power,
energy, PDP and clock-to-Q of each data pattern, the Q/QB independence delays with their
moves, and at 1.8 V setup and hold (D rising and falling) with their reference clock-to-Q.
CI does not re-run the table itself (probefabric.fftable.measure_all: `make lib`), except
its 0.5 V setup and hold, which no second bench can reproduce (bench_fftable.SH_KEYS):
tests/test_fftable.py re-runs those.

One ngspice session per flop and condition for the patterns and the independence, and one
search (a few transients of several candidate copies) per flop, 1.8 V condition and setup
or hold test, side by side (conftest.parallel).

The judge (bench_fftable.problems) gets damaged copies of the stated figures: every figure
times 2 and times 1/2, rise and fall swapped, Q and QB swapped, setup and hold swapped, the
smaller of a D rising / D falling pair stated for both, the patterns' powers swapped, the
independence loads swapped, a flag or count off by one, a figure the bench measures stated
as missing and the reverse: each must fail, naming the damaged figures.  Each figure just
inside its tolerance passes and just past it fails, each side.
"""
import copy
import time

import pytest

import bench_fftable as B
from conftest import FF_CELLS, ok, parallel
from probefabric import fftable, sim

KIT = fftable.KIT_CELL
FLOPS = FF_CELLS + [KIT]
CASES = [(c, k) for c in FLOPS for k in B.CONDITIONS]
SH_CASES = [(c, k, g) for c in FLOPS for k in B.SH_KEYS for g in B.SH_GROUPS]
SH_PAIRS = {"setup and hold, D rising": ("setup_rise_s", "hold_rise_s"),
            "setup and hold, D falling": ("setup_fall_s", "hold_fall_s"),
            "setup, D rising and falling": ("setup_rise_s", "setup_fall_s"),
            "hold, D rising and falling": ("hold_rise_s", "hold_fall_s")}


def _stated(cell: str, key: str) -> dict:
    """The table's figures of `cell` at `key`: ours, or dfxtp_1's (the same in every flop cell)."""
    if cell == KIT:
        return fftable.stated(FF_CELLS[0])["kit"][key]
    return fftable.stated(cell)["ours"][key]


def _prior(cell: str, key: str, test: str) -> float | None:
    try:
        return _stated(cell, key).get(f"{test}_s")
    except KeyError:            # nothing stated: the search spreads its candidates evenly
        return None


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    run = tmp_path_factory.mktemp("fftable_bench")
    t0 = time.monotonic()

    def dut(cell):
        if cell == KIT:
            return fftable.netlist(KIT, run / "kit")[0]
        if not fftable.applies(cell):
            raise B.BenchError(f"{cell}: not a flip-flop the buyer's table holds (fftable.applies)")
        return sim.extracted(cell, run / cell / "dut")
    nets = parallel(dut, FLOPS, keep_errors=True)

    def job(case):
        if len(case) == 2:
            cell, key = case
            return B.measure(cell, key, ok(nets[cell]), run / cell / key)
        cell, key, tests = case
        return B.measure_sh(cell, key, ok(nets[cell]), run / cell / key / "_".join(tests),
                            {t: _prior(cell, key, t) for t in tests})
    out = parallel(job, SH_CASES + CASES, keep_errors=True)      # the searches first: they are the longest
    wall = time.monotonic() - t0
    searches = [s for case in SH_CASES if not isinstance(out[case], Exception) for s in out[case].values()]
    print(f"\nfftable bench: {len(CASES)} sessions, {len(SH_CASES)} setup/hold search sessions "
          f"({max((len(s.runs) for s in searches), default=0)} transients at most); {wall:.1f} s wall with the extractions")
    return out


def _search(bench, cell: str, key: str, test: str) -> B.Search:
    group = next(g for g in B.SH_GROUPS if test in g)
    return ok(bench[(cell, key, group)])[test]


def _fig(bench, cell: str, key: str) -> dict:
    sh = {t: _search(bench, cell, key, t) for t in B.SH_TESTS} if key in B.SH_KEYS else None
    return B.figures(ok(bench[(cell, key)]), sh)


# ------------------------------------------------------------------ the bench's definitions are the table's
def test_bench_definitions_are_the_tables():
    """The bench writes the table's definitions down again; if the table's change, the bench
    must be changed with them (knowingly), so they are compared here."""
    assert {c.key for c in fftable.CONDITIONS} == set(B.CONDITIONS)
    for c in fftable.CONDITIONS:
        b = B.CONDITIONS[c.key]
        assert (b.vdd, b.freq_hz, b.clock, b.slew_s) == (c.vdd, c.freq_hz, c.clock, c.slew_s), c.key
    assert (B.TEMP, B.CORNER) == (fftable.TEMP, fftable.CORNER)
    assert (B.LOAD_HEAVY, B.LOAD_LIGHT) == (fftable.LOAD_Q_F, fftable.QB_LOAD_F)
    assert abs(B.RAMP_PER_SLEW * fftable.SLEW_FRACTION - 1) < 1e-12
    assert B.PATTERNS == fftable.PATTERNS and B.IND_PATTERN == fftable.IND_PATTERN
    assert B.POWER_CYCLES == (fftable.FIRST_CYCLE, fftable.LAST_CYCLE)
    assert B.FIRST_EDGE == fftable.FIRST_CYCLE == fftable.IND_FIRST_EDGE
    assert B.LOAD_CONFIGS == {fftable.ind_key(q, qb): (fftable.IND_LOADS[q], fftable.IND_LOADS[qb])
                              for q, qb in fftable.IND_CONFIGS}
    assert B.TABLE_CONFIG == fftable.ind_key(*fftable.IND_CONFIGS[0])
    # the bits judged, and setup and hold
    assert B.SAMPLE_AT == fftable.SAMPLE_AT and B.SAMPLED_EDGES == len(fftable.sample_edges())
    assert B.FULL_SWING == pytest.approx(sim.LOW) and 1 - B.FULL_SWING == pytest.approx(sim.HIGH)
    assert tuple(B.SH_TESTS) == fftable.TESTS
    assert {t: "rise" if cap else "fall" for t, (_, cap) in B.SH_TESTS.items()} == fftable.TEST_Q
    assert all(opp != cap for opp, cap in B.SH_TESTS.values())
    assert (B.PUSHOUT, B.SH_RANGE) == (fftable.PUSHOUT, fftable.BISECT_RANGE)
    assert set(B.SH_KEYS) == {c.key for c in fftable.CONDITIONS if c.vdd > 1.0}


def test_bench_edges():
    """The bench's own edge finding: Q takes bit k at edge k, QB its complement."""
    assert B.edge_of("0101", "Q", "fall") == 2 and B.edge_of("0101", "Q", "rise") == 3
    assert B.edge_of("0101", "QB", "rise") == 2 and B.edge_of("0101", "QB", "fall") == 3
    assert B.edge_of("0011", "Q", "rise") == 2 and B.edge_of("0011", "Q", "fall") == 4
    assert B.edge_of("00001111", "Q", "rise") == 4 and B.edge_of("00001111", "Q", "fall") == 8
    assert B.edge_of("0", "Q", "rise") is None and B.edge_of("0", "Q", "fall") is None


# ------------------------------------------------------------------ the stated figures against the bench
@pytest.mark.parametrize("cell,key", CASES)
def test_bench_agrees_with_stated(bench, cell, key):
    fig = _fig(bench, cell, key)
    try:
        st = _stated(cell, key)
    except KeyError as e:        # the bench's figures are printed all the same, then it fails
        st, missing = {}, e
    print(f"\n{cell} {key}: figure, stated, bench")
    for path, kind in B.judged(fig):
        try:
            s = B.get(st, path)
        except KeyError:
            s = "-"
        b = B.get(fig, path)
        dev = f" ({100 * (b / s - 1):+.3f} %)" if isinstance(s, float) and s and b is not None else ""
        print(f"  {'.'.join(path)}: {s}, {b if b is None else f'{b:.5g}'}{dev}")
    assert st, str(missing)
    assert B.problems(cell, key, st, fig) == []


def _leaves(d: dict, path: tuple = ()) -> list[tuple]:
    out = []
    for k, v in d.items():
        out += _leaves(v, path + (k,)) if isinstance(v, dict) else [path + (k,)]
    return out


# The figures the bench leaves to the table's own re-run in CI (tests/test_fftable.py): the
# 0.5 V setup and hold with their reference clock-to-Q (bench_fftable.SH_KEYS says why).
RERUN_ONLY = {(f"{t}{x}",) for t in B.SH_TESTS for x in ("_s", "_ref_tcq_s")}


@pytest.mark.parametrize("cell,key", CASES)
def test_bench_judges_every_figure_of_the_buyers_table(bench, cell, key):
    """Every figure the table states at this condition is judged by the bench, but the 0.5 V
    setup and hold (RERUN_ONLY); our flops' four load pairs' four delays and eight moves too."""
    paths = {path for path, _ in B.judged(_fig(bench, cell, key))}
    stated = set(_leaves(_stated(cell, key)))
    left = stated - paths
    assert left == (RERUN_ONLY if key not in B.SH_KEYS else set()), sorted(left)
    assert paths <= stated, sorted(paths - stated)
    if cell != KIT:
        assert {("independence", fftable.ind_key(q, qb), f"{o}_{d}_s") for q, qb in fftable.IND_CONFIGS
                for o in fftable.OUTPUTS for d in ("rise", "fall")} <= paths
        assert {("independence_moves", f"{o}_{d}_s", f"own_{w}") for o in fftable.OUTPUTS
                for d in ("rise", "fall") for w in fftable.IND_LOADS} <= paths


# ------------------------------------------------------------------ the judge: damaged stated figures fail
def _edit(fig: dict, path: tuple, value) -> dict:
    out = copy.deepcopy(fig)
    d = out
    for p in path[:-1]:
        d = d[p]
    d[path[-1]] = value
    return out


def _names(cell, key, why):
    return sorted(w.split(":")[0] for w in why)


def _name(cell, key, path):
    return f"fftable_bench.{cell}.{key}.{'.'.join(path)}"


def _tol(fig, path, kind, key):
    parts = B.move_parts(fig, path[1], path[2][4:]) if kind == "move" else ()
    return B.tolerance(kind, B.get(fig, path), parts, B.CONDITIONS[key].period)


@pytest.mark.parametrize("cell,key", CASES)
def test_factor_of_two_fails(bench, cell, key):
    """Every stated figure times 2 and times 1/2 fails, naming it; a move only where it is
    larger than twice its tolerance (the sub-ps moves are noise: see bench_fftable)."""
    fig, st = _fig(bench, cell, key), _stated(cell, key)
    cases = 0
    for path, kind in B.judged(fig):
        v = B.get(st, path)
        if kind == "exact" or v is None or B.get(fig, path) is None or \
                (kind == "move" and abs(v) <= 2 * _tol(fig, path, kind, key)):
            continue        # (flags and counts: test_flags_and_counts_exact; a figure stated but not
            #                  measured, or the reverse, fails test_bench_agrees_with_stated)
        for factor in (2.0, 0.5):
            why = B.problems(cell, key, _edit(st, path, v * factor), fig)
            assert _names(cell, key, why) == [_name(cell, key, path)], (path, factor, why)
            cases += 1
    assert cases >= 2 * 8, cases      # at least clock-to-Q and the powers, at 0.5 V too


def _swap_pairs(fig: dict) -> list[tuple[tuple, tuple]]:
    out = [(("tcq_rise_s",), ("tcq_fall_s",))]
    out += [(("patterns", p, "tcq_rise_s"), ("patterns", p, "tcq_fall_s")) for p in fig["patterns"]]
    for cfg in fig.get("independence", {}):
        for o in fftable.OUTPUTS:
            out.append((("independence", cfg, f"{o}_rise_s"), ("independence", cfg, f"{o}_fall_s")))
        for d in ("rise", "fall"):
            out.append((("independence", cfg, f"Q_{d}_s"), ("independence", cfg, f"QB_{d}_s")))
    return out


@pytest.mark.parametrize("cell,key", CASES)
def test_rise_fall_and_q_qb_swapped_fail(bench, cell, key):
    """Two figures swapped fail on both wherever they differ by more than their tolerances
    (every such pair is a case, at least one per condition).  Where two are closer than
    that (saff_ccmos_1, 1.8 V sine: clock-to-Q rise 417.7 ps, fall 417.0 ps), the swap moves
    neither figure by more than its tolerance: no error a bench can or need see;
    test_clock_to_q_swap_is_caught asks for the clock-to-Q swap at some condition."""
    fig, st = _fig(bench, cell, key), _stated(cell, key)
    done = []
    for a, b in _swap_pairs(fig):
        va, vb = B.get(st, a), B.get(st, b)
        if None in (va, vb, B.get(fig, a), B.get(fig, b)) or abs(va - vb) <= _tol(fig, a, "delay", key) + _tol(fig, b, "delay", key):
            continue
        why = B.problems(cell, key, _edit(_edit(st, a, vb), b, va), fig)
        assert _names(cell, key, why) == sorted(_name(cell, key, p) for p in (a, b)), (a, b, why)
        done.append(a)
    measured = [a for a, b in _swap_pairs(fig) if None not in (B.get(fig, a), B.get(fig, b))]
    assert done or not measured, "no two figures far enough apart for a swap to be seen"


@pytest.mark.parametrize("cell", FLOPS)
def test_clock_to_q_swap_is_caught(bench, cell):
    """Clock-to-Q rise and fall swapped fail on both at one condition at least (for each
    flop, rise and fall differ by 2.7 % or more at one condition)."""
    caught = []
    for key in B.CONDITIONS:
        fig, st = _fig(bench, cell, key), _stated(cell, key)
        a, b = ("tcq_rise_s",), ("tcq_fall_s",)
        if None in (B.get(st, a), B.get(st, b)):
            continue
        why = B.problems(cell, key, _edit(_edit(st, a, B.get(st, b)), b, B.get(st, a)), fig)
        if _names(cell, key, why) == sorted(_name(cell, key, p) for p in (a, b)):
            caught.append(key)
    assert caught, f"{cell}: clock-to-Q rise and fall swapped pass at every condition"


@pytest.mark.parametrize("cell,key", CASES)
def test_pattern_powers_swapped_fail(bench, cell, key):
    fig, st = _fig(bench, cell, key), _stated(cell, key)
    pats = list(fftable.PATTERNS)
    for a, b in zip(pats, pats[1:]):
        pa, pb = ("patterns", a, "power_w"), ("patterns", b, "power_w")
        why = B.problems(cell, key, _edit(_edit(st, pa, B.get(st, pb)), pb, B.get(st, pa)), fig)
        assert {_name(cell, key, pa), _name(cell, key, pb)} <= set(_names(cell, key, why)), (a, b, why)


@pytest.mark.parametrize("cell,key", [(c, k) for c, k in CASES if c != KIT])
def test_independence_loads_swapped_fail(bench, cell, key):
    """The load pairs' delays stated under each other's names fail (the moves derived from them too)."""
    fig, st = _fig(bench, cell, key), _stated(cell, key)
    for a, b in ((("heavy", "light"), ("light", "heavy")), (("heavy", "heavy"), ("light", "light"))):
        ka, kb = fftable.ind_key(*a), fftable.ind_key(*b)
        bad = copy.deepcopy(st)
        bad["independence"][ka], bad["independence"][kb] = st["independence"][kb], st["independence"][ka]
        names = _names(cell, key, B.problems(cell, key, bad, fig))
        for k in (ka, kb):
            assert any(n.startswith(_name(cell, key, ("independence", k))) for n in names), (k, names)


@pytest.mark.parametrize("cell,key", CASES)
def test_missing_and_extra_figures_fail(bench, cell, key):
    """A figure the bench measures stated as None (no transition) fails, and the reverse."""
    fig, st = _fig(bench, cell, key), _stated(cell, key)
    measured = [p for p, kind in B.judged(fig) if kind != "exact" and B.get(fig, p) is not None]
    why = B.problems(cell, key, _edit(st, measured[0], None), fig)
    assert _names(cell, key, why) == [_name(cell, key, measured[0])]
    none = [p for p, _ in B.judged(fig) if B.get(fig, p) is None]
    for p in none:
        why = B.problems(cell, key, _edit(st, p, 1e-9), fig)
        assert _names(cell, key, why) == [_name(cell, key, p)], (p, why)


@pytest.mark.parametrize("cell,key", CASES)
def test_tolerance_just_inside_and_just_past(bench, cell, key):
    """Each figure stated 0.98 tolerance off the bench's passes, 1.02 off fails, each side."""
    fig = _fig(bench, cell, key)
    cases = 0
    for path, kind in B.judged(fig):
        v = B.get(fig, path)
        if v is None or kind == "exact":
            continue
        tol = _tol(fig, path, kind, key)
        for sign in (1, -1):
            assert B.problems(cell, key, _edit(fig, path, v + sign * 0.98 * tol), fig) == [], (path, sign)
            why = B.problems(cell, key, _edit(fig, path, v + sign * 1.02 * tol), fig)
            assert _names(cell, key, why) == [_name(cell, key, path)], (path, sign, why)
            cases += 1
    assert cases >= 2 * 8, cases


@pytest.mark.parametrize("cell,key", CASES)
def test_flags_and_counts_exact(bench, cell, key):
    """works flipped, a bit wrong more or fewer, a bit judged less, an activity changed: each fails."""
    fig, st = _fig(bench, cell, key), _stated(cell, key)
    p = "0011"
    for path, value in ((("works",), not st["works"]),
                        (("patterns", p, "bits_wrong"), st["patterns"][p]["bits_wrong"] + 1),
                        (("patterns", p, "bits_judged"), st["patterns"][p]["bits_judged"] - 1),
                        (("patterns", p, "activity"), 1.0)):
        why = B.problems(cell, key, _edit(st, path, value), fig)
        assert _names(cell, key, why) == [_name(cell, key, path)], (path, why)


# ------------------------------------------------------------------ setup and hold (1.8 V)
SH_FIGS = [f"{t}_s" for t in B.SH_TESTS]


@pytest.mark.parametrize("cell,key", [(c, k) for c in FLOPS for k in B.SH_KEYS])
def test_setup_hold_resolution_and_transients(bench, cell, key):
    """Each search ends with a bracket of at most its resolution; the stated figures being
    right, one transient each (the ends and the grid about the stated figure)."""
    res = B.sh_resolution(B.CONDITIONS[key])
    for t in B.SH_TESTS:
        s = _search(bench, cell, key, t)
        print(f"{cell} {key} {t}: {len(s.runs)} transient(s), {sum(len(r) for r in s.runs)} copies, "
              f"{s.wall_s:.1f} s; bracket {s.lo * 1e12:.3f} .. {s.hi * 1e12:.3f} ps")
        assert s.value is not None and s.end_fails and s.ref_s is not None
        assert 0 < s.hi - s.lo <= res * (1 + 1e-6)
        assert dict(s.runs[-1]).get(s.hi) is True and not dict(sum(s.runs, [])).get(s.lo, False)


@pytest.mark.parametrize("cell,key", [(c, k) for c in FLOPS for k in B.SH_KEYS])
@pytest.mark.parametrize("pair", SH_PAIRS)
def test_setup_hold_swapped_fail(bench, cell, key, pair):
    """Setup and hold swapped (D rising, D falling), D rising and falling swapped (setup,
    hold): both figures fail.  Every such pair differs by more than twice the tolerance."""
    fig, st = _fig(bench, cell, key), _stated(cell, key)
    a, b = SH_PAIRS[pair]
    assert abs(st[a] - st[b]) > 2 * B.tolerance("constraint", st[a], (), B.CONDITIONS[key].period), (a, b)
    why = B.problems(cell, key, _edit(_edit(st, (a,), st[b]), (b,), st[a]), fig)
    assert _names(cell, key, why) == sorted(_name(cell, key, (k,)) for k in (a, b)), why


@pytest.mark.parametrize("cell,key", [(c, k) for c in FLOPS for k in B.SH_KEYS])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_min_taken_for_max_fails(bench, cell, key, kind):
    """The smaller of the D rising and D falling figures stated for both (the optimistic one,
    where the larger binds) fails on the larger."""
    fig, st = _fig(bench, cell, key), _stated(cell, key)
    a, b = f"{kind}_rise_s", f"{kind}_fall_s"
    low, high = sorted((a, b), key=lambda k: st[k])
    why = B.problems(cell, key, _edit(st, (high,), st[low]), fig)
    assert _names(cell, key, why) == [_name(cell, key, (high,))], why


def test_search_with_and_without_the_stated_figure():
    """The search on a flop whose pass/fail edge is known (a model of one: passes beyond x0,
    clock-to-Q 400 ps): with the stated figure right, off by steps either way, far off, or
    none, the figure is the same smallest passing offset within the resolution, each test
    on its own beside the others; a failing end that passes, or a reference with no
    transition, gives no figure."""
    key = "1v80_square"
    c = B.CONDITIONS[key]
    res = B.sh_resolution(c)
    edge = {"setup_rise": -3.7e-12, "setup_fall": 27.3e-12, "hold_rise": 168.9e-12, "hold_fall": 1.2e-9}

    def model(x0s):
        def trial(n, xs):
            return {t: [(400e-12, (0.9 if B.SH_TESTS[t][1] else 0.1) * c.vdd) if x >= x0s[t] else (None, 0.5 * c.vdd)
                        for x in v] for t, v in xs.items()}
        return trial
    for shift in (0.0, 1.2 * res, 3 * res, -3 * res, 200e-12, None):
        priors = {t: None if shift is None else x0 + shift for t, x0 in edge.items()}
        out = B.search("model", key, priors, model(edge))
        for t, x0 in edge.items():
            s = out[t]
            assert s.value is not None and x0 <= s.value <= x0 + res * (1 + 1e-6), (t, shift, s)
            if shift is not None and abs(shift) < 2 * res:
                assert len(s.runs) == 1, (t, shift, s.runs)
    passing = lambda n, xs: {t: [(400e-12, (0.9 if B.SH_TESTS[t][1] else 0.1) * c.vdd)] * len(v) for t, v in xs.items()}
    none = lambda n, xs: {t: [(None, 0.5 * c.vdd)] * len(v) for t, v in xs.items()}
    for t in B.SH_TESTS:
        assert B.search("model", key, {t: None}, passing)[t].value is None      # the failing end passes
        assert B.search("model", key, {t: 0.0}, none)[t].value is None          # no reference
    with pytest.raises(B.BenchError, match="gave 1 results"):
        B.search("model", key, {"setup_rise": None}, lambda n, xs: {"setup_rise": [(None, None)]})
    with pytest.raises(B.BenchError, match="gave 0 results"):
        B.search("model", key, {"setup_rise": None, "hold_rise": None}, lambda n, xs: {"setup_rise": []})


def _pwl_at(src: str, t: float) -> float:
    nums = [float(x) for x in src[4:-1].split()]
    pts = list(zip(nums[::2], nums[1::2]))
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
    return pts[-1][1]


@pytest.mark.parametrize("key", B.SH_KEYS + ("0v50_square",))
def test_setup_hold_d_crosses_at_its_offset(key):
    """D of a candidate: the opposite value at edge 0, crossing VDD/2 x before the test edge
    (setup) or at T and back x after it (hold), full levels a ramp away."""
    c = B.CONDITIONS[key]
    T, v, r = c.period, c.vdd, c.slew_s * B.RAMP_PER_SLEW
    e1 = 1.5 * T
    for test, (opp, cap) in B.SH_TESTS.items():
        for x in (-0.2 * T, -3.7e-12, 0.0, 27e-12, 0.2 * T):
            src = B.sh_d_source(c, test, x)
            assert _pwl_at(src, 0.5 * T) == pytest.approx(v * opp, abs=1e-6)
            t = e1 - x if test.startswith("setup") else e1 + x
            assert _pwl_at(src, t) == pytest.approx(v / 2, abs=1e-6)
            back = opp if test.startswith("hold") else cap
            assert _pwl_at(src, t + r / 2) == pytest.approx(v * back, abs=1e-6)
            if test.startswith("hold"):
                assert _pwl_at(src, T) == pytest.approx(v / 2, abs=1e-6) and _pwl_at(src, T + r / 2) == pytest.approx(v * cap, abs=1e-6)
