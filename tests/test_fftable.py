"""The buyer's flip-flop table (probefabric.fftable): its stated figures (cells/<cell>/
figures.json "fftable" of every flip-flop cell, written by `make lib` from one run), the
kit's dfxtp_1 from the same bench against ../shared/notes/kit-baseline.md
(tests/cases/kit_baseline_dfxtp_1.toml), and the judges.

CI does not re-run the whole table (fftable.measure_all is `make lib`'s): the independent
bench (tests/bench_fftable.py, run by tests/test_fftable_bench.py) re-measures every stated
figure but the 0.5 V setup and hold, which hang on the flops' power-up state (see
bench_fftable.SH_KEYS).  Those the table's own bisection re-runs here: one ngspice session
at 0.5 V with every flip-flop cell and dfxtp_1, the bisection transients only; the
simulation is deterministic, so each must agree with the stated figure within
fftable.RERUN_BRACKETS bisection brackets (the reference clock-to-Q within RERUN_REL).

The judges get damaged copies of the stated figures (a factor of 2, rise and fall swapped,
setup and hold swapped, flags and counts off) that must fail, and cases just past and just
inside each tolerance; the kit-baseline gate too.
"""
import copy
import dataclasses
import time

import pytest

from probefabric import fftable, schematic, spice

CELLS = fftable.flop_cells()
HALF_VOLT = fftable.condition("0v50_square")


@pytest.fixture(scope="module")
def stated():
    return fftable.stated_all()


@pytest.fixture(scope="module")
def half_volt(tmp_path_factory):
    """The table's bisection re-run at 0.5 V: one session, every flop (as the stated run)."""
    run = tmp_path_factory.mktemp("fftable")
    t0 = time.monotonic()
    fl = fftable.flops(run / "netlists", fftable.sources_of())
    s = fftable.simulate(HALF_VOLT, fl, run / HALF_VOLT.key, patterns=False, independence=False)
    print(f"fftable 0.5 V setup/hold re-run: session {s.wall_s:.1f} s; total {time.monotonic() - t0:.1f} s")
    return s


def _partial(s: fftable.Session, cell: str) -> dict:
    """A cell's figures of the 0.5 V re-run, in the stated figures' shape."""
    return {"ours": {s.cond.key: fftable.constraint_figures(s, cell)},
            "kit": {s.cond.key: fftable.constraint_figures(s, fftable.KIT_CELL)}}


def test_the_library_has_flip_flops():
    assert CELLS and all(fftable.applies(c) for c in CELLS) and not fftable.applies("inv_1")


# ------------------------------------------------------------------ the re-run
def test_stated_figures_come_from_one_run_of_this_bench(stated):
    assert fftable.run_problems(stated) == []
    for cell, fig in stated.items():
        assert fig["netlist"] == fftable.PRODUCT_SOURCE == "extracted"
        assert fig["ours"]["cell"] == cell and fig["kit"]["cell"] == fftable.KIT_CELL
        assert fig["kit_vs_baseline"]["problems"] == []
        assert fig["kit_vs_baseline"] == fftable.baseline_deviations(fftable.baseline(), fig["kit"])
        assert fftable.derived_problems(fig) == []


def test_run_judge_catches_another_run(stated):
    """Figures of another run (other flops, another bench, other kit figures) are named."""
    cell = CELLS[0]
    fig = stated[cell]
    fewer = copy.deepcopy(fig)
    fewer["run"]["flops"] = fewer["run"]["flops"][1:]
    assert [w.split(":")[0] for w in fftable.run_problems({cell: fewer})] == [f"fftable.{cell}.run"]
    bench = copy.deepcopy(fig)
    bench["bench"] += " "
    assert [w.split(":")[0] for w in fftable.run_problems({cell: bench})] == [f"fftable.{cell}.bench"]
    other = copy.deepcopy(fig)          # a second cell whose kit figures came from another run
    other["kit"]["1v80_square"]["tcq_rise_s"] *= 1.001
    assert [w.split(":")[0] for w in fftable.run_problems({cell: fig, "twin": other})] == ["fftable.kit"]


