import math

import pytest

from lenta_sizer import spec

from conftest import CASES, ROOT


@pytest.fixture(scope="module")
def rows():
    return spec.load(ROOT / "signoff/bandgap.toml")[1]


@pytest.mark.parametrize("name", ["core_dvbe_vt", "core_dvbe_vt_hot"])
@pytest.mark.parametrize("value, met", [(2.01, False), (2.0170, False), (2.0171, True), (math.log(8), True),
                                        (2.1418, True), (2.1419, False), (2.15, False)])
def test_dvbe_vt_rows_just_past_each_side(rows, name, value, met):
    assert spec.named(rows, name).within(value) is met


@pytest.mark.parametrize("value, met", [(0.0, True), (0.01157, True), (0.01504, True), (0.01505, False)])
def test_sigma_row_just_past_its_limit(rows, value, met):
    assert spec.named(rows, "core_dvbe_vt_sigma").within(value) is met


def test_the_two_dvbe_vt_rows_hold_one_limit_at_every_corner(rows):
    corners = [corner["name"] for corner in spec.load(ROOT / "signoff/bandgap.toml")[0]]
    cold, hot = spec.named(rows, "core_dvbe_vt"), spec.named(rows, "core_dvbe_vt_hot")
    assert (cold.min, cold.max) == (hot.min, hot.max)
    assert sorted(cold.corners + hot.corners) == sorted(corners) and not set(cold.corners) & set(hot.corners)


def test_the_sigma_row_runs_40_samples_at_every_corner(rows):
    corners = [corner["name"] for corner in spec.load(ROOT / "signoff/bandgap.toml")[0]]
    row = spec.named(rows, "core_dvbe_vt_sigma")
    assert (row.statistic, row.samples, sorted(row.corners)) == ("sigma", 40, sorted(corners))


@pytest.mark.parametrize("value", [math.nan, "2.1", None, True])
def test_a_value_that_is_no_number_fails(rows, value):
    with pytest.raises(spec.SpecError, match="not a number"):
        spec.named(rows, "core_dvbe_vt").within(value)


def test_an_unknown_key_fails():
    with pytest.raises(spec.SpecError, match="unknown key maximum"):
        spec.load(CASES / "row_unknown_key.toml")


def test_a_garbled_file_fails():
    with pytest.raises(spec.SpecError, match="not a TOML file"):
        spec.load(CASES / "row_garbled.toml")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no such file"):
        spec.load(tmp_path / "bandgap.toml")


def test_every_locked_row_is_read(rows):
    assert {row.name for row in rows} >= {"iq", "tc", "psrr_100hz", "vref_sigma", "settle_1us", "settle_1ms", "started_1us",
                                          "started_1ms", "area", "vce_max", "psrr_10khz", "line_reg", "vdd_min"}
    assert spec.named(rows, "iq").at == {"vdd": 3.3}
    assert spec.named(rows, "psrr_10khz").stretch
