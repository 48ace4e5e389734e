"""What each make rule and each test file cost: wall time and CPU seconds, children included.

Every build step (`python -m probefabric <step> ...`) appends one row for itself to
build/cost/rules.tsv, and each pytest run one row per test file to build/cost/tests.tsv;
`python -m probefabric cost` prints both, largest CPU first, with the totals.  CPU seconds
are user + system time of the process and of every child it waited for (Magic, netgen,
KLayout, ngspice, OpenROAD), from os.times().  A row is one short append, so rules run side
by side by `make -j` do not interleave within a line.
"""
from __future__ import annotations

import os
import time
from pathlib import Path

from . import BUILD

RULES = BUILD / "cost" / "rules.tsv"
TESTS = BUILD / "cost" / "tests.tsv"


def cpu_seconds() -> float:
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def process_wall_seconds() -> float:
    """Seconds since this process started (Linux: /proc), imports included."""
    start_ticks = float(Path("/proc/self/stat").read_text().rsplit(")", 1)[1].split()[19])
    uptime = float(Path("/proc/uptime").read_text().split()[0])
    return uptime - start_ticks / os.sysconf("SC_CLK_TCK")


class Meter:
    """Wall and CPU seconds since it was made; from_start: since the process started."""

    def __init__(self, from_start: bool = False):
        self.wall0 = time.monotonic() - (process_wall_seconds() if from_start else 0.0)
        self.cpu0 = 0.0 if from_start else cpu_seconds()

    def read(self) -> tuple[float, float]:
        return time.monotonic() - self.wall0, cpu_seconds() - self.cpu0


def append(path: Path, what: str, wall: float, cpu: float, status: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    line = f"{what.replace(chr(9), ' ')}\t{wall:.1f}\t{cpu:.1f}\t{status}\n"
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, line.encode())
    finally:
        os.close(fd)


def read(path: Path) -> list[tuple[str, float, float, str]]:
    """The rows of a cost file; a line that does not parse is named, never skipped."""
    rows = []
    if not path.exists():
        return rows
    for n, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split("\t")
        try:
            what, wall, cpu, status = parts
            rows.append((what, float(wall), float(cpu), status))
        except ValueError:
            raise ValueError(f"{path}:{n}: not 'what<TAB>wall<TAB>cpu<TAB>status': {line!r}") from None
    return rows


def table(rows: list[tuple[str, float, float, str]], title: str) -> str:
    rows = sorted(rows, key=lambda r: -r[2])
    out = [f"{title}: {len(rows)} rows, largest CPU first", f"{'CPU s':>9} {'wall s':>9}  status  what"]
    out += [f"{cpu:9.1f} {wall:9.1f}  {status:<6}  {what}" for what, wall, cpu, status in rows]
    out.append(f"{sum(r[2] for r in rows):9.1f} {sum(r[1] for r in rows):9.1f}  total (wall summed; rules and "
               f"test files ran side by side)")
    return "\n".join(out)


def report() -> str:
    return table(read(RULES), "make rules") + "\n\n" + table(read(TESTS), "test files")