@pytest.mark.parametrize("cell", CELLS)
def test_half_volt_setup_hold_rerun_equals_stated(half_volt, stated, cell):
    assert [fl.name for fl in half_volt.flops] == CELLS + [fftable.KIT_CELL]
    got = _partial(half_volt, cell)
    assert fftable.problems(stated[cell], got, [HALF_VOLT]) == []
    # the partial judge at its limits: a stated figure 1.02 tolerance off fails, 0.98 passes
    for which in fftable.WHICH:
        for k in fftable.CONSTRAINT_FIGURES:
            y = got[which][HALF_VOLT.key][k]
            if y is None:
                continue
            tol = fftable.tolerance(k, HALF_VOLT, y)
            for scale, fails in ((1.02, True), (-1.02, True), (0.98, False), (-0.98, False)):
                bad = copy.deepcopy(stated[cell])
                bad[which][HALF_VOLT.key][k] = y + scale * tol
                why = fftable.problems(bad, got, [HALF_VOLT])
                assert [w.split(":")[0] for w in why] == ([f"fftable.{which}.{HALF_VOLT.key}.{k}"] if fails else []), why


def test_partial_rerun_missing_a_figure_fails(half_volt, stated):
    cell = CELLS[0]
    got = _partial(half_volt, cell)
    del got["ours"][HALF_VOLT.key]["hold_rise_s"]
    why = fftable.problems(stated[cell], got, [HALF_VOLT])
    assert "fftable.ours.0v50_square.hold_rise_s: missing in measured" in why, why


def test_every_flop_works_at_1v8(stated):
    for cell in CELLS:
        for which in fftable.WHICH:
            for key in ("1v80_square", "1v80_sine"):
                f = stated[cell][which][key]
                assert f["works"], (cell, which, key, {p: q["bits_wrong"] for p, q in f["patterns"].items()})
                assert all(f[k] is not None for k in ("tcq_rise_s", "tcq_fall_s", "setup_rise_s", "setup_fall_s",
                                                      "hold_rise_s", "hold_fall_s")), (cell, which, key)


def test_kit_matches_baseline(stated):
    assert fftable.baseline_problems(fftable.baseline(), stated[CELLS[0]]["kit"]) == []


def test_kit_fails_at_half_volt_as_the_baseline_says(stated):
    """kit-baseline.md: dfxtp_1's lowest full-swing VDD at 1 MHz (0101, 30 fF) is 0.64 V at tt,
    so on this bench it must not work at 0.5 V, 1 MHz."""
    f = stated[CELLS[0]]["kit"]["0v50_square"]
    assert not f["works"] and f["patterns"]["0101"]["bits_wrong"] > 0


# ------------------------------------------------------------------ Q/QB independence (stated, not gated)
def test_independence_measured_for_every_flop_with_qb(stated):
    """Every load configuration's four delays at 1.8 V, stated beside the moves derived from them;
    dfxtp_1 (no QB) has none."""
    for cell in CELLS:
        assert "QB" in fftable.sim.signal_pins(cell)[1], f"{cell} has no QB: the independence has nothing to compare"
        for key in ("1v80_square", "1v80_sine"):
            f = stated[cell]["ours"][key]
            assert sorted(f["independence"]) == sorted(fftable.ind_key(q, qb) for q, qb in fftable.IND_CONFIGS)
            assert all(t is not None and t > 0 for d in f["independence"].values() for t in d.values()), (cell, key)
            assert f["independence_moves"] == fftable.moves(f["independence"])
        assert all("independence" not in stated[cell]["kit"][c.key] for c in fftable.CONDITIONS)


