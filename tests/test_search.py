import dataclasses
import itertools
import json
import math
import time
import types
from pathlib import Path

import pytest

from lenta_sizer import optimiser, reducer, runner, session, sizes, spec
from lenta_sizer.blocks.bandgap import floorplan, netlist, search, simulate

from conftest import CASES, CONFIG, ROOT

SMALL = CASES / "search/two_corners.toml"
ONE = CASES / "search/one_corner.toml"
HUNG = CASES / "search/loop_at_tt_hung.toml"


@pytest.fixture(scope="module")
def rows():
    return spec.load(CONFIG)[1]


@pytest.fixture(scope="module")
def corners():
    return list(runner.corners(CONFIG).values())


# RUNS AT THE CONDITIONS OF THE ROWS
def test_each_row_is_read_at_the_conditions_of_its_at_key(rows, corners):
    found = search.runs(rows, corners, search.BENCHES)
    hot = found["ff_hot_high"]
    assert hot[search.Run("dc", 3.3, 125.0, ())] == [("dc.iq_ua", reducer.Point("ff_hot_high", (("vdd", 3.3),)))]
    assert hot[search.Run("dc", 3.6, 125.0, ())] == [("dc.core_ua", reducer.Point("ff_hot_high")),
                                                     ("dc.vce_max_v", reducer.Point("ff_hot_high", (("temp", 125), ("vdd", 3.6))))]
    typical = found["tt"]
    assert typical[search.Run("dc", 3.3, 27.0, ())] == [("dc.core_ua", reducer.Point("tt")), ("dc.iq_ua", reducer.Point("tt", (("vdd", 3.3),)))]
    assert typical[search.Run("dc", 3.6, 125.0, ())] == [("dc.vce_max_v", reducer.Point("tt", (("temp", 125), ("vdd", 3.6))))]
    assert [run.params for run in typical if run.bench == "loop"] == [(("cload", "0p"),), (("cload", "10p"),)]
    assert sorted({run.bench for one in found.values() for run in one}) == ["dc", "loop", "psrr", "tempco"]


def test_a_statistic_row_takes_no_run_and_the_startup_bench_runs_only_when_asked(rows, corners):
    found = search.runs(rows, corners, search.BENCHES)
    assert not [served for one in found.values() for served in one.values() if any(figure == "dc.vref_mv" for figure, _ in served)]
    late = search.runs(rows, corners, search.SCREENED)
    assert {run.bench for one in late.values() for run in one} == {"startup"}


def test_a_run_sets_its_condition_from_any_state():
    lines = search.Run("loop", 3.6, 125.0, (("cload", "10p"),)).before({"cload": "0p", "node_z": "{vdd-0.7}"})
    assert lines == ["alterparam cload=10p", "alterparam node_z={vdd-0.7}", "alterparam vdd=3.6", "reset"]


def test_each_bench_at_each_temperature_of_a_corner_has_a_session_of_its_own(small):
    one, _, _ = small
    benches = ["dc", "loop", "psrr", "startup", "tempco"]
    assert sorted(one.sessions) == sorted([("ss_cold_low", -40.0, bench) for bench in benches] + [("ss_cold_low", 125.0, "dc")]
                                          + [("tt", 27.0, bench) for bench in benches] + [("tt", 125.0, "dc")])
    assert ".temp 125" in one.sessions["tt", 125.0, "dc"].text and ".temp 27" in one.sessions["tt", 27.0, "dc"].text
    assert [len(runs) for _, key, runs in search.places(one, one.runs) if key[:2] == ("tt", 125.0)] == [1]


def test_each_bench_of_the_search_keeps_its_own_deck(small):
    one, _, _ = small
    for name, deck in one.decks.benches.items():
        own, body = session.split(simulate.bench(name), name)
        assert deck.body == body and deck.text.endswith(own.partition("\n")[2])
    assert one.decks.benches["loop"].defaults == {**{f"node_{net}": value for net, value in (
        ("vref", "1.03"), ("n", "0.96"), ("a", "0.57"), ("b", "0.57"), ("c1", "0.515"), ("e2", "0"), ("out", "2.0"),
        ("z", "{vdd-0.7}"), ("s2", "{vdd}"), ("p", "0"), ("q", "{vdd}"))}}
    assert one.decks.benches["dc"].defaults == {}


# SEARCH SPACE
def split_of(found_sizes, r2, r5, length, rz=0, rz_length=40.0):
    found_sizes["resistor"].update(r2_segments=r2, r5_segments=r5, r2_length=length, rz_segments=rz, rz_length=rz_length)
    return found_sizes


def as_before(found_sizes):
    """The resistors of the equal split as they shipped until 2026-12-26, on which the hand counts below are made."""
    split_of(found_sizes, 2, 2, 20.58)["resistor"]["r1_length"] = 42.27
    return found_sizes


def test_the_gain_of_the_equal_split_and_r1_back_from_it(shipped):
    # (14 x 42.27 + 2 x 2 x 28.58) / ((2 + 2) x 20.58)
    as_before(shipped)
    assert search.gain(shipped) == pytest.approx((14 * 42.27 + 4 * 28.58) / (4 * 20.58), rel=1e-12)
    values = search.space_values(shipped)
    assert values["gain"] == pytest.approx(8.5775, abs=1e-4) and values["ptat_squares"] == pytest.approx(4 * 20.58, rel=1e-12)
    assert search.sized(shipped, values)["resistor.r1_length"] == pytest.approx(42.27, rel=1e-12)
    assert search.sized(shipped, values)["resistor.r2_length"] == pytest.approx(20.58, rel=1e-12)
    assert set(search.sized(shipped, values)) == set(search.sized_keys(shipped))


