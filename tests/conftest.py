import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pytest


@pytest.fixture(autouse=True)
def flash8_ladder(monkeypatch):
    """The benches read flash8's ladder from its netlist, which a fresh clone has not built."""
    from scripts import comp_bench
    monkeypatch.setattr(comp_bench, "FLASH8_SCHEMATIC", Path(__file__).parent / "cases" / "flash8_ladder.spice")
