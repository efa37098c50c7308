import math

import pytest

from lenta_sizer import spec
from lenta_sizer.reducer import Judgement, Point, ReducerError, combinations, is_flag, judge, key, margin, points, score, worst

from conftest import CONFIG

CORNERS = [corner["name"] for corner in spec.load(CONFIG)[0]]
ROWS = spec.load(CONFIG)[1]


def row(**entry):
    return spec.row({"name": "figure", "figure": "bench.figure"} | entry, "test")


def everywhere(one, value, corners=CORNERS):
    """The same reading at every point of a row."""
    return {(key(one), point): [value] for point in points(one, corners)}


def two_corners(one, tt, ss):
    return {(key(one), Point("tt")): tt, (key(one), Point("ss_cold_low")): ss}


# LEAST AND GREATEST
@pytest.mark.parametrize("tt, ss", [(2.0, 3.0), (3.0, 2.0)])
def test_a_min_row_is_decided_by_its_least_value(tt, ss):
    one = row(min=1.0, unit="V")
    found = worst(one, two_corners(one, [tt], [ss]), ["tt", "ss_cold_low"])
    least_corner = "tt" if tt < ss else "ss_cold_low"
    greatest_corner = "ss_cold_low" if tt < ss else "tt"
    assert found.least == 2.0 and found.least_at == Point(least_corner)
    assert found.greatest == 3.0 and found.greatest_at == Point(greatest_corner)
    judgement = judge([one], two_corners(one, [tt], [ss]), ["tt", "ss_cold_low"])[0]
    assert (judgement.value, judgement.at, judgement.margin) == (2.0, Point(least_corner), 1.0)


@pytest.mark.parametrize("tt, ss", [(2.0, 3.0), (3.0, 2.0)])
def test_a_max_row_is_decided_by_its_greatest_value(tt, ss):
    one = row(max=4.0)
    judgement = judge([one], two_corners(one, [tt], [ss]), ["tt", "ss_cold_low"])[0]
    assert judgement.value == 3.0
    assert judgement.at == Point("ss_cold_low" if tt < ss else "tt")
    assert judgement.margin == pytest.approx(0.25)


@pytest.mark.parametrize("values", [[2.0, 3.0], [3.0, 2.0]])
def test_every_value_printed_at_one_point_counts(values):
    one = row(min=1.0)
    found = worst(one, two_corners(one, values, [2.5]), ["tt", "ss_cold_low"])
    assert (found.least, found.least_at, found.greatest, found.greatest_at) == (2.0, Point("tt"), 3.0, Point("tt"))


def test_a_tie_is_read_at_the_first_point():
    one = row(min=1.0)
    found = worst(one, two_corners(one, [2.0], [2.0]), ["tt", "ss_cold_low"])
    assert found.least_at == found.greatest_at == Point("tt")


@pytest.mark.parametrize("low, high, value, at", [(3.0, 11.0, 3.0, "tt"), (2.8, 11.8, 11.8, "ss_cold_low")])
def test_a_two_sided_row_is_decided_by_the_side_with_less_margin(low, high, value, at):
    one = row(min=2.5, max=12.0)
    judgement = judge([one], two_corners(one, [low], [high]), ["tt", "ss_cold_low"])[0]
    assert (judgement.value, judgement.at) == (value, Point(at))
    assert judgement.margin == pytest.approx(min(low - 2.5, 12.0 - high) / 4.75)


# LIMITS
@pytest.mark.parametrize("value, met", [(69.99, False), (70.0, True), (70.01, True)])
def test_a_min_row_just_past_and_at_its_limit(value, met):
    psrr = spec.named(ROWS, "psrr_100hz")
    judgement = judge([psrr], everywhere(psrr, value), CORNERS)[0]
    assert judgement.met is met
    assert judgement.margin == pytest.approx((value - 70.0) / 70.0)
    assert (judgement.margin < 0) is not met


@pytest.mark.parametrize("value, met", [(9.99, True), (10.0, True), (10.01, False)])
def test_a_max_row_just_past_and_at_its_limit(value, met):
    iq = spec.named(ROWS, "iq")
    judgement = judge([iq], everywhere(iq, value), CORNERS)[0]
    assert judgement.met is met
    assert judgement.margin == pytest.approx((10.0 - value) / 10.0)
    assert (judgement.margin < 0) is not met


@pytest.mark.parametrize("value, met, expected", [(2.49, False, -0.01 / 4.75), (2.5, True, 0.0), (2.51, True, 0.01 / 4.75),
                                                  (11.99, True, 0.01 / 4.75), (12.0, True, 0.0), (12.01, False, -0.01 / 4.75)])
def test_a_two_sided_row_just_past_and_at_each_limit(value, met, expected):
    core = spec.named(ROWS, "core_ua")
    judgement = judge([core], everywhere(core, value), CORNERS)[0]
    assert judgement.met is met
    assert judgement.margin == pytest.approx(expected, abs=1e-12)


def test_a_limit_of_zero_is_scaled_by_one():
    one = row(min=0.0, unit="V")
    found = worst(one, everywhere(one, -0.25), CORNERS)
    assert margin(one, found) == pytest.approx(-0.25)


