"""netgen LVS against the hdl21 schematic; damaged layouts and damaged schematics must fail it.

Each cell is extracted once (module fixture, through the sign-off path); the schematic
cases edit only the hdl21 SPICE text and rerun netgen (about 0.05 s a run)."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from probefabric import cells, kit, lvs, schematic, signoff, sim
from probefabric import template as T

CELLS = cells.names()
GRID = T.MAG_UNIT          # the 0.005 um drawing grid, one step of W or L
DEVICES = {c: schematic.devices(c) for c in CELLS}
WITH_DEVICES = [c for c in CELLS if DEVICES[c]]
WITHOUT_DEVICES = [c for c in CELLS if not DEVICES[c]]
DEVICE_BLOCK = re.compile(r"^x\S*\n(?:\+[^\n]*\n)+", re.M)   # hdl21: "xmn", "+ d g s b", "+ model", "+ w=.."


@pytest.fixture(scope="module")
def signed_off(tmp_path_factory):
    """signoff.lvs_cell of every cell (views, Magic extraction, netgen), run concurrently."""
    out = tmp_path_factory.mktemp("lvs")

    def one(cell):
        _, mag = cells.write_views(cell, out / cell)
        return cell, signoff.lvs_cell(cell, mag, out / cell)

    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(pool.map(one, CELLS))


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_matches(cell, signed_off):
    r = signed_off[cell]
    assert r.ok, f"{cell}: {r.reason} ({r.report})"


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
    blocks = list(DEVICE_BLOCK.finditer(text))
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


def _ports(text):
    return re.search(r"^\.SUBCKT \S+\n\+([^\n]*)", text, re.M | re.I).group(1).split()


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
    """The cell's first two signal pins (inv_1: A and Y; buf_2: A and X) exchanged on every
    device: the same circuit with two pins swapped, so netgen fails pin matching."""
    good = signed_off[cell].schematic.read_text()
    drain, gate = [p for p in _ports(good) if p not in sim.POWER][:2]
    assert any({drain, gate} & set(_terminals(b.group())[1]) for b in _blocks(good)), f"{cell}: {drain}, {gate}"
    text = good
    for b in reversed(_blocks(good)):
        line, nets = _terminals(b.group())
        swapped = "+ " + " ".join({drain: gate, gate: drain}.get(n, n) for n in nets) + " "
        text = text[:b.start()] + b.group().replace(line, swapped, 1) + text[b.end():]
    r = _lvs_text(signed_off, cell, text, tmp_path)
    assert not r.ok and "unmatched pins" in r.reason and "property errors" not in r.reason, r.reason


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
