"""Study of the collector leakage against the box TC: best TC over R1 at a core current, with and without the leakage."""

import concurrent.futures
import copy
import csv
import dataclasses
import json
import math
import re
from pathlib import Path

from ... import models, montecarlo, runner
from ... import sizes as sizing
from . import hand, netlist, resistors, simulate

GOLDEN = (math.sqrt(5) - 1) / 2


@dataclasses.dataclass
class Point:
    r1_length: float
    tc_ppm: float | None     # None where ngspice failed
    vref_mv: float | None
    error: str = ""


def replica(units, ratio, unit_w, unit_l):
    """Study lines for the bandgap netlist: four-emitter units with every terminal on r, whose
    collector leakage a PMOS diode on r mirrors into node b ratio times."""
    lines = [f"XTL_{index} r r r gnd npn13G2 Nx=4" for index in range(1, units + 1)]
    lines.append(f"XMR r r vdd vdd sg13_hv_pmos w={unit_w}u l={unit_l}u")
    lines += [f"XMO_{index} b r vdd vdd sg13_hv_pmos w={unit_w}u l={unit_l}u" for index in range(1, ratio + 1)]
    return "\n".join(lines)


def altered(netlists, leakage=True, extra=""):
    core = netlists.core if leakage else simulate.without_leakage(netlists.core)
    block = netlists.block.replace(".ends bandgap", f"{extra}\n.ends bandgap") if extra else netlists.block
    return simulate.Netlists(core, block)


def tempco(found_sizes, corner, folder, leakage=True, extra=""):
    netlists = altered(simulate.rendered(found_sizes, "sizes/bandgap.toml"), leakage, extra)
    cells = netlists.includes(Path(folder) / "cells")
    length = found_sizes["resistor"]["r1_length"]
    try:
        result = simulate.run(simulate.bench_deck("tempco", cells), corner, Path(folder) / "run", timeout=300)
        return Point(length, result.value("tc_ppm"), result.value("vref_mv"))
    except simulate.SimulationError as error:
        return Point(length, None, None, str(error).split("\n")[0])


def with_r1(found_sizes, length):
    changed = copy.deepcopy(found_sizes)
    changed["resistor"]["r1_length"] = round(length, 3)
    return changed


def golden(evaluate, low, high, steps, both=None):
    """Golden-section search for the least of evaluate within low and high, steps points after the first two, which
    both evaluates together where it is given."""
    left, right = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
    left_value, right_value = both(left, right) if both else (evaluate(left), evaluate(right))
    for _ in range(steps):
        if left_value <= right_value:
            high, right, right_value = right, left, left_value
            left = high - GOLDEN * (high - low)
            left_value = evaluate(left)
        else:
            low, left, left_value = left, right, right_value
            right = low + GOLDEN * (high - low)
            right_value = evaluate(right)


def best_tc(found_sizes, corner, folder, leakage=True, extra="", span=0.08, steps=10):
    """Golden-section search of the box TC over the segment length of R1 and R4, within span of it.

    The box TC over R1 has one minimum, where the two ends of the curve trade places."""
    folder = Path(folder)
    centre = found_sizes["resistor"]["r1_length"]
    low, high = centre * (1 - span), centre * (1 + span)
    points = []

    def evaluate(length):
        point = tempco(with_r1(found_sizes, length), corner, folder / f"r1_{length:.3f}", leakage, extra)
        points.append(point)
        return math.inf if point.tc_ppm is None else point.tc_ppm

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        golden(evaluate, low, high, steps, both=lambda left, right: tuple(pool.map(evaluate, (left, right))))
    measured = [point for point in points if point.tc_ppm is not None]
    best = min(measured, key=lambda point: point.tc_ppm) if measured else None
    return best, points


def with_current(found_sizes, branch, j=None):
    """Sizes whose R2 and R5 give a branch current at 27 C, with R1 scaled to keep the gain, and j if given."""
    changed = copy.deepcopy(found_sizes)
    if j is not None:
        changed["amplifier"]["j"] = j
    one = hand.design(changed, temp=27.0, corner=None)
    now = hand.ptat(one)[0]
    for key in ("r2_length", "r1_length", "rx_length"):
        changed["resistor"][key] = round(changed["resistor"][key] * now / branch, 3)
    return changed


