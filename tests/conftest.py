import os
from pathlib import Path

import pytest

from probefabric import cells

os.environ.setdefault("OMP_NUM_THREADS", "1")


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