@pytest.mark.parametrize("r2, r5, length, squares", [(4, 0, 20.0, 4 * 20.0), (6, 2, 10.0, (6 + 2) * 10.0), (2, 2, 19.0, (2 + 2) * 19.0)])
def test_the_gain_at_a_split_against_a_hand_count_of_squares(shipped, r2, r5, length, squares):
    # R1 and R4 of 14 segments of 42.27 squares, Rx of 2 of 28.58, and R5 of R2's segment
    split_of(as_before(shipped), r2, r5, length)
    assert search.ptat_squares(shipped) == pytest.approx(squares, rel=1e-12)
    assert search.gain(shipped) == pytest.approx((14 * 42.27 + 2 * 2 * 28.58) / squares, rel=1e-12)


def test_the_gain_counts_r2_and_r5_at_their_own_width(shipped):
    # R5 takes R2's width, 2 um, so 6 + 2 segments of 10 um are 40 squares
    split_of(as_before(shipped), 6, 2, 10.0)["resistor"]["r2_width"] = 2.0
    assert search.gain(shipped) == pytest.approx((14 * 42.27 + 2 * 2 * 28.58) / 40.0, rel=1e-12)


def test_a_higher_gain_at_more_ptat_squares_gives_r1_by_hand(shipped):
    values = search.space_values(shipped) | {"gain": 9.0, "ptat_squares": 80.0}
    found = search.sized(shipped, values)
    assert found["resistor.r2_length"] == pytest.approx(20.0, rel=1e-12)
    assert found["resistor.r1_length"] == pytest.approx((9.0 * 80.0 - 4 * 28.58) / 14, rel=1e-12)


def test_the_gain_gives_r1_at_an_unequal_split(shipped):
    split_of(shipped, 6, 2, 10.0)
    found = search.sized(shipped, search.space_values(shipped) | {"gain": 8.5, "ptat_squares": 84.0})
    # 84 squares over 6 + 2 segments, and R1 from 8.5 x 84 squares less two Rx over 14 segments
    assert found["resistor.r2_length"] == pytest.approx(10.5, rel=1e-12)
    assert found["resistor.r1_length"] == pytest.approx((8.5 * 84.0 - 2 * 2 * 28.58) / 14, rel=1e-12)
    assert search.gain(search.candidate(shipped, found)) == pytest.approx(8.5, rel=1e-12)


def test_a_point_may_give_the_segment_of_r2_in_place_of_its_squares(shipped):
    split_of(shipped, 4, 0, 20.58)
    found = search.sized(shipped, {"gain": 9.0, "resistor.r2_length": 20.0})
    assert found["resistor.r1_length"] == pytest.approx((9.0 * 4 * 20.0 - 4 * 28.58) / 14, rel=1e-12)


def test_sizes_outside_the_space_fail(shipped):
    shipped["amplifier"]["m1_w"] = 40.0
    with pytest.raises(search.SearchError, match="outside the search space"):
        search.space_values(shipped)


@pytest.mark.parametrize("rz", [0, 4])
def test_every_continuous_size_reaches_a_device(shipped, rz):
    split_of(shipped, 4, 0, 20.58, rz, 93.2)
    keys = search.sized_keys(shipped)
    assert ("resistor.rz_length" in keys) == bool(rz)
    found = [text for one in netlist.instances(shipped, symbols=keys) for _, text in one.parameters if text.startswith("{")]
    assert {text[1:-1] for text in found} == {netlist.symbol(key) for key in keys}
    text = netlist.bandgap(shipped, "x", symbols=keys)
    assert "XR1_1 n r1_1 gnd rppd w=1u l={size_resistor_r1_length}" in text
    assert ("XRz_1 out rz_1 gnd rppd w=1u l={size_resistor_rz_length}" in text) == bool(rz)


def test_the_space_has_rz_only_with_rz():
    assert search.space() == search.SPACE and "resistor.rz_length" not in search.SPACE.keys()
    assert "resistor.r2_length" not in search.SPACE.keys() and "ptat_squares" in search.SPACE.keys()
    with_rz = search.space(93.2)
    assert with_rz.keys() == search.SPACE.keys() + ["resistor.rz_length"]
    assert with_rz.dimensions[-1] == optimiser.Dimension("resistor.rz_length", 62.13, 139.8, log=True)


def test_the_ptat_box_of_todays_split_is_todays_box_of_r2(shipped):
    dimension = search.SPACE.dimensions[search.SPACE.keys().index("ptat_squares")]
    # 17 um to 23 um segments at 2 + 2 of 1 um
    assert (dimension.low, dimension.high) == (4 * 17.0, 4 * 23.0)
    for length, inside in ((16.99, False), (17.0, True), (23.0, True), (23.01, False)):
        # R1 keeps the gain at 8.5
        shipped["resistor"].update(r2_length=length, r1_length=(8.5 * 4 * length - 4 * 28.58) / 14)
        if inside:
            search.space_values(shipped)
        else:
            with pytest.raises(search.SearchError, match="ptat_squares .* is outside 68 to 92"):
                search.space_values(shipped)


def test_a_study_of_one_combination_refuses_the_space_of_another(tmp_path):
    search.opened(tmp_path / "study.db", "a/n1_112_r2_2_r5_2_rz_0/tpe", search.space())
    search.opened(tmp_path / "study.db", "a/n1_112_r2_2_r5_2_rz_0/tpe", search.space())
    with pytest.raises(search.SearchError, match="of another search space"):
        search.opened(tmp_path / "study.db", "a/n1_112_r2_2_r5_2_rz_0/tpe", search.space(93.2))
    search.opened(tmp_path / "study.db", "a/n1_112_r2_2_r5_2_rz_4/tpe", search.space(93.2))
    with pytest.raises(search.SearchError, match="of another search space"):
        search.opened(tmp_path / "study.db", "a/n1_112_r2_2_r5_2_rz_4/tpe", search.space(90.0))


def test_written_sizes_lie_on_the_grid():
    assert search.rounded({"a": 40.054999, "b": 8.0049}) == {"a": 40.05, "b": 8.0}


