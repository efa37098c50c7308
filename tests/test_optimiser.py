import math
import shutil
import sys

import numpy
import optuna
import pytest
from optuna.distributions import FloatDistribution
from optuna.trial import TrialState

from lenta_sizer import optimiser
from lenta_sizer.optimiser import FAILED, Dimension, EvaluationError, OptimiserError, Space

from cases import optimiser_worker
from conftest import CASES

SPACE = optimiser_worker.SPACE
HAND = {"stage.a": -1.0, "stage.b": 0.1}


class Bowl:
    """The workers' bowl with a failing strip, counting calls and stopping on the listed ones."""

    def __init__(self, stops=(), failing=lambda a: a < -1.5):
        self.calls = 0
        self.stops = set(stops)
        self.failing = failing

    def __call__(self, values):
        self.calls += 1
        if self.calls in self.stops:
            raise KeyboardInterrupt
        if self.failing(values["stage.a"]):
            raise EvaluationError(f"no convergence at a = {values['stage.a']:.3f}")
        return optimiser_worker.bowl(values)


def fresh():
    return optuna.create_study(direction="maximize")


def made(*trials):
    """A study of finished trials, each a (value, user attributes) pair or None for a FAIL trial."""
    study = fresh()
    for trial in trials:
        if trial is None:
            study.add_trial(optuna.trial.create_trial(state=TrialState.FAIL))
        else:
            study.add_trial(optuna.trial.create_trial(value=trial[0], user_attrs=trial[1], params={"stage.a": 0.0},
                                                      distributions={"stage.a": FloatDistribution(-2.0, 2.0)}))
    return study


def completed(study):
    return [trial.params for trial in study.get_trials(states=(TrialState.COMPLETE,))]


def states(study):
    return [trial.state for trial in study.get_trials()]


# SPACE
def test_unit_and_values_round_trip_on_a_linear_and_a_log_dimension():
    values = {"stage.a": 1.0, "stage.b": 0.1}
    unit = SPACE.unit(values)
    assert unit == pytest.approx([0.75, 1 / 3], rel=1e-12)
    assert SPACE.values(unit) == pytest.approx(values, rel=1e-12)
    assert SPACE.values([0.5, 0.5]) == pytest.approx({"stage.a": 0.0, "stage.b": math.sqrt(0.1)}, rel=1e-12)


def test_the_box_corners_are_inside_and_coordinates_are_clipped_to_the_box():
    assert SPACE.unit({"stage.a": -2.0, "stage.b": 10.0}) == pytest.approx([0.0, 1.0], abs=1e-15)
    assert SPACE.values([-0.2, 1.3]) == {"stage.a": -2.0, "stage.b": 10.0}


def test_distributions_carry_the_bounds_and_the_scale():
    assert SPACE.distributions() == {"stage.a": FloatDistribution(-2.0, 2.0),
                                     "stage.b": FloatDistribution(0.01, 10.0, log=True)}


@pytest.mark.parametrize("values, message", [
    ({"stage.a": 2.000001, "stage.b": 1.0}, "stage.a = 2 is outside -2 to 2"),
    ({"stage.a": 0.0, "stage.b": 0.009999}, "stage.b = 0.009999 is outside 0.01 to 10"),
    ({"stage.a": 0.0}, "values have no stage.b"),
    ({"stage.a": 0.0, "stage.b": 1.0, "stage.c": 1.0}, "unknown key stage.c"),
    ({"stage.a": math.nan, "stage.b": 1.0}, "stage.a = nan is not a finite number"),
    ({"stage.a": "0.5", "stage.b": 1.0}, "is not a finite number"),
    ([0.0, 1.0], "values must be a table of sizes"),
])
def test_values_outside_the_box_missing_or_garbled_fail(values, message):
    with pytest.raises(OptimiserError, match=message):
        SPACE.unit(values)


@pytest.mark.parametrize("coordinates, message", [
    ([0.5], "1 coordinates for a space of 2"),
    ([0.5, 0.5, 0.5], "3 coordinates"),
    ([math.nan, 0.5], "stage.a coordinate = nan"),
])
def test_garbled_coordinates_fail(coordinates, message):
    with pytest.raises(OptimiserError, match=message):
        SPACE.values(coordinates)


