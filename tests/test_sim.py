"""ngspice on the extracted (R+C) netlists: function against the Verilog
model (every combinational cell, and every flip-flop at tt/ss, 1.8/0.5 V with its clocked data
sequence), DC leakage (tap_1, fill_1), the damaged inner node and damaged
flip-flop netlists.  The cells' own checks are their build artifacts
(build/cells/<cell>/function_<corner>.json, made once by `make`), which the tests read and
judge; the damaged copies run here, side by side in module fixtures."""
import re
from pathlib import Path

import pytest

from probefabric import artifacts, build, cells, sim, spice

from conftest import COMBINATIONAL_CELLS, FF_CELLS, ok, parallel

# The combinational cells' function runs; the flip-flops' are ff_runs below.
FUNCTION_RUNS = [(c, k) for c in COMBINATIONAL_CELLS for k in sim.CORNERS]

CUT_OLD, CUT_NEW = "  Y 4 3 4 11\n", "  Y 4 3 4 5\n"      # the li1 Y strap shortened: drains apart
LEAKY = ".subckt tap_1 VGND VPWR\nR0 VPWR VGND 1.7647G\n.ends\n"      # 1.02 nA at 1.8 V: 2 % past the bound
SPLIT = ".subckt tap_1 VGND VPWR VPB VNB\nC0 VPWR VGND 1f\n.ends\n"    # wells not merged


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("sim")
    text = cells.stick_path("inv_1").read_text()
    assert text.count(CUT_OLD) == 1
    cut = base / "cut" / "inv_1.stick"
    cut.parent.mkdir()
    cut.write_text(text.replace(CUT_OLD, CUT_NEW))
    (base / "leaky.spice").write_text(LEAKY)
    (base / "split.spice").write_text(SPLIT)

    def failed_run(d):
        with pytest.raises(spice.SpiceError) as e:
            spice.run(spice.deck("broken", "X1 a 0 no_such_subckt", "op", "tt"), d, "broken")
        return str(e.value)

    jobs = {
        **{f"{c}.{k}": (lambda d, c=c, k=k: build.read_function(c, k)) for c, k in FUNCTION_RUNS},
        "cut_net": lambda d: sim.extracted("inv_1", d, cut),
        "cut": lambda d: sim.check_function("inv_1", "tt", sim.VDDS, d, cut),
        "tap_1": lambda d: build.read_function("tap_1", "tt"),
        "fill_1": lambda d: build.read_function("fill_1", "tt"),
        "leaky": lambda d: sim.check_dc("tap_1", d, netlist=base / "leaky.spice"),
        "split": lambda d: sim.check_dc("tap_1", d, netlist=base / "split.spice"),
        "broken": failed_run,
    }
    out = parallel(lambda k: jobs[k](base / k), jobs, keep_errors=True)
    out["base"] = base
    return out


@pytest.mark.parametrize("cell,corner", FUNCTION_RUNS)
def test_matches_model_with_full_swing(cell, corner, runs):
    checks = ok(runs[f"{cell}.{corner}"])
    assert [c.vdd for c in checks] == list(sim.VDDS)
    for c in checks:
        assert c.ok, f"{corner} {c.vdd} V: {c.detail}"
        assert c.mismatches == 0
        assert c.worst_high >= sim.HIGH and c.worst_low <= sim.LOW


def test_inner_node_cut_fails_the_function_check(runs):
    """inv_1 with the li1 Y strap shortened: the n and p drains are separate,
    Y can no longer be pulled up."""
    pfet = [l.split() for l in ok(runs["cut_net"]).read_text().splitlines() if "sky130_fd_pr__pfet" in l]
    assert len(pfet) == 1 and not any(t.split(".")[0] == "Y" for t in pfet[0][1:5])   # p drain is not Y
    for c in ok(runs["cut"]):
        assert not c.ok and c.mismatches > 0, f"the cut inner node passed at {c.vdd} V"


@pytest.mark.parametrize("cell", ["tap_1", "fill_1"])
def test_no_logic_cells_dc(cell, runs):
    r = ok(runs[cell])
    assert r.ok, r.why
    assert set(r.currents) == set(sim.VDDS)
    assert all(i < sim.LEAK_BOUND_A for i in r.currents.values())
    if cell == "tap_1":     # the wells are tied: VPB/VNB merged into VPWR/VGND
        assert sorted(r.ports) == ["VGND", "VPWR"]
    else:
        assert sorted(r.ports) == ["VGND", "VNB", "VPB", "VPWR"]