@pytest.mark.parametrize("field, value", [("trials", 0), ("local", -1), ("starts", 0), ("trials", 2.5), ("local", True)])
def test_a_budget_that_is_no_count_fails(field, value):
    with pytest.raises(search.SearchError, match=f"budget's {field}"):
        search.Budget(**{field: value})


def test_the_start_sizes(rows, corners, shipped):
    hand = search.start_sizes(rows, shipped, corners, "hand")
    # at N1 = 112 and the file's j = 16 the hand model asks for Rx of 28.21 um and seven units of Cc; the start keeps
    # the file's counts, j and Rx and takes the hand gain of 8.7627 with the hand R2 (left to choose j, the hand model
    # takes j = 20 and R2 segments of 19.98 um)
    assert hand["resistor"]["r2_length"] == pytest.approx(19.36) and search.gain(hand) == pytest.approx(8.7627, abs=1e-4)
    assert hand["resistor"]["r1_length"] == pytest.approx((8.762654959 * 4 * 19.36 - 4 * 28.58) / 14, rel=1e-8)
    assert (hand["resistor"]["r1_segments"], hand["resistor"]["rx_length"], hand["amplifier"]["cc_units"]) == (14, 28.58, 6)
    assert search.start_sizes(rows, shipped, corners, "sizes") == shipped
    with pytest.raises(search.SearchError, match="none of hand, sizes, random"):
        search.start_sizes(rows, shipped, corners, "nostart")


# COUNTS
def test_the_shipped_count_draws_in_its_shipped_clusters(shipped):
    assert search.with_count(shipped, 112)["core"] == shipped["core"]
    bigger = search.with_count(shipped, 128)["core"]
    assert bigger["t2_units"] == 256 and bigger["t2_emitters"] == 4
    assert floorplan.core(search.with_count(shipped, 128)).ratio == 8


def test_a_count_that_does_not_draw_fails(shipped, monkeypatch):
    with pytest.raises(floorplan.DrawError, match="each of the eight T2 clusters"):
        search.with_count(shipped, 98)

    def refuse(*_):
        raise floorplan.DrawError("refused")
    monkeypatch.setattr(floorplan, "core", refuse)
    with pytest.raises(floorplan.DrawError, match="can't be drawn in any cluster shape"):
        search.with_count(shipped, 112)


def test_a_combination_is_named_by_its_counts(shipped):
    count = search.Count(112, split_of(shipped, 4, 0, 20.58, 4, 93.2), Path("n1_112"), "", 1.0, "xdut.xcore.x7")
    assert count.name == "n1_112_r2_4_r5_0_rz_4" and count.words == "N1 = 112, R2:R5 = 4:0, Rz of 4 segments"
    count = search.Count(96, split_of(shipped, 2, 2, 20.58), Path("n1_96"), "", 1.0, "xdut.xcore.x7")
    assert count.name == "n1_96_r2_2_r5_2_rz_0" and count.words == "N1 = 96, R2:R5 = 2:2, no Rz"


def test_the_splits_and_counts_of_rz_of_the_options():
    assert search.given_splits("4:0,2:2") == [(4, 0), (2, 2)]
    assert search.given_splits("2:2, 4:0") == [(2, 2), (4, 0)]
    # a total stands for every split of it that the row draws, 3:1 and 5:3 being both odd
    assert search.given_splits("4") == [(4, 0), (2, 2)]
    assert search.given_splits("8,6:2") == [(8, 0), (6, 2), (4, 4)]
    assert search.given_rz("0,4") == [0, 4] and search.given_rz("4,0,4") == [4, 0]


@pytest.mark.parametrize("text, message", [("3:1", "both odd"), ("2:2,1:3", "at most as many segments as R2"), ("2:4", "at most as many"),
                                           ("0:0", "at least 1"), ("2:x", "neither R2:R5"), ("2:2:2", "neither R2:R5"), ("", "neither R2:R5"),
                                           ("-2:2", "neither R2:R5"), ("0", "draws no split of 0")])
def test_a_split_that_the_row_refuses_or_a_garbled_one_fails(text, message):
    with pytest.raises(search.SearchError, match=message):
        search.given_splits(text)


@pytest.mark.parametrize("text", ["-1", "x", "0,", "", "4.0"])
def test_garbled_counts_of_rz_fail(text):
    with pytest.raises(search.SearchError, match="not a list of whole numbers of at least 0"):
        search.given_rz(text)


def test_a_split_keeps_r2_and_r5_in_squares_and_rz_keeps_its_squares(shipped):
    split_of(shipped, 2, 2, 20.58, 4, 93.2)
    wider = search.at_counts(shipped, (6, 2), 2)
    assert (wider["resistor"]["r2_segments"], wider["resistor"]["r5_segments"], wider["resistor"]["rz_segments"]) == (6, 2, 2)
    assert wider["resistor"]["r2_length"] == pytest.approx(20.58 * 4 / 8, rel=1e-12) and wider["resistor"]["rz_length"] == pytest.approx(186.4, rel=1e-12)
    assert search.gain(wider) == pytest.approx(search.gain(shipped), rel=1e-12)
    assert search.at_counts(shipped, (2, 2), 4) == shipped and search.at_counts(shipped, (4, 0), 0)["resistor"]["rz_length"] == 93.2
    with pytest.raises(search.SearchError, match=r"the split R2:R5 = 3:1 can't be searched: .*both odd"):
        search.at_counts(shipped, (3, 1), 0)


