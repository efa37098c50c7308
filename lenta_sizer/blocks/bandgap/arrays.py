"""The array-size study: sigma(Vref) at the worst corner against the planned area, for candidates that add area in
T1 and T2, in the input pair or in R2 and R5."""

import dataclasses
import hashlib
import math
from pathlib import Path

from ... import models, montecarlo, runner, spec
from ... import sizes as sizing
from . import core_layout, hand, netlist, resistors, search, simulate

CORNER = "ff_hot_high"
SAMPLES = 500
SEED = 25122026
AIM_MV = 4.1    # high end of the 500-sample interval at the worst corner


@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    means: str
    t1_units: int = 112
    t2_emitters: int = 4
    j: int = 16
    r2_scale: int = 1  # R2 and R5 that many times as wide, of that many times their segments


# Twice as wide and twice as many segments keep R2 and R5 at their resistance and segment length, which the search
# box holds, and give four times the area
CANDIDATES = (
    Candidate("shipped", "the shipped sizes"),
    Candidate("n1_140", "140 units in T1 and 280 in T2", t1_units=140),
    Candidate("j_32", "32 units in each half of the input pair", j=32),
    Candidate("r2_wide", "R2 and R5 of segments twice as wide", r2_scale=2),
    Candidate("t2_single", "T2 of 896 one-emitter units", t2_emitters=1),
)


class StudyError(RuntimeError):
    pass


# SIZES
def recentred(found_sizes, candidate, rows, corners):
    """The candidate's sizes with R2 and R5 set for the hand model's branch current at its counts, the gain
    (R1 + 2Rx)/(R2 + R5) moved by the change of the hand model's zero-TC gain and Cc by the change of its node b
    pole, so that the offsets of the shipped sizes from the hand model are kept. Rx and the MOS sizes stay."""
    changed = search.with_count(found_sizes, candidate.t1_units, candidate.t2_emitters)
    changed["amplifier"]["j"] = candidate.j
    r2, r5 = resistors.split(found_sizes)
    width = sizing.value(found_sizes, "resistor.r2_width") * candidate.r2_scale
    changed["resistor"].update(r2_width=width, r2_segments=r2 * candidate.r2_scale, r5_segments=r5 * candidate.r2_scale)

    _, before = hand.first_sizes(rows, found_sizes, corners, hold_j=True)
    _, after = hand.first_sizes(rows, changed, corners, hold_j=True)
    card = models.rppd("typ")
    shipped_r2 = hand.resistance(sizing.value(found_sizes, "resistor.r2_length"), sizing.value(found_sizes, "resistor.r2_width"),
                                 card, 27.0, sizing.count(found_sizes, "resistor.r2_segments"))
    wanted = shipped_r2 * before["branch_ua"] / after["branch_ua"] / (r2 * candidate.r2_scale)
    per_um = hand.resistance(1, width, card, 27.0) - hand.resistance(0, width, card, 27.0)
    changed["resistor"]["r2_length"] = round((wanted - hand.resistance(0, width, card, 27.0)) / per_um, 2)

    point = {search.GAIN: search.gain(found_sizes) + after["gain"] - before["gain"],
             "resistor.r2_length": changed["resistor"]["r2_length"]}
    changed["resistor"]["r1_length"] = round(search.sized(changed, point)["resistor.r1_length"], 2)
    cc = sizing.count(found_sizes, "amplifier.cc_units") * after["cc_pf"] / before["cc_pf"]
    changed["amplifier"]["cc_units"] = max(1, math.ceil(cc - 0.05))
    return changed


