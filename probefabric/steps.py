"""One sign-off step's outcome, as `make cell` prints it and the tests assert it."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import BUILD


@dataclass
class StepResult:
    step: str            # e.g. "drc.magic.row"
    ok: bool
    figure: str          # the measured figure, or why it failed

    def line(self) -> str:
        return f"{self.step:<28} {'PASS' if self.ok else 'FAIL'}  {self.figure}"


def run_dir(*parts: str) -> Path:
    """A fresh run folder of its own under build/run/ (one per step and cell)."""
    d = BUILD.joinpath("run", *parts)
    d.mkdir(parents=True, exist_ok=True)
    return d
