import math
import shutil
import subprocess

import numpy
import pytest

from conftest import CASES, CONFIG, ROOT
from lenta_sizer import montecarlo
from lenta_sizer.montecarlo import MonteCarloError, Sample, Summary

# four samples and the 3.3 V condition of a signoff sim run of the dc bench at ff_hot_high, seed 25122026
FIXTURE = ROOT / "tests/fixtures/montecarlo"
RUN = CASES / "montecarlo/run"
STUDY = CASES / "montecarlo/study.toml"


def summary(sigma, high=None):
    return Summary(count=500, mean=1030.0, sigma=sigma, sigma_low=0.9 * sigma, sigma_high=high or 1.1 * sigma, least=1015.0, greatest=1045.0)


def results(lost=False):
    """The fixture's draws, without its lost sample 220260003 at ff_hot_high unless lost."""
    def read(folder, corner):
        return tuple(one for one in montecarlo.read_samples(folder, corner) if lost or one.vref_mv is not None)
    return [montecarlo.Result(corner, read(RUN / corner / "samples", corner), read(RUN / corner / "signoff", corner))
            for corner in ("tt", "ff_hot_high")]


def rendered(study=STUDY, study_required=True):
    limit, window = montecarlo.rows(CONFIG)
    return montecarlo.render(results(), limit, window, "lenta-sizer mc --samples 5", "ngspice-45", 5, 25122026, "build/mc",
                             study, study_required, "monte_carlo_vref.png", date="2000-01-01")


# READING
def test_the_samples_of_a_real_run_are_read_by_seed_without_the_conditions():
    found = montecarlo.read_samples(FIXTURE, "ff_hot_high")
    assert [one.seed for one in found] == [220260001, 220260002, 220260003, 220260004]
    assert found[0] == Sample(220260001, 1.0360137501e+03, 7.6426189115e+00)
    assert found[3].vref_mv == 1.0294359671e+03


def test_a_missing_corner_fails():
    with pytest.raises(MonteCarloError, match="no sample of tt"):
        montecarlo.read_samples(FIXTURE, "tt")


def test_a_garbled_value_fails():
    with pytest.raises(MonteCarloError, match="vref_mv = 'abc' is not a number"):
        montecarlo.read_samples(CASES / "montecarlo/garbled", "tt")


def test_a_missing_run_log_fails(tmp_path):
    shutil.copytree(FIXTURE, tmp_path / "run")
    (tmp_path / "run/spec/dc/ff_hot_high_sample_220260002/run.log").unlink()
    with pytest.raises(MonteCarloError, match="ff_hot_high_sample_220260002/run.log: can't be read"):
        montecarlo.read_samples(tmp_path / "run", "ff_hot_high")


def test_a_run_log_without_vref_is_a_lost_sample():
    found = montecarlo.read_samples(RUN / "ff_hot_high/samples", "ff_hot_high")
    assert [one for one in found if one.vref_mv is None] == [Sample(220260003, None, None)]


def test_vref_without_core_current_fails(tmp_path):
    folder = tmp_path / "spec/dc/tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vref_mv = 1.038e+03\n")
    with pytest.raises(MonteCarloError, match="vref_mv without core_ua"):
        montecarlo.read_samples(tmp_path, "tt")


# CROSS-CHECK
def test_the_sigma_equals_signoffs_figure():
    samples = montecarlo.read_samples(RUN / "tt/samples", "tt")
    assert montecarlo.cross_checked(samples, RUN / "tt/samples", "tt") == pytest.approx(0.49295030175470855, rel=1e-12)


def test_a_sigma_that_differs_from_signoffs_fails():
    samples = montecarlo.read_samples(RUN / "tt/samples", "tt")
    shifted = [Sample(one.seed, one.vref_mv * (1 + 3e-6 * index), one.core_ua) for index, one in enumerate(samples)]
    with pytest.raises(MonteCarloError, match="in signoff's values.csv"):
        montecarlo.cross_checked(shifted, RUN / "tt/samples", "tt")


def test_a_missing_figure_without_lost_samples_fails(tmp_path):
    shutil.copytree(RUN / "tt/samples", tmp_path / "run")
    text = (tmp_path / "run/spec/values.csv").read_text()
    (tmp_path / "run/spec/values.csv").write_text("\n".join(line for line in text.split("\n") if not line.startswith("vref_sigma")))
    with pytest.raises(MonteCarloError, match="holds no vref_sigma at tt"):
        montecarlo.cross_checked(montecarlo.read_samples(tmp_path / "run", "tt"), tmp_path / "run", "tt")


