"""netgen LVS against the hdl21 schematic; damaged layouts and damaged schematics must fail it.

Each cell's LVS verdict, its extraction and its hdl21 netlist are its build artifacts
(build/cells/<cell>/: lvs.json, <cell>_lvs.spice, <cell>_schematic.spice, made once by
`make`); the schematic cases edit only the hdl21 SPICE text and rerun netgen on the built
extraction, each cell's cases in one batch (lvs.compare_many)."""
import json
import re
from pathlib import Path

import pytest

from probefabric import artifacts, build, cells, kit, lvs, schematic, signoff, sim
from probefabric import template as T

from conftest import FF_CELLS

CELLS = cells.names()
GRID = T.MAG_UNIT          # the 0.005 um drawing grid, one step of W or L
DEVICES = {c: schematic.devices(c) for c in CELLS}
WITH_DEVICES = [c for c in CELLS if DEVICES[c]]
WITHOUT_DEVICES = [c for c in CELLS if not DEVICES[c]]
DEVICE_BLOCK = re.compile(r"^x\S*\n(?:\+[^\n]*\n)+", re.M)   # hdl21: "xmn", "+ d g s b", "+ model", "+ w=.."


def built_lvs(cell: str) -> lvs.LvsResult:
    """The cell's LVS verdict and the two netlists it compared, as `make` built them."""
    data = artifacts.read_json(artifacts.result(cell, "lvs"), ("results", "report"))
    (r,) = build.read_results(artifacts.result(cell, "lvs"))
    return lvs.LvsResult(r.ok, r.figure.split(";")[0], Path(data["report"]),
                         artifacts.require(artifacts.lvs_netlist(cell)), artifacts.require(artifacts.schematic_netlist(cell)))


class _Built(dict):
    """Each cell's built LVS, read when first asked for: CI's stages build the central cells'
    artifacts before the others'."""

    def __missing__(self, cell):
        self[cell] = built_lvs(cell)
        return self[cell]


@pytest.fixture(scope="module")
def signed_off():
    return _Built()


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_matches(cell, signed_off):
    r = signed_off[cell]
    assert r.ok, f"{cell}: {r.reason} ({r.report})"
    assert r.report.is_file(), f"{cell}: no netgen report {r.report}"


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "failing verdict"])
def test_a_damaged_lvs_artifact_fails(damage, tmp_path, monkeypatch):
    """The LVS verdict missing, empty, not JSON, or saying FAIL: the check fails."""
    good = artifacts.require(artifacts.result("inv_1", "lvs")).read_text()
    bad = tmp_path / "lvs.json"
    text = {"missing": None, "empty": "", "garbled": good[:-20],
            "failing verdict": good.replace('"ok": true', '"ok": false')}[damage]
    if text is not None:
        bad.write_text(text)
    monkeypatch.setattr(artifacts, "result", lambda c, step, k=None: bad)
    if damage == "failing verdict":
        assert text != good and not built_lvs("inv_1").ok
        return
    with pytest.raises(artifacts.ArtifactError):
        built_lvs("inv_1")


def test_transistor_count():
    devs = schematic.devices("inv_1")
    assert sorted(d[0] for d in devs) == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]
    assert all(w >= 0.42 and l == 0.15 for _, w, l, _ in devs)
    assert schematic.devices("tap_1") == [] and schematic.devices("fill_1") == []
    assert WITH_DEVICES and WITHOUT_DEVICES


# --- damaged schematics: one extraction, the hdl21 text edited ------------------------------
# Each cell's damaged schematics are compared in one batch (lvs.compare_many: netgen processes
# side by side, each running its share of the comparisons in turn), made the first time a
# test asks for the cell; a test looks its own text up in the batch's results.

def _blocks(text):
    """The transistor blocks (not the subcircuit instances of a hierarchical schematic)."""
    blocks = [b for b in DEVICE_BLOCK.finditer(text) if "sky130_fd_pr__" in b.group()]
    assert blocks, "no device in the schematic text"
    return blocks


