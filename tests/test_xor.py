"""KLayout XORs: no cell equals a kit cell (and the comparer does find a kit cell
when given one); Magic's GDS of our .mag equals our gdstk GDS on every layer and
text (and a damaged .mag is caught, naming the layer).  Each cell's two verdicts are its
build artifact build/cells/<cell>/xor.json (made once by `make` from the cell's GDS and .mag)."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from probefabric import artifacts, build, cells, kit, xor
from probefabric import template as T

CELLS = cells.names()


def verdict(cell: str, step: str):
    (r,) = [r for r in build.read_results(artifacts.result(cell, "xor")) if r.step == step]
    return r


@pytest.mark.parametrize("cell", CELLS)
def test_not_kit_cell(cell):
    r = verdict(cell, "xor.kit")
    assert r.ok, r.line()
    assert "none of" in r.figure


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "a step missing"])
def test_a_damaged_xor_artifact_fails(damage, tmp_path, monkeypatch):
    good = artifacts.require(artifacts.result("inv_1", "xor")).read_text()
    bad = tmp_path / "xor.json"
    text = {"missing": None, "empty": "", "garbled": "{" + good,
            "a step missing": good.replace('"xor.kit"', '"xor.kat"')}[damage]
    if text is not None:
        bad.write_text(text)
    monkeypatch.setattr(artifacts, "result", lambda c, step, k=None: bad)
    with pytest.raises((artifacts.ArtifactError, ValueError)):
        verdict("inv_1", "xor.kit")


def _kit_cell_copy(tmp_path: Path, kit_name: str, new_name: str, drop: tuple = ()) -> Path:
    """The kit cell written alone under our name (optionally without some layers)."""
    ly = db.Layout()
    ly.read(str(kit.hd_gds()))
    c = ly.cell(kit_name)
    c.flatten(True)
    for name in drop:
        li = ly.find_layer(*T.LAYERS[name])
        if li is not None:
            c.clear(li)
    c.name = new_name
    out = tmp_path / f"{new_name}.gds"
    opt = db.SaveLayoutOptions()
    opt.select_cell(c.cell_index())
    ly.write(str(out), opt)
    return out


def test_comparer_finds_a_kit_copy(tmp_path: Path):
    gds = _kit_cell_copy(tmp_path, "sky130_fd_sc_hd__inv_1", "my_inv")
    m = xor.kit_matches(gds, "my_inv")
    assert m["equal"] == ["sky130_fd_sc_hd__inv_1"]
    assert m["cells"] > 400


def test_comparer_finds_same_devices(tmp_path: Path):
    """Devices copied with the wiring changed (here: met1 removed) are still a copy."""
    gds = _kit_cell_copy(tmp_path, "sky130_fd_sc_hd__nand2_1", "my_nand", drop=("met1",))
    m = xor.kit_matches(gds, "my_nand")
    assert m["equal"] == [] and "sky130_fd_sc_hd__nand2_1" in m["devices"]


def test_comparer_shifted_copy_not_equal(tmp_path: Path):
    """Aligned at the origin: a copy moved by 5 nm is not equal."""
    gds = _kit_cell_copy(tmp_path, "sky130_fd_sc_hd__inv_1", "my_inv")
    ly = db.Layout(); ly.read(str(gds))
    ly.top_cell().transform(db.Trans(5, 0))
    ly.write(str(gds))
    m = xor.kit_matches(gds, "my_inv")
    assert m["equal"] == [] and m["devices"] == []


@pytest.mark.parametrize("cell", CELLS)
def test_mag_equals_gds(cell):
    r = verdict(cell, "xor.mag")
    assert r.ok, r.line()


def test_a_kit_cell_under_our_name_fails_the_step(tmp_path: Path):
    """The step the build runs, given a kit cell's GDS under our cell's name, fails."""
    gds = _kit_cell_copy(tmp_path, "sky130_fd_sc_hd__inv_1", "inv_1")
    r = xor.not_kit_cell("inv_1", gds)
    assert not r.ok and "sky130_fd_sc_hd__inv_1" in r.figure, r.line()


def test_magic_gds_carries_hint_layers(tmp_path: Path):
    """The MASKHINTS_ and FIXED_BBOX properties come out as layers; the 'Mask-hint ...
    not divisible by four' warning Magic prints does not drop any of them."""
    gds, mag = cells.write_views("inv_1", out=tmp_path / "views")
    assert xor.mag_vs_gds(gds, mag, "inv_1", tmp_path / "magic") == []
    log = (tmp_path / "magic" / "gds.log").read_text()
    mg = tmp_path / "magic" / "inv_1_magic.gds"
    _, _, regions, _ = xor._all_layers(mg, "inv_1")
    for name in ("nsdm", "psdm", "lvtn", "npc", "areaid.sc", "prBoundary"):
        assert T.LAYERS[name] in regions, (name, log)
    lay = cells.layout("inv_1")
    b = regions[T.LAYERS["prBoundary"]].bbox()
    assert (b.left, b.bottom, b.right, b.top) == (0, 0, round(lay.width * 1000), 2380)


@pytest.mark.parametrize("edit,expect", [
    (lambda t: re.sub(r"string MASKHINTS_LVTN .*\n", "", t), "layer lvtn 125/44"),
    # (MASKHINTS_NPC is not a useful damage: Magic draws npc around every poly contact
    # itself, so its GDS npc is the same with or without the hint.)
    (lambda t: re.sub(r"string MASKHINTS_PSDM .*\n", "", t), "layer psdm 94/20"),
    (lambda t: t.replace("<< locali >>\n", "<< locali >>\nrect 120 200 150 230\n"), "layer li1 67/20"),
    (lambda t: t.replace("FreeSans 100 0 0 0 Y\n", "FreeSans 100 0 0 0 Z\n"), "text 'Y' on 67/5"),
])
def test_damaged_mag_caught(tmp_path: Path, edit, expect):
    gds, mag = cells.write_views("inv_1", out=tmp_path / "views")
    text = mag.read_text()
    bad = edit(text)
    assert bad != text
    mag.write_text(bad)
    diffs = xor.mag_vs_gds(gds, mag, "inv_1", tmp_path / "magic")
    assert any(d.startswith(expect) for d in diffs), diffs