def test_lost_samples_leave_signoff_without_a_figure():
    samples = montecarlo.read_samples(RUN / "ff_hot_high/samples", "ff_hot_high")
    assert montecarlo.cross_checked(samples, RUN / "ff_hot_high/samples", "ff_hot_high") is None


def test_a_missing_values_file_fails():
    with pytest.raises(MonteCarloError, match="values.csv: can't be read"):
        montecarlo.cross_checked(montecarlo.read_samples(FIXTURE, "ff_hot_high"), FIXTURE, "ff_hot_high")


# STATISTICS
@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0, 5.0], [5.0, 4.0, 3.0, 2.0, 1.0]])
def test_summarise_a_known_list(values):
    found = montecarlo.summarise(values)
    sigma = math.sqrt(10 / 4)
    # chi-square quantiles of 4 degrees of freedom at 0.975 and 0.025
    assert found.count == 5 and found.mean == 3.0 and found.sigma == pytest.approx(sigma)
    assert found.sigma_low == pytest.approx(sigma * math.sqrt(4 / 11.143287), rel=1e-6)
    assert found.sigma_high == pytest.approx(sigma * math.sqrt(4 / 0.4844186), rel=1e-6)
    assert (found.sigma_low, found.sigma_high) == pytest.approx((0.94731, 4.54349), abs=1e-5)
    assert (found.least, found.greatest) == (1.0, 5.0)


@pytest.mark.parametrize("values", [[], [1.0]])
def test_fewer_than_two_values_fail(values):
    with pytest.raises(MonteCarloError, match="two values or more"):
        montecarlo.summarise(values)


@pytest.mark.parametrize("order", [(4.49, 2.56), (2.56, 4.49)])
def test_the_worst_corner_is_picked_in_either_order(order):
    summaries = {"ff_hot_high": summary(order[0]), "ss_cold_low": summary(order[1])}
    assert montecarlo.worst(summaries) == ("ff_hot_high" if order[0] > order[1] else "ss_cold_low")


def test_the_chance_over_the_limit_matches_drawn_samples():
    draws = numpy.random.default_rng(20261226).normal(1030.0, 4.84, (2000, 40))
    counted = numpy.mean(draws.std(axis=1, ddof=1) > 5.0)
    chance = montecarlo.chance_over(4.84, 5.0, 40)
    assert 0.3 < chance < 0.4
    assert abs(chance - counted) < 0.02


def test_core_current_just_outside_the_window_is_stuck():
    _, window = montecarlo.rows(CONFIG)
    samples = [Sample(1, 1030.0, 2.4999), Sample(2, 1030.0, 2.5001), Sample(3, 1030.0, 11.9999), Sample(4, 1030.0, 12.0001),
               Sample(5, None, None)]
    assert (window.min, window.max) == (2.5, 12)
    assert [one.seed for one in montecarlo.stuck(samples, window.min, window.max)] == [1, 4]


def test_an_interval_just_past_the_limit_is_flagged():
    limit, _ = montecarlo.rows(CONFIG)
    summaries = {"tt": summary(4.0, 4.9999), "ff_hot_high": summary(4.1, 5.0001)}
    assert limit.max == 5
    assert montecarlo.flagged(summaries, limit.max) == ["ff_hot_high"]


# REPORT
def test_the_note_holds_the_table_and_the_worst_corner():
    text = rendered()
    lines = text.split("\n")
    assert "Generated by ``lenta-sizer mc --samples 5`` on 2000-01-01 with ngspice-45. Do not edit." in lines
    assert "with 5 mismatch samples, seed 25122026" in text
    tt = next(line for line in lines if line.startswith("tt "))
    ff = next(line for line in lines if line.startswith("ff_hot_high "))
    assert tt.split()[:3] == ["tt", "1038.24", "0.493"] and tt.split()[-1] == "0"
    assert ff.split()[-1] == "1"
    assert "The worst corner is ff_hot_high, with a sigma of 2.430 mV from 5 samples." in text
    assert "If that is the true sigma, the sigma of 40 samples exceeds the limit of 5 mV (row vref_sigma) with a chance of " \
           "below 0.1%." in text
    assert "- At ff_hot_high the interval of sigma reaches" in text and "- At tt " not in text
    header = next(line for line in lines if line.startswith("Corner "))
    assert header.split()[-1] == "Stuck" and "a lost sample fails the run" in text
    assert "- Stuck samples at ff_hot_high, by seed: 220260004 (12.0001 uA)." in text
    assert ".. image:: monte_carlo_vref.png" in lines


