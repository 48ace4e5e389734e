"""pf_block (inv_1 logic, an 8-bit shift register of saff_nand_1 and a 16-bit one of saff_ccmos_1
on one real clock, a buf_2 on each register's output and the clock tree's buf_2) through ORFS on
the probefabric platform, then its sign-off.

The flow runs once, as `make`'s rule for build/block/report.json; the tests read that report
(flow.load_report) and assert each check on its own.  The last tests feed the same checks a damaged input, to
prove each one can fail.
"""
import dataclasses
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from probefabric import ROOT, block_spec, flow, template as T

# Parameters come from the spec's TOML as written; the checked spec is the `spec` fixture.
SPEC_TOML = tomllib.loads(block_spec.SPEC.read_text())
CORNERS = list(SPEC_TOML["corner"])


@pytest.fixture(scope="module")
def block():
    return flow.load_report()


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "results cut", "flow paths cut"])
def test_a_damaged_block_report_fails(damage, tmp_path):
    """The block's report missing, empty, not JSON, without its verdicts or its flow's paths:
    reading it is an ArtifactError, never a pass."""
    import json
    from probefabric import artifacts
    good = artifacts.require(flow.report_path()).read_text()
    data = json.loads(good)
    bad = tmp_path / "report.json"
    if damage == "results cut":
        del data["results"]
    if damage == "flow paths cut":
        data["flow"] = {"gds": {"__path__": "6_final.gds"}}
    text = {"missing": None, "empty": "", "garbled": good[1:]}.get(damage, json.dumps(data))
    if text is not None:
        bad.write_text(text)
    with pytest.raises(artifacts.ArtifactError):
        flow.load_report(bad)


@pytest.fixture(scope="module")
def spec():
    return block_spec.load()


def _step(block, name):
    return block.result(name)


def test_orfs_reaches_final_gds(block):
    r = _step(block, "block.orfs")
    assert r.ok, r.figure
    assert block.flow.gds.exists() and block.flow.gds.stat().st_size > 0


def test_instances(block):
    r = _step(block, "block.instances")
    assert r.ok, r.figure
    n = block.figures["instances"]
    assert n["inv_1"] >= flow.MIN_INSTANCES
    assert set(n) <= set(flow.LOGIC_CELLS + flow.PHYSICAL_CELLS), f"cells not of our library in the block: {n}"
    assert n.get("fill_1", 0) > 0, "no fill cells: rows are not filled"
    # every logic cell of the library is in it, as many as pf_block.v places (8 saff_nand_1 and
    # 16 saff_ccmos_1 registers, a buf_2 on each register's output), and the clock tree's buf_2
    written = flow.read_verilog(flow.BLOCK_VERILOG).insts
    want = {c: sum(1 for _, k, _ in written if k == c) for c in flow.LOGIC_CELLS}
    assert all(want.values()), f"library cells missing from {flow.BLOCK_VERILOG}: {want}"
    assert (want["saff_nand_1"], want.get("saff_ccmos_1")) == (8, 16), want
    assert {c: n.get(c, 0) for c in flow.LOGIC_CELLS if c != flow.CLOCK_BUFFER} == \
        {c: k for c, k in want.items() if c != flow.CLOCK_BUFFER}, n
    names = {name for name, _, _ in written}
    clock_tree = [name for name, c, *_ in block.placement.comps if c == flow.CLOCK_BUFFER and name not in names]
    assert n[flow.CLOCK_BUFFER] == want[flow.CLOCK_BUFFER] + len(clock_tree) and clock_tree, n


def test_block_verilog_holds_only_library_cells(tmp_path):
    """The flow refuses a block cell the library does not hold, naming it (no flow run)."""
    assert flow.block_cell_problems() == []
    bad = tmp_path / flow.BLOCK_VERILOG.name
    text = flow.BLOCK_VERILOG.read_text()
    assert text.count("  inv_1 ca_0 (") == 1
    bad.write_text(text.replace("  inv_1 ca_0 (", "  inv_9 ca_0 ("))
    problems = flow.block_cell_problems(bad)
    assert len(problems) == 1 and problems[0].startswith(f"{bad}: inv_9 is not a logic cell"), problems


def test_taps_at_stated_spacing(block):
    r = _step(block, "block.taps")
    assert r.ok, r.figure
    f = block.figures["block.taps"]
    assert f["taps"] > 0
    assert f["max_gap"] <= 2 * T.TAP_DISTANCE
    assert f["worst"] <= T.TAP_DISTANCE
    assert f["worst_lu"] < T.LU_MAX_DIST


