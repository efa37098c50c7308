import copy
import math
import tomllib

import pytest

from lenta_sizer import models, montecarlo, runner, spec
from lenta_sizer.blocks.bandgap import arrays, floorplan, hand, search

from conftest import CASES, CONFIG, ROOT

STUDY = ROOT / "doc/array_study.toml"


@pytest.fixture(scope="module")
def table():
    return spec.load(CONFIG)[1], list(runner.corners(CONFIG).values())


def by_name(name):
    return next(one for one in arrays.CANDIDATES if one.name == name)


def r2_ohms(found):
    resistor = found["resistor"]
    return hand.resistance(resistor["r2_length"], resistor["r2_width"], models.rppd("typ"), 27.0, resistor["r2_segments"])


# RE-CENTRING
def test_the_shipped_candidate_is_the_shipped_sizes(shipped, table):
    assert arrays.recentred(shipped, by_name("shipped"), *table) == shipped


def test_more_units_move_r2_with_the_hand_branch_current(shipped, table):
    found = arrays.recentred(shipped, by_name("n1_140"), *table)
    _, before = hand.first_sizes(*table[:1], shipped, table[1], hold_j=True)
    _, after = hand.first_sizes(*table[:1], found, table[1], hold_j=True)
    assert (found["core"]["t1_units"], found["core"]["t2_units"]) == (140, 280)
    assert r2_ohms(found) / r2_ohms(shipped) == pytest.approx(before["branch_ua"] / after["branch_ua"], rel=2e-3)
    assert search.gain(found) - search.gain(shipped) == pytest.approx(after["gain"] - before["gain"], abs=2e-3)


def test_wide_r2_keeps_its_resistance_and_the_gain(shipped, table):
    found = arrays.recentred(shipped, by_name("r2_wide"), *table)
    assert (found["resistor"]["r2_width"], found["resistor"]["r2_segments"], found["resistor"]["r5_segments"]) == (
        2 * shipped["resistor"]["r2_width"], 2 * shipped["resistor"]["r2_segments"], 2 * shipped["resistor"]["r5_segments"])
    assert r2_ohms(found) == pytest.approx(r2_ohms(shipped), rel=2e-3)
    assert search.gain(found) == pytest.approx(search.gain(shipped), abs=2e-3)


def test_a_larger_pair_holds_its_j(shipped, table):
    found = arrays.recentred(shipped, by_name("j_32"), *table)
    assert found["amplifier"]["j"] == 32
    # half again as much current in T3 and T4 leaves less for the core branches within the same Iq
    assert r2_ohms(found) > 1.1 * r2_ohms(shipped)


def test_a_t2_of_one_emitter_units_keeps_the_emitter_ratio(shipped, table):
    found = arrays.recentred(shipped, by_name("t2_single"), *table)
    core = found["core"]
    assert core["t2_units"] * core["t2_emitters"] == 8 * core["t1_units"] * core["t1_emitters"]


def test_an_emitter_count_not_studied_fails(shipped):
    with pytest.raises(floorplan.DrawError, match="core.t2_emitters = 2"):
        search.with_count(shipped, 112, 2)


# R2 AND R5 OF THEIR OWN WIDTH
def test_the_gain_counts_squares(shipped):
    wide = copy.deepcopy(shipped)
    wide["resistor"].update(r2_width=2.0, r2_segments=4, r5_segments=4)
    assert search.gain(wide) == pytest.approx(search.gain(shipped), rel=1e-12)


def test_the_planned_area_counts_the_width_of_r2(shipped):
    core_um2 = 30000.0
    wide = copy.deepcopy(shipped)
    wide["resistor"].update(r2_width=2.0, r2_segments=4, r5_segments=4)
    # six segments (R2 and R5 of four in all, and two dummies) of 20.58 um with 1 um heads become ten of 2 um width
    before = 6 * (20.58 + 2) * (1 + 1)
    after = 10 * (20.58 + 2) * (2 + 1)
    assert search.area(wide, core_um2) - search.area(shipped, core_um2) == pytest.approx((after - before) * 1.15, rel=1e-9)


