"""The one ngspice runner, and the one writer of a deck's model header.

Every deck goes through `deck()` (which writes the .lib/.temp/.include lines
from probefabric.kit) and `run()` (which writes it into its own run folder
beside a copy of the kit's spinit as .spiceinit and runs `ngspice -b` with
one thread).  Measurements come back as lines the deck's .control echoes:

    echo PF <name> <value> [<value> ...]

A measurement that ngspice could not make (e.g. "out of interval") comes
back as None.  A run that fails (non-zero exit, a fatal error, or no
end marker) raises SpiceError naming the deck.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

CORNERS = ("tt", "ss", "ff", "sf", "fs")
DONE = "PF_DONE"

# fatal ngspice messages (a failed `meas` is not fatal: it just gives no value)
_FATAL = (
    "Error on line",
    "could not find a valid modelname",
    "Simulation interrupted",
    "simulation(s) aborted",
    "Timestep too small",
    "unknown subckt",
    "Unknown subckt",
    "no such file",
    "Could not find include file",
    "Fatal error",
)


class SpiceError(Exception):
    pass


@dataclass
class SpiceResult:
    deck: Path
    log: Path
    records: list[list[str]] = field(default_factory=list)   # every PF line, tokens after "PF"

    @property
    def values(self) -> dict[str, float | None]:
        """name -> last value echoed under it (None when ngspice had no value)."""
        out: dict[str, float | None] = {}
        for rec in self.records:
            out[rec[0]] = _num(rec[1]) if len(rec) > 1 else None
        return out

    def rows(self, name: str) -> list[list[float | None]]:
        """Every PF line named `name`, as numbers (in echo order)."""
        return [[_num(t) for t in rec[1:]] for rec in self.records if rec[0] == name]


def _num(tok: str) -> float | None:
    try:
        return float(tok)
    except ValueError:
        return None


def fmt(x: float) -> str:
    """A number for a deck: plain, enough digits, no locale."""
    return f"{x:.6g}"


def deck(title: str, body: str, control: str, corner: str = "tt", temp: float = 25.0,
         includes: list[Path] | tuple = ()) -> str:
    """A whole deck: the model header (the only place that writes one), the
    circuit body and a .control block that ends with the done marker."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner '{corner}' (one of {', '.join(CORNERS)})")
    head = [f"* {title}",
            f".lib {kit.spice_lib()} {corner}",
            f".temp {fmt(temp)}"]
    head += [f".include {Path(p).resolve()}" for p in includes]
    # ngspice (OpenMP build) runs its device models on num_threads threads,
    # 2 unless set, whatever OMP_NUM_THREADS says: one thread per run.
    return "\n".join(head) + "\n" + body.rstrip() + "\n.control\nset num_threads=1\n" + control.rstrip() + \
        f"\necho {DONE}\n.endc\n.end\n"


def run(text: str, cwd: Path, name: str = "deck") -> SpiceResult:
    """Write `text` to <cwd>/<name>.sp, run ngspice -b there (one thread)."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    sp = cwd / f"{name}.sp"
    log = cwd / f"{name}.log"
    sp.write_text(text)
    shutil.copyfile(kit.spiceinit(), cwd / ".spiceinit")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    res = subprocess.run([kit.tool("ngspice"), "-b", sp.name], cwd=cwd, env=env,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = res.stdout + "\n" + res.stderr
    log.write_text(out)
    fatal = [f for f in _FATAL if f in out]
    if res.returncode != 0 or fatal or not re.search(rf"^{DONE}\s*$", out, re.M):
        why = f"exit {res.returncode}" + (f", {fatal[0]!r}" if fatal else "") + \
              ("" if DONE in out else ", no end marker")
        raise SpiceError(f"ngspice run of {sp} failed ({why}); see {log}:\n{out[-1500:]}")
    records = [l.split()[1:] for l in res.stdout.splitlines() if l.startswith("PF ")]
    return SpiceResult(sp, log, [r for r in records if r])


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """The port list of `.subckt <cell>` in a netlist (continuation lines joined)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SpiceError(f"{netlist} holds no .subckt {cell}")
    return [t for t in m.group(1).split() if "=" not in t]


def instance(name: str, cell: str, ports: list[str], conn: dict[str, str]) -> str:
    """An X line connecting the subcircuit's ports by name; a port not in
    `conn` is an error (nothing is left floating by accident)."""
    missing = [p for p in ports if p not in conn]
    if missing:
        raise SpiceError(f"instance {name} of {cell}: no connection for port(s) {', '.join(missing)}")
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"
