import copy
from pathlib import Path

import pytest

from lenta_sizer import sizes

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def shipped():
    """A fresh copy of the shipped sizes, free to change."""
    return copy.deepcopy(sizes.load(ROOT / "sizes/bandgap.toml"))