@pytest.mark.parametrize("low, high, log, message", [
    (1.0, 1.0, False, "low 1 is not below high 1"),
    (1.0, 0.999, False, "low 1 is not below high 0.999"),
    (0.0, 1.0, True, "log scale needs low above 0"),
    (-1.0, 1.0, True, "log scale needs low above 0"),
    (math.nan, 1.0, False, "low = nan is not a finite number"),
    (0.0, math.inf, False, "high = inf is not a finite number"),
    (0.0, True, False, "high = True is not a finite number"),
])
def test_a_dimension_past_a_limit_fails(low, high, log, message):
    with pytest.raises(OptimiserError, match=message):
        Dimension("stage.a", low, high, log)


def test_a_dimension_just_inside_each_limit_is_taken():
    assert Dimension("stage.a", 0.999, 1.0).high == 1.0
    assert Dimension("stage.b", 1e-300, 1.0, log=True).low == 1e-300


@pytest.mark.parametrize("dimensions, message", [
    ((), "one dimension or more"),
    ((Dimension("stage.a", 0, 1), Dimension("stage.a", 1, 2)), "holds a key twice"),
    (("stage.a",), "one dimension or more"),
])
def test_an_empty_space_a_repeated_key_or_a_bare_name_fails(dimensions, message):
    with pytest.raises(OptimiserError, match=message):
        Space(dimensions)


# STUDY
def test_open_study_makes_its_folders_and_a_maximising_study(tmp_path):
    study = optimiser.open_study(tmp_path / "runs/one/study.db", "bandgap")
    assert (tmp_path / "runs/one/study.db").is_file()
    assert study.directions == [optuna.study.StudyDirection.MAXIMIZE]
    assert optuna.logging.get_verbosity() == optuna.logging.WARNING


def test_a_garbled_study_file_fails(tmp_path):
    shutil.copy(CASES / "garbled_study.db", tmp_path)
    with pytest.raises(OptimiserError, match="garbled_study.db: not a study database"):
        optimiser.open_study(tmp_path / "garbled_study.db", "bandgap")


def test_a_minimising_study_of_the_same_name_fails(tmp_path):
    optuna.create_study(study_name="bandgap", storage=f"sqlite:///{tmp_path / 'study.db'}", direction="minimize")
    with pytest.raises(OptimiserError, match="study bandgap does not maximise one score"):
        optimiser.open_study(tmp_path / "study.db", "bandgap")


def test_stale_fails_a_running_trial_and_the_search_then_asks_what_an_unbroken_run_asks(tmp_path):
    unbroken = fresh()
    optimiser.search(unbroken, SPACE, Bowl(), 14, seed=4, start=HAND)

    study = optimiser.open_study(tmp_path / "study.db", "bandgap")
    optimiser.search(study, SPACE, Bowl(), 5, seed=4, start=HAND)
    left = study.ask()
    study = optimiser.open_study(tmp_path / "study.db", "bandgap")
    assert optimiser.stale(study) == 1
    assert study.get_trials()[left.number].state == TrialState.FAIL
    assert optimiser.stale(study) == 0

    optimiser.search(study, SPACE, Bowl(), 14, seed=4, start=HAND)
    assert completed(study) == completed(unbroken)


# SEARCH
def test_the_hand_sizes_are_the_first_trial_and_are_not_enqueued_again():
    study = fresh()
    optimiser.search(study, SPACE, Bowl(), 4, seed=1, start=HAND)
    optimiser.search(study, SPACE, Bowl(), 8, seed=1, start=HAND)
    trials = study.get_trials()
    assert trials[0].params == HAND
    assert [trial.params for trial in trials].count(HAND) == 1
    assert states(study) == [TrialState.COMPLETE] * 8


def test_hand_sizes_outside_the_box_fail_before_any_trial():
    study = fresh()
    with pytest.raises(OptimiserError, match="stage.a = 3 is outside"):
        optimiser.search(study, SPACE, Bowl(), 4, seed=1, start={"stage.a": 3.0, "stage.b": 1.0})
    assert study.get_trials() == []