# MEASURES
def signoff_sim(config, benches, build, out, cores, *options):
    """signoff sim on the netlists under build. A run of the same command on the same netlists and configuration
    that ended is read again, so that a study that stopped resumes."""
    command = ["signoff", "sim", str(config), *benches, "--schematic", "-D", f"build={build}", "--out", str(out), *options]
    inputs = [Path(config), *sorted(Path(build, "cells").glob("*.spice")), *(Path("benches", f"{name}.sp") for name in benches)]
    key = hashlib.sha256("\0".join([" ".join(command)] + [path.read_text() for path in inputs]).encode()).hexdigest()
    kept, printed = Path(out, "study.key"), Path(out, "study.stdout")
    if kept.is_file() and printed.is_file() and kept.read_text() == key:
        return printed.read_text()
    stdout = montecarlo.simulated(command[:3] + ["-j", str(cores)] + command[3:])
    kept.parent.mkdir(parents=True, exist_ok=True)
    printed.write_text(stdout)
    kept.write_text(key)
    return stdout


def row_figure(stdout, row):
    """The worst value of a row that signoff sim printed, as 'row NAME, ...: VALUE UNIT (...) at CORNER'."""
    for line in stdout.splitlines():
        if line.startswith(f"row {row}, "):
            words = line.split(": ", 1)[1].split()
            try:
                return float(words[0]), line.split(" at ", 1)[1].split(";")[0]
            except (ValueError, IndexError):
                break
    raise StudyError(f"signoff sim printed no figure of row {row}")


def hand_sigma(found_sizes, corner, folder):
    """sigma(Vref) in mV of the hand model at the corner's operating point."""
    cells = simulate.rendered(found_sizes, "the study").includes(Path(folder) / "cells")
    op = simulate.operating_point(simulate.run(simulate.op_deck(cells), corner, Path(folder) / "op"), cells)
    return hand.sigma_vref_mv(hand.sigma_terms(hand.design(found_sizes, corner), op, found_sizes))


def sampled(folder, name):
    """Vref of every sample at the study's corner. A lost sample fails the study, since an interval without it would
    lean toward the samples that converge."""
    drawn = montecarlo.read_samples(folder, CORNER)
    if lost := [str(one.seed) for one in drawn if one.vref_mv is None]:
        raise StudyError(f"{name}: samples {', '.join(lost)} at {CORNER} found no operating point (in {folder}), and a lost "
                         f"sample fails the study")
    return [one.vref_mv for one in drawn]


def measure(found_sizes, sizes_text, candidate, config, folder, cores, samples=SAMPLES, seed=SEED, show=print):
    """Every figure of one candidate: drawn core and planned area, hand and sampled sigma at CORNER, worst TC and
    phase margin over the corners. The candidate's sizes file, which the search can start from, is written beside."""
    folder = Path(folder) / candidate.name
    corners = runner.corners(config)
    rows = spec.load(config)[1]
    changed = recentred(found_sizes, candidate, rows, list(corners.values()))
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    header = [f"Sizes of the array-size study's candidate {candidate.name} ({candidate.means}), written by",
              "`lenta-sizer arrays` from the shipped sizes with R2, R5, the gain and Cc re-centred. Not shipped."]
    (folder / "sizes.toml").write_text(search.sizes_text(sizes_text, changed, header))
    for cell in netlist.CELLS:
        (folder / f"cells/{cell}.spice").write_text(netlist.render(cell, changed, f"the study's {candidate.name}"))

    layout, _ = core_layout.draw(changed, f"the study's {candidate.name}")
    core_um2 = layout.top_cell().dbbox().area()
    show(f"{candidate.name}: drawn core {core_um2:.0f} um2, planned block {search.area(changed, core_um2):.0f} um2")

    mismatch = folder / "mismatch"
    printed = signoff_sim(config, ["dc"], folder, mismatch, cores, "--corner", CORNER, "--samples", str(samples), "--seed", str(seed))
    iq, _ = row_figure(printed, "iq")
    kept = sampled(mismatch, candidate.name)
    summary = montecarlo.summarise(kept)
    show(f"{candidate.name}: sigma {summary.sigma:.3f} mV ({summary.sigma_low:.3f} to {summary.sigma_high:.3f}) from {len(kept)} samples")

    others = signoff_sim(config, ["tempco", "loop"], folder, folder / "rows", cores, "--samples", "0")
    tc, tc_at = row_figure(others, "tc")
    pm, pm_at = row_figure(others, "pm")
    sigma_hand = hand_sigma(changed, corners[CORNER], folder / "hand")
    show(f"{candidate.name}: hand sigma {sigma_hand:.3f} mV, tc {tc:g} ppm/C at {tc_at}, pm {pm:g} deg at {pm_at}")
    return {
        "name": candidate.name, "means": candidate.means, "t1_units": sizing.count(changed, "core.t1_units"),
        "t2_units": sizing.count(changed, "core.t2_units"), "t2_emitters": candidate.t2_emitters, "j": candidate.j,
        "r2_width": changed["resistor"]["r2_width"], "r2_segments": changed["resistor"]["r2_segments"], "r2_length": changed["resistor"]["r2_length"],
        "r1_length": changed["resistor"]["r1_length"], "cc_units": changed["amplifier"]["cc_units"],
        "core_um2": round(core_um2), "area_um2": round(search.area(changed, core_um2)),
        "hand_sigma_mv": round(sigma_hand, 4), "sigma_mv": round(summary.sigma, 4), "sigma_low_mv": round(summary.sigma_low, 4),
        "sigma_high_mv": round(summary.sigma_high, 4), "lost": 0, "tc_ppm": tc, "tc_corner": tc_at,
        "pm_deg": pm, "pm_corner": pm_at, "iq_ua": iq,
    }


