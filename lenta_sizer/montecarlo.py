"""Monte Carlo of Vref over the corners, from the mismatch samples of `signoff sim` on the dc bench."""

import csv
import dataclasses
import datetime
import math
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

from scipy import stats

from . import spec

LIMIT_ROW = "vref_sigma"
WINDOW_ROW = "core_ua"
VALUE_LINE = re.compile(r"^\s*(vref_mv|core_ua)\s*=(.*)$")
TAIL_CHARACTERS = 2000
CONFIDENCE = 0.95
# the last line of every printout of signoff sim
CLOSING = "Not a sign-off."


class MonteCarloError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Sample:
    seed: int
    vref_mv: float | None  # None for a lost sample
    core_ua: float | None


@dataclasses.dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float
    sigma_low: float
    sigma_high: float
    least: float
    greatest: float


@dataclasses.dataclass(frozen=True)
class Result:
    corner: str
    samples: tuple  # of Sample
    signoff: tuple  # of Sample, the sign-off's own draw


# READING
def _number(text, path, name):
    try:
        value = float(text.strip())
    except ValueError:
        raise MonteCarloError(f"{path}: {name} = {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise MonteCarloError(f"{path}: {name} = {text.strip()!r} is not a finite number")
    return value


def _sample(path, seed):
    try:
        text = path.read_text()
    except OSError as error:
        raise MonteCarloError(f"{path}: can't be read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        if match := VALUE_LINE.match(line):
            name = match.group(1)
            if name in found:
                raise MonteCarloError(f"{path} prints {name} twice")
            found[name] = _number(match.group(2), path, name)
    if "vref_mv" in found and "core_ua" not in found:
        raise MonteCarloError(f"{path} prints vref_mv without core_ua")
    return Sample(seed, found.get("vref_mv"), found.get("core_ua"))


def read_samples(folder, corner, bench="dc"):
    """The samples of a corner in a `signoff sim --out` folder, by seed. A run.log without vref_mv is a lost sample."""
    runs = Path(folder) / "spec" / bench
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    seeds = {}
    if runs.is_dir():
        for path in runs.iterdir():
            if path.is_dir() and (match := pattern.fullmatch(path.name)):
                seeds[int(match.group(1))] = path
    if not seeds:
        raise MonteCarloError(f"{runs} holds no sample of {corner}")
    return [_sample(seeds[seed] / "run.log", seed) for seed in sorted(seeds)]


def reported_sigma(folder, corner, row=LIMIT_ROW):
    """(sigma, count) of signoff's own figure for a corner in values.csv, or None where it wrote none."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            lines = list(csv.DictReader(stream))
    except OSError as error:
        raise MonteCarloError(f"{path}: can't be read ({error.strerror})") from None
    found = []
    for line in lines:
        if line.get("row") != row:
            continue
        match = re.fullmatch(rf"{re.escape(corner)}, sigma of (\d+) samples", line.get("where") or "")
        if match:
            found.append((_number(line.get("value") or "", path, row), int(match.group(1))))
    if len(found) > 1:
        raise MonteCarloError(f"{path} holds {len(found)} figures of {row} at {corner}")
    return found[0] if found else None


def cross_checked(samples, folder, corner, row=LIMIT_ROW):
    """Signoff's figure of the corner, which must equal our sigma. None where lost samples left signoff without one."""
    lost = [one for one in samples if one.vref_mv is None]
    values = [one.vref_mv for one in samples if one.vref_mv is not None]
    reported = reported_sigma(folder, corner, row)
    if reported is None:
        if lost:
            return None
        raise MonteCarloError(f"{Path(folder) / 'spec/values.csv'} holds no {row} at {corner}")
    sigma, count = reported
    if count != len(values):
        raise MonteCarloError(f"signoff's {row} at {corner} is over {count} samples, and {folder} holds {len(values)}")
    ours = summarise(values).sigma
    if abs(ours - sigma) > 1e-6 * abs(sigma):
        raise MonteCarloError(f"sigma of Vref at {corner} is {ours!r} mV here and {sigma!r} mV in signoff's values.csv")
    return sigma


# STATISTICS
def summarise(values, confidence=CONFIDENCE):
    values = list(values)
    if len(values) < 2:
        raise MonteCarloError(f"a sigma needs two values or more, and there are {len(values)}")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    alpha = 1 - confidence
    low = sigma * math.sqrt((count - 1) / stats.chi2.ppf(1 - alpha / 2, count - 1))
    high = sigma * math.sqrt((count - 1) / stats.chi2.ppf(alpha / 2, count - 1))
    return Summary(count, mean, sigma, low, high, min(values), max(values))


def chance_over(sigma, limit, samples=40):
    """The chance that the sigma of a draw of this many samples exceeds the limit when the true sigma is sigma."""
    if not sigma > 0 or samples < 2:
        raise MonteCarloError(f"no chance for sigma {sigma} over {samples} samples")
    return float(stats.chi2.sf((samples - 1) * (limit / sigma) ** 2, samples - 1))


def worst(summaries):
    if not summaries:
        raise MonteCarloError("there is no corner to pick the worst of")
    return max(summaries, key=lambda corner: summaries[corner].sigma)


def stuck(samples, low, high):
    """The samples whose core current is outside the window. A lost sample with no core current is not judged here."""
    return [one for one in samples if one.core_ua is not None and not low <= one.core_ua <= high]


def flagged(summaries, limit):
    """The corners whose interval of sigma reaches past the limit."""
    return [corner for corner, summary in summaries.items() if summary.sigma_high > limit]


def rows(config):
    """The limit row of sigma(Vref) and the row of the core-current window."""
    found = spec.load(config)[1]
    limit, window = spec.named(found, LIMIT_ROW), spec.named(found, WINDOW_ROW)
    if limit.statistic != "sigma" or limit.max is None or not limit.samples:
        raise MonteCarloError(f"{config}: row {LIMIT_ROW} is not a sigma with a max and samples")
    if window.min is None or window.max is None:
        raise MonteCarloError(f"{config}: row {WINDOW_ROW} needs both a min and a max")
    return limit, window


# RUNS
def simulated(command):
    """The printout of a `signoff sim` command. A run that signoff ended with a failed sample or an unmet row exits
    with 1 after every run and is returned as well, since its figures are judged by the caller."""
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise MonteCarloError("signoff is not found on PATH") from None
    lines = done.stdout.strip().splitlines()
    if done.returncode not in (0, 1) or not lines or not lines[-1].startswith(CLOSING):
        raise MonteCarloError(f"{' '.join(command)} exited with {done.returncode}:\n"
                              f"{done.stdout[-TAIL_CHARACTERS:]}{done.stderr[-TAIL_CHARACTERS:]}")
    return done.stdout


def run(config, corner, samples, seed, cores, out, build=None, bench="dc"):
    """`signoff sim` of a bench at a corner with mismatch samples into out."""
    command = ["signoff", "sim", str(config), bench, "--schematic", "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    command += ["--seed", str(seed)] if seed is not None else []
    command += ["-D", f"build={build}"] if build is not None else []
    simulated(command)
    return Path(out)


def announce(text):
    print(text, flush=True)


def elapsed(start):
    seconds = round(time.monotonic() - start)
    return f"{seconds // 60} min {seconds % 60:02d} s"


def measure(config, corners, samples, seed, cores, folder, say=announce, again=False):
    """A Result for each corner, one corner after another with every core. again reads the runs that ended under
    folder rather than run them. A lost sample fails the whole run once every corner has run."""
    limit, _ = rows(config)
    folder = Path(folder)
    start = time.monotonic()
    found, missing = [], []
    for number, corner in enumerate(corners, 1):
        say(f"corner {number} of {len(corners)}, {corner}: " + ("reading the runs under " + str(folder / corner) if again else
            f"{samples} samples with seed {seed}, then the {limit.samples} sign-off samples") + f", at {elapsed(start)}")
        drawn, signed = folder / corner / "samples", folder / corner / "signoff"
        if not again:
            run(config, corner, samples, seed, cores, drawn)
            run(config, corner, limit.samples, None, cores, signed)
        result = Result(corner, tuple(read_samples(drawn, corner)), tuple(read_samples(signed, corner)))
        lost = [(corner, sample.seed, where) for where, draw in ((drawn, result.samples), (signed, result.signoff))
                for sample in draw if sample.vref_mv is None]
        if not lost:
            cross_checked(result.samples, drawn, corner)
            cross_checked(result.signoff, signed, corner)
        missing += lost
        say(f"corner {number} of {len(corners)}, {corner}: done at {elapsed(start)}" + (f", {len(lost)} lost" if lost else ""))
        found.append(result)
    if missing:
        raise MonteCarloError("a lost sample fails the run, and none is dropped from an interval. Lost samples, by corner and "
                              "seed: " + ", ".join(f"{corner} {seed} (in {where})" for corner, seed, where in missing))
    return found


def ngspice_version():
    try:
        printed = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MonteCarloError(f"ngspice -v did not run ({error})") from None
    for line in printed.splitlines():
        if match := re.search(r"ngspice-\S+", line):
            return match.group(0)
    raise MonteCarloError("ngspice -v printed no version")


# STUDY
STUDY_KEYS = {"command": str, "date": (str, datetime.date), "corner": str, "samples": int, "seed": int,
              "aim_mv": (int, float), "area_max_um2": (int, float), "tc_max_ppm": (int, float),
              "pm_min_deg": (int, float), "iq_max_ua": (int, float), "chosen": str, "closest": str, "candidate": list}
CANDIDATE_KEYS = {"name": str, "means": str, "t1_units": int, "t2_units": int, "t2_emitters": int, "j": int,
                  "r2_width": (int, float), "r2_segments": int, "r2_length": (int, float), "r1_length": (int, float),
                  "core_um2": (int, float), "area_um2": (int, float), "hand_sigma_mv": (int, float),
                  "sigma_mv": (int, float), "sigma_low_mv": (int, float), "sigma_high_mv": (int, float),
                  "cc_units": int, "pm_deg": (int, float), "pm_corner": str, "tc_ppm": (int, float), "tc_corner": str, "iq_ua": (int, float),
                  "lost": int}


def _checked(entry, keys, where):
    for key, kind in keys.items():
        if key not in entry:
            raise MonteCarloError(f"{where} has no {key}")
        if isinstance(entry[key], bool) or not isinstance(entry[key], kind):
            raise MonteCarloError(f"{where}: {key} = {entry[key]!r} is of the wrong kind")
    if unknown := set(entry) - set(keys):
        raise MonteCarloError(f"{where} has the unknown key {', '.join(sorted(unknown))}")


def read_study(path):
    path = Path(path)
    try:
        study = tomllib.loads(path.read_text())
    except OSError as error:
        raise MonteCarloError(f"{path}: can't be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise MonteCarloError(f"{path}: not a TOML file ({error})") from None
    _checked(study, STUDY_KEYS, str(path))
    if not study["candidate"]:
        raise MonteCarloError(f"{path} has no candidate")
    for number, candidate in enumerate(study["candidate"], 1):
        if not isinstance(candidate, dict):
            raise MonteCarloError(f"{path}: candidate {number} is not a table")
        _checked(candidate, CANDIDATE_KEYS, f"{path}: candidate {candidate.get('name', number)}")
    names = [candidate["name"] for candidate in study["candidate"]]
    if len(set(names)) != len(names):
        raise MonteCarloError(f"{path}: two candidates share a name")
    for key in ("chosen", "closest"):
        if study[key] and study[key] not in names:
            raise MonteCarloError(f"{path}: {key} = {study[key]!r} names no candidate")
    return study


STUDY_HEADER = ["Candidate", "T1 units", "T2 units", "T2 emitters", "j", "R2 width, um", "R2 segments", "Area, um2",
                "Hand sigma, mV", "Sigma, mV", "95% interval, mV", "Cc units", "PM, deg", "TC, ppm/C", "Iq, uA", "Lost"]


def study_lines(path):
    study = read_study(path)
    lines = ["Array-size study", "----------------", "",
             f"From {path}, written by ``{study['command']}`` on {study['date']}: each candidate at {study['corner']} "
             f"with {study['samples']} mismatch samples, seed {study['seed']}. The aim is a high end of the 95% interval of sigma of "
             f"at most {study['aim_mv']:g} mV, within the area budget of {study['area_max_um2']:g} um2, with a TC of at most "
             f"{study['tc_max_ppm']:g} ppm/C, a phase margin of at least {study['pm_min_deg']:g} deg and an Iq of at most "
             f"{study['iq_max_ua']:g} uA, and no lost sample. The area is the planned area "
             f"of the block with the drawn core and Cc over it, which the kit's DRC finds clean (note 'Core', Layout). TC and PM are the worst over the corners on the schematic, at the corner named "
             f"in the list below the table. "
             + ("This study counts its lost samples in the last column, and a study run now fails at a lost sample instead."
                if any(one["lost"] for one in study["candidate"]) else "A lost sample fails the study."), ""]
    table = [[one["name"], one["t1_units"], one["t2_units"], one["t2_emitters"], one["j"], f"{one['r2_width']:g}",
              one["r2_segments"], f"{one['area_um2']:.0f}", f"{one['hand_sigma_mv']:.2f}", f"{one['sigma_mv']:.2f}",
              f"{one['sigma_low_mv']:.2f} to {one['sigma_high_mv']:.2f}", one["cc_units"], f"{one['pm_deg']:.1f}",
              f"{one['tc_ppm']:.1f}", f"{one['iq_ua']:.2f}", one["lost"]] for one in study["candidate"]]
    lines += table_lines(STUDY_HEADER, table) + [""]
    lines += [f"- {one['name']}: {one['means']}, R2 segments of {one['r2_length']:g} um, R1 segments of {one['r1_length']:g} um, "
              f"drawn core {one['core_um2']:.0f} um2, TC at {one['tc_corner']}, PM at {one['pm_corner']}" for one in study["candidate"]] + [""]
    if study["chosen"]:
        one = next(one for one in study["candidate"] if one["name"] == study["chosen"])
        lines.append(f"The chosen candidate is {one['name']}, whose interval ends at {one['sigma_high_mv']:.2f} mV against the aim of "
                     f"{study['aim_mv']:g} mV, with an area of {one['area_um2']:.0f} um2 against the budget of "
                     f"{study['area_max_um2']:g} um2.")
    else:
        lines.append(f"No candidate is chosen, since none meets the aim of {study['aim_mv']:g} mV within the area budget of "
                     f"{study['area_max_um2']:g} um2 and the other limits above.")
        if study["closest"]:
            one = next(one for one in study["candidate"] if one["name"] == study["closest"])
            misses = [words for words, missed in (
                (f"a TC of {one['tc_ppm']:.1f} ppm/C", one["tc_ppm"] > study["tc_max_ppm"]),
                (f"a phase margin of {one['pm_deg']:.1f} deg", one["pm_deg"] < study["pm_min_deg"]),
                (f"an Iq of {one['iq_ua']:.2f} uA", one["iq_ua"] > study["iq_max_ua"]),
                (f"{one['lost']} lost samples", one["lost"] > 0)) if missed]
            lines.append(f"The closest within the budget is {one['name']}, whose interval ends at {one['sigma_high_mv']:.2f} mV "
                         f"with an area of {one['area_um2']:.0f} um2" + (f", and which misses with {' and '.join(misses)}." if misses else "."))
    return lines + [""]


# REPORT
HEADER = ["Corner", "Mean, mV", "Sigma, mV", "95% interval, mV", "Least, mV", "Greatest, mV", "Sign-off sigma, mV",
          "Stuck"]


def table_lines(header, cells):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *cells)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in cells), rule]


def _summary(samples):
    if lost := [one.seed for one in samples if one.vref_mv is None]:
        raise MonteCarloError(f"sample {lost[0]} found no operating point, and a lost sample is never dropped from an interval")
    return summarise(one.vref_mv for one in samples)


def render(results, limit, window, command, ngspice, samples, seed, folder, study, study_required=True, picture=None,
           date=None, again=False):
    """The text of doc/monte_carlo.rst. A study file that is missing fails only when study_required."""
    if not results:
        raise MonteCarloError("there is no corner to report")
    summaries = {one.corner: _summary(one.samples) for one in results}
    signoff = {one.corner: _summary(one.signoff) for one in results}
    date = date or datetime.date.today()
    lines = ["Monte Carlo of Vref", "===================", "",
             f"Generated by ``{command}`` on {date} with {ngspice}. Do not edit.", "",
             f"Each corner runs ``signoff sim`` of the dc bench on the schematic with {samples} mismatch samples, seed {seed}, "
             f"and again with the {limit.samples} samples of the sign-off, in the run folders under {folder}. "
             f"The interval is the {CONFIDENCE:.0%} chi-square interval of sigma. A sample is stuck when its core current is outside "
             f"{window.min:g} to {window.max:g} {window.unit} (row {window.name}). The table counts them in the draw of "
             f"{samples}, and the lists below it give those of both draws. A sample whose deck finds no operating point is lost, "
             f"and a lost sample fails the run, since an interval without it would lean toward the samples that converge. "
             f"The note is written only from draws that lost none."
             + (" This note reads again the runs that the same command without --again left there." if again else ""), ""]
    cells = []
    for one in results:
        found = summaries[one.corner]
        cells.append([one.corner, f"{found.mean:.2f}", f"{found.sigma:.3f}", f"{found.sigma_low:.3f} to {found.sigma_high:.3f}",
                      f"{found.least:.2f}", f"{found.greatest:.2f}", f"{signoff[one.corner].sigma:.3f}",
                      len(stuck(one.samples, window.min, window.max))])
    lines += table_lines(HEADER, cells) + [""]

    # WORST CORNER
    corner = worst(summaries)
    found = summaries[corner]
    chance = chance_over(found.sigma, limit.max, limit.samples)
    chance = f"{chance:.1%}" if chance >= 0.001 else "below 0.1%"
    lines += [f"The worst corner is {corner}, with a sigma of {found.sigma:.3f} mV from {found.count} samples. If that is the "
              f"true sigma, the sigma of {limit.samples} samples exceeds the limit of {limit.max:g} {limit.unit} (row {limit.name}) "
              f"with a chance of {chance}.", ""]
    over = flagged(summaries, limit.max)
    if over:
        lines += [f"- At {name} the interval of sigma reaches {summaries[name].sigma_high:.3f} mV, past the limit of "
                  f"{limit.max:g} {limit.unit}, so these samples do not show that row {limit.name} holds there." for name in over]
    else:
        lines.append(f"At every corner the interval of sigma ends within the limit of {limit.max:g} {limit.unit}.")
    lines.append("")

    # STUCK SAMPLES
    for words, draw in (("samples", lambda one: one.samples), ("sign-off samples", lambda one: one.signoff)):
        for one in results:
            if held := stuck(draw(one), window.min, window.max):
                lines.append(f"- Stuck {words} at {one.corner}, by seed: "
                             + ", ".join(f"{sample.seed} ({sample.core_ua:.6g} {window.unit})" for sample in held) + ".")
    if lines[-1] != "":
        lines.append("")

    if picture is not None:
        lines += [f"The distribution of Vref at {corner}:", "", f".. image:: {picture}", ""]

    # ARRAY-SIZE STUDY
    if study_required or Path(study).exists():
        lines += study_lines(study)
    else:
        lines += ["Array-size study", "----------------", "", f"The array-size study is not run yet ({study} does not exist).", ""]
    return "\n".join(lines)


def draw(result, limit, path):
    """A histogram of Vref at a corner into a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    values = [one.vref_mv for one in result.samples if one.vref_mv is not None]
    found = summarise(values)
    figure, axes = pyplot.subplots(figsize=(6, 3.5), dpi=80)
    axes.hist(values, bins=max(5, min(40, len(values) // 10)), color="0.6", edgecolor="0.3")
    axes.axvline(found.mean, color="black", label=f"mean {found.mean:.2f} mV")
    for side in (-1, 1):
        axes.axvline(found.mean + side * found.sigma, color="black", linestyle="--",
                     label=f"mean ± sigma, sigma {found.sigma:.3f} mV" if side < 0 else None)
    axes.set_xlabel("Vref, mV")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axes.set_title(f"Vref at {result.corner}, {found.count} samples, limit of sigma {limit.max:g} {limit.unit}", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def survey(config, corners, samples, seed, cores, folder, out, picture, study, study_required, command, say=announce, again=False):
    """Run the corners, write the note and the histogram of the worst corner, and give the exit status."""
    limit, window = rows(config)
    if study_required or Path(study).exists():
        read_study(study)
    results = measure(config, corners, samples, seed, cores, folder, say, again)
    summaries = {one.corner: _summary(one.samples) for one in results}
    corner = worst(summaries)
    shown = os.path.relpath(picture, Path(out).parent)
    text = render(results, limit, window, command, ngspice_version(), samples, seed, folder, study, study_required, shown, again=again)
    draw(next(one for one in results if one.corner == corner), limit, picture)
    say(f"{picture}: written, {Path(picture).stat().st_size // 1024} kB")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    say(f"{out}: written")
    return 0