def _set_property(text, device, key, value):
    """The text with property `key` (w or l) of the device-th device set to `value`."""
    b = _blocks(text)[device]
    block, n = re.subn(rf"(?<![\w']){key}='[\d.]+'", f"{key}='{value:.9g}'", b.group())
    assert n == 1, f"device {device} has {n} '{key}=' values"
    return text[:b.start()] + block + text[b.end():]


def _terminals(block):
    """(line, nets) of a device block's terminal line '+ d g s b'."""
    line = block.splitlines()[1]
    return line, line[1:].split()


def _ports(text, cell=None):
    """The port list of `.SUBCKT <cell>` (default: the first subcircuit)."""
    name = re.escape(cell) if cell else r"\S+"
    return re.search(rf"^\.SUBCKT {name}\n\+([^\n]*)", text, re.M | re.I).group(1).split()


def _step_cases():
    for cell in WITH_DEVICES:
        for i, (model, w, l, _) in enumerate(DEVICES[cell]):
            dev = model.removeprefix("sky130_fd_pr__")
            for key, value in (("w", w), ("l", l)):
                for sign in (+1, -1):
                    yield pytest.param(cell, i, key, round(value + sign * GRID, 3),
                                       id=f"{cell}-{dev}-{key}{value:g}{'+-'[sign < 0]}{GRID:g}")


STEP_CASES = list(_step_cases())
TOLERANCE_CASES = [(1 + lvs.TOLERANCE / 2, True), (1 - lvs.TOLERANCE / 2, True),
                   (1 + 2 * lvs.TOLERANCE, False), (1 - 2 * lvs.TOLERANCE, False)]
PIN_DAMAGES = ["dropped", "renamed"]


def _scaled_w(cell, text, factor):
    """Every device's W times `factor`."""
    for i, (_, w, _, _) in enumerate(DEVICES[cell]):
        text = _set_property(text, i, "w", w * factor)
    return text


def _swap_pair(cell):
    """The two pins test_pin_swap_fails exchanges: the first two inputs, or input and output."""
    ins, outs = sim.signal_pins(cell)
    return ins[:2] if len(ins) >= 2 else [ins[0], outs[0]]


def _pins_swapped(good, a, b):
    """Pins a and b exchanged on every device."""
    text = good
    for blk in reversed(_blocks(good)):
        line, nets = _terminals(blk.group())
        swapped = "+ " + " ".join({a: b, b: a}.get(n, n) for n in nets) + " "
        text = text[:blk.start()] + blk.group().replace(line, swapped, 1) + text[blk.end():]
    return text


def _gate_drain_swapped(good):
    """Gate and drain exchanged on the first device."""
    b = _blocks(good)[0]
    line, (d, g, *rest) = _terminals(b.group())
    swapped = "+ " + " ".join([g, d, *rest]) + " "
    return good[:b.start()] + b.group().replace(line, swapped, 1) + good[b.end():]


def _pin_damaged(good, damage):
    """The last pin of the first subcircuit dropped or renamed."""
    ports = _ports(good)
    changed = ports[:-1] + ([] if damage == "dropped" else [ports[-1] + "_X"])
    return good.replace("+ " + " ".join(ports) + " \n", "+ " + " ".join(changed) + " \n", 1)


def _damaged_texts(cell, good):
    """Every damaged schematic text of `cell` the tests below compare, made by the same
    functions the tests use.  One that cannot be made is left out: its test makes it and
    fails there."""
    if DEVICES[cell]:
        makers = [lambda p=p: _set_property(good, *p.values[1:]) for p in STEP_CASES if p.values[0] == cell]
        makers += [lambda f=f: _scaled_w(cell, good, f) for f, _ in TOLERANCE_CASES]
        makers += [lambda: _pins_swapped(good, *_swap_pair(cell)), lambda: _gate_drain_swapped(good)]
    else:
        makers = [lambda d=d: _pin_damaged(good, d) for d in PIN_DAMAGES]
    texts = []
    for make in makers:
        try:
            text = make()
        except (AssertionError, AttributeError, IndexError, ValueError):
            continue
        if text != good and text not in texts:
            texts.append(text)
    return texts