# CHOICE
LIMITS = {"area_um2": (None, 50000), "tc_ppm": (None, 50), "pm_deg": (45, None), "iq_ua": (None, 10)}


def result(name, high, area, lost=0, tc=45.0, pm=55.0, iq=8.7):
    return {"name": name, "sigma_high_mv": high, "area_um2": area, "lost": lost, "tc_ppm": tc, "pm_deg": pm, "iq_ua": iq}


def test_the_limits_are_those_of_the_rows():
    assert arrays.limits(spec.load(CONFIG)[1]) == LIMITS


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_area_that_meets_the_aim_is_chosen(order):
    found = [result("small", 4.1, 46000), result("large", 3.9, 49000)][::order]
    assert arrays.chosen(found, 4.1, LIMITS)["name"] == "small"


def test_an_interval_just_past_the_aim_is_not_chosen():
    assert arrays.chosen([result("one", 4.1001, 46000)], 4.1, LIMITS) is None


@pytest.mark.parametrize("missed", [{"area": 50000.5}, {"tc": 50.01}, {"pm": 44.99}, {"iq": 10.001}, {"lost": 1}])
def test_a_candidate_just_past_another_limit_is_not_chosen(missed):
    assert arrays.chosen([result("one", 3.0, missed.pop("area", 40000), **missed)], 4.1, LIMITS) is None


@pytest.mark.parametrize("held", [{"area": 50000}, {"tc": 50}, {"pm": 45}, {"iq": 10}])
def test_a_candidate_on_each_limit_is_chosen(held):
    assert arrays.chosen([result("one", 3.0, held.pop("area", 40000), **held)], 4.1, LIMITS)["name"] == "one"


@pytest.mark.parametrize("order", [1, -1])
def test_the_closest_ends_lowest_within_the_area(order):
    found = [result("near", 4.2, 49000), result("far", 4.6, 45000), result("over", 3.5, 52000)][::order]
    assert arrays.closest(found, 50000)["name"] == "near"
    assert arrays.closest([result("over", 3.5, 50000.5)], 50000) is None


# SIGNOFF SIM PRINTOUT
def test_the_worst_value_of_a_row_is_read():
    printed = "row tc, met on the schematic: 45.421997 ppm/C (at most 50) at ss_cold_low; 6 values from 21 to 45.42\n"
    assert arrays.row_figure(printed, "tc") == (45.421997, "ss_cold_low")


@pytest.mark.parametrize("printed", ["row pm, met on the schematic: 54.9 deg (at least 45) at sf_res_low\n",
                                     "row tc, not measured: 1 of 6 runs gave no value\n", ""])
def test_a_missing_or_garbled_row_fails(printed):
    with pytest.raises(arrays.StudyError, match="no figure of row tc"):
        arrays.row_figure(printed, "tc")


# THE STUDY'S FIGURES
def test_the_study_reads_as_the_note_needs_it():
    study = montecarlo.read_study(STUDY)
    assert [one["name"] for one in study["candidate"]] == [one.name for one in arrays.CANDIDATES]
    assert (study["corner"], study["samples"], study["aim_mv"]) == (arrays.CORNER, arrays.SAMPLES, arrays.AIM_MV)


@pytest.mark.parametrize("name", [one.name for one in arrays.CANDIDATES])
def test_the_hand_sigma_is_within_a_fifth_of_the_sampled_one(name):
    one = next(one for one in tomllib.loads(STUDY.read_text())["candidate"] if one["name"] == name)
    assert abs(one["hand_sigma_mv"] / one["sigma_mv"] - 1) <= 0.2