def test_independence_configurations_are_the_swap_and_both_loads():
    assert fftable.IND_CONFIGS[0] == ("heavy", "light")             # the table's own loads
    assert fftable.IND_CONFIGS[1] == ("light", "heavy")             # swapped
    assert set(fftable.IND_CONFIGS) == {(a, b) for a in fftable.IND_LOADS for b in fftable.IND_LOADS}
    assert fftable.IND_LOADS == {"heavy": fftable.LOAD_Q_F, "light": fftable.QB_LOAD_F}
    for o in fftable.OUTPUTS:
        for d in ("rise", "fall"):
            k = fftable.ind_edge(o, d)
            assert k >= fftable.IND_FIRST_EDGE and fftable.CONDITIONS[0].edge(k + 1) <= fftable._ind_stop(
                fftable.CONDITIONS[0])


def test_moves_compare_one_output_at_a_fixed_own_load():
    ind = {fftable.ind_key(q, qb): {"Q_rise_s": 100.0 + 10 * (qb == "heavy") + 1000 * (q == "heavy"),
                                    "Q_fall_s": 1.0, "QB_rise_s": 200.0 + 20 * (q == "heavy") + 2000 * (qb == "heavy"),
                                    "QB_fall_s": None if q == qb == "light" else 2.0}
           for q, qb in fftable.IND_CONFIGS}
    m = fftable.moves(ind)
    assert m["Q_rise_s"] == {"own_heavy": 10.0, "own_light": 10.0}
    assert m["QB_rise_s"] == {"own_heavy": 20.0, "own_light": 20.0}
    assert m["Q_fall_s"] == {"own_heavy": 0.0, "own_light": 0.0}
    assert m["QB_fall_s"] == {"own_heavy": 0.0, "own_light": None}


@pytest.mark.parametrize("cell", CELLS)
def test_independence_delays_are_judged_and_moves_derived(stated, cell):
    """The gate re-judges every configuration's delays (so the figure is re-measured
    consistently); a stated move that is not its delays' difference is named."""
    judged = {(c.key, path) for which, c, path in _numeric(stated[cell]) if path[0] == "independence"}
    assert len(judged) >= 2 * len(fftable.IND_CONFIGS) * 4, judged     # every delay at 1.8 V at least
    a, b = fftable.ind_key("heavy", "light"), fftable.ind_key("heavy", "heavy")
    bad = copy.deepcopy(stated[cell])
    f = bad["ours"]["1v80_square"]["independence"]
    f[a]["Q_fall_s"], f[b]["Q_fall_s"] = f[b]["Q_fall_s"], f[a]["Q_fall_s"]
    if f[a]["Q_fall_s"] != f[b]["Q_fall_s"]:
        names = sorted(w.split(":")[0] for w in fftable.problems(bad, stated[cell]))
        assert names == sorted(f"fftable.ours.1v80_square.independence.{k}.Q_fall_s" for k in (a, b)), names
    moved = copy.deepcopy(stated[cell])
    mv = moved["ours"]["0v50_square"]["independence_moves"]["QB_rise_s"]
    mv["own_heavy"] = (mv["own_heavy"] or 0.0) + 1e-12
    assert fftable.derived_problems(moved) == ["fftable.ours.0v50_square.independence_moves: "
                                               "not the moves of its independence delays"]
    assert fftable.derived_problems(stated[cell]) == []


# ------------------------------------------------------------------ the re-run judge at its limits
def _numeric(fig: dict):
    """(flop, condition, path) of every figure the tolerance judges (numbers, not flags)."""
    for which in fftable.WHICH:
        for c in fftable.CONDITIONS:
            for path, v in fftable._leaves(fig[which][c.key]).items():
                if path[-1] not in fftable.EXACT and v is not None:
                    yield which, c, path


def _edit(fig: dict, which: str, key: str, path: tuple, fn) -> dict:
    out = copy.deepcopy(fig)
    d = out[which][key]
    for p in path[:-1]:
        d = d[p]
    d[path[-1]] = fn(d[path[-1]])
    return out


def _get(fig: dict, which: str, key: str, path: tuple):
    v = fig[which][key]
    for p in path:
        v = v[p]
    return v


def _check(which, c, path) -> str:
    return f"fftable.{which}.{c.key}.{'.'.join(path)}"