class _Batches(dict):
    """Each cell's damaged schematics compared with its built extraction, one batch a cell:
    {cell: {text: LvsResult}}."""

    def __init__(self, signed_off, root):
        super().__init__()
        self.signed_off, self.root = signed_off, root

    def __missing__(self, cell):
        built = self.signed_off[cell]
        texts = _damaged_texts(cell, built.schematic.read_text())
        comparisons = []
        for k, text in enumerate(texts):
            d = self.root / cell / f"case{k}"
            d.mkdir(parents=True)
            path = d / f"{cell}_damaged.spice"
            path.write_text(text)
            comparisons.append(lvs.Comparison(built.layout, cell, path, cell, d / "netgen"))
        self[cell] = dict(zip(texts, lvs.compare_many(comparisons, self.root / cell / "run")))
        return self[cell]


@pytest.fixture(scope="module")
def batches(signed_off, tmp_path_factory):
    return _Batches(signed_off, tmp_path_factory.mktemp("lvs_batches"))


def _lvs_text(batches, cell, text):
    """LVS of the cell's extraction against schematic `text` (which must differ from hdl21's)."""
    good = batches.signed_off[cell].schematic.read_text()
    assert text != good, f"the damage does not apply to {cell}'s schematic"
    results = batches[cell]
    assert text in results, f"{cell}: this damaged schematic is not in the cell's batch (_damaged_texts)"
    return results[text]


@pytest.mark.parametrize("cell,device,key,value", STEP_CASES)
def test_one_grid_step_is_a_property_error(batches, cell, device, key, value):
    """W or L of one device one grid step (0.005 um) off: netgen matches the topology and
    reports a property error; only our capped tolerance catches the pfet's 0.68 % W step."""
    good = batches.signed_off[cell].schematic.read_text()
    r = _lvs_text(batches, cell, _set_property(good, device, key, value))
    assert not r.ok and r.reason == "property errors", f"{cell} {key}={value}: {r.reason} ({r.report})"
    assert f"cutoff={lvs.TOLERANCE * 100:g}%" in r.report.read_text()


@pytest.mark.parametrize("cell", WITH_DEVICES)
@pytest.mark.parametrize("factor,ok", TOLERANCE_CASES,
                         ids=["tol/2-over-passes", "tol/2-under-passes", "2tol-over-fails", "2tol-under-fails"])
def test_tolerance_limit(batches, cell, factor, ok):
    """Every device's W scaled inside lvs.TOLERANCE passes, outside it fails as a property error:
    the tolerance netgen applies is ours, on each device."""
    text = _scaled_w(cell, batches.signed_off[cell].schematic.read_text(), factor)
    r = _lvs_text(batches, cell, text)
    assert r.ok == ok and r.reason == ("circuits match uniquely" if ok else "property errors"), \
        f"{cell} W x {factor}: {r.reason} ({r.report})"


