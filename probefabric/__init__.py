"""probefabric: a SKY130 standard-cell library on its own 7-track template."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
BUILD = ROOT / "build"