@pytest.mark.parametrize("cell", CELLS)
def test_every_judged_figure_is_larger_than_its_tolerance(stated, cell):
    """So that a factor of 2 on any of them is caught (a setup or hold time within a few
    bisection brackets of zero could not be told from its double)."""
    for which, c, path in _numeric(stated[cell]):
        v = _get(stated[cell], which, c.key, path)
        assert abs(v) > fftable.tolerance(path[-1], c, v), _check(which, c, path)


@pytest.mark.parametrize("cell", CELLS)
def test_factor_of_two_on_any_figure_fails(stated, cell):
    fig = stated[cell]
    cases = 0
    for which, c, path in _numeric(fig):
        for factor in (2.0, 0.5):
            why = fftable.problems(_edit(fig, which, c.key, path, lambda x: x * factor), fig)
            assert len(why) == 1 and why[0].startswith(_check(which, c, path) + ":"), (path, why)
            cases += 1
    assert cases >= 2 * 2 * 3 * 10, cases      # every flop, condition and figure kind


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("a,b", [("tcq_rise_s", "tcq_fall_s"), ("setup_rise_s", "setup_fall_s"),
                                 ("hold_rise_s", "hold_fall_s"), ("setup_rise_s", "hold_rise_s"),
                                 ("setup_fall_s", "hold_fall_s")])
def test_swapped_pairs_fail(stated, cell, a, b):
    """Rise and fall swapped, setup and hold swapped: each swap of two figures that differ by
    more than their tolerance fails on both.  A pair closer than that cannot be told apart
    by any check (saff_ccmos_1's clock-to-Q with the 1.8 V sine clock: 417.7 and 417.0 ps);
    every flop still has a case at each condition where the pair is measured apart."""
    fig = stated[cell]
    cases = {which: 0 for which in fftable.WHICH}
    for which in fftable.WHICH:
        for c in fftable.CONDITIONS:
            f = fig[which][c.key]
            if f[a] == f[b]:
                assert c.vdd < 1.0 and f[a] is None, (which, c.key, a, b)   # both unmeasured (not working at 0.5 V)
                continue
            if None not in (f[a], f[b]) and \
                    abs(f[a] - f[b]) <= max(fftable.tolerance(k, c, f[k]) for k in (a, b)):
                continue
            bad = copy.deepcopy(fig)
            bad[which][c.key][a], bad[which][c.key][b] = f[b], f[a]
            why = fftable.problems(bad, fig)
            names = sorted(w.split(":")[0] for w in why)
            assert names == sorted(f"fftable.{which}.{c.key}.{k}" for k in (a, b)), why
            cases[which] += 1
    assert all(n >= 1 for n in cases.values()) and sum(cases.values()) >= 3, cases


@pytest.mark.parametrize("cell", CELLS)
def test_tolerance_just_past_and_just_inside(stated, cell):
    fig = stated[cell]
    for which, c, path in _numeric(fig):
        for sign in (1, -1):
            def shift(scale):
                return lambda x: x + sign * scale * fftable.tolerance(path[-1], c, x)
            assert fftable.problems(_edit(fig, which, c.key, path, shift(0.98)), fig) == [], path
            why = fftable.problems(_edit(fig, which, c.key, path, shift(1.02)), fig)
            assert len(why) == 1 and why[0].startswith(_check(which, c, path) + ":"), (path, why)


@pytest.mark.parametrize("cell", CELLS)
def test_flags_and_counts_exact(stated, cell):
    fig = stated[cell]
    key = "1v80_square"
    why = fftable.problems(_edit(fig, "ours", key, ("works",), lambda x: not x), fig)
    assert [w.split(":")[0] for w in why] == [f"fftable.ours.{key}.works"], why
    why = fftable.problems(_edit(fig, "kit", key, ("patterns", "0011", "bits_wrong"), lambda x: x + 1), fig)
    assert [w.split(":")[0] for w in why] == [f"fftable.kit.{key}.patterns.0011.bits_wrong"], why
    why = fftable.problems(_edit(fig, "ours", key, ("tcq_rise_s",), lambda x: None), fig)
    assert [w.split(":")[0] for w in why] == [f"fftable.ours.{key}.tcq_rise_s"], why
    gone = copy.deepcopy(fig)
    del gone["kit"]["1v80_sine"]
    assert fftable.problems(gone, fig) == ["fftable.kit.1v80_sine: stated figures missing"]