def test_the_same_seed_and_budget_give_the_same_best_and_another_seed_other_trials(tmp_path):
    first, second = (optimiser.open_study(tmp_path / f"{name}.db", "bandgap") for name in ("first", "second"))
    other = fresh()
    for study, seed in ((first, 11), (second, 11), (other, 12)):
        optimiser.search(study, SPACE, Bowl(), 20, seed=seed)
    one, two = optimiser.best(first), optimiser.best(second)
    assert (one.number, one.params, one.value) == (two.number, two.params, two.value)
    assert completed(first) == completed(second)
    assert not set(map(str, completed(first))) & set(map(str, completed(other)))


def test_a_stopped_run_resumes_to_the_trials_of_an_unbroken_run(tmp_path):
    unbroken = fresh()
    optimiser.search(unbroken, SPACE, Bowl(), 20, seed=7, start=HAND)

    # Stops in the hand trial, in a random startup trial and in a TPE trial
    objective = Bowl(stops=(1, 6, 14))
    lost = 0
    while True:
        study = optimiser.open_study(tmp_path / "study.db", "bandgap")
        assert optimiser.stale(study) == 0
        try:
            optimiser.search(study, SPACE, objective, 20, seed=7, start=HAND)
            break
        except KeyboardInterrupt:
            lost += 1
            assert states(study).count(TrialState.FAIL) == lost
    assert lost == 3
    assert states(study).count(TrialState.COMPLETE) == 20
    assert TrialState.RUNNING not in states(study)
    assert completed(study) == completed(unbroken)
    assert completed(study)[0] == HAND


def test_two_workers_share_one_study_and_lose_no_trial(tmp_path):
    path = tmp_path / "study.db"
    optimiser.open_study(path, "shared")
    optimiser.workers(2, optimiser_worker.run, str(path))

    trials = optimiser.open_study(path, "shared").get_trials()
    assert [trial.state for trial in trials] == [TrialState.COMPLETE] * optimiser_worker.TRIALS
    assert len({trial.number for trial in trials}) == optimiser_worker.TRIALS
    assert len({tuple(trial.params.values()) for trial in trials}) == optimiser_worker.TRIALS
    assert {trial.user_attrs["worker"] for trial in trials} == {0, 1}


def test_workers_name_a_process_that_exits_non_zero():
    with pytest.raises(OptimiserError, match="^worker 1 exited with code 1$"):
        optimiser.workers(2, sys.exit)


@pytest.mark.parametrize("count", [0, -1, 1.0, True])
def test_a_garbled_worker_count_fails(count):
    with pytest.raises(OptimiserError, match="count"):
        optimiser.workers(count, sys.exit)


def test_a_failed_candidate_is_recorded_with_its_message_and_is_never_best():
    study = fresh()
    lines = []
    optimiser.search(study, SPACE, Bowl(), 3, seed=2, start={"stage.a": -1.8, "stage.b": 1.0}, progress=lines.append)
    failed = study.get_trials()[0]
    assert (failed.state, failed.value, failed.user_attrs) == (TrialState.COMPLETE, FAILED, {"failure": "no convergence at a = -1.800"})
    assert optimiser.best(study).number != 0
    assert lines[0] == "trial 0, 1 of 3: failed (no convergence at a = -1.800), best none"


def test_progress_gives_one_line_a_trial_with_the_best_so_far():
    study = fresh()
    lines = []
    optimiser.search(study, SPACE, Bowl(), 5, seed=2, start=HAND, progress=lines.append)
    score = optimiser_worker.bowl(HAND)[0]
    assert len(lines) == 5
    assert lines[0] == f"trial 0, 1 of 5: score {score:.6g}, best {score:.6g}"
    assert lines[-1].endswith(f"best {optimiser.best(study).value:.6g}")


@pytest.mark.parametrize("score", [math.nan, math.inf, -math.inf, FAILED, FAILED - 1, True, "0.5", None])
def test_a_score_that_is_not_a_finite_number_above_the_failure_score_fails(score):
    study = fresh()
    with pytest.raises(OptimiserError, match="the objective returned the score"):
        optimiser.search(study, SPACE, lambda values: (score, {}), 3, seed=2)
    assert [(trial.state, trial.values) for trial in study.get_trials()] == [(TrialState.FAIL, None)]


@pytest.mark.parametrize("score", [FAILED + 1e-9, numpy.float32(-1.5), 0])
def test_a_score_just_above_the_failure_score_or_of_another_number_type_is_taken(score):
    study = fresh()
    optimiser.search(study, SPACE, lambda values: (score, {}), 1, seed=2)
    assert study.get_trials()[0].value == float(score)


