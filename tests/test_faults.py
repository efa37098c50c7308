import os
import re
import subprocess

import pytest

from conftest import ROOT, planted

FAULTS = ROOT / "tests/faults"


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    """A copy of the project with the emitter-ratio fault planted and the netlist and layout rebuilt."""
    return planted("emitter_ratio_one.patch", tmp_path_factory.mktemp("fault"), "netlist", "layout")


def test_the_patch_says_that_it_is_a_deliberate_test_bug():
    assert (FAULTS / "emitter_ratio_one.patch").read_text().startswith("Deliberate test bug")


def test_the_fault_reaches_the_netlist_and_the_layout(faulted):
    netlist = (faulted / "build/cells/bandgap_core.spice").read_text()
    assert "Emitter ratio 1." in netlist
    assert len(re.findall(r"(?m)^XT2_\d+ b c1 e2 gnd npn13G2 Nx=1$", netlist)) == 112
    assert (faulted / "build/gds/bandgap_core.gds").stat().st_mtime > (faulted / "sizes/bandgap.toml").stat().st_mtime


def test_the_faulted_copy_still_passes_lvs(faulted):
    done = subprocess.run(["signoff", "run", "signoff/bandgap.toml", "--only", "lvs", "-v"], cwd=faulted, capture_output=True, text=True)
    assert re.search(r"(?m)^PASS\s+lvs", done.stdout), done.stdout
    assert re.search(r"pass bandgap_core: \d+ devices and 5 ports match", done.stdout), done.stdout


def _reducer_tests(project):
    return subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_reducer.py"],
                          cwd=project, env=os.environ | {"PYTHONPATH": str(project)}, capture_output=True, text=True)


def test_the_reducer_patch_says_that_it_is_a_deliberate_test_bug():
    assert (FAULTS / "reducer_swapped.patch").read_text().startswith("Deliberate test bug")


def test_the_reducer_tests_pass_without_the_fault():
    done = _reducer_tests(ROOT)
    assert done.returncode == 0, done.stdout
    assert re.search(r"^\d+ passed in ", done.stdout.splitlines()[-1]), done.stdout


def test_the_reducer_tests_fail_with_min_and_max_exchanged(tmp_path):
    done = _reducer_tests(planted("reducer_swapped.patch", tmp_path))
    assert done.returncode == 1, done.stdout
    assert re.search(r"^\d+ failed, \d+ passed in ", done.stdout.splitlines()[-1]), done.stdout