def corners_tc(found_sizes, corners, folder):
    """Box TC at every corner for the sizes."""
    with concurrent.futures.ThreadPoolExecutor(simulate.workers()) as pool:
        points = pool.map(lambda corner: (corner.name, tempco(found_sizes, corner, Path(folder) / corner.name)), corners)
        return dict(points)


def report(found_sizes, corners, folder):
    """The leakage study as text lines: every attempt with its figures."""
    folder = Path(folder)
    typical = corners["tt"]
    one = hand.design(found_sizes, typical)
    branch = hand.ptat(one)[0]
    lines = [f"Leakage study on the schematic at tt, shipped counts (N1 = {one.t1}, j = {one.j}), "
             f"branch current {branch * 1e6:.3f} uA by hand", ""]

    def attempt(title, sizes_used, extra="", leakage=True, steps=10):
        best, points = best_tc(sizes_used, typical, folder / title.split(":")[0], leakage, extra, span=0.1, steps=steps)
        lines.append(title)
        for point in sorted(points, key=lambda point: point.r1_length):
            shown = f"{point.tc_ppm:.2f} ppm/C, Vref {point.vref_mv:.2f} mV" if point.tc_ppm is not None else f"failed: {point.error}"
            lines.append(f"  R1 segment {point.r1_length:.3f} um: {shown}")
        lines.append(f"  best: {best.tc_ppm:.2f} ppm/C at an R1 segment of {best.r1_length:.3f} um" if best else "  best: none, every run failed")
        lines.append("")
        return best

    attempt("1: split of the shipped sizes, with the leakage", found_sizes)
    attempt("1b: the same without the collector leakage of T1 and T2 (study copy)", found_sizes, leakage=False)
    attempt("2: j = 8 and the core current raised to 2.86 uA at the same Iq", with_current(found_sizes, 2.86e-6, j=8))
    attempt("3: replica of 24 four-emitter units mirrored 8 times into node b by PMOS units of the amplifier",
            found_sizes, extra=replica(24, 8, found_sizes["amplifier"]["pmos_w"], found_sizes["amplifier"]["pmos_l"]), steps=4)
    lines.append("4: the shipped R1 segment at every corner")
    for name, point in corners_tc(found_sizes, corners.values(), folder / "corners").items():
        shown = f"{point.tc_ppm:.2f} ppm/C" if point.tc_ppm is not None else f"failed: {point.error}"
        lines.append(f"  {name}: {shown}")
    return lines


# THE SPLIT OF R5
# Each attempt keeps the PTAT resistance of the sizes and moves a share of it from R5 into R2, sizes Rz for the phase
# margin and re-centres R1 for the least worst-corner TC, and is then judged by `signoff sim` on the schematic.
SPLITS = (("none", 4, 0), ("quarter", 6, 2), ("half", 2, 2))  # name, R2 segments, R5 segments
RZ_SEGMENTS = 4
RZ_KOHM = (0, 24, 48, 96, 144, 192)
LOADS = ("0p", "10p")
SIGNOFF_BENCHES = ("core", "dc", "tempco", "psrr", "startup", "line", "noise", "loop")
ROW_LINE = re.compile(r"^row (\w+), (met|missed|out of reach|not met)\b(.*)$")


class StudyError(RuntimeError):
    pass


def segment_ohms(width, card):
    """(ohms per um, ohms of the two contacts) of one rppd segment at 27 C."""
    contacts = hand.resistance(0, width, card, 27.0)
    return hand.resistance(1, width, card, 27.0) - contacts, contacts


def with_split(found_sizes, r2_segments, r5_segments):
    """The sizes with the PTAT resistance R2 + R5 of found_sizes in r2_segments of R2 and r5_segments of R5, all of one
    length, which the row must draw."""
    resistors.ptat_row(r2_segments, r5_segments)
    card = models.rppd("typ")
    width = sizing.value(found_sizes, "resistor.r2_width")
    total = sum(resistors.split(found_sizes)) * hand.resistance(sizing.value(found_sizes, "resistor.r2_length"), width, card, 27.0)
    per_um, contacts = segment_ohms(width, card)
    changed = copy.deepcopy(found_sizes)
    changed["resistor"].update(r2_segments=r2_segments, r5_segments=r5_segments,
                               r2_length=round((total / (r2_segments + r5_segments) - contacts) / per_um, 2))
    return changed