def test_a_combination_with_rz_takes_the_hand_rz_in_its_space(rows, corners, shipped, monkeypatch):
    monkeypatch.setattr(search, "rz_first", lambda rows, found_sizes, corners: 25.0 * 4 / found_sizes["resistor"]["rz_segments"])
    found, space = search.combined(rows, corners, shipped, (4, 0), 0)
    assert space == search.SPACE and found["resistor"]["rz_segments"] == 0
    found, space = search.combined(rows, corners, shipped, (4, 0), 4)
    assert found["resistor"]["rz_length"] == 25.0 and space == search.space(25.0)
    assert search.space_values(found, space)["resistor.rz_length"] == 25.0
    # a sizes start keeps the resistance of the sizes' Rz, and the hand start takes the hand model's
    split_of(shipped, 2, 2, 20.58, 2, 30.0)
    assert search.combined(rows, corners, shipped, (2, 2), 4, "sizes")[0]["resistor"]["rz_length"] == 15.0
    assert search.combined(rows, corners, shipped, (2, 2), 4, "hand")[0]["resistor"]["rz_length"] == 25.0


def test_the_hand_model_gives_the_first_size_of_rz(rows, corners, shipped):
    # the hand model's first sizes hold resistor.rz_length where Rz has segments
    split_of(shipped, 4, 0, 20.58, 4, 93.2)
    assert search.rz_first(rows, shipped, corners) > 0


def test_one_t2_unit_of_an_extracted_core():
    text = ".subckt bandgap_core a b c1 e2 gnd\nX0 c1 a gnd gnd npn13g2 nx=1\nX7 b__2 c1 e2 gnd npn13g2 nx=4\nX8 b c1 e2 gnd npn13g2 nx=4\n.ends\n"
    assert search.t2_unit(text) == "xdut.xcore.x7"
    with pytest.raises(search.SearchError, match="no npn13G2 from b to e2"):
        search.t2_unit(text.replace("c1 e2", "c1 gnd"))


def test_a_bench_that_copies_another_rx_segment_fails(shipped):
    shipped["resistor"]["rx_length"] = 30.0
    with pytest.raises(search.SearchError, match=r"benches/dc.sp sets rx_length = 28.58u, but the sizes give resistor.rx_length = 30.0"):
        search.held(shipped, {"dc": simulate.bench("dc")})


# AREA
def test_the_planned_area_of_the_equal_split_by_hand(shipped):
    as_before(shipped)
    core = 29897.2575
    pair = (math.sqrt((10 * 5.8 + 0.5) * (6 * 6.21 + 0.5)) + 2 * 2.8) ** 2
    resistors = 30 * 44.27 * 2 + 6 * 22.58 * 2 + 4 * 30.58 * 2
    # M1 of 10.88/1.51, eleven PMOS units of 5.22/8.21 (M3, M6, M2, M17), ten NMOS units of 2.37/5.34, M18 and four
    # 1/1 devices, each with 1 um of diffusion around it, twice for wells and ties
    mos = 2 * (12.88 * 3.51 + 11 * 7.22 * 10.21 + 10 * 4.37 * 7.34 + 2.5 * 22 + 4 * 3 * 3)
    assert search.area(shipped, core) == pytest.approx((core + pair + resistors + mos + 25.8 ** 2) * 1.15, rel=1e-9)


def test_the_planned_area_of_an_unequal_split_with_rz_by_hand(shipped):
    core = 29897.2575
    plain = search.area(as_before(shipped), core)
    split_of(shipped, 6, 2, 10.29, 4, 93.2)
    # one PTAT row of 6 + 2 segments and two dummies of 10.29 um, and a row of Rz of 4 segments and two dummies,
    # where the shipped sizes have one row of 2 + 2 segments and two dummies of 20.58 um
    ptat = (6 + 2 + 2) * 12.29 * 2 - (2 + 2 + 2) * 22.58 * 2
    rz = (4 + 2) * 95.2 * 2
    assert search.area(shipped, core) - plain == pytest.approx((ptat + rz) * 1.15, rel=1e-9)
    shipped["resistor"]["rz_segments"] = 0
    assert search.area(shipped, core) - plain == pytest.approx(ptat * 1.15, rel=1e-9)


def test_cc_counts_only_where_it_reaches_past_the_core(shipped):
    small = search.area(shipped, 23810.472)
    shipped["amplifier"]["cc_side"] = 70.0
    assert search.area(shipped, 23810.472) - small == pytest.approx((6 * 4900 - 23810.472) * 1.15, rel=1e-9)


# THE SIZES FILE
def test_the_written_sizes_file_keeps_its_lines_and_comments(shipped):
    text = (ROOT / "sizes/bandgap.toml").read_text()
    written = search.candidate(search.with_count(shipped, 112), {"resistor.r1_length": 41.23, "amplifier.m1_w": 9.5})
    found = search.sizes_text(text, written, ["Written by a test"])
    assert found.startswith("# Written by a test\n")
    assert "r1_length = 41.23" in found and "m1_w = 9.5" in found and "t1_cluster = [7, 16]" in found and "t1_units = 112" in found
    header = len(list(itertools.takewhile(lambda line: line.startswith("#"), text.split("\n"))))
    assert [line for line in found.split("\n") if line.startswith("#")][1:] == [line for line in text.split("\n") if line.startswith("#")][header:]


def test_the_written_sizes_file_carries_the_split_and_rz(shipped):
    text = (ROOT / "sizes/bandgap.toml").read_text()
    written = search.candidate(search.at_counts(shipped, (4, 0), 4), {"resistor.r2_length": 20.6, "resistor.rz_length": 93.2})
    found = search.sizes_text(text, written, ["Written by a test"])
    for line in ("r2_segments = 4", "r5_segments = 0", "r2_length = 20.6", "rz_segments = 4", "rz_length = 93.2"):
        assert f"\n{line}\n" in found, line


def test_a_size_without_a_line_of_its_own_fails():
    text = "# sizes\n[a]\nx = 1\ny = {z = 2}\n"
    assert search.sizes_text(text, {"a": {"x": 3, "y": {"z": 2}}}, ["new"]) == "# new\n[a]\nx = 3\ny = {z = 2}\n"
    with pytest.raises(search.SearchError, match="no line of its own for a.y.z"):
        search.sizes_text(text, {"a": {"x": 1, "y": {"z": 3}}}, ["new"])
    with pytest.raises(search.SearchError, match="other keys"):
        search.sizes_text(text, {"a": {"x": 1, "y": {"z": 2}, "w": 1}}, ["new"])


