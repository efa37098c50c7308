import copy
import shutil
import subprocess
from pathlib import Path

import pytest

from lenta_sizer import runner, sizes
from lenta_sizer.blocks.bandgap import simulate

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "signoff/bandgap.toml"


def planted(patch, folder, *build):
    """A copy of the project in folder with a fault patch of tests/faults applied and its build, if any, run."""
    copied = folder / "project"
    shutil.copytree(ROOT, copied, symlinks=True, ignore=shutil.ignore_patterns(".git", "build", ".venv", "__pycache__", ".pytest_cache"))
    (copied / ".venv").symlink_to(ROOT / ".venv")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests/faults" / patch)], cwd=copied, check=True, capture_output=True)
    if build:
        subprocess.run(["make", *build], cwd=copied, check=True, capture_output=True)
    return copied


@pytest.fixture(scope="session")
def netlists():
    """The rendered netlists of the shipped sizes."""
    return simulate.rendered(sizes.load(ROOT / "sizes/bandgap.toml"), "sizes/bandgap.toml")


@pytest.fixture(scope="session")
def typical():
    return runner.corner(CONFIG, "tt")


@pytest.fixture
def shipped():
    """A fresh copy of the shipped sizes, free to change."""
    return copy.deepcopy(sizes.load(ROOT / "sizes/bandgap.toml"))
