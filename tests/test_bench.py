import math
import re
import subprocess

import pytest

from lenta_sizer import sizes
from lenta_sizer.blocks.bandgap import hand

from conftest import ROOT

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
EMISSION = 1.018  # nf of the npn13G2 model at its 27 C reference


@pytest.fixture(scope="module")
def figures():
    """{corner: {figure: value}} of the core bench on the extracted core, without mismatch."""
    done = subprocess.run(["signoff", "sim", "signoff/bandgap.toml", "core", "--corner", "tt,ff_hot_high", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    found = {}
    for corner, values in re.findall(r"(?m)^core (\w+): (.*)$", done.stdout):
        found[corner] = {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", values)}
    assert set(found) == {"tt", "ff_hot_high"}, done.stdout + done.stderr
    return found


def test_leakage_of_node_b_at_125c_is_the_hand_value(figures):
    expected = hand.core(sizes.load(ROOT / "sizes/bandgap.toml"))["leak_b_na_125c"]
    assert figures["ff_hot_high"]["leak_b_na"] == pytest.approx(expected, rel=0.1)


def test_leakage_of_node_b_at_27c_is_under_1_pa_a_unit(figures):
    assert 0 < figures["tt"]["leak_b_na"] < 224 * 1e-3


def test_dvbe_at_27c_is_nf_vt_ln_8(figures):
    thermal = BOLTZMANN_OVER_CHARGE * 300.15
    assert figures["tt"]["dvbe_mv"] == pytest.approx(1e3 * EMISSION * thermal * math.log(8), rel=0.01)
    assert figures["tt"]["dvbe_vt"] == pytest.approx(figures["tt"]["dvbe_mv"] * 1e-3 / thermal, rel=1e-4)


def test_the_bench_forces_its_branch_current(figures):
    assert figures["tt"]["core_ua"] == pytest.approx(1.5, rel=0.01)