def test_tolerance_covers_every_device():
    """One grid step on any device's W (bounded by the sum of its model's W*m in the cell, as
    netgen merges parallel devices) or L is at least twice lvs.TOLERANCE."""
    for cell in WITH_DEVICES:
        for model in {d[0] for d in DEVICES[cell]}:
            total_w = sum(w * m for mod, w, _, m in DEVICES[cell] if mod == model)
            assert GRID / total_w >= 2 * lvs.TOLERANCE, f"{cell} {model}: W {total_w} um"
        for model, _, l, _ in DEVICES[cell]:
            assert GRID / l >= 2 * lvs.TOLERANCE, f"{cell} {model}: L {l} um"


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_pin_swap_fails(batches, cell):
    """Two pins exchanged on every device (the cell's first two inputs, or its input and its
    output when it has one input: inv_1's A and Y, buf_2's A and X, saff_nand_1's CLK and D): the same
    devices with two pins swapped, so netgen fails."""
    a, b = _swap_pair(cell)
    good = batches.signed_off[cell].schematic.read_text()
    assert {a, b} <= set(_ports(good, cell)), f"{cell}: {a}, {b} are not both pins"
    r = _lvs_text(batches, cell, _pins_swapped(good, a, b))
    assert not r.ok and ("unmatched pins" in r.reason or "netlists do not match" in r.reason) \
        and "property errors" not in r.reason, r.reason


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_gate_drain_swapped_on_one_device_fails(batches, cell):
    """Gate and drain exchanged on the first device only: a different topology."""
    good = batches.signed_off[cell].schematic.read_text()
    r = _lvs_text(batches, cell, _gate_drain_swapped(good))
    assert not r.ok and "netlists do not match" in r.reason, r.reason


@pytest.mark.parametrize("cell", WITHOUT_DEVICES)
@pytest.mark.parametrize("damage", PIN_DAMAGES)
def test_deviceless_pin_damage_fails(batches, cell, damage):
    """A cell with no devices is compared on its pin list: its last pin dropped or renamed
    fails it (netgen itself calls a list with an unconnected pin missing "equivalent")."""
    good = batches.signed_off[cell].schematic.read_text()
    r = _lvs_text(batches, cell, _pin_damaged(good, damage))
    assert not r.ok and r.reason == "pin lists differ", r.reason


def test_setup_error_fails(signed_off, tmp_path, monkeypatch):
    """netgen only prints an error in a setup file and carries on: compare() must fail on it."""
    broken = tmp_path / "broken_setup.tcl"
    broken.write_text(kit.netgen_setup().read_text() + "\nno_such_netgen_command\n")
    monkeypatch.setattr(kit, "netgen_setup", lambda: broken)
    r = lvs.compare(signed_off["inv_1"].layout, "inv_1", signed_off["inv_1"].schematic, "inv_1",
                    tmp_path / "netgen")
    assert not r.ok and r.reason.startswith("netgen setup file failed"), r.reason


# --- the batch runner: a comparison that breaks fails alone ---------------------------------

BATCH_CELL = "buf_2"


