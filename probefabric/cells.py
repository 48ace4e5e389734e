"""The library's cells: one folder each under cells/, found by name."""
from __future__ import annotations

import functools
import importlib.util
import json
import re
import tomllib
from pathlib import Path

from . import CELLS_DIR, geometry, stick


class UnknownCell(Exception):
    pass


class CellTomlError(Exception):
    pass


def names() -> list[str]:
    """Every cell folder, in the library's order: by cell.toml's `order` (0 when absent),
    then by name.  Every per-cell list (the tests' parameters, the Liberty file, `make lib`)
    follows it, so a cell with a higher order is checked after the others."""
    found = [p.name for p in CELLS_DIR.iterdir() if (p / f"{p.name}.stick").exists()]
    return sorted(found, key=lambda n: (order(n), n))


def meta_path(name: str) -> Path:
    return folder(name) / "cell.toml"


def meta(name: str) -> dict:
    """cells/<cell>/cell.toml as a dict ({} for a cell without one); a malformed file is an
    error naming it."""
    f = meta_path(name)
    if not f.exists():
        return {}
    try:
        return tomllib.loads(f.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CellTomlError(f"{f}: {e}") from None


def toml_line(path: Path, key: str, table: str | None = None) -> int:
    """The line of `path` that sets `key` (at the top level, or inside [table]), else that
    table's header, else 1: for errors that name the file and line."""
    inside, header = table is None, 1
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        head = re.match(r"\s*\[([^\]]+)\]", line)
        if head:
            inside = head.group(1).strip() == table
            header = n if inside else header
        elif inside and re.match(rf"\s*{re.escape(key)}\s*[.=]", line):
            return n
    return header


def order(name: str) -> int:
    """cell.toml's top-level `order` (an integer, 0 when absent)."""
    value = meta(name).get("order", 0)
    if not isinstance(value, int) or isinstance(value, bool):
        f = meta_path(name)
        raise CellTomlError(f"{f}:{toml_line(f, 'order')}: order = {value!r} is not an integer")
    return value


def central(name: str) -> bool:
    """cell.toml's top-level `central` (true for the specification's central cells, which
    CI signs off first with the routed block; false when absent)."""
    value = meta(name).get("central", False)
    if not isinstance(value, bool):
        f = meta_path(name)
        raise CellTomlError(f"{f}:{toml_line(f, 'central')}: central = {value!r} is not true or false")
    return value


def folder(name: str) -> Path:
    d = CELLS_DIR / name
    if not (d / f"{name}.stick").exists():
        raise UnknownCell(f"unknown cell '{name}': no {d / (name + '.stick')} (cells: {', '.join(names())})")
    return d


def stick_path(name: str) -> Path:
    return folder(name) / f"{name}.stick"


def layout(name: str, path: Path | None = None) -> geometry.Layout:
    return geometry.build(stick.parse(path or stick_path(name)))


def write_views(name: str, out: Path) -> tuple[Path, Path]:
    """<out>/gds/<cell>.gds and <out>/mag/<cell>.mag from the stick file (a copy for a test
    or a platform; the library's own are the build artifacts, probefabric.build.views)."""
    lay = layout(name)
    gds, mag = out / "gds" / f"{name}.gds", out / "mag" / f"{name}.mag"
    geometry.write_gds(lay, gds)
    geometry.write_mag(lay, mag)
    return gds, mag


@functools.lru_cache(maxsize=None)
def schematic_module(name: str):
    """The hdl21 module in cells/<cell>/schematic.py (attribute named like the cell).

    Loaded once per name, so a cell that builds on another's hdl21 module (saff_ccmos_1
    takes saff_nand_1's sense_stage) shares that very module object, not a copy."""
    path = folder(name) / "schematic.py"
    spec = importlib.util.spec_from_file_location(f"probefabric_cell_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# --- stated figures: cells/<cell>/figures.json, one key per bench ---------------------------
def figures_path(name: str) -> Path:
    return folder(name) / "figures.json"


def stated_figures(name: str, key: str) -> dict:
    """The figures a bench stated under `key` (e.g. "vddmin", "ring"); a missing one is named."""
    p = figures_path(name)
    data = json.loads(p.read_text()) if p.exists() else {}
    if key not in data:
        raise KeyError(f"{p} holds no \"{key}\" figures: run `make lib`")
    return data[key]


def write_stated_figures(name: str, key: str, figures: dict) -> Path:
    """Store `figures` under `key` in cells/<cell>/figures.json, other keys kept."""
    p = figures_path(name)
    data = json.loads(p.read_text()) if p.exists() else {}
    data[key] = figures
    p.write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")
    return p
