"""Where the process kit and the tools are; a missing one is a clear error.

Every path into $PDK_ROOT goes through here, so a missing kit file is found
before any tool runs and is named in the error (see tests: test_nokit).
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path


class KitError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder holding sky130A")
    return Path(root)


def pdk() -> str:
    return os.environ.get("PDK", "sky130A")


def kit_file(rel: str) -> Path:
    """A file under $PDK_ROOT/$PDK; raises KitError naming it when it is missing."""
    p = pdk_root() / pdk() / rel
    if not p.exists():
        raise KitError(f"missing kit file: {p} (PDK_ROOT={pdk_root()}, PDK={pdk()})")
    return p


def magicrc() -> Path:
    return kit_file("libs.tech/magic/sky130A.magicrc")


def magic_tech() -> Path:
    return kit_file("libs.tech/magic/sky130A.tech")


def netgen_setup() -> Path:
    return kit_file("libs.tech/netgen/sky130A_setup.tcl")


def klayout_deck() -> Path:
    return kit_file("libs.tech/klayout/drc/sky130A_mr.drc")


def klayout_lydrc() -> Path:
    return kit_file("libs.tech/klayout/drc/sky130A.lydrc")


def spice_lib() -> Path:
    return kit_file("libs.tech/combined/sky130.lib.spice")


def spiceinit() -> Path:
    return kit_file("libs.tech/combined/spinit")


def hd_gds() -> Path:
    return kit_file("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")


def hd_spice() -> Path:
    return kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def hd_lib(corner: str = "tt_025C_1v80") -> Path:
    return kit_file(f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib")


def hd_cell(name: str, corner: str = "tt_025C_1v80"):
    """One cell group of the kit's Liberty (its area, pins, tables), parsed alone (the whole file is large)."""
    from liberty.parser import parse_liberty
    text = hd_lib(corner).read_text()
    start = text.index(f'cell ("{name}")')
    depth, i = 0, text.index("{", start)
    for i in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
    return parse_liberty('library ("hd") {\n' + text[start:i + 1] + "\n}\n").get_groups("cell")[0]


def check_kit() -> None:
    """Fail at once, naming the first missing file, before any step runs."""
    for f in (magicrc, magic_tech, netgen_setup, klayout_deck, klayout_lydrc, spice_lib, spiceinit):
        f()


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitError(f"missing tool: '{name}' is not on PATH")
    return path
