"""The buyer's flip-flop table (probefabric.fftable) against its stated figures
(cells/saff_nand_1/figures.json "fftable", written by `make lib`), and the kit's
dfxtp_1 from the same bench against ../shared/notes/kit-baseline.md
(tests/cases/kit_baseline_dfxtp_1.toml).

The module fixture re-runs the whole table: one ngspice session per condition
(1.8 V square, 1.8 V sine, 0.5 V square), both flops in each, run concurrently.
The simulation is deterministic, so every figure must agree with the stated
one within fftable.RERUN_REL (clock-to-Q, power, energy, PDP) or
fftable.RERUN_BRACKETS bisection brackets (setup, hold), and the flags and
counts exactly.  The judges get damaged copies (a factor of 2, rise and fall
swapped, setup and hold swapped) that must fail, and cases just past and just
inside each tolerance.
"""
import copy
import time

import pytest

from probefabric import fftable, spice

CELL = "saff_nand_1"


@pytest.fixture(scope="module")
def stated():
    return fftable.stated(CELL)


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    """The table re-measured on the product's netlist (three sessions side by side)."""
    run = tmp_path_factory.mktemp("fftable")
    t0 = time.monotonic()
    sessions = fftable.measure_all(CELL, run, fftable.PRODUCT_SOURCE)
    print(f"fftable re-run wall: " + "; ".join(f"{k} {s.wall_s:.1f} s" for k, s in sessions.items()) +
          f"; total {time.monotonic() - t0:.1f} s")
    return fftable.figures(sessions, CELL, fftable.PRODUCT_SOURCE)


# ------------------------------------------------------------------ the re-run
def test_stated_figures_come_from_this_bench(stated):
    assert stated["netlist"] == fftable.PRODUCT_SOURCE == "extracted"
    assert stated["bench"] == fftable.bench_statement(), "the bench changed since `make lib`: re-run it"
    assert stated["ours"]["cell"] == CELL and stated["kit"]["cell"] == fftable.KIT_CELL
    assert stated["kit_vs_baseline"]["problems"] == []


def test_rerun_equals_stated(rerun, stated):
    assert fftable.problems(stated, rerun) == []


def test_both_flops_work_at_1v8(rerun):
    for which in fftable.WHICH:
        for key in ("1v80_square", "1v80_sine"):
            f = rerun[which][key]
            assert f["works"], (which, key, {p: q["bits_wrong"] for p, q in f["patterns"].items()})
            assert all(f[k] is not None for k in ("tcq_rise_s", "tcq_fall_s", "setup_rise_s", "setup_fall_s",
                                                  "hold_rise_s", "hold_fall_s")), (which, key)


def test_kit_matches_baseline(rerun):
    assert fftable.baseline_problems(fftable.baseline(), rerun["kit"]) == []


def test_kit_fails_at_half_volt_as_the_baseline_says(rerun):
    """kit-baseline.md: dfxtp_1's lowest full-swing VDD at 1 MHz (0101, 30 fF) is 0.64 V at tt,
    so on this bench it must not work at 0.5 V, 1 MHz."""
    f = rerun["kit"]["0v50_square"]
    assert not f["works"] and f["patterns"]["0101"]["bits_wrong"] > 0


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


def test_every_judged_figure_is_larger_than_its_tolerance(rerun):
    """So that a factor of 2 on any of them is caught (a setup or hold time within a few
    bisection brackets of zero could not be told from its double)."""
    for which, c, path in _numeric(rerun):
        v = _get(rerun, which, c.key, path)
        assert abs(v) > fftable.tolerance(path[-1], c, v), _check(which, c, path)


def test_factor_of_two_on_any_figure_fails(rerun):
    cases = 0
    for which, c, path in _numeric(rerun):
        for factor in (2.0, 0.5):
            why = fftable.problems(_edit(rerun, which, c.key, path, lambda x: x * factor), rerun)
            assert len(why) == 1 and why[0].startswith(_check(which, c, path) + ":"), (path, why)
            cases += 1
    assert cases >= 2 * 2 * 3 * 10, cases      # every flop, condition and figure kind


@pytest.mark.parametrize("a,b", [("tcq_rise_s", "tcq_fall_s"), ("setup_rise_s", "setup_fall_s"),
                                 ("hold_rise_s", "hold_fall_s"), ("setup_rise_s", "hold_rise_s"),
                                 ("setup_fall_s", "hold_fall_s")])