def test_dc_check_catches_a_leak_and_unmerged_wells(runs):
    r = ok(runs["leaky"])
    assert not r.ok and "bound" in r.why
    assert r.currents[1.8] == pytest.approx(1.02e-9, rel=1e-3)
    r = ok(runs["split"])
    assert not r.ok and "wells not merged" in r.why


def test_failed_run_names_the_deck(runs):
    assert str(runs["base"] / "broken" / "broken.sp") in ok(runs["broken"])


@pytest.mark.parametrize("cell,corner", FUNCTION_RUNS + [(c, k) for c in FF_CELLS for k in sim.CORNERS])
def test_step_results_name_corner_and_vdd(cell, corner):
    """The verdict artifact names each (corner, VDD) step, and each verdict is its check's."""
    rs = build.read_results(artifacts.result(cell, "function", corner))
    checks = build.read_function(cell, corner)
    assert [r.step for r in rs] == [f"sim.function.{corner}.{'v'.join(f'{v:.2f}'.split('.'))}" for v in sim.VDDS]
    assert [r.ok for r in rs] == [c.ok for c in checks] and all(r.ok for r in rs), [r.line() for r in rs]


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "no results", "checks cut"])
def test_a_damaged_function_artifact_fails(damage, tmp_path, monkeypatch):
    """The function verdict missing, empty, not JSON, without results, or with its checks cut:
    reading it is an ArtifactError, never a pass."""
    cell, corner = "inv_1", "tt"
    good = artifacts.require(artifacts.result(cell, "function", corner)).read_text()
    bad = tmp_path / "function_tt.json"
    text = {"missing": None, "empty": "", "garbled": good[: len(good) // 2],
            "no results": good.replace('"results"', '"resultz"'),
            "checks cut": good.replace('"checks"', '"checkz"')}[damage]
    if text is not None:
        bad.write_text(text)
    monkeypatch.setattr(artifacts, "result", lambda c, step, k=None: bad)
    with pytest.raises(artifacts.ArtifactError):
        build.read_results(bad)
        build.read_function(cell, corner)


# --- full swing and the DC bound, each at its limits ------------------------------------

@pytest.mark.parametrize("fraction,ok", [(0.88, False), (0.92, True)])
def test_full_swing_at_the_high_rail(fraction, ok):
    vdd = 0.5
    row = [vdd, fraction * vdd, 0.0]                  # one output, vectors: want 1 then 0
    c = sim.judge(row, [{"Y": "1"}, {"Y": "0"}], ["out_Y"])
    assert c.ok == ok and c.mismatches == (0 if ok else 1), c
    assert c.worst_high == pytest.approx(fraction)


@pytest.mark.parametrize("fraction,ok", [(0.12, False), (0.08, True)])
def test_full_swing_at_the_low_rail(fraction, ok):
    vdd = 1.8
    row = [vdd, vdd, fraction * vdd]
    c = sim.judge(row, [{"Y": "1"}, {"Y": "0"}], ["out_Y"])
    assert c.ok == ok and c.mismatches == (0 if ok else 1), c
    assert c.worst_low == pytest.approx(fraction)


@pytest.mark.parametrize("factor,caught", [(1.02, True), (0.98, False)])
@pytest.mark.parametrize("vdd", sim.VDDS)
def test_dc_bound_at_its_limit(vdd, factor, caught):
    currents = {v: 0.0 for v in sim.VDDS}
    currents[vdd] = factor * sim.LEAK_BOUND_A
    why = sim.dc_problems(currents)
    assert (why != []) == caught, why


# --- flip-flops: the clocked function check ---------------------------------------------
# Every cell with an [ff] group in its cell.toml (conftest.FF_CELLS); a new flip-flop needs
# only its folder.
FF_POINTS = [(corner, vdd) for corner in sim.CORNERS for vdd in sim.VDDS]


def _subckt_edit(net: Path, cell: str, out: Path, swap: tuple[str, str] | None = None,
                 force_low: str | None = None) -> Path:
    """A copy of `net` with two pins crossed inside .subckt `cell` (every node of one
    pin's net, e.g. CLK or CLK.t3, renamed to the other's and back: the same as
    crossing them at the instance) or one pin tied to VGND by a 0 V source."""
    lines = net.read_text().replace("\n+", " ").splitlines()
    head = next(i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", l, re.I))
    end = next(i for i in range(head, len(lines)) if lines[i].strip().lower().startswith(".ends"))
    if swap:
        a, b = swap

        def cross(tok: str) -> str:
            base, dot, rest = tok.partition(".")
            return {a: b, b: a}.get(base, base) + dot + rest if "=" not in tok else tok
        for i in range(head + 1, end):
            toks = lines[i].split()
            if toks and toks[0][0].upper() in "XRC":
                lines[i] = " ".join([toks[0]] + [cross(t) for t in toks[1:]])
    if force_low:
        lines.insert(end, f"Vforce_{force_low} {force_low} VGND 0")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


DAMAGES = {"d_clk_swapped": {"swap": ("D", "CLK")}, "qb_forced_low": {"force_low": "QB"}}
# saff_nand_1's layout damages (the same edits tests/test_lvs.py makes): the statement's
# planted fault, the precharge pfet's contact on SET removed, and an inner node cut, the
# met2 strap that carries SET from the sense stage to the latch (both its gate contacts)
STICK_DAMAGES = {"precharge_contact_on_set_cut": ("  licon 22 11\n", ""),
                 "set_to_latch_strap_cut": ("  SET 26 5 30 5\n", "")}


@pytest.fixture(scope="module")
def ff_runs(tmp_path_factory):
    """The four (corner, VDD) points of each flip-flop, and the damaged copies at
    tt 1.8 V, side by side (one ngspice session each)."""
    base = tmp_path_factory.mktemp("sim_ff")

    def damaged(cell, name, d):
        net = sim.extracted(cell, d / "x")
        bad = _subckt_edit(net, cell, d / f"{cell}_{name}.spice", **DAMAGES[name])
        return net, bad, sim.check_function(cell, "tt", (1.8,), d, netlist=bad)[0]

    jobs = {}
    for cell in FF_CELLS:
        for corner, vdd in FF_POINTS:           # the cell's own checks: its build artifact
            jobs[(cell, corner, vdd)] = lambda d, c=cell, k=corner, v=vdd: \
                next(x for x in build.read_function(c, k) if x.vdd == v)
        for name in DAMAGES:
            jobs[(cell, name)] = lambda d, c=cell, n=name: damaged(c, n, d)
    for name, (old, new) in STICK_DAMAGES.items():
        text = cells.stick_path("saff_nand_1").read_text()
        assert text.count(old) == 1, f"damage {name} does not apply to saff_nand_1.stick"
        path = base / f"saff_nand_1_{name}.stick"
        path.write_text(text.replace(old, new))
        jobs[("saff_nand_1", name)] = lambda d, p=path: sim.check_function("saff_nand_1", "tt", (1.8,), d, stick_path=p)[0]
    out = parallel(lambda k: jobs[k](base.joinpath(*map(str, k))), jobs)
    return out


@pytest.mark.parametrize("damage", STICK_DAMAGES)
def test_saff_layout_damage_fails_the_function_check(damage, ff_runs):
    """The planted fault and the inner node cut, drawn into the stick file, extracted and run:
    the function check fails (tests/test_lvs.py shows LVS fails on the same edits)."""
    c = ff_runs[("saff_nand_1", damage)]
    assert not c.ok and c.mismatches > 0, f"the function check missed {damage}"
    print(f"\nsaff_nand_1 {damage}: caught by the function check ({c.mismatches} mismatches, first {c.detail}) "
          f"and by LVS (tests/test_lvs.py)")


def test_there_is_a_flip_flop():
    assert FF_CELLS, "no cell.toml has an [ff] group: the flip-flop tests would check nothing"


@pytest.mark.parametrize("corner,vdd", FF_POINTS)
@pytest.mark.parametrize("cell", FF_CELLS)
def test_flip_flop_matches_model_with_full_swing(cell, corner, vdd, ff_runs):
    c = ff_runs[(cell, corner, vdd)]
    assert c.vdd == vdd and c.period_ns == sim.clock_period_ns(cell, corner, vdd)
    assert c.ok and c.mismatches == 0, f"{cell} {corner} {vdd} V: {c.detail}"
    assert c.worst_high >= sim.HIGH and c.worst_low <= sim.LOW


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("cell", FF_CELLS)
def test_damaged_flip_flop_fails_the_function_check(cell, damage, ff_runs):
    net, bad, c = ff_runs[(cell, damage)]
    assert spice.subckt_ports(bad, cell) == spice.subckt_ports(net, cell)
    if damage == "d_clk_swapped":                          # the edit applied: D's gates are now CLK's
        gates = lambda p: [l.split()[2].split(".")[0] for l in p.read_text().splitlines() if l.startswith("X")]
        assert gates(bad).count("D") == gates(net).count("CLK") > 0
        assert gates(bad).count("CLK") == gates(net).count("D") > 0
        assert gates(net).count("D") != gates(net).count("CLK")
    else:
        assert "Vforce_QB QB VGND 0" in bad.read_text()
    assert not c.ok and c.mismatches > 0, f"the function check missed {damage} of {cell}"
    assert c.detail.startswith("sample ") and ("Q:" in c.detail or "QB:" in c.detail), c.detail
    print(f"\n{cell} {damage}: the function check caught it: {c.mismatches} mismatches, first {c.detail}")


def test_flip_flop_stimulus_covers_every_transition_and_pattern():
    ff = sim.FlipFlop("CLK", "posedge", "D", ("D",))
    st = sim.ff_stimulus(ff)
    P = sim.PERIOD_NS
    bits = [v for _, v in st.waves["D"]]
    assert "".join(map(str, bits)) == sim.DATA_BITS
    assert {(a, b) for a, b in zip(bits, bits[1:])} == {(0, 0), (0, 1), (1, 1), (1, 0)}
    for pattern in ("01010101", "00110011", "00001111"):
        assert pattern in sim.DATA_BITS
    rising = [t for (t, v) in st.waves["CLK"] if v == 1]
    changes = [t for t, _ in st.waves["D"]]
    assert len(rising) == len(bits) == len(st.sample_ns)
    for k, t in enumerate(rising):                  # D changes half a period before each edge
        assert t - changes[k] == P / 2
        assert st.sample_ns[k] == pytest.approx(t + P - sim.SAMPLE_BEFORE_NS)   # just before the next edge
    assert st.sample_ns[0] > rising[0]               # nothing sampled before the first edge
    assert st.end_ns > st.sample_ns[-1]
    neg = sim.ff_stimulus(sim.FlipFlop("CLK", "negedge", "D", ("D",)))
    assert neg.waves["CLK"][0] == (0.0, 1) and [t for t, v in neg.waves["CLK"] if v == 0] == rising


def _fake_cell(tmp_path, monkeypatch, toml: str) -> str:
    """A flip-flop (the first of FF_CELLS: CLK, D, Q, QB) whose cell.toml is `toml`."""
    cell = FF_CELLS[0]
    d = tmp_path / cell
    d.mkdir()
    (d / f"{cell}.stick").write_text(cells.stick_path(cell).read_text())
    (d / "cell.toml").write_text(toml)
    real = cells.folder
    monkeypatch.setattr(cells, "folder", lambda n: d if n == cell else real(n))
    return cell


FF_TOML = '[ff]\nclocked_on = "CLK"\nnext_state = "D"\n[function]\nQ = "IQ"\nQB = "IQN"\n'


@pytest.mark.parametrize("cell", FF_CELLS)
def test_flip_flop_clock_period_is_the_cell_toml_s(cell):
    """Each point's period is the one cell.toml [clock_period_ns] states, else 1 MHz."""
    stated = sim.clock_periods_ns(cell)
    for corner, vdd in FF_POINTS:
        assert sim.clock_period_ns(cell, corner, vdd) == stated.get((corner, vdd), sim.PERIOD_NS)
        assert sim.stimulus(cell, corner, vdd).period_ns == sim.clock_period_ns(cell, corner, vdd)
        assert sim.stimulus(cell, corner, vdd, fixed_period=True).period_ns == sim.PERIOD_NS


def test_flip_flop_clock_period_per_corner_and_vdd(tmp_path, monkeypatch):
    cell = _fake_cell(tmp_path, monkeypatch, FF_TOML + "[clock_period_ns]\nss.0v50 = 10000.0\n")
    assert sim.clock_periods_ns(cell) == {("ss", 0.5): 10 * sim.PERIOD_NS}
    assert sim.clock_period_ns(cell, "ss", 0.5) == 10 * sim.PERIOD_NS
    for corner, vdd in [("tt", 1.8), ("tt", 0.5), ("ss", 1.8), ("ss", 0.51), ("ss", 0.49)]:
        assert sim.clock_period_ns(cell, corner, vdd) == sim.PERIOD_NS


@pytest.mark.parametrize("table,why", [
    ("ff.0v50 = 10000.0", "key 'ff.0v50' is not a function-check point"),
    ("ss.0v51 = 10000.0", "key 'ss.0v51' is not a function-check point"),
    ("ss = 10000.0", "key 'ss.' is not a function-check point"),
    ("ss.0v50 = 0", "ss.0v50 = 0 is not a period in ns"),
    ('ss.0v50 = "10 us"', "ss.0v50 = '10 us' is not a period in ns"),
])
def test_bad_clock_period_names_file_line_and_cause(tmp_path, monkeypatch, table, why):
    cell = _fake_cell(tmp_path, monkeypatch, FF_TOML + "[clock_period_ns]\n" + table + "\n")
    with pytest.raises(sim.CellTomlError) as e:
        sim.clock_periods_ns(cell)
    assert str(e.value).startswith(f"{tmp_path / cell / 'cell.toml'}:8: ") and why in str(e.value), str(e.value)


@pytest.mark.parametrize("pin,want,fraction,ok", [("QB", "1", 0.88, False), ("QB", "1", 0.92, True),
                                                  ("QB", "0", 0.12, False), ("QB", "0", 0.08, True),
                                                  ("Q", "1", 0.88, False), ("Q", "1", 0.92, True),
                                                  ("Q", "0", 0.12, False), ("Q", "0", 0.08, True)])
def test_each_output_of_a_flip_flop_is_judged_at_each_sample(pin, want, fraction, ok):
    """The last sample of one output where it should be `want`, moved to its swing limit:
    caught and named (Q and QB each, at each rail)."""
    vdd, bits = 0.5, "0110"
    expect = [{"Q": b, "QB": "10"[int(b)]} for b in bits]
    rows = {o: [vdd * int(w[o]) for w in expect] for o in ("Q", "QB")}
    k = max(i for i, w in enumerate(expect) if w[pin] == want)
    rows[pin][k] = fraction * vdd
    c = sim.judge([vdd] + rows["Q"] + rows["QB"], expect, ["out_Q", "out_QB"])
    assert c.ok == ok, c
    if not ok:
        assert c.mismatches == 1 and c.detail.startswith(f"sample {k} {pin}:"), c.detail


@pytest.mark.parametrize("toml,line,why", [
    ('[ff]\nclocked_on = "CLK"\nnext_state = "D"\nclear = "R"\n', 4, "[ff] key 'clear' is not supported"),
    ('[ff]\nclocked_on = "CK"\nnext_state = "D"\n', 2, "clocked_on 'CK' is not an input pin"),
    ('[ff]\nclocked_on = "CLK"\nnext_state = "CLK"\n', 3, "next_state 'CLK' must read input pins other than the clock"),
    ('[ff]\nclocked_on = "CLK"\n', 1, "[ff] needs next_state"),
    ('[ff]\nclocked_on = "CLK"\nnext_state = "D"\n[function]\nQ = "IQ"\nQB = "!IQ"\n', 6,
     "output QB: function '!IQ' must be one of IQ, IQN"),
])
def test_bad_ff_group_names_file_line_and_cause(tmp_path, monkeypatch, toml, line, why):
    if "[function]" not in toml:
        toml += '[function]\nQ = "IQ"\nQB = "IQN"\n'
    cell = _fake_cell(tmp_path, monkeypatch, toml)
    with pytest.raises(sim.CellTomlError) as e:
        sim.flip_flop(cell)
    assert str(e.value).startswith(f"{tmp_path / cell / 'cell.toml'}:{line}: ") and why in str(e.value), str(e.value)


def test_library_order_is_cell_toml_order_then_name():
    names = cells.names()
    assert names == sorted(names, key=lambda n: (cells.order(n), n))


@pytest.mark.parametrize("top,order,why", [("order = 2\n", 2, None), ("", 0, None),
                                           ('order = "late"\n', None, "order = 'late' is not an integer"),
                                           ("order = 1.5\n", None, "order = 1.5 is not an integer")])
def test_order_key_of_cell_toml(tmp_path, monkeypatch, top, order, why):
    cell = _fake_cell(tmp_path, monkeypatch, top + FF_TOML)
    if why is None:
        assert cells.order(cell) == order
        return
    with pytest.raises(cells.CellTomlError) as e:
        cells.order(cell)
    assert str(e.value) == f"{tmp_path / cell / 'cell.toml'}:1: {why}", str(e.value)