# SIMULATIONS
@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """The core at 112 units drawn and extracted, and the problem of the small table with its sessions."""
    folder = tmp_path_factory.mktemp("search")
    found = sizes.load(ROOT / "sizes/bandgap.toml")
    count = search.prepare(found, 112, folder / "n1_112", CONFIG)
    one = search.problem(spec.load(SMALL)[1], list(runner.corners(SMALL).values()), count, folder / "run")
    yield one, found, folder
    one.close()


def test_the_search_deck_reads_back_every_size(small):
    one, found, _ = small
    assert set(one.decks.probes) == {netlist.symbol(key) for key in search.sized_keys(found)}
    values = {key: sizes.value(found, key) * 1.01 for key in search.sized_keys(found)}
    moved = one.sessions["tt", 27.0, "psrr"].change({netlist.symbol(key): f"{value:.12g}u" for key, value in values.items()})
    assert moved[netlist.symbol("resistor.r1_length")] == pytest.approx(sizes.value(found, "resistor.r1_length") * 1e-6 * 1.01, rel=1e-9)
    assert moved[netlist.symbol("amplifier.cc_side")] == pytest.approx(35 * 1.01, rel=1e-9)


def test_the_search_deck_of_a_split_with_rz_reads_back_rz(small, typical, tmp_path):
    one, found, _ = small
    with_rz = search.at_counts(found, (4, 0), 4)
    with_rz["resistor"]["rz_length"] = 93.2
    count = dataclasses.replace(one.count, sizes=with_rz)
    decks = search.search_decks(count, tmp_path / "deck")
    symbol = netlist.symbol("resistor.rz_length")
    assert decks.probes[symbol] == "@n.xdut.xrz_1.nr1[l]" and decks.params[symbol] == "93.2u"
    assert set(decks.probes) == {netlist.symbol(key) for key in search.sized_keys(count.sizes)}
    alone = session.Session(decks.benches["psrr"].text, typical, tmp_path / "psrr", params=decks.params, probes=decks.probes)
    try:
        moved = alone.change({symbol: "95u", netlist.symbol("resistor.r2_length"): "20u"})
    finally:
        alone.close()
    assert moved[symbol] == pytest.approx(95e-6, rel=1e-9) and moved[netlist.symbol("resistor.r2_length")] == pytest.approx(20e-6, rel=1e-9)
    without = search.search_decks(dataclasses.replace(one.count, sizes=search.at_counts(found, (4, 0), 0)), tmp_path / "without")
    assert symbol not in without.probes and symbol not in without.params


def test_a_candidate_is_read_at_every_point_of_every_row_and_agrees_with_batch_decks(small, tmp_path):
    one, found, _ = small
    values = search.sized_values(found)
    sessions = search.evaluate(one, values)
    batch = search.evaluate(one, values, bare=tmp_path / "bare")
    assert not sessions.screened and not batch.screened
    for mine, theirs in zip(sessions.judgements, batch.judgements):
        assert (mine.row.name, mine.at) == (theirs.row.name, theirs.at)
        if mine.worst is not None:
            # a settling time moves with the time steps of its transient, by 0.7 ns in one run
            close = pytest.approx(theirs.value, abs=0.01) if mine.row.figure.startswith("startup.settle") else pytest.approx(theirs.value, rel=1e-6, abs=1e-9)
            assert mine.value == close, mine.row.name
    by_name = {judgement.row.name: judgement for judgement in sessions.judgements}
    assert by_name["iq"].at.at == (("vdd", 3.3),) and by_name["iq"].at.corner in ("tt", "ss_cold_low")
    assert by_name["vce_max"].at.at == (("temp", 125), ("vdd", 3.6))
    assert by_name["psrr_10khz"].gates is False and by_name["started_1us"].margin is None
    assert sessions.met and sessions.score == pytest.approx(reducer.score(sessions.judgements))


def test_the_search_reads_the_dc_bench_as_its_own_deck_does(small, tmp_path):
    one, found, _ = small
    corner = runner.corner(SMALL, "ss_cold_low")
    readings, _ = search.measure(one, search.sized_values(found), {"ss_cold_low": one.runs["ss_cold_low"], "tt": {}})
    cells = simulate.Netlists(one.count.core, netlist.render("bandgap", found, "x")).includes(tmp_path / "cells")
    alone = simulate.run(simulate.bench_deck("dc", cells), corner, tmp_path / "dc")
    at_3v3 = simulate.run(simulate.bench_deck("dc", cells), dataclasses.replace(corner, vdd=3.3), tmp_path / "dc_3v3")
    assert readings["dc.core_ua", reducer.Point("ss_cold_low")] == [pytest.approx(alone.value("core_ua"), rel=1e-5)]
    assert readings["dc.iq_ua", reducer.Point("ss_cold_low", (("vdd", 3.3),))] == [pytest.approx(at_3v3.value("iq_ua"), rel=1e-5)]


def test_a_candidate_under_the_incumbent_skips_the_startup_bench(small):
    one, found, _ = small
    evaluation = search.evaluate(one, search.sized_values(found), incumbent=10.0)
    assert evaluation.screened and not evaluation.met
    assert {judgement.row.name for judgement in evaluation.judgements} == {row.name for row in one.rows if not row.figure.startswith("startup.")}