def with_rz(found_sizes, kohm, segments=RZ_SEGMENTS):
    """The sizes with Rz of about kohm in segments of resistor.width at 27 C, or none at 0."""
    changed = copy.deepcopy(found_sizes)
    if kohm == 0:
        changed["resistor"]["rz_segments"] = 0
        return changed
    per_um, contacts = segment_ohms(sizing.value(found_sizes, "resistor.width"), models.rppd("typ"))
    changed["resistor"].update(rz_segments=segments, rz_length=round((kohm * 1e3 / segments - contacts) / per_um, 2))
    return changed


def rz_kohm(found_sizes):
    """Rz of the sizes in kOhm at 27 C, 0 without Rz."""
    segments = sizing.count(found_sizes, "resistor.rz_segments", least=0)
    if not segments:
        return 0.0
    return hand.resistance(sizing.value(found_sizes, "resistor.rz_length"), sizing.value(found_sizes, "resistor.width"),
                           models.rppd("typ"), 27.0, segments) / 1e3


def margins(found_sizes, corners, folder):
    """{(corner, load): phase margin in degrees, or None where the loop bench failed} on the schematic."""
    folder = Path(folder)
    netlists = simulate.rendered(found_sizes, "the split study")
    opened_cells = simulate.Netlists(netlists.core, simulate.opened(netlists.block)).includes(folder / "opened")
    jobs = {(corner.name, load): (simulate.loop_deck(opened_cells.lines, load), corner, folder / f"{corner.name}_{load}", {})
            for corner in corners for load in LOADS}
    found = {}
    with concurrent.futures.ThreadPoolExecutor(simulate.workers()) as pool:
        futures = {key: pool.submit(simulate.run, deck, corner, where) for key, (deck, corner, where, _) in jobs.items()}
        for key, future in futures.items():
            try:
                found[key] = simulate.loop_figures(future.result())["pm_deg"]
            except (simulate.SimulationError, runner.RunError):
                found[key] = None
    return found


def least(values):
    """The least of values, or None where any is None (a failed run) or there are none."""
    values = list(values)
    return None if not values or any(value is None for value in values) else min(values)


def greatest(values):
    """The greatest of values, or None where any is None (a failed run) or there are none."""
    values = list(values)
    return None if not values or any(value is None for value in values) else max(values)


def sized_rz(found_sizes, corners, folder, choices=RZ_KOHM):
    """(sizes with the Rz of choices whose worst phase margin over the corners and loads is greatest, lines)."""
    lines, best = [], None
    for kohm in choices:
        changed = with_rz(found_sizes, kohm)
        found = margins(changed, corners, Path(folder) / f"rz_{kohm:g}k")
        worst = least(found.values())
        shown = "failed" if worst is None else f"worst {worst:.1f} deg at {min(found, key=found.get)[0]}, {min(found, key=found.get)[1]}F"
        lines.append(f"  Rz {kohm:g} kOhm ({changed['resistor']['rz_segments']} segments of {changed['resistor']['rz_length']:g} um): {shown}")
        if worst is not None and (best is None or worst > best[0]):
            best = (worst, kohm, changed)
    if best is None:
        raise StudyError(f"no Rz of {', '.join(f'{one:g}' for one in choices)} kOhm gave a phase margin at every corner and load")
    lines.append(f"  chosen: Rz {best[1]:g} kOhm, worst phase margin {best[0]:.1f} deg")
    return best[2], lines


def worst_tc(found_sizes, corners, folder):
    """The greatest box TC over the corners on the schematic, or None where a run failed."""
    points = corners_tc(found_sizes, corners, folder)
    return greatest(point.tc_ppm for point in points.values()), points


def recentred_r1(found_sizes, corners, folder, span=0.04, steps=8):
    """(sizes with the R1 segment of least worst-corner TC, by golden section within span of it, lines)."""
    folder = Path(folder)
    centre = found_sizes["resistor"]["r1_length"]
    low, high = centre * (1 - span), centre * (1 + span)
    tried = {}

    def evaluate(length):
        length = round(length, 2)
        if length not in tried:
            tried[length] = worst_tc(with_r1(found_sizes, length), corners, folder / f"r1_{length:.2f}")[0]
        return math.inf if tried[length] is None else tried[length]

    golden(evaluate, low, high, steps)
    measured = {length: tc for length, tc in tried.items() if tc is not None}
    if not measured:
        raise StudyError(f"every tempco run of the R1 search in {folder} failed")
    best = min(measured, key=measured.get)
    lines = [f"  R1 segment {length:.2f} um: " + (f"worst TC {tc:.2f} ppm/C" if tc is not None else "a run failed")
             for length, tc in sorted(tried.items())]
    lines.append(f"  chosen: R1 segment {best:.2f} um, worst TC {measured[best]:.2f} ppm/C")
    return with_r1(found_sizes, best), lines