# ------------------------------------------------------------------ the baseline gate at its limits
def _baseline_from(kit_fig: dict, kind: str, scale: float) -> dict:
    """kit-baseline.md's entries, each set from our bench's value with a deviation of
    `scale` x its tolerance in the figures of `kind` (others exact)."""
    base = copy.deepcopy(fftable.baseline())
    for key, fig in base.items():
        f = kit_fig[key]
        for k in fig:
            if k == "power_uw":
                for p in fig[k]:
                    got = f["patterns"][p]["power_w"]
                    dev = scale * fftable.BASELINE_POWER_REL if kind == "power" else 0.0
                    fig[k][p] = got / (1 + dev) * 1e6
            else:
                name, unit = fftable.BASELINE_KEYS[k]
                k_kind = "time" if name.startswith("tcq") else "setup_hold"
                tol = fftable.BASELINE_TCQ_S if k_kind == "time" else fftable.BASELINE_SH_S
                fig[k] = (f[name] - (scale * tol if kind == k_kind else 0.0)) / unit
    return base


@pytest.mark.parametrize("kind", ["time", "setup_hold", "power"])
def test_baseline_gate_just_past_and_just_inside(stated, kind):
    kit_fig = stated[CELLS[0]]["kit"]
    n = sum(1 for _, k, _, _ in fftable.baseline_pairs(fftable.baseline(), kit_fig) if k == kind)
    assert n >= {"time": 4, "setup_hold": 4, "power": 7}[kind]
    for sign in (1, -1):
        assert fftable.baseline_problems(_baseline_from(kit_fig, kind, sign * 0.98), kit_fig) == []
        why = fftable.baseline_problems(_baseline_from(kit_fig, kind, sign * 1.02), kit_fig)
        assert len(why) == n and all(w.startswith("fftable.baseline.") for w in why), why
        word = {"time": ".tcq_", "setup_hold": None, "power": ".power."}[kind]
        assert all((word in w) if word else (".setup_" in w or ".hold_" in w) for w in why), why


def test_baseline_gate_catches_swaps_and_missing(stated):
    kit_fig = stated[CELLS[0]]["kit"]
    base = fftable.baseline()
    for a, b in (("tcq_rise_s", "tcq_fall_s"), ("setup_rise_s", "hold_rise_s")):
        bad = copy.deepcopy(kit_fig)
        sq = bad["1v80_square"]
        sq[a], sq[b] = sq[b], sq[a]
        names = sorted(w.split(":")[0] for w in fftable.baseline_problems(base, bad))
        assert names == sorted(f"fftable.baseline.1v80_square.{k[:-2]}" for k in (a, b)), names
    bad = copy.deepcopy(kit_fig)
    bad["1v80_sine"]["patterns"]["0011"]["power_w"] = None
    assert [w.split(":")[0] for w in fftable.baseline_problems(base, bad)] == ["fftable.baseline.1v80_sine.power.0011"]


@pytest.mark.parametrize("text,cause", [
    ('[1v80_square]\ntcq_rise_ps = 404.5\nsetup_ps = 35.6\n', "line 3: [1v80_square] setup_ps"),
    ('[1v80_square.power_uw]\n"0110" = 1.0\n', 'line 2: [1v80_square.power_uw] "0110"'),
    ('[2v50_square]\ntcq_rise_ps = 1.0\n', "line 1: [2v50_square] is not a condition"),
    ('[1v80_square]\ntcq_rise_ps = "fast"\n', "line 2: [1v80_square] tcq_rise_ps = 'fast'"),
    ('[1v80_square\n', "kit_baseline.toml: Expected ']'"),
])
def test_bad_baseline_file_is_named(tmp_path, text, cause):
    p = tmp_path / "kit_baseline.toml"
    p.write_text(text)
    with pytest.raises(fftable.FFTableError) as e:
        fftable.baseline(p)
    assert str(p) in str(e.value) and cause in str(e.value), str(e.value)