def test_a_size_that_reaches_no_device_fails_the_candidate(small):
    one, found, _ = small
    typical = one.sessions["tt", 27.0, "psrr"]
    kept = dict(typical.probes)
    typical.close()
    # R1's size read back from a segment of R2, which it does not reach
    typical.probes[netlist.symbol("resistor.r1_length")] = "@n.xdut.xr2_1.nr1[l]"
    try:
        with pytest.raises(optimiser.EvaluationError, match=r"alterparam of size_resistor_r1_length moved no device value"):
            search.evaluate(one, search.sized_values(found) | {"resistor.r1_length": 41.0}, incumbent=10.0)
    finally:
        typical.close()
        typical.probes = kept


def test_a_short_search_writes_sizes_and_resumes_without_new_evaluations(small, tmp_path):
    _, _, folder = small
    budget = search.Budget(trials=2, local=2, starts=1)
    # from the equal split without Rz: the box of Rz follows the hand model at the rows of the table, and that of the
    # one-corner table leaves out the shipped Rz
    equal = tmp_path / "equal_split.toml"
    equal.write_text(search.sizes_text((ROOT / "sizes/bandgap.toml").read_text(), as_before(sizes.load(ROOT / "sizes/bandgap.toml")),
                                       ["The equal split of a test"]))
    arguments = dict(config=ONE, sizes_path=equal, folder=folder, study_path=tmp_path / "study.db", budget=budget,
                     seed=3, counts=[112], start="sizes", show=None, cells=CONFIG, with_samples=False)
    first = search.size(**arguments)
    again = search.size(**arguments)
    assert first.evaluations == again.evaluations == 4
    assert again.sizes == first.sizes and again.after.score == pytest.approx(first.after.score)
    assert first.before.met and first.after.score >= first.before.score - 1e-3
    assert first.first_met == {"sizes_seed_3/n1_112_r2_2_r5_2_rz_0/tpe": 1}


def test_each_session_that_ends_is_told_with_its_bench_and_corner(small):
    one, found, _ = small
    lines = []
    search.measure(one, search.sized_values(found), {"tt": one.runs["tt"], "ss_cold_low": {}}, lines.append)
    sessions = len({key for key in one.sessions if key[0] == "tt" and key[2] != "startup"})
    assert len(lines) == sessions and lines[-1].endswith(f"({sessions} of {sessions} sessions)")
    assert any(line.startswith("loop bench at tt done (") for line in lines)
    assert any(line.startswith("dc bench at tt, 125 C done (") for line in lines)


# THE CASE OF A SEARCH THAT HUNG
def hung_loop(small):
    one, found, _ = small
    runs = {"tt": {run: served for run, served in one.runs["tt"].items() if run.bench == "loop"}, "ss_cold_low": {}}
    # the hung sizes had no Rz, and the problem's netlist is that of the shipped sizes, whose Rz they take
    hung = sizes.load(HUNG)
    return one, {key: sizes.value(found if key == "resistor.rz_length" else hung, key) for key in search.sized_keys(found)}, runs


def test_the_loop_bench_of_the_hung_sizes_gives_its_figures_at_tt_within_a_minute(small):
    # The first operating point at 0 C carries nodesets to 27 C on which the ac runs' gmin stepping converges
    one, values, runs = hung_loop(small)
    start = time.monotonic()
    readings, _ = search.measure(one, values, runs)
    assert time.monotonic() - start < 60
    margins = [found for (figure, _), found in readings.items() if figure == "loop.pm_deg"]
    assert margins and all(40 < value < 90 for found in margins for value in found)


@pytest.mark.xfail(strict=False, reason="with the benches' Re2 on e2 and the block table of R5 and Rz in the tree, the loop bench of the "
                                        "hung sizes started at 27 C finds its operating point at tt and no longer fails by count")
def test_started_at_27_c_the_loop_bench_of_the_hung_sizes_fails_by_count_within_a_minute(small):
    one, values, runs = hung_loop(small)
    loop = one.decks.benches["loop"]
    body = loop.body.replace("\nlet start = 0\n", "\nlet start = 27\n")
    assert body != loop.body
    old = dataclasses.replace(one, decks=dataclasses.replace(one.decks, benches={**one.decks.benches, "loop": dataclasses.replace(loop, body=body)}))
    start = time.monotonic()
    with pytest.raises(optimiser.EvaluationError, match=r"^loop bench at tt: ngspice in .*tt_loop while running loop: "
                                                        r"ngspice found no operating point within the iteration and stepping limits"):
        search.measure(old, values, runs)
    assert time.monotonic() - start < 60


# A SEARCH WITH FAILED CANDIDATES
class StandIn:
    """The search's drawing, sessions and evaluation stood in for: a bowl around the start, which fails the
    evaluations given by their order as candidates (failing) or as the tool (stopping)."""

    def __init__(self, failing=(), stopping=(), bias=lambda count: 0.0):
        self.failing, self.stopping, self.calls = set(failing), set(stopping), []
        self.bias, self.drawn, self.folders = bias, [], []

    def prepare(self, found_sizes, units, folder, config):
        self.drawn.append(units)
        return search.Count(units, search.with_count(found_sizes, units), Path(folder), "", 1.0, "xdut.xcore.xt2_1")

    def problem(self, rows, corners, count, folder, timeout=900):
        self.folders.append(Path(folder).name)
        return types.SimpleNamespace(count=count, close=lambda: None)

    def rz_first(self, rows, found_sizes, corners):
        return 100.0 / found_sizes["resistor"]["rz_segments"]

    def evaluate(self, problem, values, incumbent=None, bare=None, progress=None):
        index = len(self.calls)
        self.calls.append(dict(values))
        if index in self.stopping:
            raise runner.ToolError(f"stand-in: evaluation {index} did not answer")
        if index in self.failing:
            raise optimiser.EvaluationError(f"stand-in: evaluation {index} found no operating point")
        start = search.sized_values(problem.count.sizes)
        score = -sum((value / start[key] - 1) ** 2 for key, value in values.items()) - self.bias(problem.count)
        return search.Evaluation(dict(values), [], score, False)


