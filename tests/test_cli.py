import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT


def sizer(*words, env=None):
    return subprocess.run([sys.executable, "-m", "lenta_sizer.cli", *words], cwd=ROOT, capture_output=True, text=True,
                          env=env or os.environ | {"PYTHONPATH": str(ROOT)})


def installed(*words, cwd=ROOT):
    """The entry point that make installs, as a user runs it."""
    return subprocess.run([str(ROOT / ".venv/bin/lenta-sizer"), *words], cwd=cwd, capture_output=True, text=True,
                          env={key: value for key, value in os.environ.items() if key != "PYTHONPATH"})


def test_the_installed_hand_command_prints_first_sizes_and_the_hand_table_in_the_project(tmp_path):
    done = installed("hand", "--corner", "tt", "--samples", "0", "--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    # the hand model and the shipped sizes side by side: at N1 = 112 without R5 the hand model asks for j = 4, since the
    # input pair's gain halves without R5, and for 13 segments of R1
    assert "| resistor.r1_segments   |       13 |       14 |" in done.stdout
    assert "| amplifier.j            |        4 |       16 |" in done.stdout
    for words in ("Vref, eq. (1)", "A5(0), eq. (12)", "PSRR(0), eq. (3)", "node b pole", "Vref shift from leakage at 125 C",
                  "white noise of Vref"):
        assert any(line.startswith(f"| {words}") and line.count("|") == 6 for line in done.stdout.split("\n")), words
    assert "| sigma(Vref)" in done.stdout and "not run" in done.stdout
    noise = done.stdout.split("Terms of the white noise of Vref at tt")[1].strip().split("\n")
    assert [line.split("|")[1].strip() for line in noise[1:]] == ["T1", "T2", "T3", "T4", "R1", "R4", "R2", "Rx"]
    assert sum(line.endswith("largest") for line in noise) == 1


def test_the_installed_layout_command_prints_no_psutil_warning(tmp_path):
    done = installed("layout", "--out", str(tmp_path / "bandgap_core.gds"))
    assert done.returncode == 0, done.stderr
    assert "psutil" not in done.stdout + done.stderr and "412 units" in done.stdout


def test_hand_refuses_a_corner_that_is_not_in_the_table(tmp_path):
    done = sizer("hand", "--samples", "0", "--corner", "nocorner", "--folder", str(tmp_path))
    assert done.returncode == 1 and "has no corner nocorner" in done.stderr


def test_hand_fails_clearly_without_the_kit(tmp_path):
    done = sizer("hand", "--samples", "0", "--folder", str(tmp_path), env=os.environ | {"PYTHONPATH": str(ROOT), "PDK_ROOT": str(tmp_path)})
    assert done.returncode == 1 and "no such kit folder" in done.stderr


def test_netlist_refuses_an_unknown_cell(tmp_path):
    done = sizer("netlist", "--cell", "nocell", "--out", str(tmp_path / "x.spice"))
    assert done.returncode == 2 and "invalid choice: 'nocell'" in done.stderr


def test_the_installed_command_names_what_is_missing_outside_the_project(tmp_path):
    done = installed("hand", "--samples", "0", cwd=tmp_path)
    assert done.returncode == 1 and done.stderr == "lenta-sizer: sizes/bandgap.toml: no such sizes file\n"
    for folder in ("signoff", "sizes"):
        (tmp_path / folder).symlink_to(ROOT / folder)
    done = installed("hand", "--samples", "0", "--folder", str(tmp_path / "runs"), cwd=tmp_path)
    assert done.returncode == 1 and done.stderr.count("\n") == 1, done.stderr
    assert "benches/dc.sp" in done.stderr and "runs in the project's folder" in done.stderr


# SEARCH COMMANDS
def test_the_installed_rows_command_fails_on_garbled_sizes():
    done = installed("rows", "--sizes", "tests/cases/garbled_sizes.toml")
    assert done.returncode == 1 and "not a TOML file" in done.stderr and "Traceback" not in done.stderr


@pytest.mark.parametrize("words, message", [(["--counts", "96,x"], "is not a list of whole numbers"), (["--trials", "0"], "budget's trials"),
                                            (["--local", "-1"], "budget's local")])
def test_size_refuses_a_garbled_budget(words, message, tmp_path):
    done = sizer("size", "--folder", str(tmp_path), "--study", str(tmp_path / "study.db"), *words)
    assert done.returncode == 1 and message in done.stderr


def test_dr12_make_test_starts_no_search_and_make_size_does():
    test = subprocess.run(["make", "-n", "test"], cwd=ROOT, capture_output=True, text=True).stdout
    size = subprocess.run(["make", "-n", "size"], cwd=ROOT, capture_output=True, text=True).stdout
    assert "signoff run signoff/bandgap.toml" in test and not re.search(r"lenta_sizer.cli size\b", test)
    assert "lenta_sizer.cli size --out build/sizes/bandgap.toml" in size
