"""A search over continuous sizes with Optuna's TPE sampler and a Nelder-Mead refinement."""

import contextlib
import copy
import dataclasses
import fcntl
import json
import math
import multiprocessing
import numbers
import weakref
from pathlib import Path

import numpy
import optuna
import scipy.optimize
import sqlalchemy.exc
from optuna.study import StudyDirection
from optuna.trial import TrialState

FAILED = -10.0
STEP = 0.05  # initial simplex step in the unit box
TOLERANCE = 1e-12  # relative, for a point the study already holds
LOCK_TIMEOUT = 60  # seconds that SQLite waits for another process

# Lock files of the studies opened here, so that workers ask one at a time
_LOCKS = weakref.WeakKeyDictionary()


class OptimiserError(RuntimeError):
    pass


class EvaluationError(RuntimeError):
    pass


def _whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise OptimiserError(f"{name} = {value!r} must be a whole number of at least {least}")
    return value


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise OptimiserError(f"{name} = {value!r} is not a finite number")
    return float(value)


# SPACE
@dataclasses.dataclass(frozen=True)
class Dimension:
    key: str  # dotted key of the sizes file
    low: float
    high: float
    log: bool = False

    def __post_init__(self):
        if not isinstance(self.key, str) or not self.key:
            raise OptimiserError(f"a dimension needs a key, not {self.key!r}")
        object.__setattr__(self, "low", _real(self.low, f"{self.key} low"))
        object.__setattr__(self, "high", _real(self.high, f"{self.key} high"))
        if self.low >= self.high:
            raise OptimiserError(f"{self.key}: low {self.low:g} is not below high {self.high:g}")
        if self.log and self.low <= 0:
            raise OptimiserError(f"{self.key}: a log scale needs low above 0, not {self.low:g}")

    def unit(self, value):
        if self.log:
            return math.log(value / self.low) / math.log(self.high / self.low)
        return (value - self.low) / (self.high - self.low)

    def value(self, unit):
        # Edge coordinates give the bounds exactly, since the exponential of a log scale can miss them by a rounding
        if unit <= 0:
            return self.low
        if unit >= 1:
            return self.high
        if self.log:
            found = self.low * math.exp(unit * math.log(self.high / self.low))
        else:
            found = self.low + unit * (self.high - self.low)
        return min(max(found, self.low), self.high)


@dataclasses.dataclass(frozen=True)
class Space:
    dimensions: tuple

    def __post_init__(self):
        object.__setattr__(self, "dimensions", tuple(self.dimensions))
        if not self.dimensions or not all(isinstance(one, Dimension) for one in self.dimensions):
            raise OptimiserError("a space needs one dimension or more")
        keys = [one.key for one in self.dimensions]
        if len(set(keys)) != len(keys):
            raise OptimiserError(f"a space holds a key twice: {', '.join(keys)}")

    def keys(self):
        return [one.key for one in self.dimensions]

    def distributions(self):
        return {one.key: optuna.distributions.FloatDistribution(one.low, one.high, log=one.log) for one in self.dimensions}

    def unit(self, values):
        if not isinstance(values, dict):
            raise OptimiserError(f"values must be a table of sizes, not {values!r}")
        if unknown := set(values) - set(self.keys()):
            raise OptimiserError(f"values have the unknown key {', '.join(sorted(unknown))}")
        found = []
        for one in self.dimensions:
            if one.key not in values:
                raise OptimiserError(f"values have no {one.key}")
            value = _real(values[one.key], one.key)
            if not one.low <= value <= one.high:
                raise OptimiserError(f"{one.key} = {value:g} is outside {one.low:g} to {one.high:g}")
            found.append(one.unit(value))
        return found

    def values(self, unit):
        unit = list(unit)
        if len(unit) != len(self.dimensions):
            raise OptimiserError(f"{len(unit)} coordinates for a space of {len(self.dimensions)} dimensions")
        found = {}
        for one, coordinate in zip(self.dimensions, unit):
            coordinate = _real(coordinate, f"{one.key} coordinate")
            found[one.key] = one.value(coordinate)
        return found