def stand_in_search(monkeypatch, tmp_path, stand_in, study="study.db", show=None, few=search.FEW, **combinations):
    for name in ("prepare", "problem", "evaluate", "rz_first"):
        monkeypatch.setattr(search, name, getattr(stand_in, name))
    # the stand-ins search from the equal split without Rz
    path = tmp_path / "equal_split.toml"
    text = (ROOT / "sizes/bandgap.toml").read_text()
    path.write_text(search.sizes_text(text, as_before(sizes.load(ROOT / "sizes/bandgap.toml")), ["The equal split of a test"]))
    return search.size(ONE, path, tmp_path / "run", tmp_path / study, search.Budget(trials=3, local=0), seed=5,
                       counts=[112], start="sizes", show=show, with_samples=False, few=few, **combinations)


def trials(path, name="n1_112_r2_2_r5_2_rz_0"):
    return optimiser.open_study(path, f"sizes_seed_5/{name}/tpe").get_trials()


def test_a_candidate_that_fails_in_the_search_and_on_the_grid_leaves_the_sizes_of_the_next_best(monkeypatch, tmp_path):
    # evaluation 0 is the start, 1 to 3 the trials, 4 the best trial on the grid and 5 the next best
    lines = []
    stand_in = StandIn(failing=(2, 4))
    outcome = stand_in_search(monkeypatch, tmp_path, stand_in, show=lines.append)
    found = trials(tmp_path / "study.db")
    assert (found[1].value, found[1].user_attrs) == (optimiser.FAILED, {"failure": "stand-in: evaluation 2 found no operating point"})
    ranked = sorted((trial for trial in found if trial.value > optimiser.FAILED), key=lambda trial: -trial.value)
    assert len(stand_in.calls) == 6
    assert stand_in.calls[4] == search.rounded(search.sized(outcome.sizes, ranked[0].params))
    assert stand_in.calls[5] == search.rounded(search.sized(outcome.sizes, ranked[1].params)) == search.sized_values(outcome.sizes)
    assert outcome.failures == [(f"trial {ranked[0].number} of sizes_seed_5/n1_112_r2_2_r5_2_rz_0/tpe on the grid",
                                 "stand-in: evaluation 4 found no operating point")]
    assert ("N1 = 112, R2:R5 = 2:2, no Rz, search: trial 1, 2 of 3: failed (stand-in: evaluation 2 found no operating point), best "
            in "\n".join(lines))
    assert any(line.endswith("1 of the best 2): failed on the grid: stand-in: evaluation 4 found no operating point") for line in lines)


def test_a_run_that_none_of_the_best_few_ends_fails_and_a_run_again_tries_none_of_them_twice(monkeypatch, tmp_path):
    with pytest.raises(search.SearchError, match=r"none of the best 2 trials evaluates on the grid .*study.db keeps every trial"):
        stand_in_search(monkeypatch, tmp_path, StandIn(failing=(4, 5, 6)), few=2)
    again = StandIn()
    with pytest.raises(search.SearchError, match="none of the best 2 trials"):
        stand_in_search(monkeypatch, tmp_path, again, few=2)
    assert again.calls == []


def test_the_start_that_fails_is_shown_as_failed_and_the_search_goes_on(monkeypatch, tmp_path):
    outcome = stand_in_search(monkeypatch, tmp_path, StandIn(failing=(0,)))
    assert outcome.before is None and outcome.failures == [("the sizes start", "stand-in: evaluation 0 found no operating point")]
    assert outcome.after.score > optimiser.FAILED


def test_a_run_resumed_after_a_stop_on_the_grid_writes_the_sizes_of_one_that_never_stopped(monkeypatch, tmp_path):
    unbroken = stand_in_search(monkeypatch, tmp_path, StandIn(), study="unbroken.db")
    with pytest.raises(runner.ToolError, match="stand-in: evaluation 4 did not answer"):
        stand_in_search(monkeypatch, tmp_path, StandIn(stopping=(4,)), study="stopped.db")
    assert [trial.state for trial in trials(tmp_path / "stopped.db")] == [optimiser.TrialState.COMPLETE] * 3
    resumed = StandIn()
    again = stand_in_search(monkeypatch, tmp_path, resumed, study="stopped.db")
    assert again.sizes == unbroken.sizes and again.after.score == unbroken.after.score
    # the start and the three trials are taken from the study, and only the grid is evaluated
    assert resumed.calls == [search.sized_values(again.sizes)]


# A SEARCH OF SEVERAL SPLITS AND COUNTS OF RZ
def favoured(count):
    """4:0 with Rz, whose trials score above the others' by at least 0.05."""
    r2, r5 = count.split
    return 0.1 * r5 + 0.05 * (count.rz_segments == 0)


@pytest.mark.parametrize("splits, rz_counts", [([(4, 0), (2, 2)], [0, 4]), ([(2, 2), (4, 0)], [4, 0])])
def test_each_split_and_count_of_rz_is_searched_on_one_core_and_the_best_is_written(monkeypatch, tmp_path, splits, rz_counts):
    stand_in = StandIn(bias=favoured)
    outcome = stand_in_search(monkeypatch, tmp_path, stand_in, splits=splits, rz_counts=rz_counts)
    names = {f"n1_112_r2_{r2}_r5_{r5}_rz_{rz}" for (r2, r5), rz in itertools.product(splits, rz_counts)}
    assert stand_in.drawn == [112] and len(names) == 4 and names <= set(stand_in.folders)
    for name in names:
        found = trials(tmp_path / "study.db", name)
        assert len(found) == 3 and all(("resistor.rz_length" in trial.params) == name.endswith("rz_4") for trial in found)
    # the start of each split keeps the squares of R2 + R5 and the gain, and Rz starts at the stand-in's hand value
    assert all(trial.params["ptat_squares"] == pytest.approx(4 * 20.58) for name in names for trial in trials(tmp_path / "study.db", name)[:1])
    assert trials(tmp_path / "study.db", "n1_112_r2_4_r5_0_rz_4")[0].params["resistor.rz_length"] == pytest.approx(25.0)
    assert outcome.count_before == "N1 = 112, R2:R5 = 2:2, no Rz" and outcome.count_after == "N1 = 112, R2:R5 = 4:0, Rz of 4 segments"
    resistor = outcome.sizes["resistor"]
    assert (resistor["r2_segments"], resistor["r5_segments"], resistor["rz_segments"]) == (4, 0, 4)
    assert (outcome.splits, outcome.rz_counts) == (splits, rz_counts)

    again = StandIn(bias=favoured)
    assert stand_in_search(monkeypatch, tmp_path, again, splits=splits, rz_counts=rz_counts).sizes == outcome.sizes
    assert again.calls == []


