"""A kit that is not on this machine (the made-up name nokit) stops `make cell` at once with
an error naming the missing file, and creates nothing under PDK_ROOT."""
import os
import subprocess
import sys

from probefabric import ROOT, kit


def test_nokit():
    env = dict(os.environ, PDK="nokit")
    r = subprocess.run(["make", "-s", "cell", "CELL=inv_1"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert f"missing kit file: {kit.pdk_root()}/nokit/libs.tech/magic/sky130A.magicrc" in r.stderr, r.stderr
    assert not (kit.pdk_root() / "nokit").exists()


def test_unknown_cell():
    r = subprocess.run([sys.executable, "-m", "probefabric", "signoff", "nand9"], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 2 and "unknown cell 'nand9'" in r.stderr
