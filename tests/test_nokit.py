"""A missing kit stops `make cell` at once with an error naming the missing file."""
import os
import subprocess
import sys

from probefabric import ROOT


def test_nokit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    r = subprocess.run(["make", "-s", "cell", "CELL=inv_1"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert f"missing kit file: {tmp_path}/sky130A/libs.tech/magic/sky130A.magicrc" in r.stderr
    assert not (tmp_path / "sky130A").exists()


def test_unknown_cell():
    r = subprocess.run([sys.executable, "-m", "probefabric", "cell", "nand9"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and "unknown cell 'nand9'" in r.stderr
