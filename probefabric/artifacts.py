"""The library's build artifacts: one path for each file a make rule writes under build/.

Each artifact is written once, by its rule in the Makefile (`python -m probefabric <step>
<cell>`), atomically (a temporary name, then a rename: an interrupted rule leaves no
half-written file), and every check reads it from here.  A reader that finds its artifact
missing, empty or garbled raises ArtifactError naming the file and the make target that
writes it: a check that cannot read its input fails, it never passes.
"""
from __future__ import annotations

import json
import os
from pathlib import Path
from typing import Callable

from . import BUILD


class ArtifactError(Exception):
    pass


def cores() -> int:
    """The cores this process may use (what `nproc` prints, taskset honoured), at least 1."""
    return max(1, len(os.sched_getaffinity(0)))


# --- per cell: build/cells/<cell>/ ---------------------------------------------------------
def cell_dir(cell: str) -> Path:
    return BUILD / "cells" / cell


def gds(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.gds"


def mag(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.mag"


def lvs_netlist(cell: str) -> Path:
    """Magic's extraction for LVS (devices and connectivity, no parasitics)."""
    return cell_dir(cell) / f"{cell}_lvs.spice"


def rc_netlist(cell: str) -> Path:
    """Magic's extraction with R and C, which every simulation of the cell reads."""
    return cell_dir(cell) / f"{cell}_pex.spice"


def schematic_netlist(cell: str) -> Path:
    """hdl21's SPICE netlist of cells/<cell>/schematic.py."""
    return cell_dir(cell) / f"{cell}_schematic.spice"


def result(cell: str, step: str, corner: str | None = None) -> Path:
    """A step's verdict and figures as JSON: lvs.json, function_tt.json, vddmin_ss.json ..."""
    return cell_dir(cell) / (f"{step}_{corner}.json" if corner else f"{step}.json")


def lef(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.lef"


# --- per library -----------------------------------------------------------------------------
def drc_dir() -> Path:
    """build/drc/: the library-wide DRC layout and one report per deck."""
    return BUILD / "drc"


def liberty(corner: str) -> Path:
    """build/lib/probefabric__<corner>.lib, regenerated; lib/ holds the committed copy."""
    return BUILD / "lib" / f"probefabric__{corner}.lib"


def liberty_piece(corner: str, cell: str) -> Path:
    """One cell's characterization at one corner (or one of the flip-flops' constraint
    sessions, ff_setup and ff_hold), which the corner's Liberty is assembled from."""
    return BUILD / "lib" / corner / f"{cell}.json"


def block_dir() -> Path:
    return BUILD / "block"


# --- writing and reading ---------------------------------------------------------------------
def atomic_write(path: Path, write: Callable[[Path], object]) -> Path:
    """write(tmp) to a temporary name beside `path`, then rename it into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        write(tmp)
        if not tmp.exists():
            raise ArtifactError(f"{path}: the rule wrote nothing")
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()
    return path


def install(src: Path, path: Path) -> Path:
    """Copy a tool's output `src` (in its run folder) to the artifact `path`, atomically."""
    data = Path(src).read_bytes()
    if not data:
        raise ArtifactError(f"{src}: the tool wrote an empty file (for {path})")
    return atomic_write(path, lambda p: p.write_bytes(data))


def write_json(path: Path, data) -> Path:
    text = json.dumps(data, indent=1, sort_keys=True) + "\n"
    return atomic_write(path, lambda p: p.write_text(text))


def require(path: Path) -> Path:
    """`path` if it exists and is not empty; else ArtifactError naming it and its make target."""
    path = Path(path)
    if not path.is_file():
        raise ArtifactError(f"{path}: missing (make writes it: `make {target(path)}`)")
    if path.stat().st_size == 0:
        raise ArtifactError(f"{path}: empty (make writes it: `make {target(path)}`)")
    return path


def read_json(path: Path, keys: tuple[str, ...] = ()) -> dict:
    """The JSON object at `path`, which must hold each of `keys`; missing, empty, garbled or
    short of a key is an ArtifactError."""
    text = require(path).read_text()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise ArtifactError(f"{path}:{e.lineno}: not JSON ({e.msg})") from None
    if not isinstance(data, dict):
        raise ArtifactError(f"{path}: holds a {type(data).__name__}, not a JSON object")
    absent = [k for k in keys if k not in data]
    if absent:
        raise ArtifactError(f"{path}: no {', '.join(absent)}")
    return data


def target(path: Path) -> str:
    """The make target that writes `path` (its path relative to the repository)."""
    try:
        return str(Path(path).resolve().relative_to(BUILD.parent))
    except ValueError:
        return str(path)