@pytest.mark.parametrize("returned, message", [
    (-1.0, "not \\(score, attributes\\)"),
    ((-1.0, {}, {}), "not \\(score, attributes\\)"),
    ((-1.0, [1]), "not a table"),
    ((-1.0, {1: 2}), "not a table"),
    ((-1.0, {"figure": object()}), "not JSON"),
])
def test_a_garbled_objective_result_fails(returned, message):
    study = fresh()
    with pytest.raises(OptimiserError, match=message):
        optimiser.search(study, SPACE, lambda values: returned, 3, seed=2)
    assert states(study) == [TrialState.FAIL]


@pytest.mark.parametrize("trials, seed, message", [
    (0, 1, "trials = 0"), (-1, 1, "trials = -1"), (2.0, 1, "trials = 2.0"), (True, 1, "trials = True"),
    (2, -1, "seed = -1"), (2, 1.5, "seed = 1.5"),
])
def test_a_garbled_budget_or_seed_fails(trials, seed, message):
    with pytest.raises(OptimiserError, match=message):
        optimiser.search(fresh(), SPACE, Bowl(), trials, seed)


def test_a_minimising_study_is_not_searched_or_refined():
    study = optuna.create_study(direction="minimize")
    with pytest.raises(OptimiserError, match="does not maximise"):
        optimiser.search(study, SPACE, Bowl(), 2, seed=1)
    with pytest.raises(OptimiserError, match="does not maximise"):
        optimiser.refine(study, SPACE, Bowl(), HAND, 5)


# BEST AND FIRST MET
@pytest.mark.parametrize("values, number", [((1.0, 3.0, 2.0), 1), ((3.0, 1.0, 2.0), 0), ((1.0, 2.0, 3.0), 2),
                                            ((2.0, 3.0, 3.0), 1)])
def test_best_is_the_greatest_and_the_earliest_on_a_tie(values, number):
    assert optimiser.best(made(*[(value, {}) for value in values])).number == number


def test_a_failed_candidate_or_a_fail_trial_is_never_best():
    assert optimiser.best(made((FAILED, {}), None, (-9.5, {}))).number == 2
    assert optimiser.best(made((FAILED, {}), None)) is None
    assert optimiser.best(fresh()) is None


@pytest.mark.parametrize("met, count", [((False, True, True), 2), ((True, False, False), 1), ((False, False, True), 3)])
def test_first_met_counts_complete_trials_in_trial_order(met, count):
    assert optimiser.first_met(made(*[(-1.0, {"met": one}) for one in met])) == count


def test_first_met_counts_failed_candidates_but_not_fail_trials():
    study = made((-1.0, {"met": False}), None, (FAILED, {"failure": "no convergence"}), (-0.5, {"met": True}))
    assert optimiser.first_met(study) == 3


def test_first_met_reads_the_named_attribute():
    assert optimiser.first_met(made((-1.0, {"met": True, "hot": False}), (-0.5, {"met": False, "hot": True})), "hot") == 2


def test_first_met_is_none_where_no_trial_met():
    assert optimiser.first_met(made((-1.0, {"met": False}), (FAILED, {"failure": "no convergence"}))) is None
    assert optimiser.first_met(fresh()) is None


@pytest.mark.parametrize("attributes", [{}, {"met": "yes"}, {"met": 1}])
def test_a_missing_or_garbled_met_attribute_fails(attributes):
    with pytest.raises(OptimiserError, match="trial 1 has met = "):
        optimiser.first_met(made((-1.0, {"met": False}), (-0.5, attributes)))


# REFINEMENT
def test_refine_improves_from_a_bound_stays_inside_and_replays_from_the_study():
    study = fresh()
    start = {"stage.a": 2.0, "stage.b": 0.02}
    objective = Bowl()
    values, score = optimiser.refine(study, SPACE, objective, start, 40)

    assert score > -0.05 > optimiser_worker.bowl(start)[0]
    assert 0 < objective.calls <= 40
    trials = study.get_trials()
    assert [trial.state for trial in trials] == [TrialState.COMPLETE] * objective.calls
    assert all(SPACE.unit(trial.params) for trial in trials)
    origin = SPACE.unit(start)
    assert SPACE.unit(trials[1].params) == pytest.approx([origin[0] - 0.05, origin[1]], abs=1e-12)
    assert SPACE.unit(trials[2].params) == pytest.approx([origin[0], origin[1] + 0.05], abs=1e-12)
    assert (values, score) == (optimiser.best(study).params, optimiser.best(study).value)

    again = Bowl()
    assert optimiser.refine(study, SPACE, again, start, 40) == (values, score)
    assert again.calls == 0
    assert len(study.get_trials()) == objective.calls


