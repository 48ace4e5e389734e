"""Magic in batch: DRC (full style) and extraction, each in its own run folder.

Magic exits 0 after a script error and its `drc count` undercounts, so the
script prints its own markers and we read them; a missing marker is a failure.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from . import kit

Rect = tuple[float, float, float, float]


class MagicError(Exception):
    pass


def run(script: str, cwd: Path, name: str = "run") -> str:
    """Run a Tcl script in Magic with the kit's rc file; return stdout+stderr."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script + "\nputs PROBEFABRIC_DONE\nquit -noprompt\n")
    res = subprocess.run([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(tcl)],
                         cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = res.stdout + res.stderr
    (cwd / f"{name}.log").write_text(out)
    if "PROBEFABRIC_DONE" not in out or "Error parsing" in out:
        raise MagicError(f"Magic script {tcl} did not finish; see {cwd / (name + '.log')}:\n{out[-2000:]}")
    return out


def _load(src: Path, cwd: Path) -> str:
    """Read the layout into this run folder only: a GDS is read as is; .mag files
    (the top and its children beside it) are copied in, so that the .ext files
    Magic writes next to each cell stay in this run's folder."""
    src = Path(src).resolve()
    Path(cwd).mkdir(parents=True, exist_ok=True)
    if src.suffix == ".gds":
        return f"gds readonly true\ngds read {src}\n"
    for m in src.parent.glob("*.mag"):
        if m.parent.resolve() != Path(cwd).resolve():
            shutil.copyfile(m, Path(cwd) / m.name)
    return ""


def drc_boxes(src: Path, top: str, cwd: Path) -> list[tuple[str, Rect]]:
    """Magic drc(full) on a .mag (with its children beside it) or a GDS: one (rule text,
    box in um in `top`'s coordinates) per box of `drc listall why`, on a flattened copy of
    `top`, so that every error of the layout as drawn is listed in one cell."""
    body = f"""
load {top} -dereference
select top cell
expand
flatten -nolabels {top}_flat
load {top}_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
foreach {{msg boxes}} [drc listall why] {{ foreach b $boxes {{ puts "PFDRC {{$b}} $msg" }} }}
box values 0um 0um 1um 1um
puts "PFDRC_END [lindex [box values] 2]"
"""
    out = run(_load(src, cwd) + body, cwd, "drc")
    # a child Magic cannot read is left empty and checked as such: that checks nothing
    lost = sorted(set(re.findall(r"^Cell (\S+) (?:couldn't be read|is unavailable)", out, re.M)))
    if lost:
        raise MagicError(f"Magic DRC of {top}: cell(s) {', '.join(lost)} could not be read; see {cwd}/drc.log")
    # the boxes are in Magic's internal units, which it may rescale while reading a layout:
    # the script prints how many make 1 um
    end = re.search(r"^PFDRC_END (\d+)$", out, re.M)
    if not end or int(end.group(1)) <= 0:
        raise MagicError(f"Magic DRC of {top} printed no result; see {cwd}/drc.log")
    per_um = int(end.group(1))
    found = []
    for line in out.splitlines():
        if not line.startswith("PFDRC "):
            continue
        m = re.match(r"PFDRC \{(-?\d+) (-?\d+) (-?\d+) (-?\d+)\} (.+)$", line)
        if not m:
            raise MagicError(f"Magic DRC of {top}: unparsed line '{line}'; see {cwd}/drc.log")
        box = tuple(round(int(v) / per_um, 4) for v in m.group(1, 2, 3, 4))
        found.append((m.group(5).strip(), box))
    return found


def drc(src: Path, top: str, cwd: Path) -> dict[str, int]:
    """Magic drc(full) on a .mag (with its children beside it) or a GDS: {rule text: boxes}."""
    errors: dict[str, int] = {}
    for msg, _ in drc_boxes(src, top, cwd):
        errors[msg] = errors.get(msg, 0) + 1
    return errors


def rule_names(errors: dict[str, int]) -> set[str]:
    """The rule names Magic's DRC messages end with: 'li.3' of 'Local interconnect
    spacing < 0.17um (li.3)'.  A message with no trailing name keeps its full text."""
    names = set()
    for msg in errors:
        m = re.search(r"\(([^()]+)\)\s*$", msg)
        names.add(m.group(1) if m else msg)
    return names


def extract(src: Path, top: str, cwd: Path, parasitics: bool = False, devices: bool = True) -> Path:
    """Extract `top`: an LVS netlist, or with parasitics R and C for simulation."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    out = cwd / (f"{top}_pex.spice" if parasitics else f"{top}_lvs.spice")
    if parasitics and devices:
        body = f"""
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p {cwd} -o {out.name}
"""
    else:   # LVS netlist; with parasitics but no devices, coupling C only (extresist needs a device)
        cthresh = "ext2spice cthresh 0\n" if parasitics else ""
        body = f"""
extract do local
extract all
ext2spice lvs
{cthresh}ext2spice -p {cwd} -o {out.name}
"""
    script = _load(src, cwd) + f"load {top} -dereference\nselect top cell\n" + body
    run(script, cwd, "extract_pex" if parasitics else "extract")
    if not out.exists():
        raise MagicError(f"Magic wrote no netlist {out}; see {cwd}")
    return out


def write_gds(mag: Path, top: str, gds: Path, cwd: Path) -> Path:
    """Magic's own GDS of a .mag (used to prove our .mag equals our GDS)."""
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    if Path(gds).exists():
        Path(gds).unlink()
    run(_load(mag, cwd) + f"load {top} -dereference\ngds write {Path(gds).resolve()}\n", cwd, "gds")
    if not Path(gds).exists():
        raise MagicError(f"Magic wrote no {gds}; see {cwd}/gds.log")
    return Path(gds)