def test_drc_magic(block):
    r = _step(block, "block.drc.magic")
    assert r.ok, r.figure
    assert block.figures["block.drc.magic"] == {}


def test_drc_klayout(block):
    r = _step(block, "block.drc.klayout")
    assert r.ok, r.figure
    assert block.figures["block.drc.klayout"] == {}


def test_lvs(block):
    r = _step(block, "block.lvs")
    assert r.ok, r.figure
    text = block.figures["block.lvs"].report.read_text()
    assert "Final result: Circuits match uniquely." in text
    # the top cell was really compared: every logic cell on both sides
    for cell in flow.LOGIC_CELLS:
        m = re.search(rf"{cell} \((\d+)\)\s*\|{cell} \((\d+)\)", text)
        assert m and int(m.group(1)) == int(m.group(2)) == block.figures["instances"][cell], cell


def _sta(block, corner):
    return block.figures[f"block.sta.{corner}"]


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_clean_at_each_corner(block, corner):
    r = _step(block, f"block.sta.{corner}")
    assert r.ok, r.figure
    s = _sta(block, corner)
    assert s["failed"] == [], r.figure
    assert s["has_path"] and s["setup"]["slack"] >= 0 and s["hold"]["slack"] >= 0, r.figure
    assert s["check_setup"] == "" and s["warnings"] == [] and s["unannotated"] == 0, r.figure
    for c in ("max_slew", "max_capacitance", "max_fanout"):
        assert s["limits"][c]["violations"] == 0 and s["limits"][c]["worst"] > 0, (c, s["limits"][c])
    assert s["violators"] == "", s["violators"]


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_used_the_spec_corner_pair(block, corner, spec):
    """The Liberty OpenSTA read and the rules OpenROAD extracted with are the spec's pair."""
    s = _sta(block, corner)
    assert s["library"] == f"probefabric__{corner}" and s["liberty"] == spec.corners[corner].liberty
    assert s["rules"].resolve() == spec.rules(corner).resolve()
    assert block_spec.corner_problems(spec, corner, s) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_constraints_read_back_through_opensta(block, corner, spec):
    """OpenSTA's own write_sdc of what it holds, recorded command by command, equals the spec."""
    r = _step(block, f"block.sdc.{corner}")
    assert r.ok, r.figure
    s = _sta(block, corner)
    w = block_spec.read_written_sdc(s["readback"])
    assert block_spec.compare(spec, corner, w, s["ports"], s["units"]) == []
    inputs = [p for p, d in s["ports"].items() if d == "input"]
    outputs = [p for p, d in s["ports"].items() if d == "output"]
    assert sorted(inputs) == ["a", "b", "c", spec.clock_port, "d", "dc"] and len(outputs) == 13, s["ports"]
    # every port was read back, for min and max, rise and fall; the clock's pin has no input delay
    assert len(w.input_delays) == 4 * (len(inputs) - 1) and len(w.drives) == 4 * len(inputs)
    assert not any(k[0] == spec.clock_port for k in w.input_delays)
    assert len(w.output_delays) == 4 * len(outputs) and len(w.loads) == 2 * len(outputs)
    assert len(w.derates) == 16 and set(w.limits) == {"set_max_transition", "set_max_capacitance", "set_max_fanout"}
    assert w.clocks[spec.clock]["sources"] == [spec.clock_port] and w.propagated == [spec.clock]


def test_orfs_ran_with_the_spec_corner_sdc(block, spec):
    """ORFS's own final SDC (its write_sdc) holds the spec's ORFS-corner values."""
    s = _sta(block, spec.orfs_corner)
    assert block.flow.sdc.name == block_spec.sdc_name(spec, spec.orfs_corner)
    w = block_spec.read_written_sdc(block.flow.file("6_final.sdc"))
    assert block_spec.compare(spec, spec.orfs_corner, w, s["ports"], s["units"]) == []


# --- each check can fail -----------------------------------------------------------------

def test_drc_checks_catch_a_thin_wire(block, tmp_path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(block.flow.gds))
    top = ly.cell(flow.TOP)
    top.shapes(ly.layer(68, 20)).insert(db.Box(500, 500, 600, 1500))     # met1 0.10 um wide (m1.1: 0.14)
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    ok, fig, errs = flow.check_drc_magic(bad, tmp_path / "magic")
    assert not ok and any("(met1.1)" in k for k in errs), fig
    ok, fig, errs = flow.check_drc_klayout(bad, tmp_path / "klayout")
    assert not ok and "m1.1" in errs, fig


