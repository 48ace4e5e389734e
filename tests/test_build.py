"""The Makefile as the library's build graph: each artifact is made once by one rule whose
prerequisites are the files it reads; a second `make` builds nothing; a change to one stick
file rebuilds that cell's artifacts and the library's, nothing else; a rule writes its
artifact atomically, and a step that cannot run writes nothing."""
import os
import re
import subprocess
import sys

import pytest

from probefabric import ROOT, artifacts, cells, cost, sim

CELLS = cells.names()
CENTRAL = [c for c in CELLS if cells.central(c)]


def _make(*args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True,
                          env=env, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def graph() -> dict[str, set[str]]:
    """{target: prerequisites} of every rule, from make's own database (make -p)."""
    r = _make("-pq", "-R", "stage-central")
    db = r.stdout
    assert "# Files" in db, r.stderr[-2000:]
    rules: dict[str, set[str]] = {}
    files = db[db.index("# Files"):]
    for block in files.split("\n\n"):
        lines = [l for l in block.splitlines() if l and not l.startswith("#")]
        if not lines or lines[0].startswith("\t"):
            continue
        m = re.match(r"^([^\s:=][^:=]*?)\s*&?:(?!=)\s*(.*)$", lines[0])
        if m and "%" not in m.group(1):
            prereqs = set(m.group(2).replace("|", " ").split())
            for t in m.group(1).split():
                rules.setdefault(t, set()).update(prereqs)
    assert any(t.endswith("/lvs.json") for t in rules), "make's database lists no lvs.json rule"
    return rules


def _dependents(graph: dict[str, set[str]], source: str) -> set[str]:
    """Every target that `source` reaches through the rules' prerequisites."""
    out, todo = set(), {source}
    while todo:
        s = todo.pop()
        for t, pre in graph.items():
            if s in pre and t not in out:
                out.add(t)
                todo.add(t)
    return out


def test_the_stage_just_built_is_up_to_date():
    """A second `make` right after the first builds nothing (make -q: exit 0)."""
    r = _make("-q", "stage-central")
    assert r.returncode == 0, f"make -q stage-central: exit {r.returncode}; run `make -n stage-central` to see why"


@pytest.mark.parametrize("cell", CELLS)
def test_a_stick_file_rebuilds_its_cell_and_the_library_only(graph, cell):
    """The artifacts a change to cells/<cell>/<cell>.stick reaches: that cell's, and the
    library's (DRC, Liberty, block, sign-off); the driver's extraction reaches every
    simulation that drives a cell's inputs through it too (the function verdicts, the VDD
    sweeps and the glitch tests)."""
    reached = {t for t in _dependents(graph, f"cells/{cell}/{cell}.stick") if t.startswith("build/")}
    assert f"build/cells/{cell}/{cell}_pex.spice" in reached and f"build/cells/{cell}/lvs.json" in reached
    others = {t for t in reached if t.startswith("build/cells/") and not t.startswith(f"build/cells/{cell}/")}
    if cell == sim.DRIVER:
        assert others and all(re.fullmatch(r"build/cells/\w+/(function|vddmin|glitch)_(tt|ss)\.json", t)
                              for t in others), sorted(others)
    else:
        assert others == set(), f"a change to {cell}.stick rebuilds other cells' artifacts: {sorted(others)}"
    library = reached - {t for t in reached if t.startswith("build/cells/")}
    assert library <= {"build/cells.mk", "build/signoff.txt", "build/block/report.json"} | \
        {t for t in library if t.startswith(("build/drc/", "build/lib/"))}, sorted(library)


@pytest.mark.parametrize("cell", CELLS)
def test_each_rule_names_what_it_reads(graph, cell):
    d = f"build/cells/{cell}"
    assert f"cells/{cell}/{cell}.stick" in graph[f"{d}/{cell}.gds"] == graph[f"{d}/{cell}.mag"]
    assert f"{d}/{cell}.mag" in graph[f"{d}/{cell}_lvs.spice"] and f"{d}/{cell}.mag" in graph[f"{d}/{cell}_pex.spice"]
    assert {f"{d}/{cell}_lvs.spice", f"{d}/{cell}_schematic.spice"} <= graph[f"{d}/lvs.json"]
    assert f"cells/{cell}/schematic.py" in graph[f"{d}/{cell}_schematic.spice"]
    assert {f"{d}/{cell}.gds", f"{d}/{cell}.mag"} <= graph[f"{d}/xor.json"]
    assert {f"cells/{cell}/{cell}.stick", f"cells/{cell}/{cell}.lef"} <= graph[f"{d}/lef.json"]
    drv = f"build/cells/{sim.DRIVER}/{sim.DRIVER}_pex.spice"
    for corner in (sim.CORNERS if sim.has_logic(cell) else ("tt",)):
        assert {f"{d}/{cell}_pex.spice", drv, f"cells/{cell}/{cell}.v"} <= graph[f"{d}/function_{corner}.json"]


def test_the_block_reads_every_cells_layout(graph):
    assert {f"build/cells/{c}/{c}.gds" for c in CELLS} <= graph["build/block/report.json"]


def test_the_central_stage_holds_the_central_cells_and_the_block(graph):
    stage = graph["stage-central"]
    assert "build/block/report.json" in stage
    assert {f"build/cells/{c}/lvs.json" for c in CENTRAL} <= stage
    assert not {f"build/cells/{c}/lvs.json" for c in CELLS if c not in CENTRAL} & stage


def test_an_interrupted_write_leaves_nothing(tmp_path):
    target = tmp_path / "a" / "x.json"

    def half(p):
        p.write_text('{"results": [')
        raise KeyboardInterrupt

    with pytest.raises(KeyboardInterrupt):
        artifacts.atomic_write(target, half)
    assert not target.exists() and list(target.parent.iterdir()) == []


def test_an_unknown_cell_is_named_and_nothing_written():
    r = subprocess.run([sys.executable, "-m", "probefabric", "views", "nand9"], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 2 and "unknown cell 'nand9'" in r.stderr, r.stderr
    assert not artifacts.cell_dir("nand9").exists()


def test_an_unknown_kit_stops_a_step_and_keeps_its_artifact():
    """PDK=nokit: the step names the missing kit file and leaves the built artifact as it was."""
    before = artifacts.require(artifacts.gds("inv_1")).stat().st_mtime_ns
    env = dict(os.environ, PDK="nokit")
    r = subprocess.run([sys.executable, "-m", "probefabric", "views", "inv_1"], cwd=ROOT, capture_output=True,
                       text=True, env=env)
    assert r.returncode == 2 and "missing kit file:" in r.stderr and "/nokit/" in r.stderr, r.stderr
    assert artifacts.gds("inv_1").stat().st_mtime_ns == before


@pytest.mark.parametrize("line", ["views inv_1\t0.3\tx\tok", "views inv_1\t0.3\t0.2", ""])
def test_a_cost_line_that_does_not_parse_is_named(tmp_path, line):
    f = tmp_path / "rules.tsv"
    f.write_text("views inv_1\t0.3\t0.2\tok\n" + line + "\n")
    with pytest.raises(ValueError, match=r"rules\.tsv:2: "):
        cost.read(f)


def test_the_cost_table_is_largest_first():
    rows = [("a", 1.0, 5.0, "ok"), ("b", 9.0, 7.0, "ok")]
    for order in (rows, rows[::-1]):
        lines = cost.table(order, "t").splitlines()
        assert lines[2].endswith("b") and lines[3].endswith("a") and "12.0" in lines[4], lines


def test_make_counts_the_cores_inside_its_own_recipes():
    """The Makefile exports OMP_NUM_THREADS=1 (one thread per ngspice run), which coreutils'
    nproc obeys: a sub-make (each of `make test`'s stages) must still count every core it
    may use, or its rules run one at a time."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = _make("-pq", "-R", "stage-other", env=env)
    (line,) = [l for l in r.stdout.splitlines() if l.startswith("NPROC :=")]
    assert line == f"NPROC := {artifacts.cores()}", line
