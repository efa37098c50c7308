"""The three amplifier variants at the shipped sizes: A5(0) with the loop opened at M1's gate, PSRR and the VCE of the pair."""

import copy
import dataclasses
import datetime
import re
import subprocess
from pathlib import Path

from . import TableError, hand, netlist, simulate, table, variant_numbers

# low-frequency PSRR of the paper's Fig. 6, curves a to c, in dB
PAPER_PSRR_DB = {1: 55, 2: 79, 3: 92}


@dataclasses.dataclass(frozen=True)
class Figures:
    variant: int
    corner: str
    hand: dict       # a5_db, psrr0_db, vce_t3_v, vce_t4_v
    simulated: dict  # a5_db, psrr_1hz_db, psrr_100hz_db, psrr_10khz_db, vce_t3_v, vce_t4_v and the output conductances


def with_variant(found_sizes, number):
    changed = copy.deepcopy(found_sizes)
    changed.setdefault("amplifier", {})["variant"] = number
    return changed


def measure(found_sizes, sizes_path, corners, folder):
    """Figures of every variant at every corner, in variant and corner order."""
    folder = Path(folder)
    numbers = variant_numbers(table())
    cells, jobs = {}, {}
    for number in numbers:
        netlists = simulate.rendered(with_variant(found_sizes, number), sizes_path)
        cells[number] = netlists.includes(folder / f"variant_{number}" / "cells")
        opened = simulate.Netlists(netlists.core, simulate.opened(netlists.block)).includes(folder / f"variant_{number}" / "opened")
        for corner in corners:
            decks = {"op": simulate.op_deck(cells[number]), "loop": simulate.open_loop_deck(opened, supply=False),
                     "psrr": simulate.bench_deck("psrr", cells[number])}
            for name, deck in decks.items():
                jobs[number, corner.name, name] = (deck, corner, folder / f"variant_{number}" / f"{corner.name}_{name}", {})
    results = simulate.run_many(jobs)

    found = []
    for number in numbers:
        sizes = with_variant(found_sizes, number)
        for corner in corners:
            op = simulate.operating_point(results[number, corner.name, "op"], cells[number])
            predicted, _ = hand.predict(hand.design(sizes, corner), op, sizes)
            psrr = results[number, corner.name, "psrr"]
            simulated = {
                "a5_db": results[number, corner.name, "loop"].value("a5_db"),
                **{key: psrr.value(key) for key in ("psrr_1hz_db", "psrr_100hz_db", "psrr_10khz_db")},
                **{f"vce_{group}_v": op[group]["vbe"] - op[group]["vbc"] for group in ("t3", "t4")},
                "go_t4_ns": sizes["amplifier"]["j"] * abs(op["t4"]["go"]) * 1e9,
                "gmu_t4_ns": sizes["amplifier"]["j"] * op["t4"]["gmu"] * 1e9,
                "gds_m2_ns": sizes["amplifier"]["n"] * op["m2"]["gds"] * 1e9,
            }
            mine = {key: predicted[key] for key in ("a5_db", "psrr0_db", "vce_t3_v", "vce_t4_v")}
            found.append(Figures(number, corner.name, mine, simulated))
    return found


def step(figures, corner, source="simulated"):
    """The gain step A5(3)/A5(2) at a corner, as a ratio, from the simulated or the hand figures."""
    by_variant = {one.variant: getattr(one, source) for one in figures if one.corner == corner}
    if 2 not in by_variant or 3 not in by_variant:
        raise TableError(f"the gain step at {corner} needs variants 2 and 3")
    return 10 ** ((by_variant[3]["a5_db"] - by_variant[2]["a5_db"]) / 20)


def worst(figures, number):
    """The figures of a variant with the least A5(0) and the least PSRR at 100 Hz, and the greatest VCE of T3
    and T4 with its figures."""
    mine = [one for one in figures if one.variant == number]
    if not mine:
        raise TableError(f"there are no figures of variant {number}")
    vce = lambda one: max(one.simulated["vce_t3_v"], one.simulated["vce_t4_v"])
    most = max(mine, key=vce)
    return min(mine, key=lambda one: one.simulated["a5_db"]), min(mine, key=lambda one: one.simulated["psrr_100hz_db"]), (vce(most), most)


# REPORT
HEADER = ["Variant", "A5(0) hand", "A5(0) sim", "PSRR(0) hand", "PSRR 1 Hz", "PSRR 100 Hz", "PSRR 10 kHz", "VCE T3", "VCE T4", "Paper PSRR"]


