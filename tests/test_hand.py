import math

import pytest

from lenta_sizer import sizes, spec
from lenta_sizer.blocks.bandgap import hand

from conftest import ROOT


def test_dvbe_vt_sigma_equals_a_hand_calculation():
    # 1/96 + 1/192 = 3/192 = 1/64, whose root is 1/8
    assert hand.dvbe_vt_sigma(96, 192) == pytest.approx(0.1 / 8, rel=1e-12)
    assert hand.dvbe_vt_sigma(100, 200) == pytest.approx(0.1 * math.sqrt(0.015), rel=1e-12)


def test_hand_values_of_the_shipped_core():
    found = hand.core(sizes.load(ROOT / "sizes/bandgap.toml"))
    assert found["emitter_ratio"] == 8
    assert found["dvbe_vt"] == pytest.approx(2.0794, abs=1e-4)
    # 229 pA a four-emitter unit at 125 C, read off the model by simulation
    assert found["leak_b_na_125c"] == pytest.approx(224 * 0.229, rel=0.03)


def test_the_sigma_row_is_1_3_times_the_hand_value():
    _, rows = spec.load(ROOT / "signoff/bandgap.toml")
    found = hand.core(sizes.load(ROOT / "sizes/bandgap.toml"))
    # the limit is 1.3 times the hand value rounded down to four significant figures
    assert 0.999 * 1.3 * found["dvbe_vt_sigma"] < spec.named(rows, "core_dvbe_vt_sigma").max <= 1.3 * found["dvbe_vt_sigma"]


def test_the_dvbe_vt_rows_lie_within_3_percent_of_ln_8():
    _, rows = spec.load(ROOT / "signoff/bandgap.toml")
    for name in ("core_dvbe_vt", "core_dvbe_vt_hot"):
        row = spec.named(rows, name)
        assert 0.97 * math.log(8) <= row.min < 0.97 * math.log(8) + 1e-4
        assert 1.03 * math.log(8) - 1e-4 < row.max <= 1.03 * math.log(8)