# ------------------------------------------------------------------ the bench itself
def _pulse_at(params: str, t: float) -> float:
    v1, v2, td, tr, tf, pw, per = (float(x) for x in params.split())
    if t <= td:
        return v1
    u = (t - td) % per
    if u < tr:
        return v1 + (v2 - v1) * u / tr
    if u < tr + pw:
        return v2
    if u < tr + pw + tf:
        return v2 + (v1 - v2) * (u - tr - pw) / tf
    return v1


@pytest.mark.parametrize("key", [c.key for c in fftable.CONDITIONS])
def test_d_holds_each_bit_around_its_edge(key):
    """D's waveform has bit k, at full level, from T/4 before edge k to T/4 after it
    (the source's own parameters, evaluated here)."""
    c = fftable.condition(key)
    for pattern in fftable.PATTERNS:
        src = fftable.pattern_pulse(c, pattern)
        for k in range(fftable.CYCLES):
            for dt in (-c.period / 4, 0.0, c.period / 4):
                assert _pulse_at(src, c.edge(k) + dt) == pytest.approx(c.vdd * fftable.bits(pattern, k), abs=1e-12), \
                    (pattern, k, dt)
    with pytest.raises(fftable.FFTableError, match="'0110' is not runs"):
        fftable.pattern_pulse(c, "0110")


def test_power_window_and_clock_to_q_edges():
    assert fftable.LAST_CYCLE - fftable.FIRST_CYCLE == 16
    for pattern in ("0101", "0011", "00001111"):
        assert 16 % len(pattern) == 0                 # whole pattern periods in the power window
        for d, want in (("rise", (0, 1)), ("fall", (1, 0))):
            k = fftable._first_edge(pattern, d)
            assert fftable.FIRST_CYCLE <= k < fftable.LAST_CYCLE
            assert (fftable.bits(pattern, k - 1), fftable.bits(pattern, k)) == want
    assert fftable._first_edge("0", "rise") is None


def test_works_needs_every_bit_at_full_swing():
    """The flag uses the library's full swing (sim.HIGH / sim.LOW), here at its limits."""
    v = 1.8
    bits = [fftable.bits("0101", k) for k in fftable.sample_edges()]

    def run(one: float, zero: float) -> fftable.PatternRun:
        return fftable.PatternRun("0101", 1e-6, 1e-10, 1e-10, [one * v if b else zero * v for b in bits], v)

    assert run(0.92, 0.08).works
    assert not run(0.88, 0.08).works and run(0.88, 0.08).wrong == [k for k, b in zip(fftable.sample_edges(), bits) if b]
    assert not run(0.92, 0.12).works
    samples = [v if b else 0.0 for b in bits]
    samples[5] = None                                  # a sample ngspice could not take
    assert fftable.PatternRun("0101", 1e-6, None, None, samples, v).wrong == [5]


def test_netlist_source_is_one_argument(tmp_path):
    cell = CELLS[0]
    nets = {s: fftable.netlist(cell, tmp_path / s, s) for s in fftable.NETLIST_SOURCES}
    ports = {s: sorted(spice.subckt_ports(p, name)) for s, (p, name) in nets.items()}
    assert ports["schematic"] == ports["extracted"] == sorted(["CLK", "D", "Q", "QB", "VPWR", "VGND", "VPB", "VNB"])
    kit_net, kit_name = fftable.netlist(fftable.KIT_CELL, tmp_path / "kit")
    assert kit_name == fftable.KIT_CELL and spice.subckt_ports(kit_net, kit_name) == \
        ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    with pytest.raises(fftable.FFTableError, match="unknown netlist source 'layout'"):
        fftable.netlist(cell, tmp_path, "layout")
    with pytest.raises(fftable.FFTableError, match="unknown netlist source 'layout'"):
        fftable.sources_of({cell: "layout"})
    with pytest.raises(fftable.FFTableError, match="'inv_1' is not a flip-flop of the table"):
        fftable.sources_of({"inv_1": "schematic"})


