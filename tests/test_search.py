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
        ("vref", "1.03"), ("n", "0.96"), ("a", "0.57"), ("b", "0.57"), ("c1", "0.54"), ("e2", "0.03"), ("out", "2.0"),
        ("z", "{vdd-0.7}"), ("s2", "{vdd}"), ("p", "0"), ("q", "{vdd}"))}}
    assert one.decks.benches["dc"].defaults == {}


# SEARCH SPACE
def test_the_gain_of_the_shipped_sizes_and_r1_back_from_it(shipped):
    # (14 x 42.27 + 2 x 2 x 28.58) / (2 x 2 x 20.58)
    assert search.gain(shipped) == pytest.approx((14 * 42.27 + 4 * 28.58) / (4 * 20.58), rel=1e-12)
    values = search.space_values(shipped)
    assert values["gain"] == pytest.approx(8.5775, abs=1e-4)
    assert search.sized(shipped, values)["resistor.r1_length"] == pytest.approx(42.27, rel=1e-12)
    assert set(search.sized(shipped, values)) == set(search.SIZED)


def test_a_higher_gain_at_a_longer_r2_gives_r1_by_hand(shipped):
    values = search.space_values(shipped) | {"gain": 9.0, "resistor.r2_length": 20.0}
    assert search.sized(shipped, values)["resistor.r1_length"] == pytest.approx((9.0 * 4 * 20.0 - 4 * 28.58) / 14, rel=1e-12)


def test_sizes_outside_the_space_fail(shipped):
    shipped["amplifier"]["m1_w"] = 40.0
    with pytest.raises(search.SearchError, match="outside the search space"):
        search.space_values(shipped)


def test_every_continuous_size_reaches_a_device(shipped):
    keys = list(search.SIZED)
    found = [text for one in netlist.instances(shipped, symbols=keys) for _, text in one.parameters if text.startswith("{")]
    assert {text[1:-1] for text in found} == {netlist.symbol(key) for key in keys}
    assert "XR1_1 n r1_1 gnd rppd w=1u l={size_resistor_r1_length}" in netlist.bandgap(shipped, "x", symbols=keys)


def test_written_sizes_lie_on_the_grid():
    assert search.rounded({"a": 40.054999, "b": 8.0049}) == {"a": 40.05, "b": 8.0}


@pytest.mark.parametrize("field, value", [("trials", 0), ("local", -1), ("starts", 0), ("trials", 2.5), ("local", True)])
def test_a_budget_that_is_no_count_fails(field, value):
    with pytest.raises(search.SearchError, match=f"budget's {field}"):
        search.Budget(**{field: value})