# STUDY
def open_study(path, name):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    try:
        storage = optuna.storages.RDBStorage(f"sqlite:///{path.resolve()}",
                                             engine_kwargs={"connect_args": {"timeout": LOCK_TIMEOUT}})
        study = optuna.create_study(study_name=name, storage=storage, direction="maximize", load_if_exists=True)
    except sqlalchemy.exc.DatabaseError as error:
        raise OptimiserError(f"{path}: not a study database ({error.orig})") from None
    _maximised(study)
    _LOCKS[study] = path.with_name(path.name + ".lock")
    return study


def _maximised(study):
    if study.directions != [StudyDirection.MAXIMIZE]:
        raise OptimiserError(f"study {study.study_name} does not maximise one score")


@contextlib.contextmanager
def _one_at_a_time(study):
    path = _LOCKS.get(study)
    if path is None:
        yield
        return
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def stale(study):
    found = study.get_trials(deepcopy=False, states=(TrialState.RUNNING,))
    for trial in found:
        study.tell(trial.number, state=TrialState.FAIL)
    return len(found)


def best(study):
    found = None
    for trial in study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)):
        if trial.value > FAILED and (found is None or trial.value > found.value):
            found = trial
    return copy.deepcopy(found)


def first_met(study, attribute="met"):
    for count, trial in enumerate(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)), start=1):
        if trial.value <= FAILED:
            continue
        met = trial.user_attrs.get(attribute)
        if not isinstance(met, bool):
            raise OptimiserError(f"trial {trial.number} has {attribute} = {met!r}, not true or false")
        if met:
            return count
    return None


# EVALUATION
def _outcome(returned):
    if not isinstance(returned, tuple) or len(returned) != 2:
        raise OptimiserError(f"the objective returned {returned!r}, not (score, attributes)")
    score, attributes = returned
    if isinstance(score, bool) or not isinstance(score, numbers.Real) or not math.isfinite(score):
        raise OptimiserError(f"the objective returned the score {score!r}, not a finite number")
    if score <= FAILED:
        raise OptimiserError(f"the objective returned the score {score!r}, not above the failure score {FAILED:g}")
    if not isinstance(attributes, dict) or not all(isinstance(key, str) for key in attributes):
        raise OptimiserError(f"the objective returned the attributes {attributes!r}, not a table")
    try:
        json.dumps(attributes)
    except (TypeError, ValueError) as error:
        raise OptimiserError(f"the objective returned attributes that are not JSON ({error})") from None
    return float(score), attributes


def _evaluate(study, trial, objective):
    """Run the objective on an asked trial and tell the study, returning (score, the failure's message or None). A
    failed candidate is told with the failure score and its message; any other error ends the trial unscored and
    is raised, so that a resumed search asks for it again."""
    try:
        score, attributes = _outcome(objective(dict(trial.params)))
    except EvaluationError as error:
        trial.set_user_attr("failure", str(error))
        study.tell(trial, FAILED)
        return FAILED, str(error)
    except BaseException:
        study.tell(trial, state=TrialState.FAIL)
        raise
    for key, value in attributes.items():
        trial.set_user_attr(key, value)
    study.tell(trial, score)
    return score, None


def _line(label, score, top, failure=None):
    shown = f"failed ({failure.splitlines()[0]})" if score <= FAILED else f"score {score:.6g}"
    return f"{label}: {shown}, best {'none' if top is None else f'{top:.6g}'}"


# SEARCH
def _seed(seed, complete, running):
    return int(numpy.random.SeedSequence([seed, complete, running]).generate_state(1)[0])