@pytest.mark.parametrize("low, high", [(5.0, 5.0), (6.0, 5.0)])
def test_a_two_sided_row_without_a_window_fails(low, high):
    one = row(min=low, max=high)
    with pytest.raises(ReducerError, match="not below max"):
        judge([one], everywhere(one, 5.0), CORNERS)


# CONDITIONS AND CORNERS
def test_the_iq_row_reads_only_its_supply():
    iq = spec.named(ROWS, "iq")
    readings = everywhere(iq, 9.0) | {(key(iq), Point(corner)): [20.0] for corner in CORNERS}
    judgement = judge([iq], readings, CORNERS)[0]
    assert judgement.met and judgement.value == 9.0
    assert judgement.at == Point("tt", (("vdd", 3.3),))


def test_the_iq_row_fails_without_a_reading_at_its_supply():
    iq = spec.named(ROWS, "iq")
    with pytest.raises(ReducerError, match=r"row iq: no dc.iq_ua at tt \(vdd = 3.3\)"):
        judge([iq], {(key(iq), Point(corner)): [9.0] for corner in CORNERS}, CORNERS)


def test_conditions_are_sorted_by_name():
    assert combinations(spec.named(ROWS, "vce_max")) == [(("temp", 125), ("vdd", 3.6))]
    assert combinations(spec.named(ROWS, "tc")) == [()]
    assert combinations(row(min=1.0, at={"vdd": [2.7, 3.6], "cload": "0p"})) == [(("cload", "0p"), ("vdd", 2.7)), (("cload", "0p"), ("vdd", 3.6))]


@pytest.mark.parametrize("zero, ten", [(60.0, 50.0), (50.0, 60.0)])
def test_the_phase_margin_is_the_least_over_both_loads(zero, ten):
    pm = spec.named(ROWS, "pm")
    readings = everywhere(pm, 70.0)
    readings[(key(pm), Point("ss_cold_low", (("cload", "0p"),)))] = [zero]
    readings[(key(pm), Point("ss_cold_low", (("cload", "10p"),)))] = [ten]
    judgement = judge([pm], readings, CORNERS)[0]
    assert judgement.value == 50.0
    assert judgement.at == Point("ss_cold_low", (("cload", "10p" if ten < zero else "0p"),))
    assert judgement.margin == pytest.approx(5.0 / 45.0)


def test_the_phase_margin_needs_both_loads():
    pm = spec.named(ROWS, "pm")
    readings = everywhere(pm, 70.0)
    del readings[(key(pm), Point("ff_hot_low", (("cload", "10p"),)))]
    with pytest.raises(ReducerError, match=r"row pm: no loop.pm_deg at ff_hot_low \(cload = 10p\)"):
        judge([pm], readings, CORNERS)


def test_a_row_reads_only_its_own_corners():
    dvbe = spec.named(ROWS, "core_dvbe_vt")
    readings = everywhere(dvbe, math.log(8), CORNERS) | {(key(dvbe), Point("ff_hot_high")): [2.148]}
    assert [point.corner for point in points(dvbe, CORNERS)] == ["tt", "ss_cold_low", "sf_res_low", "fs_res_high"]
    assert judge([dvbe], readings, CORNERS)[0].met


def test_a_row_without_corners_reads_every_corner_in_order():
    assert [point.corner for point in points(spec.named(ROWS, "tc"), CORNERS)] == CORNERS


def test_a_statistic_row_reads_its_statistic():
    sigma = spec.named(ROWS, "vref_sigma")
    assert key(sigma) == "dc.vref_mv:sigma" and key(spec.named(ROWS, "tc")) == "tempco.tc_ppm"
    readings = everywhere(sigma, 1.0) | {("dc.vref_mv", Point(corner)): [9.0] for corner in CORNERS}
    assert judge([sigma], readings, CORNERS)[0].value == 1.0
    with pytest.raises(ReducerError, match="no dc.vref_mv:sigma at tt"):
        judge([sigma], {("dc.vref_mv", Point(corner)): [1.0] for corner in CORNERS}, CORNERS)


# ROWS THAT GATE NOTHING
def test_a_failing_stretch_row_gates_nothing():
    iq, psrr = spec.named(ROWS, "iq"), spec.named(ROWS, "psrr_10khz")
    judgements = judge([iq, psrr], everywhere(iq, 8.0) | everywhere(psrr, 40.0), CORNERS)
    assert judgements[1].met is False and judgements[1].margin == pytest.approx(-0.2)
    assert judgements[1].gates is False and judgements[0].gates is True
    assert score(judgements) == pytest.approx(0.2)


def test_a_stretch_row_without_readings_is_not_run():
    iq, psrr = spec.named(ROWS, "iq"), spec.named(ROWS, "psrr_10khz")
    judgements = judge([iq, psrr], everywhere(iq, 8.0), CORNERS)
    assert judgements[1] == Judgement(psrr, None, None, None, False)
    assert (judgements[1].value, judgements[1].at) == (None, None)
    assert score(judgements) == pytest.approx(0.2)


