import os
import subprocess
import sys

from conftest import ROOT


def sizer(*words, env=None):
    return subprocess.run([sys.executable, "-m", "lenta_sizer.cli", *words], cwd=ROOT, capture_output=True, text=True,
                          env=env or os.environ | {"PYTHONPATH": str(ROOT)})


def test_hand_prints_first_sizes_and_the_hand_table(tmp_path):
    done = sizer("hand", "--samples", "0", "--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "| resistor.r1_segments   |       14 |       14 |" in done.stdout
    for words in ("Vref, eq. (1)", "A5(0), eq. (12)", "PSRR(0), eq. (3)", "node b pole", "Vref shift from leakage at 125 C"):
        assert any(line.startswith(f"| {words}") and line.count("|") == 6 for line in done.stdout.split("\n")), words
    assert "| sigma(Vref)" in done.stdout and "not run" in done.stdout


def test_hand_refuses_a_corner_that_is_not_in_the_table(tmp_path):
    done = sizer("hand", "--samples", "0", "--corner", "nocorner", "--folder", str(tmp_path))
    assert done.returncode == 1 and "has no corner nocorner" in done.stderr


def test_hand_fails_clearly_without_the_kit(tmp_path):
    done = sizer("hand", "--samples", "0", "--folder", str(tmp_path), env=os.environ | {"PYTHONPATH": str(ROOT), "PDK_ROOT": str(tmp_path)})
    assert done.returncode == 1 and "no such kit folder" in done.stderr


def test_netlist_refuses_an_unknown_cell(tmp_path):
    done = sizer("netlist", "--cell", "nocell", "--out", str(tmp_path / "x.spice"))
    assert done.returncode == 2 and "invalid choice: 'nocell'" in done.stderr