def test_the_interval_of_each_candidate_is_that_of_its_sigma():
    from scipy import stats

    for one in tomllib.loads(STUDY.read_text())["candidate"]:
        count = arrays.SAMPLES - one["lost"]
        assert one["sigma_high_mv"] / one["sigma_mv"] == pytest.approx(math.sqrt((count - 1) / stats.chi2.ppf(0.025, count - 1)), rel=1e-3)
        assert one["sigma_low_mv"] / one["sigma_mv"] == pytest.approx(math.sqrt((count - 1) / stats.chi2.ppf(0.975, count - 1)), rel=1e-3)


# RUNS
def stand_in(folder, status, last):
    """A signoff on PATH that counts its runs, prints a row and a last line and exits with a status."""
    (folder / "bin").mkdir()
    script = folder / "bin/signoff"
    script.write_text(f'#!/bin/sh\necho run >> {folder}/runs\necho "row iq, met on the schematic: 8.7 uA (at most 10) at tt"\n'
                      f'echo "{last}"\nexit {status}\n')
    script.chmod(0o755)
    return f"{folder / 'bin'}:/usr/bin:/bin"


def runs(folder):
    return len((folder / "runs").read_text().split()) if (folder / "runs").exists() else 0


@pytest.fixture
def build(tmp_path):
    (tmp_path / "build/cells").mkdir(parents=True)
    (tmp_path / "build/cells/bandgap.spice").write_text("* cells\n")
    return tmp_path / "build"


def test_a_run_that_ended_is_read_again_until_its_netlists_change(tmp_path, build, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path, 1, "Not a sign-off. Schematic of bandgap"))
    first = arrays.signoff_sim(CONFIG, ["dc"], build, tmp_path / "out", 2, "--samples", "0")
    assert arrays.signoff_sim(CONFIG, ["dc"], build, tmp_path / "out", 4, "--samples", "0") == first
    assert runs(tmp_path) == 1 and arrays.row_figure(first, "iq") == (8.7, "tt")
    arrays.signoff_sim(CONFIG, ["dc"], build, tmp_path / "out", 2, "--samples", "40")
    assert runs(tmp_path) == 2
    (build / "cells/bandgap.spice").write_text("* other cells\n")
    arrays.signoff_sim(CONFIG, ["dc"], build, tmp_path / "out", 2, "--samples", "40")
    assert runs(tmp_path) == 3


@pytest.mark.parametrize("status, last", [(1, "Traceback ends here"), (2, "SIGNOFF ERROR: there is no bench dc"),
                                          (0, "row iq, met")])
def test_a_run_that_did_not_finish_fails_and_is_not_kept(tmp_path, build, monkeypatch, status, last):
    monkeypatch.setenv("PATH", stand_in(tmp_path, status, last))
    for _ in range(2):
        with pytest.raises(montecarlo.MonteCarloError, match=f"exited with {status}"):
            arrays.signoff_sim(CONFIG, ["dc"], build, tmp_path / "out", 2)
    assert runs(tmp_path) == 2


# COMMAND
@pytest.mark.parametrize("argv, words", [(["--candidates", "shipped,n1_999"], "no candidate n1_999"),
                                         (["--cores", "0"], "--cores takes 1 or more")])
def test_the_command_refuses_an_unknown_candidate_and_no_cores(argv, words, capsys, tmp_path):
    from lenta_sizer import cli

    assert cli.main(["arrays", "--folder", str(tmp_path), "--out", str(tmp_path / "study.toml"), *argv]) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "study.toml").exists()


def test_a_lost_sample_fails_the_study_with_its_seed():
    with pytest.raises(arrays.StudyError, match=r"^n1_140: samples 220260003 at ff_hot_high found no operating point"):
        arrays.sampled(CASES / "montecarlo/run/ff_hot_high/samples", "n1_140")


def test_the_samples_of_a_draw_without_a_lost_one_are_kept_in_full():
    assert len(arrays.sampled(CASES / "montecarlo/run/ff_hot_high/signoff", "shipped")) == 4