def test_each_step_of_the_refinement_is_shown_against_its_budget():
    study = fresh()
    lines = []
    optimiser.refine(study, SPACE, Bowl(), {"stage.a": 2.0, "stage.b": 0.02}, 4, progress=lines.append)
    first = study.get_trials()[0]
    assert lines[0] == f"trial 0, step 1 of 4: score {first.value:.6g}, best {first.value:.6g}"
    assert [line.split(":")[0] for line in lines] == [f"trial {index}, step {index + 1} of 4" for index in range(len(lines))]


def test_a_refinement_from_a_trial_of_the_search_answers_its_first_point_from_the_study():
    study = fresh()
    optimiser.search(study, SPACE, Bowl(), 6, seed=3)
    top = optimiser.best(study)
    objective = Bowl()
    assert optimiser.refine(study, SPACE, objective, top.params, 1) == (top.params, top.value)
    assert objective.calls == 0

    nudged = {"stage.a": top.params["stage.a"], "stage.b": top.params["stage.b"] * (1 + 1e-10)}
    assert optimiser.refine(study, SPACE, objective, nudged, 1)[0] == pytest.approx(nudged, rel=1e-12)
    assert objective.calls == 1


def test_a_stopped_refinement_replays_to_where_it_stopped(tmp_path):
    unbroken, objective = fresh(), Bowl()
    result = optimiser.refine(unbroken, SPACE, objective, HAND, 30)

    stopped = Bowl(stops=(7,))
    with pytest.raises(KeyboardInterrupt):
        optimiser.refine(optimiser.open_study(tmp_path / "study.db", "bandgap"), SPACE, stopped, HAND, 30)
    study = optimiser.open_study(tmp_path / "study.db", "bandgap")
    assert optimiser.refine(study, SPACE, stopped, HAND, 30) == result
    assert stopped.calls == objective.calls + 1
    assert completed(study) == completed(unbroken)
    assert states(study).count(TrialState.FAIL) == 1


def test_a_failed_candidate_of_the_refinement_scores_failed():
    study = fresh()
    values, score = optimiser.refine(study, SPACE, Bowl(failing=lambda a: a > 1.0), {"stage.a": 0.95, "stage.b": 1.0}, 20)
    failed = study.get_trials()[1]
    assert (failed.value, failed.user_attrs) == (FAILED, {"failure": "no convergence at a = 1.150"})
    assert score > FAILED and values["stage.a"] <= 1.0


def test_a_refinement_whose_every_candidate_fails_fails():
    with pytest.raises(OptimiserError, match="every one of the 5 candidates of the refinement failed"):
        optimiser.refine(fresh(), SPACE, Bowl(failing=lambda a: True), HAND, 5)


def test_a_refinement_takes_its_own_waiting_trial_and_refuses_another():
    study = fresh()
    study.enqueue_trial(HAND)
    optimiser.refine(study, SPACE, Bowl(), HAND, 4)
    assert states(study) == [TrialState.COMPLETE] * 4 and study.get_trials()[0].params == HAND

    other = fresh()
    other.enqueue_trial({"stage.a": 1.0, "stage.b": 1.0})
    with pytest.raises(OptimiserError, match="trial 0 was waiting in the study with other values"):
        optimiser.refine(other, SPACE, Bowl(), HAND, 4)


@pytest.mark.parametrize("start, evaluations, message", [
    (HAND, 0, "evaluations = 0"), (HAND, 2.5, "evaluations = 2.5"),
    ({"stage.a": -2.1, "stage.b": 1.0}, 5, "stage.a = -2.1 is outside"), ({"stage.a": 0.0}, 5, "no stage.b"),
])
def test_a_garbled_refinement_fails_before_any_trial(start, evaluations, message):
    study = fresh()
    with pytest.raises(OptimiserError, match=message):
        optimiser.refine(study, SPACE, Bowl(), start, evaluations)
    assert study.get_trials() == []
