"""Study of the collector leakage against the box TC: best TC over R1 at a core current, with and without the leakage."""

import concurrent.futures
import copy
import dataclasses
import math
from pathlib import Path

from . import hand, simulate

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

    left, right = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        left_tc, right_tc = pool.map(evaluate, (left, right))
    for _ in range(steps):
        if left_tc <= right_tc:
            high, right, right_tc = right, left, left_tc
            left = high - GOLDEN * (high - low)
            left_tc = evaluate(left)
        else:
            low, left, left_tc = left, right, right_tc
            right = low + GOLDEN * (high - low)
            right_tc = evaluate(right)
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