def test_lvs_catches_a_miswired_inverter(block, tmp_path):
    schem = block.paths["schematic_spice"].read_text()
    # ca_5 now takes the block input a instead of ca_4's output
    bad, n = re.subn(r"^(Xca_5 )(\S+)", r"\1a", schem, count=1, flags=re.M)
    assert n == 1
    p = tmp_path / "bad.spice"
    p.write_text(bad)
    ok, fig, _ = flow.check_lvs(block.paths["layout_spice"], p, tmp_path / "netgen")
    assert not ok, fig


def test_sta_catches_an_unconstrained_output(block, tmp_path, spec):
    s = _sta(block, spec.orfs_corner)
    sdc = tmp_path / "no_output_delay.sdc"
    sdc.write_text("".join(l for l in block_spec.sdc_text(spec, spec.orfs_corner).splitlines(True)
                           if not l.startswith("set_output_delay")))
    ok, fig, bad = flow.check_sta(flow.run_sta(block.flow, spec.orfs_corner, tmp_path / "sta", sdc, s["spef"]))
    assert not ok and "check_setup" in bad["failed"] and "unconstrained" in bad["check_setup"].lower(), fig


def test_sta_catches_a_net_without_parasitics(block, tmp_path, spec):
    """One net's parasitics taken out of the SPEF fails the parasitics check, naming it; the
    output pins left open (the registers' QB: no net) are all that the full SPEF leaves out."""
    corner = spec.orfs_corner
    s = _sta(block, corner)
    left_open = sorted(f"{name}/{p}" for name, _, pins in flow.read_verilog(flow.BLOCK_VERILOG).insts
                       for p, net in pins.items() if not net)
    assert len(left_open) == 8 + 16 and all(p.endswith("/QB") for p in left_open), left_open
    assert s["unannotated"] == 0 and sorted(s["open_outputs"]) == left_open, s["annotation"]
    text = s["spef"].read_text()
    m = re.search(r"^\*D_NET (\S+) .*?^\*END\n", text, re.M | re.S)
    bad = tmp_path / "one_net_less.spef"
    bad.write_text(text[:m.start()] + text[m.end():])
    ok, fig, run = flow.check_sta(flow.run_sta(block.flow, corner, tmp_path / "sta", s["sdc"], bad))
    assert not ok and run["failed"] == ["parasitics"] and run["unannotated"] == 1, fig


def test_tap_check_catches_missing_taps(block):
    pl = block.placement
    keep_one_row = min(y for _, c, _, y, _ in pl.comps if c == "tap_1")
    fewer = dataclasses.replace(pl, comps=[c for c in pl.comps if c[1] != "tap_1" or c[3] == keep_one_row])
    ok, fig, _ = flow.tap_check(fewer)
    assert not ok, fig


# --- the STA limits, each just past (FAIL, naming the check) and just inside (PASS) ----------
# Only OpenSTA reruns, on the routed block and SPEF of the module's flow run.

def _with(spec, corner, **changes):
    c = dataclasses.replace(spec.corners[corner], **{k: v for k, v in changes.items() if k != "max_fanout"})
    spec = dataclasses.replace(spec, corners={**spec.corners, corner: c})
    return dataclasses.replace(spec, max_fanout=changes["max_fanout"]) if "max_fanout" in changes else spec