def _broken_batch(signed_off, tmp_path):
    """buf_2's extraction (netgen merges its parallel devices in place, so a comparison that
    reused a netlist read before it would report differently) against: its schematic, one W
    a grid step off, a schematic file that does not exist, one cut in half, one without its
    .SUBCKT line (netgen 1.5.321 crashes on it), two pins swapped, and its schematic again."""
    good = signed_off[BATCH_CELL].schematic.read_text()
    texts = {"good": good, "step": _set_property(good, 0, "w", DEVICES[BATCH_CELL][0][1] + GRID),
             "missing": None, "half": good[:len(good) // 2], "no subckt": good.replace(".SUBCKT", "*SUBCKT"),
             "pins swapped": _pins_swapped(good, *_swap_pair(BATCH_CELL)), "good again": good}
    comparisons = []
    tmp_path.mkdir(parents=True)
    for k, (name, text) in enumerate(texts.items()):
        path = tmp_path / f"case{k}.spice"
        if text is not None:
            path.write_text(text)
        comparisons.append(lvs.Comparison(signed_off[BATCH_CELL].layout, BATCH_CELL, path, BATCH_CELL, tmp_path / f"case{k}"))
    return list(texts), comparisons


# The cell is a parameter, so that CI runs these tests in the stage that builds it.
@pytest.mark.parametrize("cell", [BATCH_CELL])
@pytest.mark.parametrize("workers", [1, 2])
def test_a_broken_comparison_fails_alone_in_its_batch(signed_off, tmp_path, workers, cell):
    """In one batch, a missing schematic file, a garbled one and one that crashes netgen each
    fail, named by their own result; every other comparison's verdict and report are the ones
    it gets in a netgen process of its own (lvs.compare)."""
    names, comparisons = _broken_batch(signed_off, tmp_path / "batch")
    batched = dict(zip(names, lvs.compare_many(comparisons, tmp_path / "batch" / "run", workers)))
    for name, c in zip(names, comparisons):
        assert batched[name].schematic == c.schematic.resolve()
    assert batched["missing"].reason.startswith("netgen could not finish"), batched["missing"].reason
    assert not batched["no subckt"].ok and batched["no subckt"].reason.startswith("netgen "), batched["no subckt"].reason
    assert not batched["half"].ok
    assert batched["good"].ok and batched["good again"].ok
    assert batched["step"].reason == "property errors" and not batched["pins swapped"].ok
    _, alone = _broken_batch(signed_off, tmp_path / "alone")
    for name, c in zip(names, alone):
        r = lvs.compare(c.layout, c.layout_top, c.schematic, c.schematic_top, c.cwd)
        if name in ("missing", "half", "no subckt"):
            assert not r.ok, f"{name}: {r.reason}"
        else:
            assert (r.ok, r.reason) == (batched[name].ok, batched[name].reason), \
                f"{name}: alone {r.reason}, in the batch {batched[name].reason}"
            # the same report, but for the file numbers netgen counts up in one process
            assert _report(r) == _report(batched[name]), f"{name}: {r.report} and {batched[name].report} differ"


def _report(r):
    """The text report (netgen's file numbers, "(3)", made "(#)") and the JSON report."""
    return re.sub(r"\(\d+\)", "(#)", r.report.read_text()), json.loads(r.report.with_suffix(".json").read_text())


@pytest.mark.parametrize("cell", [BATCH_CELL])
def test_a_netgen_process_that_exits_fails_the_comparison_it_was_running(signed_off, tmp_path, monkeypatch, cell):
    """netgen planted to exit at the batch's second comparison: that one fails, the first
    keeps its verdict and the rest run again in a new process and keep theirs."""
    real = kit.tool("netgen")
    wrapper = tmp_path / "netgen"
    # the batch script is the third argument (-batch source <script>)
    wrapper.write_text(f"#!/bin/sh\nsed -i 's/^probefabric_lvs 1 /exit 3; &/' \"$3\"\nexec {real} \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setattr(kit, "tool", lambda name: str(wrapper) if name == "netgen" else real)
    names, comparisons = _broken_batch(signed_off, tmp_path / "batch")
    keep = [0, 1, 5, 6]                     # good, step, pins swapped, good again
    results = lvs.compare_many([comparisons[k] for k in keep], tmp_path / "run", 1)
    assert [r.ok for r in results] == [True, False, False, True], [r.reason for r in results]
    assert results[1].reason.startswith("netgen stopped during this comparison"), results[1].reason
    assert not results[2].reason.startswith("netgen"), results[2].reason
    assert results[0].reason == results[3].reason == "circuits match uniquely"


# --- damaged layouts ----------------------------------------------------------------------

def _lvs(tmp_path):
    _, mag = cells.write_views("inv_1", tmp_path)
    return signoff.lvs_cell("inv_1", mag, tmp_path)


def test_only_contact_removed_fails_lvs(damaged, tmp_path):
    damaged("inv_1", "  licon 4 3             # n drain\n", "")
    r = _lvs(tmp_path)
    assert not r.ok, "LVS passed with the n drain's only contact removed"


def test_inner_node_cut_fails_lvs(damaged, tmp_path):
    # the li1 strap between the two drains, cut: Y keeps the n drain only
    damaged("inv_1", "  Y 4 3 4 11", "  Y 4 3 4 4\n  Yp 4 9 4 11")
    r = _lvs(tmp_path)
    assert not r.ok, "LVS passed with the Y strap between the drains cut"


# --- saff_nand_1: the statement's planted fault and the damaged copies -----------------

def _lvs_cell(cell, tmp_path):
    _, mag = cells.write_views(cell, tmp_path)
    return signoff.lvs_cell(cell, mag, tmp_path)


def test_saff_precharge_contact_on_set_cut_fails_lvs(damaged, tmp_path):
    """The planted fault: the precharge pfet's contact on SET (set_pre's drain, p row column 22)
    removed; LVS catches it (the function check catches it too: tests/test_sim.py)."""
    damaged("saff_nand_1", "  licon 22 11\n", "")
    r = _lvs_cell("saff_nand_1", tmp_path)
    assert not r.ok and "netlists do not match" in r.reason, r.reason


def test_saff_set_to_latch_strap_cut_fails_lvs(damaged, tmp_path):
    """An inner node cut: the met2 strap that carries SET from the sense stage to the NAND
    latch (its gate contacts at columns 33 and 37)."""
    damaged("saff_nand_1", "  SET 26 5 30 5\n", "")
    r = _lvs_cell("saff_nand_1", tmp_path)
    assert not r.ok and "netlists do not match" in r.reason, r.reason


def test_saff_d_and_clk_swapped_fails_lvs(tmp_path, monkeypatch):
    """D and CLK exchanged in the layout: every strap of one net renamed to the other (the
    pins block is untouched), so the pin labelled D sits on the clock's gates."""
    text = cells.stick_path("saff_nand_1").read_text()
    swapped = re.sub(r"^(  )(D|CLK)( \d+ \d+ \d+ \d+)", lambda m: m.group(1) + {"D": "CLK", "CLK": "D"}[m.group(2)] + m.group(3),
                     text, flags=re.M)
    assert swapped != text and swapped.count("\n  CLK ") >= 2
    path = tmp_path / "saff_nand_1.stick"
    path.write_text(swapped)
    real = cells.stick_path
    monkeypatch.setattr(cells, "stick_path", lambda n: path if n == "saff_nand_1" else real(n))
    r = _lvs_cell("saff_nand_1", tmp_path / "run")
    assert not r.ok and ("unmatched pins" in r.reason or "netlists do not match" in r.reason), r.reason


@pytest.mark.parametrize("cell", FF_CELLS)
def test_output_latch_transistor_count(cell):
    """Each flip-flop's output latch is its own hdl21 module (cell.toml [output_latch] names
    it), the one instance of the cell that drives its outputs; the netlist hdl21 writes of
    that module alone holds the stated count of transistors (saff_nand_1's nand_sr_latch 8,
    saff_ccmos_1's ccmos_latch 16: the issue's figures)."""
    import io
    import hdl21 as h
    stated = cells.meta(cell)["output_latch"]
    top, latch = schematic.module(cell), getattr(cells.schematic_module(cell), stated["module"])
    outputs = {n for n, p in top.ports.items() if p.direction == h.PortDir.OUTPUT}
    drivers = [i.of for i in top.instances.values() if outputs & {n for n, v in i.conns.items()
                                                                   if getattr(v, "name", None) in outputs}]
    assert outputs and drivers == [latch], f"{cell}: the outputs {sorted(outputs)} are driven by {drivers}"
    buf = io.StringIO()
    h.netlist(latch, dest=buf, fmt="spice")
    text = buf.getvalue()
    assert re.findall(r"^\.SUBCKT (\w+)", text, re.M) == [latch.name], f"{cell}: {latch.name} is not one module"
    assert len(re.findall(r"^\+ sky130_fd_pr__\w+", text, re.M)) == stated["transistors"]


def test_saff_nand_1_has_twenty_devices():
    """saff_nand_1 in all: 20 devices (23 fingers)."""
    devs = schematic.devices("saff_nand_1")
    assert len(devs) == 20
    assert sum(int(re.search(r"nf='(\d+)'", b.group()).group(1)) for b in _blocks(schematic.spice("saff_nand_1"))) == 23