def test_swapped_pairs_fail(rerun, a, b):
    """Rise and fall swapped, setup and hold swapped: each swap of two different figures fails
    on both; at 1.8 V every pair differs, so every swap there is a case."""
    cases = 0
    for which in fftable.WHICH:
        for c in fftable.CONDITIONS:
            f = rerun[which][c.key]
            if f[a] == f[b]:
                assert c.vdd < 1.0 and f[a] is None, (which, c.key, a, b)   # both unmeasured (not working at 0.5 V)
                continue
            bad = copy.deepcopy(rerun)
            bad[which][c.key][a], bad[which][c.key][b] = f[b], f[a]
            why = fftable.problems(bad, rerun)
            names = sorted(w.split(":")[0] for w in why)
            assert names == sorted(f"fftable.{which}.{c.key}.{k}" for k in (a, b)), why
            cases += 1
    assert cases >= 4, cases


def test_tolerance_just_past_and_just_inside(rerun):
    for which, c, path in _numeric(rerun):
        for sign in (1, -1):
            def shift(scale):
                return lambda x: x + sign * scale * fftable.tolerance(path[-1], c, x)
            assert fftable.problems(_edit(rerun, which, c.key, path, shift(0.98)), rerun) == [], path
            why = fftable.problems(_edit(rerun, which, c.key, path, shift(1.02)), rerun)
            assert len(why) == 1 and why[0].startswith(_check(which, c, path) + ":"), (path, why)


def test_flags_and_counts_exact(rerun):
    key = "1v80_square"
    why = fftable.problems(_edit(rerun, "ours", key, ("works",), lambda x: not x), rerun)
    assert [w.split(":")[0] for w in why] == [f"fftable.ours.{key}.works"], why
    why = fftable.problems(_edit(rerun, "kit", key, ("patterns", "0011", "bits_wrong"), lambda x: x + 1), rerun)
    assert [w.split(":")[0] for w in why] == [f"fftable.kit.{key}.patterns.0011.bits_wrong"], why
    why = fftable.problems(_edit(rerun, "ours", key, ("tcq_rise_s",), lambda x: None), rerun)
    assert [w.split(":")[0] for w in why] == [f"fftable.ours.{key}.tcq_rise_s"], why
    gone = copy.deepcopy(rerun)
    del gone["kit"]["1v80_sine"]
    assert fftable.problems(gone, rerun) == ["fftable.kit.1v80_sine: stated figures missing"]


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
def test_baseline_gate_just_past_and_just_inside(rerun, kind):
    kit_fig = rerun["kit"]
    n = sum(1 for _, k, _, _ in fftable.baseline_pairs(fftable.baseline(), kit_fig) if k == kind)
    assert n >= {"time": 4, "setup_hold": 4, "power": 7}[kind]
    for sign in (1, -1):
        assert fftable.baseline_problems(_baseline_from(kit_fig, kind, sign * 0.98), kit_fig) == []
        why = fftable.baseline_problems(_baseline_from(kit_fig, kind, sign * 1.02), kit_fig)
        assert len(why) == n and all(w.startswith("fftable.baseline.") for w in why), why
        word = {"time": ".tcq_", "setup_hold": None, "power": ".power."}[kind]
        assert all((word in w) if word else (".setup_" in w or ".hold_" in w) for w in why), why


def test_baseline_gate_catches_swaps_and_missing(rerun):
    kit_fig = rerun["kit"]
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
    nets = {s: fftable.netlist("ours", CELL, tmp_path / s, s) for s in fftable.NETLIST_SOURCES}
    ports = {s: sorted(spice.subckt_ports(p, name)) for s, (p, name) in nets.items()}
    assert ports["schematic"] == ports["extracted"] == sorted(["CLK", "D", "Q", "QB", "VPWR", "VGND", "VPB", "VNB"])
    kit_net, kit_name = fftable.netlist("kit", CELL, tmp_path / "kit")
    assert kit_name == fftable.KIT_CELL and spice.subckt_ports(kit_net, kit_name) == \
        ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    with pytest.raises(fftable.FFTableError, match="unknown netlist source 'layout'"):
        fftable.netlist("ours", CELL, tmp_path, "layout")


def test_applies_to_flip_flops_only():
    assert fftable.applies(CELL) and not fftable.applies("inv_1")


def test_table_md_renders_the_stated_figures(stated):
    md = fftable.table_md(CELL)
    head = md.splitlines()[0]
    assert head.count("|") == 2 + 2 * len(fftable.CONDITIONS) and "dfxtp_1, 1.8 V sine" in head
    sq = stated["kit"]["1v80_square"]
    assert f" {fftable._si(sq['tcq_rise_s'], 's')} |" in md
    assert f"Bench: {stated['bench']}." in md and "kit-baseline.md" in md