def _limit_case(block, spec, corner, check):
    """(the failing case, the passing case) of one check: each (spec, extra SDC)."""
    s = _sta(block, corner)
    if check == "setup":
        need = s["period"] - s["setup"]["slack"]          # the critical path's required period T
        return [(_with(spec, corner, period_ns=f * need), "") for f in (0.99, 1.01)]
    if check == "hold":
        # a hold requirement 1 % past / short of the shortest path's arrival A
        a, req = s["hold"]["arrival"], s["hold"]["required"]
        return [(spec, f"set_clock_uncertainty -hold {f * a - req!r} [get_clocks {spec.clock}]\n") for f in (1.01, 0.99)]
    worst = s["limits"][check]["worst"]
    if check == "max_slew":
        return [(_with(spec, corner, max_transition_ns=f * worst), "") for f in (0.99, 1.01)]
    if check == "max_capacitance":
        return [(_with(spec, corner, max_capacitance_pf=f * worst), "") for f in (0.99, 1.01)]
    assert check == "max_fanout" and worst == int(worst)
    return [(_with(spec, corner, max_fanout=int(worst) + d), "") for d in (-1, 0)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("check", ["setup", "hold", "max_slew", "max_capacitance", "max_fanout"])
def test_sta_limit_cases(block, corner, check, tmp_path, spec):
    spef = _sta(block, corner)["spef"]
    cases = _limit_case(block, spec, corner, check)
    with ThreadPoolExecutor(max_workers=2) as ex:
        runs = list(ex.map(lambda i: flow.check_sta(flow.sta_corner(block.flow, cases[i][0], corner, tmp_path / f"c{i}",
                                                                    spef=spef, extra_sdc=cases[i][1])), range(2)))
    (fail_ok, fail_fig, fail), (pass_ok, pass_fig, _) = runs
    assert not fail_ok and fail["failed"] == [check], fail_fig
    assert check.split("_", 1)[-1] in fail_fig.split("FAILED", 1)[1], fail_fig
    assert pass_ok, pass_fig


# --- the spec: every value is compared, and held to the Liberty tables ----------------------

def _spec_keys(kind):
    """(dotted key, value) of every scalar of spec.toml of the given Python type(s)."""
    out = []

    def walk(prefix, d):
        for k, v in d.items():
            key = f"{prefix}.{k}" if prefix else k
            if isinstance(v, dict):
                walk(key, v)
            elif isinstance(v, kind) and not isinstance(v, bool):
                out.append((key, v))
    walk("", SPEC_TOML)
    return out


def _damaged_spec(spec, tmp_path, key, value):
    """spec.toml with the value of `key` (on its own line) replaced."""
    lines = block_spec.SPEC.read_text().splitlines(True)
    n = spec.lines[key] - 1
    name = key.rsplit(".", 1)[-1]
    new, k = re.subn(rf"^(\s*{re.escape(name)}\s*=\s*)[^#\n]*", lambda m: m.group(1) + value, lines[n])
    assert k == 1, lines[n]
    lines[n] = new
    p = tmp_path / "spec.toml"
    p.write_text("".join(lines))
    return p


def _mismatches(block, spec, corners):
    out = []
    for c in corners:
        s = _sta(block, c)
        w = block_spec.read_written_sdc(s["readback"])
        out += block_spec.compare(spec, c, w, s["ports"], s["units"]) + block_spec.corner_problems(spec, c, s)
    return out


@pytest.mark.parametrize("key,value", _spec_keys((int, float)), ids=lambda x: str(x))
def test_a_damaged_spec_number_is_named(block, tmp_path, key, value, spec):
    bad_value = value + 1 if isinstance(value, int) else value * 1.01
    damaged = block_spec.load(_damaged_spec(spec, tmp_path, key, repr(bad_value)), check_library=False)
    corners = [key.split(".")[1]] if key.startswith("corner.") else CORNERS
    bad = _mismatches(block, damaged, corners)
    assert bad and all(b.startswith(key) for b in bad), bad


@pytest.mark.parametrize("key,value", [("design", '"pf_other"'), ("clock.name", '"clk2"'), ("clock.port", '"d"'),
                                       ("drive.pin", '"A"'), ("drive.cell", '"tap_1"'),
                                       ("rc.nom.rules", '"libs.tech/openlane/rules.openrcx.sky130A.max.calibre"')])
def test_a_damaged_spec_name_is_named(block, tmp_path, key, value, spec):
    damaged = block_spec.load(_damaged_spec(spec, tmp_path, key, value), check_library=False)
    bad = _mismatches(block, damaged, CORNERS)
    assert bad and any(key in b for b in bad), bad


def test_the_corner_pair_is_checked(block, spec):
    """The 1.8 V run judged as the 0.5 V corner: wrong Liberty; other rules: wrong RC."""
    a, b = CORNERS[0], CORNERS[1]
    bad = block_spec.corner_problems(spec, b, _sta(block, a))
    assert any(b in x and "Liberty" in x for x in bad), bad
    other = dict(_sta(block, a), rules=spec.rules(a).with_name(spec.rules(a).name.replace(".nom.", ".max.")))
    bad = block_spec.corner_problems(spec, a, other)
    assert len(bad) == 1 and "rc.nom.rules" in bad[0], bad


def test_a_constraint_outside_the_spec_is_named(block, tmp_path, spec):
    corner = spec.orfs_corner
    s = flow.sta_corner(block.flow, spec, corner, tmp_path, spef=_sta(block, corner)["spef"],
                        extra_sdc=f"set_clock_uncertainty 0.01 [get_clocks {spec.clock}]\n")
    s["rules"] = _sta(block, corner)["rules"]
    ok, fig, bad = flow.check_constraints(spec, s)
    assert not ok and len(bad) == 1 and "set_clock_uncertainty" in bad[0], fig


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key,axis", [("max_transition_ns", "slew"), ("max_capacitance_pf", "load"),
                                      ("drive_input_transition_ns", "slew")])