def test_the_default_is_the_split_and_rz_of_the_sizes_file(monkeypatch, tmp_path):
    stand_in = StandIn()
    outcome = stand_in_search(monkeypatch, tmp_path, stand_in)
    assert set(stand_in.folders) == {"n1_112_r2_2_r5_2_rz_0"} and (outcome.splits, outcome.rz_counts) == ([(2, 2)], [0])


@pytest.mark.parametrize("combinations, message", [({"splits": [(2, 2), (3, 1)]}, "3:1 can't be searched: .*both odd"),
                                                   ({"splits": [(2, 4)]}, "2:4 can't be searched: .*at most as many segments as R2"),
                                                   ({"splits": []}, "at least one of each"),
                                                   ({"rz_counts": [4, -1]}, r"counts of Rz segments \[4, -1\]")])
def test_a_refused_split_fails_before_anything_runs(monkeypatch, tmp_path, combinations, message):
    stand_in = StandIn()
    with pytest.raises(search.SearchError, match=message):
        stand_in_search(monkeypatch, tmp_path, stand_in, **combinations)
    assert stand_in.drawn == [] and stand_in.calls == [] and not (tmp_path / "study.db").exists()


def test_sizes_without_a_count_of_r5_fail_before_anything_runs(monkeypatch, tmp_path):
    stand_in = StandIn()
    for name in ("prepare", "problem", "evaluate", "rz_first"):
        monkeypatch.setattr(search, name, getattr(stand_in, name))
    with pytest.raises(sizes.SizesError, match="resistor.r5_segments is missing"):
        search.size(ONE, HUNG, tmp_path / "run", tmp_path / "study.db", search.Budget(trials=3, local=0), seed=5, counts=[112],
                    start="sizes", show=None, with_samples=False)
    assert stand_in.drawn == [] and not (tmp_path / "study.db").exists()


# RECORDS
def test_an_evaluation_and_readings_read_back_from_their_records(rows):
    names = ["tt", "ss_cold_low"]
    chosen = [row for row in rows if row.name in ("iq", "vce_max", "pm")]
    readings = {("dc.iq_ua", reducer.Point(name, (("vdd", 3.3),))): [value] for name, value in zip(names, (9.5, 4.0))}
    readings |= {("dc.vce_max_v", reducer.Point(name, (("temp", 125), ("vdd", 3.6)))): [value] for name, value in zip(names, (1.2, 1.3))}
    readings |= {("loop.pm_deg", reducer.Point(name, (("cload", load),))): [value]
                 for name in names for load, value in (("0p", 60.0), ("10p", 50.0))}
    judgements = reducer.judge(chosen, readings, names)
    evaluation = search.Evaluation({"resistor.r2_length": 20.58}, judgements, reducer.score(judgements), False)
    record = json_round_trip(search.evaluation_record(evaluation))
    assert search.evaluation_from(record, rows) == evaluation
    assert search.readings_from(json_round_trip(search.readings_record({"a.b": 1.0}, readings))) == readings


def test_a_record_of_a_row_that_the_table_lacks_fails(rows):
    record = {"values": {}, "score": 0.1, "screened": False, "judgements": [{"row": "nothere", "worst": None, "margin": None,
                                                                            "met": None, "gates": True}]}
    with pytest.raises(search.SearchError, match="judges the row nothere"):
        search.evaluation_from(record, rows)


def json_round_trip(found):
    return json.loads(json.dumps(found))


# REPORT
def test_the_table_of_rows_before_and_after():
    table = spec.load(SMALL)
    rows, names = table[1], [corner["name"] for corner in table[0]]
    corners = list(runner.corners(SMALL).values())
    chosen = [row for row in rows if row.name in ("iq", "vref_sigma", "psrr_10khz")]
    readings = {("dc.iq_ua", reducer.Point(name, (("vdd", 3.3),))): [value] for name, value in zip(names, (9.5, 4.0))}
    readings |= {("dc.vref_mv:sigma", reducer.Point(name)): [value] for name, value in zip(names, (3.0, 5.2))}
    before = search.Evaluation({}, reducer.judge(chosen, readings, names), -0.04, False)
    sampled = {("dc.vref_mv:sigma", reducer.Point(name)): [value] for name, value in zip(names, (3.1, 4.9))}
    lines = search.table(chosen, before, before, sampled, sampled, corners)
    assert lines[2].split("|")[1:4] == [" iq                           ", "                 max 10 ", "        9.5 "]
    assert "tt (vdd = 3.3)" in lines[2] and lines[2].endswith("| yes |")
    assert lines[3].startswith("| vref_sigma (hand)") and "5.2" in lines[3] and lines[3].endswith("| no |")
    assert lines[4].startswith("| psrr_10khz") and "not run" in lines[4] and lines[4].endswith("| - stretch |")
    assert lines[5].startswith("| vref_sigma (samples)") and "4.9" in lines[5] and lines[5].endswith("| yes |")
    alone = search.table(chosen, None, before, {}, {}, corners)
    assert len(alone) == 5 and alone[0].split("|")[3].strip() == "value" and "9.5" in alone[2].split("|")[3]