def leakage_shifts(found_sizes, corner, folder):
    """(hand, simulated) shift of Vref in mV from the collector leakage at 125 C, at the corner's passives and process."""
    folder = Path(folder)
    netlists = simulate.rendered(found_sizes, "the split study")
    cells = netlists.includes(folder / "cells")
    bare = simulate.Netlists(simulate.without_leakage(netlists.core), netlists.block).includes(folder / "bare")
    hot = dataclasses.replace(corner, temp=125.0)
    results = simulate.run_many({"op": (simulate.op_deck(cells), corner, folder / "op", {}),
                                 "hot": (simulate.op_deck(cells), hot, folder / "hot", {}),
                                 "hot_bare": (simulate.op_deck(bare), hot, folder / "hot_bare", {})})
    one = hand.design(found_sizes, corner)
    op = simulate.operating_point(results["op"], cells)
    by_hand = hand.leakage_shift(one, op)[0] * 1e3
    return by_hand, (results["hot"].value("v(vref)") - results["hot_bare"].value("v(vref)")) * 1e3


@dataclasses.dataclass
class Judged:
    """What `signoff sim` printed of every bench on the schematic: each row's verdict and every value."""
    rows: dict     # name: met (True, or False for any other verdict)
    values: list   # (row, where, value)
    command: str

    def of(self, row, words=""):
        found = [value for name, where, value in self.values if name == row and words in where]
        if not found:
            raise StudyError(f"`{self.command}` printed no value of {row}" + (f" at {words}" if words else ""))
        return found

    def worst(self, row, pick, words=""):
        """(value, where) of the row's values at words picked by pick (min or max)."""
        found = [(value, where) for name, where, value in self.values if name == row and words in where]
        if not found:
            raise StudyError(f"`{self.command}` printed no value of {row}" + (f" at {words}" if words else ""))
        return pick(found, key=lambda one: one[0])


def read_judged(printout, values_csv, command):
    """The rows and values of a `signoff sim` run from its printout and its values.csv."""
    rows = {}
    for line in printout.splitlines():
        if found := ROW_LINE.match(line):
            rows[found.group(1)] = found.group(2) == "met"
    if not rows:
        raise StudyError(f"`{command}` printed no row")
    try:
        with open(values_csv, newline="") as stream:
            lines = list(csv.DictReader(stream))
    except OSError as error:
        raise StudyError(f"{values_csv}: can't be read ({error.strerror})") from None
    values = []
    for line in lines:
        try:
            values.append((line["row"], line["where"], float(line["value"])))
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{values_csv}: the line {line} holds no row, place and number") from None
    return Judged(rows, values, command)


def judged(found_sizes, config, folder, cores):
    """Every bench of `signoff sim` on the schematic of the sizes, with the samples of its rows. A printout of the same
    netlists and benches in folder serves again."""
    folder = Path(folder)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    cells = {cell: netlist.render(cell, found_sizes, "the split study") for cell in netlist.CELLS}
    for cell, text in cells.items():
        (folder / "cells" / f"{cell}.spice").write_text(text)
    command = ["signoff", "sim", str(config), *SIGNOFF_BENCHES, "--schematic", "-j", str(cores), "-D", f"build={folder}",
               "--out", str(folder / "sim")]
    benches = {name: simulate.bench(name) for name in SIGNOFF_BENCHES if name != "loop"}

    def run():
        try:
            return montecarlo.simulated(command)
        except montecarlo.MonteCarloError as error:
            raise StudyError(str(error)) from None

    printout = cached(folder / "printout.json", [cells, benches], run)
    return read_judged(printout, folder / "sim" / "spec" / "values.csv", " ".join(command))


@dataclasses.dataclass
class Attempt:
    name: str
    sizes: dict
    judged: Judged
    figures: dict
    lines: list

    @property
    def tc(self):
        return self.figures["tc_worst"]