def test_the_note_holds_the_study():
    lines = rendered().split("\n")
    assert "Array-size study" in lines
    assert any(line.startswith("plain ") and "41000" in line for line in lines)
    assert any(line.startswith("wide ") and "2.30 to 10.90" in line for line in lines)
    assert "The chosen candidate is wide, whose interval ends at 10.90 mV against the aim of 4 mV, with an area of 46000 um2 " \
           "against the budget of 50000 um2." in lines


def test_the_note_names_the_closest_where_none_is_chosen(tmp_path):
    (tmp_path / "study.toml").write_text(STUDY.read_text().replace('chosen = "wide"', 'chosen = ""').replace('closest = "wide"', 'closest = "plain"'))
    lines = rendered(tmp_path / "study.toml").split("\n")
    assert "No candidate is chosen, since none meets the aim of 4 mV within the area budget of 50000 um2 and the other limits above." in lines
    assert "The closest within the budget is plain, whose interval ends at 12.90 mV with an area of 41000 um2." in lines


def test_the_note_names_what_the_closest_misses(tmp_path):
    text = STUDY.read_text().replace('chosen = "wide"', 'chosen = ""').replace('closest = "wide"', 'closest = "plain"')
    (tmp_path / "study.toml").write_text(text.replace("tc_ppm = 21.5", "tc_ppm = 50.01", 1))
    lines = rendered(tmp_path / "study.toml").split("\n")
    assert "The closest within the budget is plain, whose interval ends at 12.90 mV with an area of 41000 um2, " \
           "and which misses with a TC of 50.0 ppm/C." in lines


def test_a_study_without_a_key_fails():
    with pytest.raises(MonteCarloError, match="study_without_aim.toml has no aim_mv"):
        rendered(CASES / "montecarlo/study_without_aim.toml")


def test_a_missing_study_fails_when_named(tmp_path):
    with pytest.raises(MonteCarloError, match="can't be read"):
        rendered(tmp_path / "array_study.toml")


def test_a_missing_default_study_is_not_run_yet(tmp_path):
    assert f"The array-size study is not run yet ({tmp_path / 'array_study.toml'} does not exist)." in \
        rendered(tmp_path / "array_study.toml", study_required=False)


def test_a_chosen_name_without_a_candidate_fails(tmp_path):
    (tmp_path / "study.toml").write_text(STUDY.read_text().replace('chosen = "wide"', 'chosen = "narrow"'))
    with pytest.raises(MonteCarloError, match="names no candidate"):
        montecarlo.read_study(tmp_path / "study.toml")


def test_the_histogram_is_a_small_png(tmp_path):
    limit, _ = montecarlo.rows(CONFIG)
    path = montecarlo.draw(results()[1], limit, tmp_path / "vref.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 60_000


# RUN
def stand_in(folder, status, last):
    """A signoff on PATH that records its arguments, prints a last line and exits with a status."""
    (folder / "bin").mkdir()
    script = folder / "bin/signoff"
    script.write_text(f'#!/bin/sh\necho "$@" > {folder}/arguments\necho "{last}"\nexit {status}\n')
    script.chmod(0o755)
    return f"{folder / 'bin'}:/usr/bin:/bin"


def test_a_run_passes_its_seed_cores_and_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path, 0, "Not a sign-off. Schematic of bandgap"))
    assert montecarlo.run(CONFIG, "tt", 500, 25122026, 2, tmp_path / "out", build="build/copy") == tmp_path / "out"
    assert (tmp_path / "arguments").read_text().split() == [
        "sim", str(CONFIG), "dc", "--schematic", "--corner", "tt", "--samples", "500", "-j", "2", "--out", str(tmp_path / "out"),
        "--seed", "25122026", "-D", "build=build/copy"]