def test_the_start_sizes(rows, corners, shipped):
    hand = search.start_sizes(rows, shipped, corners, "hand")
    # at N1 = 112 the hand model asks for 15 R1 segments, Rx of 29.15 um and seven units of Cc; the start keeps the
    # file's counts and Rx and takes the hand gain of 8.7694 with the hand R2
    assert hand["resistor"]["r2_length"] == pytest.approx(19.98) and search.gain(hand) == pytest.approx(8.7694, abs=1e-4)
    assert hand["resistor"]["r1_length"] == pytest.approx((8.769394394 * 4 * 19.98 - 4 * 28.58) / 14, rel=1e-8)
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
def test_the_planned_area_of_the_shipped_sizes_by_hand(shipped):
    core = 29897.2575
    pair = (math.sqrt((10 * 5.8 + 0.5) * (6 * 6.21 + 0.5)) + 2 * 2.8) ** 2
    resistors = 30 * 44.27 * 2 + 6 * 22.58 * 2 + 4 * 30.58 * 2
    # M1 of 10.88/1.51, eleven PMOS units of 5.22/8.21 (M3, M6, M2, M17), ten NMOS units of 2.37/5.34, M18 and four
    # 1/1 devices, each with 1 um of diffusion around it, twice for wells and ties
    mos = 2 * (12.88 * 3.51 + 11 * 7.22 * 10.21 + 10 * 4.37 * 7.34 + 2.5 * 22 + 4 * 3 * 3)
    assert search.area(shipped, core) == pytest.approx((core + pair + resistors + mos + 25.8 ** 2) * 1.15, rel=1e-9)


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
    assert set(one.decks.probes) == {netlist.symbol(key) for key in search.SIZED}
    values = {key: sizes.value(found, key) * 1.01 for key in search.SIZED}
    moved = one.sessions["tt", 27.0, "psrr"].change({netlist.symbol(key): f"{value:.12g}u" for key, value in values.items()})
    assert moved[netlist.symbol("resistor.r1_length")] == pytest.approx(42.27e-6 * 1.01, rel=1e-9)
    assert moved[netlist.symbol("amplifier.cc_side")] == pytest.approx(35 * 1.01, rel=1e-9)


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
    arguments = dict(config=ONE, sizes_path=ROOT / "sizes/bandgap.toml", folder=folder, study_path=tmp_path / "study.db", budget=budget,
                     seed=3, counts=[112], start="sizes", show=None, cells=CONFIG, with_samples=False)
    first = search.size(**arguments)
    again = search.size(**arguments)
    assert first.evaluations == again.evaluations == 4
    assert again.sizes == first.sizes and again.after.score == pytest.approx(first.after.score)
    assert first.before.met and first.after.score >= first.before.score - 1e-3
    assert first.first_met == {"sizes_seed_3/n1_112/tpe": 1}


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
    one, _, _ = small
    runs = {"tt": {run: served for run, served in one.runs["tt"].items() if run.bench == "loop"}, "ss_cold_low": {}}
    return one, search.sized_values(sizes.load(HUNG)), runs


def test_the_loop_bench_of_the_hung_sizes_gives_its_figures_at_tt_within_a_minute(small):
    # The first operating point at 0 C carries nodesets to 27 C on which the ac runs' gmin stepping converges
    one, values, runs = hung_loop(small)
    start = time.monotonic()
    readings, _ = search.measure(one, values, runs)
    assert time.monotonic() - start < 60
    margins = [found for (figure, _), found in readings.items() if figure == "loop.pm_deg"]
    assert margins and all(40 < value < 90 for found in margins for value in found)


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

    def __init__(self, failing=(), stopping=()):
        self.failing, self.stopping, self.calls = set(failing), set(stopping), []

    def prepare(self, found_sizes, units, folder, config):
        return search.Count(units, search.with_count(found_sizes, units), Path(folder), "", 1.0, "xdut.xcore.xt2_1")

    def problem(self, rows, corners, count, folder, timeout=900):
        return types.SimpleNamespace(count=count, close=lambda: None)

    def evaluate(self, problem, values, incumbent=None, bare=None, progress=None):
        index = len(self.calls)
        self.calls.append(dict(values))
        if index in self.stopping:
            raise runner.ToolError(f"stand-in: evaluation {index} did not answer")
        if index in self.failing:
            raise optimiser.EvaluationError(f"stand-in: evaluation {index} found no operating point")
        start = search.sized_values(problem.count.sizes)
        score = -sum((value / start[key] - 1) ** 2 for key, value in values.items())
        return search.Evaluation(dict(values), [], score, False)


def stand_in_search(monkeypatch, tmp_path, stand_in, study="study.db", show=None, few=search.FEW):
    for name in ("prepare", "problem", "evaluate"):
        monkeypatch.setattr(search, name, getattr(stand_in, name))
    return search.size(ONE, ROOT / "sizes/bandgap.toml", tmp_path / "run", tmp_path / study, search.Budget(trials=3, local=0), seed=5,
                       counts=[112], start="sizes", show=show, with_samples=False, few=few)


def trials(path):
    return optimiser.open_study(path, "sizes_seed_5/n1_112/tpe").get_trials()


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
    assert outcome.failures == [(f"trial {ranked[0].number} of sizes_seed_5/n1_112/tpe on the grid", "stand-in: evaluation 4 found no operating point")]
    assert "N1 = 112, search: trial 1, 2 of 3: failed (stand-in: evaluation 2 found no operating point), best " in "\n".join(lines)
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
