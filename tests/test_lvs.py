"""netgen LVS against the hdl21 schematic; damaged layouts and damaged schematics must fail it.

Each cell's LVS verdict, its extraction and its hdl21 netlist are its build artifacts
(build/cells/<cell>/: lvs.json, <cell>_lvs.spice, <cell>_schematic.spice, made once by
`make`); the schematic cases edit only the hdl21 SPICE text and rerun netgen on the built
extraction (about 0.05 s a run)."""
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

def _lvs_text(signed_off, cell, text, tmp_path):
    """LVS of the cell's extraction against schematic `text` (which must differ from hdl21's)."""
    good = signed_off[cell].schematic.read_text()
    assert text != good, f"the damage does not apply to {cell}'s schematic"
    path = tmp_path / f"{cell}_damaged.spice"
    path.write_text(text)
    return lvs.compare(signed_off[cell].layout, cell, path, cell, tmp_path / "netgen")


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


@pytest.mark.parametrize("cell,device,key,value", list(_step_cases()))
def test_one_grid_step_is_a_property_error(signed_off, tmp_path, cell, device, key, value):
    """W or L of one device one grid step (0.005 um) off: netgen matches the topology and
    reports a property error; only our capped tolerance catches the pfet's 0.68 % W step."""
    good = signed_off[cell].schematic.read_text()
    r = _lvs_text(signed_off, cell, _set_property(good, device, key, value), tmp_path)
    assert not r.ok and r.reason == "property errors", f"{cell} {key}={value}: {r.reason} ({r.report})"
    assert f"cutoff={lvs.TOLERANCE * 100:g}%" in r.report.read_text()


@pytest.mark.parametrize("cell", WITH_DEVICES)
@pytest.mark.parametrize("factor,ok", [(1 + lvs.TOLERANCE / 2, True), (1 - lvs.TOLERANCE / 2, True),
                                       (1 + 2 * lvs.TOLERANCE, False), (1 - 2 * lvs.TOLERANCE, False)],
                         ids=["tol/2-over-passes", "tol/2-under-passes", "2tol-over-fails", "2tol-under-fails"])
def test_tolerance_limit(signed_off, tmp_path, cell, factor, ok):
    """Every device's W scaled inside lvs.TOLERANCE passes, outside it fails as a property error:
    the tolerance netgen applies is ours, on each device."""
    text = signed_off[cell].schematic.read_text()
    for i, (_, w, _, _) in enumerate(DEVICES[cell]):
        text = _set_property(text, i, "w", w * factor)
    r = _lvs_text(signed_off, cell, text, tmp_path)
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
def test_pin_swap_fails(signed_off, tmp_path, cell):
    """Two pins exchanged on every device (the cell's first two inputs, or its input and its
    output when it has one input: inv_1's A and Y, buf_2's A and X, saff_nand_1's CLK and D): the same
    devices with two pins swapped, so netgen fails."""
    from probefabric import sim
    ins, outs = sim.signal_pins(cell)
    a, b = (ins[:2] if len(ins) >= 2 else [ins[0], outs[0]])
    good = signed_off[cell].schematic.read_text()
    assert {a, b} <= set(_ports(good, cell)), f"{cell}: {a}, {b} are not both pins"
    text = good
    for blk in reversed(_blocks(good)):
        line, nets = _terminals(blk.group())
        swapped = "+ " + " ".join({a: b, b: a}.get(n, n) for n in nets) + " "
        text = text[:blk.start()] + blk.group().replace(line, swapped, 1) + text[blk.end():]
    r = _lvs_text(signed_off, cell, text, tmp_path)
    assert not r.ok and ("unmatched pins" in r.reason or "netlists do not match" in r.reason) \
        and "property errors" not in r.reason, r.reason


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_gate_drain_swapped_on_one_device_fails(signed_off, tmp_path, cell):
    """Gate and drain exchanged on the first device only: a different topology."""
    good = signed_off[cell].schematic.read_text()
    b = _blocks(good)[0]
    line, (d, g, *rest) = _terminals(b.group())
    swapped = "+ " + " ".join([g, d, *rest]) + " "
    text = good[:b.start()] + b.group().replace(line, swapped, 1) + good[b.end():]
    r = _lvs_text(signed_off, cell, text, tmp_path)
    assert not r.ok and "netlists do not match" in r.reason, r.reason


@pytest.mark.parametrize("cell", WITHOUT_DEVICES)
@pytest.mark.parametrize("damage", ["dropped", "renamed"])
def test_deviceless_pin_damage_fails(signed_off, tmp_path, cell, damage):
    """A cell with no devices is compared on its pin list: its last pin dropped or renamed
    fails it (netgen itself calls a list with an unconnected pin missing "equivalent")."""
    good = signed_off[cell].schematic.read_text()
    ports = _ports(good)
    changed = ports[:-1] + ([] if damage == "dropped" else [ports[-1] + "_X"])
    text = good.replace("+ " + " ".join(ports) + " \n", "+ " + " ".join(changed) + " \n", 1)
    r = _lvs_text(signed_off, cell, text, tmp_path)
    assert not r.ok and r.reason == "pin lists differ", r.reason


def test_setup_error_fails(signed_off, tmp_path, monkeypatch):
    """netgen only prints an error in a setup file and carries on: compare() must fail on it."""
    broken = tmp_path / "broken_setup.tcl"
    broken.write_text(kit.netgen_setup().read_text() + "\nno_such_netgen_command\n")
    monkeypatch.setattr(kit, "netgen_setup", lambda: broken)
    r = lvs.compare(signed_off["inv_1"].layout, "inv_1", signed_off["inv_1"].schematic, "inv_1",
                    tmp_path / "netgen")
    assert not r.ok and r.reason.startswith("netgen setup file failed"), r.reason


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