def test_a_stretch_row_with_some_readings_fails():
    psrr = spec.named(ROWS, "psrr_10khz")
    with pytest.raises(ReducerError, match="row psrr_10khz: no psrr.psrr_10khz_db at ss_cold_low"):
        judge([psrr], {(key(psrr), Point("tt")): [60.0]}, CORNERS)


def test_an_out_of_reach_row_gates_nothing():
    iq, hot = spec.named(ROWS, "iq"), spec.named(ROWS, "core_dvbe_vt_hot")
    judgements = judge([iq, hot], everywhere(iq, 8.0) | everywhere(hot, 2.148), CORNERS)
    assert judgements[1].met is False and judgements[1].gates is False
    assert score(judgements) == pytest.approx(0.2)
    assert judge([hot], {}, CORNERS)[0].worst is None


# FLAG ROWS
def test_flag_rows():
    assert is_flag(spec.named(ROWS, "started_1us")) and is_flag(spec.named(ROWS, "started_1ms"))
    assert not is_flag(spec.named(ROWS, "psrr_100hz")) and not is_flag(row(min=1.0, unit="V")) and not is_flag(row(min=1.0, max=2.0))


def test_a_met_flag_row_has_no_margin_and_leaves_the_score():
    iq, started = spec.named(ROWS, "iq"), spec.named(ROWS, "started_1us")
    judgements = judge([iq, started], everywhere(iq, 8.0) | everywhere(started, 1.0), CORNERS)
    assert judgements[1].met is True and judgements[1].margin is None
    assert score(judgements) == pytest.approx(0.2)


def test_a_failed_flag_row_sets_the_score():
    iq, started = spec.named(ROWS, "iq"), spec.named(ROWS, "started_1us")
    readings = everywhere(iq, 8.0) | everywhere(started, 1.0) | {(key(started), Point("ff_hot_low")): [0.0]}
    judgements = judge([iq, started], readings, CORNERS)
    assert judgements[1].met is False and judgements[1].margin == -1.0
    assert judgements[1].at == Point("ff_hot_low")
    assert score(judgements) == -1.0


# MISSING AND GARBLED READINGS
def test_a_missing_corner_fails():
    tc = spec.named(ROWS, "tc")
    readings = everywhere(tc, 20.0)
    del readings[(key(tc), Point("sf_res_low"))]
    with pytest.raises(ReducerError, match="row tc: no tempco.tc_ppm at sf_res_low"):
        judge([tc], readings, CORNERS)


@pytest.mark.parametrize("found", [[], 20.0, None])
def test_a_point_without_a_list_of_values_fails(found):
    tc = spec.named(ROWS, "tc")
    readings = everywhere(tc, 20.0) | {(key(tc), Point("ff_hot_high")): found}
    with pytest.raises(ReducerError, match="row tc: .* at ff_hot_high"):
        worst(tc, readings, CORNERS)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1.2", True, None])
def test_a_garbled_value_fails(value):
    tc = spec.named(ROWS, "tc")
    readings = everywhere(tc, 20.0) | {(key(tc), Point("fs_res_high")): [20.0, value]}
    with pytest.raises(ReducerError, match="row tc: tempco.tc_ppm at fs_res_high is .*, not a finite number"):
        worst(tc, readings, CORNERS)


@pytest.mark.parametrize("at, says", [({"cload": []}, "empty list"), ({"vdd": {"low": 2.7}}, "not a value"),
                                      ({"vdd": [[2.7]]}, "not a value"), (3.3, "not a table")])
def test_a_garbled_condition_fails(at, says):
    with pytest.raises(ReducerError, match=says):
        combinations(row(min=1.0, at=at))


def test_an_unknown_corner_fails():
    one = row(min=1.0, corners=["tt", "nocorner"])
    with pytest.raises(ReducerError, match="unknown corner nocorner"):
        points(one, CORNERS)


def test_a_row_without_any_corner_fails():
    with pytest.raises(ReducerError, match="has no corner"):
        worst(row(min=1.0), {}, [])


# SCORE
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_score_is_the_least_margin_of_the_gating_rows(order):
    iq, tc = spec.named(ROWS, "iq"), spec.named(ROWS, "tc")
    judgements = judge([iq, tc], everywhere(iq, 9.0) | everywhere(tc, 25.0), CORNERS)
    assert score([judgements[i] for i in order]) == pytest.approx(0.1)


def test_a_score_without_a_gating_margin_fails():
    started, psrr = spec.named(ROWS, "started_1us"), spec.named(ROWS, "psrr_10khz")
    judgements = judge([started, psrr], everywhere(started, 1.0) | everywhere(psrr, 60.0), CORNERS)
    with pytest.raises(ReducerError, match="no gating row has a margin"):
        score(judgements)
    with pytest.raises(ReducerError, match="no gating row has a margin"):
        score([])


def test_a_score_with_a_gating_row_not_run_fails():
    iq, tc = spec.named(ROWS, "iq"), spec.named(ROWS, "tc")
    judgements = judge([iq], everywhere(iq, 9.0), CORNERS) + [Judgement(tc, None, None, None, True)]
    with pytest.raises(ReducerError, match="row tc gates the score but was not run"):
        score(judgements)