def search(study, space, objective, trials, seed, start=None, progress=None):
    _maximised(study)
    _whole(trials, "trials", 1)
    _whole(seed, "seed", 0)
    if start is not None:
        space.unit(start)
        start = {key: float(start[key]) for key in space.keys()}
    distributions = space.distributions()

    while True:
        # Counting and asking are one step under the lock, so that workers together ask no more than the budget.
        with _one_at_a_time(study):
            states = [trial.state for trial in study.get_trials(deepcopy=False)]
            complete, running = states.count(TrialState.COMPLETE), states.count(TrialState.RUNNING)
            if complete + running >= trials:
                return
            if start is not None and all(state == TrialState.FAIL for state in states):
                study.enqueue_trial(start)
            study.sampler = optuna.samplers.TPESampler(multivariate=True, constant_liar=True,
                                                       seed=_seed(seed, complete, running))
            trial = study.ask(distributions)

        score, failure = _evaluate(study, trial, objective)
        if progress is not None:
            top = best(study)
            done = len(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)))
            progress(_line(f"trial {trial.number}, {done} of {trials}", score, None if top is None else top.value, failure))


# REFINEMENT
def _ask_for(study, distributions, values):
    """A trial of the given values, taking one left waiting by a stopped refinement."""
    if not study.get_trials(deepcopy=False, states=(TrialState.WAITING,)):
        study.enqueue_trial(values)
    trial = study.ask(distributions)
    asked = numpy.array([[trial.params[key] for key in values]])
    if not _same(asked, numpy.array(list(values.values())))[0]:
        study.tell(trial, state=TrialState.FAIL)
        raise OptimiserError(f"trial {trial.number} was waiting in the study with other values than the refinement asked")
    return trial


def _same(rows, point):
    return numpy.all(numpy.abs(rows - point) <= TOLERANCE * numpy.maximum(numpy.abs(rows), numpy.abs(point)), axis=1)


def refine(study, space, objective, start, evaluations, progress=None):
    _maximised(study)
    _whole(evaluations, "evaluations", 1)
    origin = numpy.array(space.unit(start))
    simplex = [origin]
    for i in range(len(origin)):
        vertex = origin.copy()
        vertex[i] += STEP if origin[i] + STEP <= 1 else -STEP
        simplex.append(vertex)
    keys = space.keys()
    distributions = space.distributions()

    held = [trial for trial in study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)) if set(trial.params) == set(keys)]
    points = numpy.array([[trial.params[key] for key in keys] for trial in held]).reshape(len(held), len(keys))
    outcomes = [(trial.number, {key: trial.params[key] for key in keys}, trial.value) for trial in held]
    found = []

    def cost(unit):
        nonlocal points
        values = space.values(unit)
        point = numpy.array([values[key] for key in keys])
        matches = numpy.flatnonzero(_same(points, point))
        failure = None
        if len(matches):
            number, values, score = outcomes[matches[0]]
        else:
            trial = _ask_for(study, distributions, values)
            score, failure = _evaluate(study, trial, objective)
            number = trial.number
            points = numpy.vstack([points, point])
            outcomes.append((number, values, score))
        found.append((values, score))
        if progress is not None:
            real = [one for _, one in found if one > FAILED]
            progress(_line(f"trial {number}, step {len(found)} of {evaluations}", score, max(real) if real else None, failure))
        return -score

    scipy.optimize.minimize(cost, origin, method="Nelder-Mead", bounds=[(0.0, 1.0)] * len(origin),
                            options={"maxfev": evaluations, "initial_simplex": numpy.array(simplex)})
    real = [one for one in found if one[1] > FAILED]
    if not real:
        raise OptimiserError(f"every one of the {len(found)} candidates of the refinement failed")
    return max(real, key=lambda one: one[1])


# WORKERS
def workers(count, target, *arguments):
    _whole(count, "count", 1)
    context = multiprocessing.get_context("spawn")
    processes = [context.Process(target=target, args=(*arguments, index), name=f"worker {index}") for index in range(count)]
    for process in processes:
        process.start()
    for process in processes:
        process.join()
    failed = [f"{process.name} exited with code {process.exitcode}" for process in processes if process.exitcode != 0]
    if failed:
        raise OptimiserError(", ".join(failed))