def figures_of(judged_run, found_sizes, shifts):
    """The attempt's figures from its `signoff sim` run."""
    tc, tc_at = judged_run.worst("tc", max)
    iq, iq_at = judged_run.worst("iq", max)
    found = {"tc_worst": tc, "tc_corner": tc_at, "tc_tt": judged_run.of("tc", "tt")[0], "iq_worst": iq, "iq_corner": iq_at,
             "psrr_100hz": judged_run.worst("psrr_100hz", min)[0], "psrr_10khz": judged_run.worst("psrr_10khz", min)[0],
             "settle_1us": judged_run.worst("settle_1us", max)[0], "settle_1ms": judged_run.worst("settle_1ms", max)[0],
             "rz_kohm": rz_kohm(found_sizes), "leak_hand_mv": shifts[0], "leak_simulated_mv": shifts[1]}
    for load in LOADS:
        found[f"pm_{load}"] = judged_run.worst("pm", min, f"cload={load}")[0]
    found["tc"] = {where: value for name, where, value in judged_run.values if name == "tc"}
    return found


def cached(path, key, make):
    """What make() returned for key, kept as JSON in path, so that a study that stopped takes up what it found."""
    path = Path(path)
    try:
        held = json.loads(path.read_text())
    except (OSError, ValueError):
        held = None
    if isinstance(held, dict) and held.get("key") == key:
        return held["value"]
    value = make()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"key": key, "value": value}))
    return value


def attempt(found_sizes, name, r2_segments, r5_segments, corners, config, folder, cores):
    """One split: Rz sized for the phase margin, R1 re-centred for the least worst-corner TC, judged by signoff sim.
    Each stage keeps its result in the attempt's folder, which a run of the same sizes takes up again."""
    folder = Path(folder) / name
    lines = [f"Attempt '{name}': R2 of {r2_segments} and R5 of {r5_segments} segments", ""]
    split = with_split(found_sizes, r2_segments, r5_segments)
    lines.append(f"R2 and R5 segments of {split['resistor']['r2_length']:g} um keep the PTAT resistance of the sizes.")
    lines += ["", f"Rz of {RZ_SEGMENTS} segments for the phase margin (loop bench, {' and '.join(LOADS)}F on vref, every corner):"]
    with_zero, found = cached(folder / "rz.json", split, lambda: sized_rz(split, corners, folder / "rz"))
    lines += found
    lines += ["", "R1 and R4 re-centred for the least worst-corner TC (tempco bench, every corner):"]
    done, found = cached(folder / "r1.json", with_zero, lambda: recentred_r1(with_zero, corners, folder / "r1"))
    lines += found
    run = judged(done, config, folder / "signoff", cores)
    shifts = leakage_shifts(done, next(corner for corner in corners if corner.name == "tt"), folder / "leakage")
    return Attempt(name, done, run, figures_of(run, done, shifts), lines)


def pick(attempts, required):
    """The attempt of least worst-corner TC among those that meet every row of required but tc. An attempt that misses
    one of them is never picked."""
    eligible = [one for one in attempts if all(one.judged.rows.get(row) is True for row in required if row != "tc")]
    if not eligible:
        raise StudyError("no attempt meets every row that the sizes meet: " + "; ".join(
            f"{one.name} misses {', '.join(row for row in required if row != 'tc' and one.judged.rows.get(row) is not True)}"
            for one in attempts))
    return min(eligible, key=lambda one: one.tc)


def record(one, command, date):
    """The lines of an attempt's record in doc/attempts."""
    resistor = one.sizes["resistor"]
    figures = one.figures
    lines = [f"Generated by `{command}` on {date}. Do not edit.", ""] + one.lines + ["", "Sizes of the attempt:"]
    lines += [f"  R2 {resistor['r2_segments']} and R5 {resistor['r5_segments']} segments of {resistor['r2_length']:g} um, "
              f"R1 and R4 {resistor['r1_segments']} segments of {resistor['r1_length']:g} um, "
              + (f"Rz {resistor['rz_segments']} segments of {resistor['rz_length']:g} um ({figures['rz_kohm']:.1f} kOhm)"
                 if resistor["rz_segments"] else "no Rz")]
    lines += ["", f"Figures of `{one.judged.command}`:"]
    lines += ["  TC, ppm/C: " + ", ".join(f"{where} {value:.2f}" for where, value in figures["tc"].items())
              + f"; worst {figures['tc_worst']:.2f} at {figures['tc_corner']}"]
    lines += [f"  PSRR worst: {figures['psrr_100hz']:.1f} dB at 100 Hz, {figures['psrr_10khz']:.1f} dB at 10 kHz",
              f"  phase margin worst: {figures['pm_0p']:.1f} deg with 0 pF, {figures['pm_10p']:.1f} deg with 10 pF",
              f"  settling worst: {figures['settle_1us']:.1f} us after the 1 us ramp, {figures['settle_1ms']:.1f} us after the 1 ms ramp",
              f"  Iq worst: {figures['iq_worst']:.3f} uA at {figures['iq_corner']}",
              f"  Vref shift from the collector leakage at 125 C (tt passives): {figures['leak_hand_mv']:.2f} mV by hand, "
              f"{figures['leak_simulated_mv']:.2f} mV simulated"]
    lines += ["", "Rows: " + ", ".join(f"{row} {'met' if met else 'missed'}" for row, met in one.judged.rows.items())]
    return lines