def columns(one):
    return [one.variant, f"{one.hand['a5_db']:.1f}", f"{one.simulated['a5_db']:.1f}", f"{one.hand['psrr0_db']:.1f}",
            f"{one.simulated['psrr_1hz_db']:.1f}", f"{one.simulated['psrr_100hz_db']:.1f}", f"{one.simulated['psrr_10khz_db']:.1f}",
            f"{one.simulated['vce_t3_v']:.3f}", f"{one.simulated['vce_t4_v']:.3f}"]


def table_lines(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def ngspice_version():
    try:
        printed = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise simulate.SimulationError(f"ngspice -v did not run ({error})") from None
    found = re.search(r"ngspice-\S+", printed)
    if not found:
        raise simulate.SimulationError("ngspice -v printed no version")
    return found.group(0)


def report(found_sizes, sizes_path, corners, folder, command):
    """The lines of doc/variants.rst."""
    figures = measure(found_sizes, sizes_path, corners, folder)
    described = table()["variant"]
    n = found_sizes["amplifier"]["n"]
    typical = corners[0].name
    by = {(one.variant, one.corner): one for one in figures}
    numbers = sorted({one.variant for one in figures})
    shipped = netlist.variant(found_sizes)

    lines = ["Amplifier variants", "==================", "",
             f"Generated by ``{command}`` from {sizes_path} and the block table on {datetime.date.today()}, with the kit's models "
             f"and {ngspice_version()}, in the run folders under {folder}. Do not edit.", "",
             f"The three variants of the amplifier are rendered at the shipped sizes (n = {n}, j = {found_sizes['amplifier']['j']}), "
             f"and only variant {shipped} ships. "
             "A5(0) is read at 1 Hz with the loop opened at the gate of M1, as v(out)/(v(b) - v(a)). "
             "The PSRR figures are those of the psrr bench. The hand columns are eqs. (5), (8) and (12) for A5(0) and eq. (3) for PSRR(0), "
             "evaluated at each variant's own operating point. "
             "The paper's low-frequency PSRR (Fig. 6) is given for comparison only.", ""]
    for number in numbers:
        lines.append(f"- Variant {number}: {described[str(number)]}.")
    lines.append("")

    # TYPICAL CORNER
    lines += [f"At {typical}", "-" * (3 + len(typical)), ""]
    rows = [[*columns(by[number, typical]), PAPER_PSRR_DB[number]] for number in numbers]
    lines += table_lines(HEADER, rows)
    lines += ["", "Gains and PSRR are in dB, VCE in V.", "",
              f"The output conductances of T4 and M2 at {typical}, of all units of each device, from the operating point:", ""]
    rows = []
    for number in numbers:
        one = by[number, typical].simulated
        rows.append([number, f"{one['vce_t4_v']:.3f}", f"{one['go_t4_ns']:.2f}", f"{one['gmu_t4_ns']:.2f}", f"{one['gds_m2_ns']:.2f}"])
    lines += table_lines(["Variant", "VCE T4, V", "go of T4, nS", "gmu of T4, nS", "gds of M2, nS"], rows)
    lines += ["", "The collector-base conductance gmu of T4 counts with go in the hand gain of variant 1, where T4's collector is the output.", ""]

    # EVERY CORNER
    lines += ["At every corner", "---------------", ""]
    rows = []
    for corner in corners:
        for number in numbers:
            rows.append([corner.name, *columns(by[number, corner.name])])
    lines += table_lines(["Corner", "Variant", *HEADER[1:-1]], rows)
    lines += ["", "Gains and PSRR are in dB, VCE in V.", ""]

    # GAIN STEP
    lines += ["Gain step", "---------", "",
              f"The step A5(3)/A5(2) is a ratio. The hand model predicts n = {n}, and the hand column gives the step "
              "that eqs. (8) and (12) give at the two operating points.", ""]
    rows = [[corner.name, f"{step(figures, corner.name):.2f}", f"{step(figures, corner.name, 'hand'):.2f}", n] for corner in corners]
    lines += table_lines(["Corner", "Simulated", "Hand", "n"], rows)
    lines.append("")

    # WORST CORNERS
    lines += ["Worst corners", "-------------", ""]
    rows = []
    for number in numbers:
        least_a5, least_psrr, (vce, most_vce) = worst(figures, number)
        rows.append([number, f"{least_a5.simulated['a5_db']:.1f} ({least_a5.corner})",
                     f"{least_psrr.simulated['psrr_100hz_db']:.1f} ({least_psrr.corner})", f"{vce:.3f} ({most_vce.corner})"])
    lines += table_lines(["Variant", "Least A5(0), dB", "Least PSRR 100 Hz, dB", "Greatest VCE of T3 and T4, V"], rows)
    lines.append("")
    return lines, figures
