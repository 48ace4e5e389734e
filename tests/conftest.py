import os
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from probefabric import artifacts, cells, sim

os.environ.setdefault("OMP_NUM_THREADS", "1")

# Independent tool runs of one fixture go side by side, each in its own run folder
# and each ngspice run on one thread: one per core this process may use (`nproc`, so
# taskset is honoured), at most 8 (at least 2).
WORKERS = max(2, min(8, artifacts.cores()))


def parallel(fn, items, workers: int = WORKERS, keep_errors: bool = False) -> dict:
    """{item: fn(item)} with the calls run concurrently (they are subprocess-bound);
    the first exception is raised, or with keep_errors each item's exception is its value
    (so that one cell's failure fails only that cell's tests)."""
    items = list(items)

    def call(item):
        try:
            return fn(item)
        except Exception as e:          # noqa: BLE001 - handed to the test of that item
            if not keep_errors:
                raise
            return e
    with ThreadPoolExecutor(max_workers=min(workers, len(items)) or 1) as ex:
        return dict(zip(items, ex.map(call, items)))


def ok(value):
    """A parallel(keep_errors=True) value, or that item's exception raised."""
    if isinstance(value, Exception):
        raise value
    return value


# The library's cells with logic (a function check and a VDD sweep), and among them the
# flip-flops (an [ff] group in cell.toml) and the combinational ones; each in the library's
# order (cells.names: cell.toml's `order`, then the name), which the tests run them in.
LOGIC_CELLS = [c for c in cells.names() if sim.has_logic(c)]
FF_CELLS = [c for c in LOGIC_CELLS if sim.flip_flop(c)]
COMBINATIONAL_CELLS = [c for c in LOGIC_CELLS if c not in FF_CELLS]


@pytest.fixture
def damaged(tmp_path, monkeypatch):
    """damaged(cell, old, new): a copy of the cell's stick file with one edit, used
    in place of the real one for the rest of the test.  The edit must apply."""
    def make(cell: str, old: str, new: str) -> Path:
        text = cells.stick_path(cell).read_text()
        assert text.count(old) == 1, f"damage '{old}' does not apply to {cell}.stick"
        path = tmp_path / f"{cell}.stick"
        path.write_text(text.replace(old, new))
        real = cells.stick_path
        monkeypatch.setattr(cells, "stick_path", lambda n: path if n == cell else real(n))
        return path
    return make


# --- the time of each test file, printed at the end of the run ----------------------------
_FILE_SECONDS: dict[str, float] = defaultdict(float)
_START = time.monotonic()


def pytest_runtest_logreport(report):
    _FILE_SECONDS[report.nodeid.split("::")[0]] += report.duration


@pytest.hookimpl(trylast=True)
def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("time per test file (setup + call + teardown)")
    for f, s in _FILE_SECONDS.items():          # in the order the files ran
        tr.write_line(f"{s:8.1f} s  {f}")
    tr.write_line(f"{sum(_FILE_SECONDS.values()):8.1f} s  all files; {time.monotonic() - _START:.1f} s wall")