def split_study(found_sizes, corners, config, folder, cores, command, date, splits=SPLITS, text=None):
    """The split attempts and the shipped sizes, judged alike: {file name: lines} of the records and the summary. Where
    text, that of the sizes file, is given, each attempt's sizes are written as FOLDER/NAME/sizes.toml from it, for a
    run of `lenta-sizer size --start sizes`."""
    from . import search

    folder = Path(folder)
    before = judged(found_sizes, config, folder / "before" / "signoff", cores)
    required = [row for row, met in before.rows.items() if met]
    tt = next(corner for corner in corners if corner.name == "tt")
    before_figures = figures_of(before, found_sizes, leakage_shifts(found_sizes, tt, folder / "before" / "leakage"))
    attempts = [attempt(found_sizes, name, r2, r5, corners, config, folder, cores) for name, r2, r5 in splits]
    for one in attempts if text is not None else ():
        (folder / one.name / "sizes.toml").write_text(search.sizes_text(text, one.sizes, [
            f"Sizes of the attempt '{one.name}' of `{command}`: R2 of {one.sizes['resistor']['r2_segments']} and R5 of "
            f"{one.sizes['resistor']['r5_segments']} segments, Rz sized for the phase margin and R1 re-centred for the least "
            "worst-corner TC"]) + "\n")
    records = {f"r5_split_{one.name}.txt": record(one, command, date) for one in attempts}
    chosen = None
    try:
        chosen = pick(attempts, required)
    except StudyError as error:
        refused = str(error)
    header = ("| Sizes | TC worst | TC tt | PSRR 100 Hz | PSRR 10 kHz | pm 0 pF | pm 10 pF | settle 1 us | settle 1 ms "
              "| Iq worst | Rz kOhm | leakage shift hand | simulated | misses |")
    lines = [f"Generated by `{command}` on {date}. Do not edit.", "",
             f"The split of the PTAT resistance between R2 and R5 at N1 = {found_sizes['core']['t1_units']}, each attempt with Rz "
             "sized for the phase margin and R1 re-centred for the least worst-corner TC, judged by `signoff sim` of every bench "
             "on the schematic. TC in ppm/C, PSRR in dB, pm in deg, settling in us, Iq in uA, the leakage shift in mV at 125 C.",
             "", header, "|" + "---|" * (header.count("|") - 1)]
    for name, figures, run in [("shipped", before_figures, before)] + [(one.name, one.figures, one.judged) for one in attempts]:
        misses = [row for row in required if row != "tc" and run.rows.get(row) is not True]
        lines.append(f"| {name} | {figures['tc_worst']:.1f} | {figures['tc_tt']:.1f} | {figures['psrr_100hz']:.1f} | "
                     f"{figures['psrr_10khz']:.1f} | {figures['pm_0p']:.1f} | {figures['pm_10p']:.1f} | {figures['settle_1us']:.1f} | "
                     f"{figures['settle_1ms']:.1f} | {figures['iq_worst']:.3f} | {figures['rz_kohm']:.1f} | "
                     f"{figures['leak_hand_mv']:.2f} | {figures['leak_simulated_mv']:.2f} | {', '.join(misses) or 'none'} |")
    lines.append("")
    lines.append(f"Picked: {chosen.name}, the least worst-corner TC among the attempts that meet every row that the shipped sizes meet."
                 if chosen else f"Picked: none. {refused}")
    records["r5_split.txt"] = lines
    return records, chosen