def test_a_development_run_states_nothing(half_volt, stated, tmp_path, monkeypatch):
    """A run with a cell on its schematic goes to a development folder only, and its table
    says so in the cell's column (the run's figures here: the stated ones, relabelled)."""
    cell = CELLS[0]
    dev = {c.key: dataclasses.replace(half_volt, cond=c, flops=[dataclasses.replace(fl, source="schematic")
                                                                 if fl.name == cell else fl for fl in half_volt.flops])
           for c in fftable.CONDITIONS}
    with pytest.raises(fftable.FFTableError, match=f"{cell} on its schematic states no figures"):
        fftable.write_figures(dev)

    def figures(sessions, name):
        src = fftable.run_sources(sessions)
        return {**copy.deepcopy(stated[name]), "netlist": src[name], "run": {"flops": list(src), "netlists": src}}
    monkeypatch.setattr(fftable, "figures", figures)
    paths = fftable.write_figures(dev, tmp_path)
    assert sorted(p.name for p in paths) == sorted(f"{c}.json" for c in CELLS)
    figs = {c: fftable.figures(dev, c) for c in CELLS}
    assert figs[cell]["netlist"] == "schematic" and figs[cell]["run"]["netlists"][cell] == "schematic"
    head = fftable.table_md(figs).splitlines()[0]
    assert f"{cell} (schematic netlist: development, not product figures)" in head


# ------------------------------------------------------------------ the comparison extras
@pytest.mark.parametrize("cell", CELLS)
def test_output_latch_and_sense_stage_hold_every_device(cell):
    """The split by cell.toml [output_latch]: the latch drives Q and QB, and the two stages
    together are every transistor of the cell, width by width (the latch's count:
    tests/test_lvs.py)."""
    st = fftable.stages(cell)
    assert len(st["latch"]) >= 1 and len(st["sense"]) >= 1
    for inst in st["latch"]:
        assert {"Q", "QB"} & {getattr(s, "name", None) for s in inst.conns.values()}
    dev = fftable.device_figures(cell)
    devs = schematic.devices(cell)
    assert dev["transistors"] == sum(m for *_, m in devs)
    assert dev["width_um"] == pytest.approx(sum(w * m for _, w, _, m in devs), abs=1e-9)
    assert dev["latch_width_um"] + dev["sense_width_um"] == pytest.approx(dev["width_um"], abs=1e-9)


def test_kit_devices_from_its_netlist():
    """dfxtp_1: 24 transistors in the kit's SPICE netlist; W in its micro-units."""
    d = fftable.kit_device_figures()
    assert d["transistors"] == 24 and 0.36 * 24 < d["width_um"] < 1.0 * 24


def test_table_md_renders_the_stated_figures(stated):
    md = fftable.table_md()
    head = md.splitlines()[0]
    assert head.count("|") == 2 + len(CELLS) + 1 and "dfxtp_1 (kit)" in head
    assert all(f"| {c} " in head for c in CELLS)
    for cell in CELLS:
        sq = stated[cell]["ours"]["1v80_square"]
        assert f" {fftable._si(sq['tcq_rise_s'], 's')} |" in md
    sq = stated[CELLS[0]]["kit"]["1v80_square"]
    assert f" {fftable._si(sq['tcq_rise_s'], 's')} |" in md
    assert f"Bench: {stated[CELLS[0]]['bench']}." in md and "kit-baseline.md" in md
    for c in fftable.CONDITIONS:
        assert f"| **{c.label()}** |" in md
    for row in ("| area |", "| transistors; in the output latch (its module) |", "| VDDmin, 1 MHz, FO4 loads |",
                "| Q falling: moves with QB's load 2 fF -> 30 fF, Q at 30 fF |"):
        assert row in md, row