def test_spec_limits_inside_the_liberty_tables(tmp_path, corner, key, axis, spec):
    """At the table's end a value loads; 1 % past it the spec is refused, naming key and line."""
    lo, hi = block_spec.table_ranges(spec.corners[corner].liberty)[axis]
    full = f"corner.{corner}.{key}"
    ends = [(hi, hi * 1.01)] + ([(lo, lo * 0.99)] if key.startswith("drive") else [])
    for inside, past in ends:
        loaded = block_spec.load(_damaged_spec(spec, tmp_path, full, repr(inside)))
        assert getattr(loaded.corners[corner], key) == inside
        with pytest.raises(block_spec.SpecError) as e:
            block_spec.load(_damaged_spec(spec, tmp_path, full, repr(past)))
        assert f"spec.toml:{spec.lines[full]}: {full}" in str(e.value), e.value


def test_spec_errors_name_file_line_and_key(tmp_path, spec):
    p = _damaged_spec(spec, tmp_path, "derate.late", "0.97")
    with pytest.raises(block_spec.SpecError, match=rf"spec.toml:{spec.lines['derate.early']}: derates must bracket 1"):
        block_spec.load(p)
    p = _damaged_spec(spec, tmp_path, "limits.max_fanout", "-3")
    with pytest.raises(block_spec.SpecError, match=rf"spec.toml:{spec.lines['limits.max_fanout']}: limits.max_fanout must be positive"):
        block_spec.load(p)
    p.write_text(block_spec.SPEC.read_text() + "\n[corner.tt_025C_1v80x]\nrc = \"nom\"\n")
    with pytest.raises(block_spec.SpecError, match=r"spec.toml:\d+: \[corner.tt_025C_1v80x\] has no period_ns"):
        block_spec.load(p)


def test_docs_cite_the_spec_not_its_figures(spec):
    text = (ROOT / "docs" / "block.md").read_text()
    assert "flow/block/spec.toml" in text
    for c in spec.corners.values():
        for v, unit in ((c.period_ns, "ns"), (c.input_delay_ns, "ns"), (c.max_transition_ns, "ns"),
                        (c.max_capacitance_pf, "pF")):
            assert f"{v:g} {unit}" not in text, f"docs/block.md types the spec figure {v:g} {unit}"


# --- the clock tree's leaf size -------------------------------------------------------------
def _ccmos_clock_pin_pf(spec) -> float:
    from probefabric import liberty
    return max(liberty.pin_cap(liberty.read(c.liberty), "saff_ccmos_1", "CLK") for c in spec.corners.values())


@pytest.mark.parametrize("pins_fit,leaf", [(3.02, 3), (2.98, 2)])
def test_cts_leaf_fanout_at_its_limit(spec, pins_fit, leaf):
    """A leaf drives as many of the largest register clock pin as fit in max_capacitance: with
    the limit set just above (below) three saff_ccmos_1 clock pins, three (two)."""
    pin = _ccmos_clock_pin_pf(spec)
    corners = {n: dataclasses.replace(c, max_capacitance_pf=pins_fit * pin) for n, c in spec.corners.items()}
    assert flow.cts_leaf_fanout(dataclasses.replace(spec, corners=corners)) == leaf


def test_cts_leaf_fanout_never_exceeds_max_fanout(spec):
    big = {n: dataclasses.replace(c, max_capacitance_pf=1.0) for n, c in spec.corners.items()}
    assert flow.cts_leaf_fanout(dataclasses.replace(spec, corners=big, max_fanout=4)) == 4


def test_cts_leaf_fanout_of_the_block(spec):
    """The block's leaves hold three saff_ccmos_1 clock pins: 3 x 8.4 fF fits in 30 fF, 4 do not."""
    pin, cap = _ccmos_clock_pin_pf(spec), min(c.max_capacitance_pf for c in spec.corners.values())
    assert 3 * pin <= cap < 4 * pin
    assert flow.cts_leaf_fanout(spec) == 3
