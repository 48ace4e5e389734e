import os
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from probefabric import artifacts, cells, cost, sim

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


# --- CI's stages, in the specification's order --------------------------------------------
# `make test` runs pytest once per stage (--stage), after making that stage's artifacts:
#   central  every test of the central cells (cell.toml `central`) and every test that names
#            no cell, but the Liberty's: their sign-off, the routed block, the damaged copies;
#   liberty  the Liberty files and what reads them (the sequential cells' arcs, the benches
#            that re-measure them, the Verilog delays, the flip-flop table);
#   other    every test of a cell that is not central.
# A test belongs to the cells its parameters name; naming a central cell puts it with them.
STAGES = ("central", "liberty", "other")
LIBERTY_FILES = {"test_liberty.py", "test_bench.py", "test_verilog.py", "test_fftable.py",
                 "test_fftable_bench.py"}
CELL_NAMES = set(cells.names())
CENTRAL = {c for c in CELL_NAMES if cells.central(c)}


def pytest_addoption(parser):
    parser.addoption("--stage", choices=STAGES + ("all",), default="all",
                     help="run one of CI's stages (make test runs them in order)")


def _named_cells(value) -> set[str]:
    if isinstance(value, str):
        return {value} & CELL_NAMES
    if isinstance(value, (tuple, list)):
        return set().union(*(_named_cells(v) for v in value)) if value else set()
    return set()


def stage_of(item) -> str:
    spec = getattr(item, "callspec", None)
    named = set().union(*(_named_cells(v) for v in spec.params.values())) if spec else set()
    if named and not named & CENTRAL:
        return "other"
    return "liberty" if item.path.name in LIBERTY_FILES else "central"


def pytest_collection_modifyitems(config, items):
    stage = config.getoption("--stage")
    if stage == "all":
        return
    keep = [i for i in items if stage_of(i) == stage]
    config.hook.pytest_deselected(items=[i for i in items if stage_of(i) != stage])
    items[:] = keep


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


# --- the cost of each test file: wall and CPU seconds (children included) ------------------
_FILE_COST: dict[str, list[float]] = defaultdict(lambda: [0.0, 0.0])
_START = time.monotonic()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    meter = cost.Meter()
    yield
    wall, cpu = meter.read()
    c = _FILE_COST[item.nodeid.split("::")[0]]
    c[0] += wall
    c[1] += cpu


@pytest.hookimpl(trylast=True)
def pytest_terminal_summary(terminalreporter, exitstatus, config):
    tr = terminalreporter
    stage = config.getoption("--stage")
    tr.section(f"cost per test file, stage {stage} (setup + call + teardown)")
    for f, (wall, cpu) in _FILE_COST.items():          # in the order the files ran
        tr.write_line(f"{wall:8.1f} s wall {cpu:8.1f} s CPU  {f}")
        cost.append(cost.TESTS, f"{f} [{stage}]", wall, cpu, f"exit {int(exitstatus)}")
    tr.write_line(f"{sum(c[0] for c in _FILE_COST.values()):8.1f} s wall {sum(c[1] for c in _FILE_COST.values()):8.1f}"
                  f" s CPU  all files; {time.monotonic() - _START:.1f} s wall")