def test_a_run_of_the_signoff_samples_has_no_seed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path, 0, "Not a sign-off. Schematic of bandgap"))
    montecarlo.run(CONFIG, "tt", 40, None, 2, tmp_path / "out")
    assert "--seed" not in (tmp_path / "arguments").read_text().split()


def test_a_finished_run_with_a_failed_sample_is_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in(tmp_path, 1, "Not a sign-off. Schematic of bandgap"))
    assert montecarlo.run(CONFIG, "tt", 40, None, 2, tmp_path / "out") == tmp_path / "out"


@pytest.mark.parametrize("status, last", [(1, "Traceback ends here"), (2, "SIGNOFF ERROR: there is no bench dc")])
def test_a_run_that_did_not_finish_fails_with_its_tail(tmp_path, monkeypatch, status, last):
    monkeypatch.setenv("PATH", stand_in(tmp_path, status, last))
    with pytest.raises(MonteCarloError, match=f"exited with {status}:\n{last}"):
        montecarlo.run(CONFIG, "tt", 40, None, 2, tmp_path / "out")


# COMMAND
def test_a_lost_sample_fails_the_run_with_its_seed_after_every_corner():
    said = []
    with pytest.raises(MonteCarloError, match=r"Lost samples, by corner and seed: ff_hot_high 220260003 \(in .*ff_hot_high/samples\)$"):
        montecarlo.measure(CONFIG, ["tt", "ff_hot_high"], 5, 25122026, 2, RUN, said.append, again=True)
    assert said[-1].startswith("corner 2 of 2, ff_hot_high: done at") and said[-1].endswith(", 1 lost")


def test_a_lost_sample_fails_the_survey_before_anything_is_written(tmp_path, monkeypatch):
    monkeypatch.setattr(montecarlo, "ngspice_version", lambda: "ngspice-45")
    with pytest.raises(MonteCarloError, match="ff_hot_high 220260003"):
        montecarlo.survey(CONFIG, ["tt", "ff_hot_high"], 5, 25122026, 2, RUN, tmp_path / "doc/mc.rst", tmp_path / "doc/vref.png",
                          tmp_path / "array_study.toml", False, "lenta-sizer mc", lambda text: None, again=True)
    assert not (tmp_path / "doc").exists()


def test_a_lost_sample_is_never_dropped_from_an_interval():
    limit, window = montecarlo.rows(CONFIG)
    with pytest.raises(MonteCarloError, match="sample 220260003 found no operating point"):
        montecarlo.render(results(lost=True), limit, window, "lenta-sizer mc", "ngspice-45", 5, 25122026, "build/mc", STUDY, True)


def test_an_unknown_corner_fails_before_any_run():
    done = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "lenta_sizer.cli", "mc", "--corners", "tt,nowhere"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "has no corner nowhere" in done.stderr


def test_again_reads_the_runs_that_ended_without_running(monkeypatch):
    def refused(*arguments, **options):
        raise AssertionError("signoff sim ran")

    monkeypatch.setattr(montecarlo, "run", refused)
    found = montecarlo.measure(CONFIG, ["tt"], 5, 25122026, 2, RUN, say=lambda line: None, again=True)
    assert [(one.corner, len(one.samples), len(one.signoff)) for one in found] == [("tt", 5, 4)]


def test_again_without_runs_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="holds no sample of tt"):
        montecarlo.measure(CONFIG, ["tt"], 5, 25122026, 2, tmp_path, say=lambda line: None, again=True)


def test_a_note_read_again_says_so():
    limit, window = montecarlo.rows(CONFIG)
    text = montecarlo.render(results(), limit, window, "lenta-sizer mc --again", "ngspice-45", 5, 25122026, "build/mc",
                             STUDY, True, "monte_carlo_vref.png", date="2000-01-01", again=True)
    assert "This note reads again the runs that the same command without --again left there." in text
    assert "reads again" not in rendered()


def test_the_study_part_says_how_it_treats_a_lost_sample(tmp_path):
    assert any("a study run now fails at a lost sample instead." in line for line in montecarlo.study_lines(STUDY))
    clean = tmp_path / "study.toml"
    clean.write_text(STUDY.read_text().replace("lost = 1", "lost = 0"))
    assert any(line.endswith("A lost sample fails the study.") for line in montecarlo.study_lines(clean))