def chosen(results, aim_mv, limits):
    """The candidate of least area whose interval ends at or under the aim, with no lost sample, and whose area, TC,
    phase margin and Iq meet limits ({figure: (least, greatest)}), or None."""
    def held(one):
        return all((low is None or one[key] >= low) and (high is None or one[key] <= high) for key, (low, high) in limits.items())

    meeting = [one for one in results if one["sigma_high_mv"] <= aim_mv and one["lost"] == 0 and held(one)]
    return min(meeting, key=lambda one: one["area_um2"]) if meeting else None


def closest(results, area_max_um2):
    """The candidate within the area whose interval ends lowest, or None."""
    within = [one for one in results if one["area_um2"] <= area_max_um2]
    return min(within, key=lambda one: one["sigma_high_mv"]) if within else None


def limits(rows):
    """{figure of the study: (least, greatest)} from the rows of area, TC, phase margin and Iq."""
    found = {}
    for key, name in (("area_um2", "area"), ("tc_ppm", "tc"), ("pm_deg", "pm"), ("iq_ua", "iq")):
        row = spec.named(rows, name)
        if row.min is None and row.max is None:
            raise StudyError(f"row {name} has no limit")
        found[key] = (row.min, row.max)
    return found


# REPORT
def _toml(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def study(found_sizes, sizes_text, config, folder, cores, command, date, candidates=CANDIDATES, samples=SAMPLES, seed=SEED, show=print):
    """The study's TOML text: every candidate's figures and the one chosen against the aim and the area row."""
    held = limits(spec.load(config)[1])
    area_max = held["area_um2"][1]
    if area_max is None:
        raise StudyError(f"the area row of {config} gives no maximum")
    results = [measure(found_sizes, sizes_text, one, config, folder, cores, samples, seed, show) for one in candidates]
    best = chosen(results, AIM_MV, held)
    near = closest(results, area_max)
    lines = [f"# Generated by `{command}` on {date}. Do not edit.", f'command = "{command}"', f'date = "{date}"',
             f'corner = "{CORNER}"', f"samples = {samples}", f"seed = {seed}", f"aim_mv = {AIM_MV}", f"area_max_um2 = {area_max!r}",
             f"tc_max_ppm = {held['tc_ppm'][1]!r}", f"pm_min_deg = {held['pm_deg'][0]!r}", f"iq_max_ua = {held['iq_ua'][1]!r}",
             f'chosen = "{best["name"] if best else ""}"', f'closest = "{near["name"] if near else ""}"']
    for one in results:
        lines += ["", "[[candidate]]"] + [f"{key} = {_toml(value)}" for key, value in one.items()]
    return "\n".join(lines) + "\n"
