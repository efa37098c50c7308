"""The tool's own simulations of the bandgap: operating point, opened loop, node b pole, mismatch and leakage."""

import concurrent.futures
import dataclasses
import os
import re
import statistics
from pathlib import Path

from ... import runner
from . import netlist

# The benches are files of the project, which every command runs in
BENCHES = Path("benches")
GATE = "g1"
# one unit of each device group, as named in the netlist
GROUPS = {"t1": "XCORE.XT1_1", "t2": "XCORE.XT2_1", "t3": "XT3", "t4": "XT4", "m1": "XM1", "m2": "XM2", "m3": "XM3",
          "m4": "XM4", "m5": "XM5", "m6": "XM6", "m7": "XM7"}
PARAMETERS = {"hbt": ("ic", "vbe", "vbc", "gm", "go", "gmu", "cbe", "cbc", "cbep", "cbcp"), "mos": ("ids", "vgs", "vds", "gm", "gds", "gmb", "vdss")}
NODES = ("vdd", "vref", "xdut.n", "xdut.a", "xdut.b", "xdut.c1", "xdut.e2", "xdut.out", "xdut.x", "xdut.y", "xdut.z", "xdut.w")
LOAD = "10p"  # largest load on vref that the ports allow
LOOP_FIGURES = ("pm_deg", "ugf_hz", "loop_1hz_db", "vref_mv")
# runs of the hand table, the leakage copy's operating point at 125 C among them
RUNS = ("op", "loop", "supply", "pole", "tian", "line", "psrr", "noise", "hot", "hot_bare")
CAPACITANCE = re.compile(r"[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?[fpnum]?")
KINDS = {"npn13G2": ("q", "hbt"), "sg13_hv_nmos": ("n", "mos"), "sg13_hv_pmos": ("n", "mos")}


class SimulationError(RuntimeError):
    pass


def bench(name):
    """The text of a bench deck of the project."""
    path = BENCHES / f"{name}.sp"
    try:
        return path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}; lenta-sizer runs in the project's folder, which holds benches/ and signoff/") from None


def bench_nodesets(name="dc"):
    """The .nodeset lines of a bench with the .param lines of their values, so that the tool's decks start where
    the benches do."""
    lines, inside = [], False
    for line in bench(name).split("\n"):
        inside = line.startswith((".nodeset", ".param node_")) or (inside and line.startswith("+"))
        if inside:
            lines.append(line)
    if not lines:
        raise SimulationError(f"benches/{name}.sp has no .nodeset")
    return "\n".join(lines) + "\n"


def kept(text, nets):
    """A deck with its nodesets on inner nets of the bandgap cell kept only where the net is in nets."""
    lines, inside, headed = [], False, False
    for line in text.split("\n"):
        inside = line.startswith(".nodeset") or (inside and line.startswith("+"))
        if not inside:
            lines.append(line)
            continue
        headed = headed and line.startswith("+")
        line = re.sub(r"\s*v\(xdut\.(\w+)\)=\S+", lambda found: found.group(0) if found.group(1) in nets else "", line)
        if line.strip() in ("+", ".nodeset"):
            continue
        if not headed:
            line = ".nodeset" + line[1:] if line.startswith("+") else line
            headed = True
        lines.append(line)
    return "\n".join(lines)


# NETLISTS
def instance_lines(text):
    """(name, nets, type) of each instance line of a netlist."""
    found = []
    for line in text.split("\n"):
        if line.startswith("X"):
            words = line.split()
            last = max(index for index, word in enumerate(words) if "=" not in word)
            found.append((words[0], words[1:last], words[last]))
    return found


@dataclasses.dataclass(frozen=True)
class Cells:
    """The .include lines of the rendered cells, with what a deck may probe in them."""
    lines: str
    nets: frozenset
    units: dict  # group: (path of one unit, kind)

    def nodeset(self, text=None):
        return kept(bench_nodesets() if text is None else text, self.nets)

    def nodes(self):
        return [node for node in NODES if not node.startswith("xdut.") or node[5:] in self.nets]


@dataclasses.dataclass(frozen=True)
class Netlists:
    core: str
    block: str

    def includes(self, folder):
        """Write both cells into folder and return their Cells."""
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "bandgap_core.spice").write_text(self.core)
        (folder / "bandgap.spice").write_text(self.block)
        lines = f".include {folder.resolve() / 'bandgap_core.spice'}\n.include {folder.resolve() / 'bandgap.spice'}\n"
        block, core = instance_lines(self.block), instance_lines(self.core)
        nets = frozenset(net for _, found, _ in block for net in found)
        types = {name: kind for name, _, kind in block} | {f"XCORE.{name}": kind for name, _, kind in core}
        units = {}
        for group, name in GROUPS.items():
            unit = next((one for one in (name, f"{name}_1") if one in types), None)
            if unit:
                prefix, kind = KINDS[types[unit]]
                units[group] = (f"{prefix}.xdut.{unit.lower()}.{prefix}{types[unit].lower()}", kind)
        return Cells(lines, nets, units)


def rendered(found_sizes, sizes_path):
    return Netlists(netlist.render("bandgap_core", found_sizes, sizes_path), netlist.render("bandgap", found_sizes, sizes_path))


def follower(text):
    """Index of M1's line in a netlist: the one sg13_hv_nmos of cell bandgap with its drain on vdd and its source
    on vref, which finds it in a rendered netlist and in an extracted one, whose devices are renumbered."""
    lines, inside, found = text.split("\n"), False, []
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1] == "bandgap"
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[0][0] in "XxMm" and words[5].lower() == "sg13_hv_nmos" \
                and piece(words[1], "vdd") and piece(words[3], "vref"):
            found.append(index)
    if len(found) != 1:
        raise SimulationError(f"cell bandgap has {len(found)} sg13_hv_nmos from vdd to vref, not one M1")
    return found[0]


def piece(word, net):
    """Whether a terminal is on net, or on one of its pieces (NET__*) in an extracted netlist."""
    return re.fullmatch(rf"{net}(__\w+)?", word) is not None


def opened(text, gate=GATE):
    """The bandgap netlist with only M1's gate terminal moved to a new net, which a deck reaches as xdut.<gate>."""
    if gate in re.findall(r"[^\s=]+", text):
        raise SimulationError(f"the netlist already has a net {gate}")
    lines = text.split("\n")
    index = follower(text)
    lines[index] = re.sub(r"^(\S+\s+\S+\s+)\S+", rf"\g<1>{gate}", lines[index])
    return "\n".join(lines)


def without_leakage(text):
    """The core netlist with every T1 and T2 substrate terminal on its collector, a study copy with no collector leakage."""
    changed, count = re.subn(r"(?m)^(XT[12]_\d+ (\S+) \S+ \S+) gnd( npn13G2)", r"\1 \2\3", text)
    if not count:
        raise SimulationError("the core netlist has no T1 or T2 unit on gnd")
    return changed


# DECKS
def probes(cells):
    lines = [f"print @{path}[{parameter}]" for path, kind in cells.units.values() for parameter in PARAMETERS[kind]]
    return "\n".join(lines + [f"print v({node})" for node in cells.nodes()])


def operating_point(result, cells):
    """{group: {parameter: value}} of one unit of each group that the cells hold, and the node voltages under their short names."""
    found = {group: {parameter: result.device(path, parameter) for parameter in PARAMETERS[kind]} for group, (path, kind) in cells.units.items()}
    for node in cells.nodes():
        found[node.split(".")[-1]] = result.value(f"v({node})")
    return found


def op_deck(cells):
    return (f"bandgap operating point with the operating point of one unit of each device\n{cells.lines}"
            f"Vsupply vdd 0 {{vdd}}\nXdut vdd 0 vref bandgap\n{cells.nodeset()}\n"
            f".control\nset numdgt=10\nop\nlet iq_ua = -i(vsupply) * 1e6\nprint iq_ua\n{probes(cells)}\n.endc\n.end\n")


def open_loop_deck(cells, supply):
    """The loop opened at M1's gate: closed at DC through a large inductor, driven at AC through a large capacitor."""
    # A1 is the supply's own path to the amplifier output, so vref is held at AC ground for it
    drive = "Vsupply vdd 0 dc {vdd} ac 1\nVtest source 0 dc 0\nChold vref 0 1" if supply else "Vsupply vdd 0 {vdd}\nVtest source 0 dc 0 ac 1"
    measures = ("meas ac a1_db find vdb(xdut.out) at=1" if supply else
                "let a5 = mag(v(xdut.out) / (v(xdut.b) - v(xdut.a)))\nlet a5_db = 20 * log10(a5[0])\nprint a5_db\n"
                "let loop_db = vdb(xdut.out) - vdb(xdut.g1)\nmeas ac crossover_hz when loop_db=0 fall=1\nmeas ac loop_db_1hz find loop_db at=1")
    return (f"bandgap loop opened at the gate of M1\n{cells.lines}{drive}\nXdut vdd 0 vref bandgap\n"
            f"Lclose xdut.out xdut.{GATE} 1e9\nCdrive xdut.{GATE} source 1\n{cells.nodeset()}\n"
            f".control\nset numdgt=10\nac dec 20 1 1e8\n{measures}\n.endc\n.end\n")


def pole_deck(cells):
    """Node b over node n with the amplifier output held at AC ground and the loop opened at M1's gate."""
    return (f"bandgap node b pole\n{cells.lines}Vsupply vdd 0 {{vdd}}\nVtest source 0 dc 0 ac 1\nXdut vdd 0 vref bandgap\n"
            f"Lclose xdut.out xdut.{GATE} 1e9\nCdrive xdut.{GATE} source 1\nChold xdut.out 0 1\n{cells.nodeset()}\n"
            ".control\nset numdgt=10\nac dec 50 1 1e9\nlet ratio_db = vdb(xdut.b) - vdb(xdut.n)\n"
            "let corner_db = ratio_db - ratio_db[0] + 3\nmeas ac pole_b_hz when corner_db=0 fall=1\n.endc\n.end\n")


def loop_deck(includes, cload):
    """The loop bench with the include lines of the models and an opened netlist, and the load on vref, in front of its body."""
    if not CAPACITANCE.fullmatch(cload):
        raise SimulationError(f"cload = {cload!r} is not a capacitance that ngspice reads")
    title, _, body = bench("loop").partition("\n")
    return f"{title}\n{includes}.param cload={cload}\n{body}"


def loop_figures(result):
    """{figure: value} of a run of the loop bench, which must have one crossing of 0 dB and a negative loop."""
    crossings = result.value("crossings")
    if crossings != 1:
        raise SimulationError(f"the loop gain crosses 0 dB {crossings:g} times, so no one phase margin stands for it")
    if result.value("loop_1hz_re") <= 0:
        raise SimulationError("the loop gain at 1 Hz is not positive, so the loop is not a negative one at the break")
    return {name: result.value(name) for name in LOOP_FIGURES}


def bench_deck(name, cells):
    """A bench of benches/ with the rendered cells included after its title, and its nodesets on the nets that they hold."""
    title, _, body = bench(name).partition("\n")
    return f"{title}\n{cells.lines}{cells.nodeset(body)}"


# RUNS
def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run(deck, corner, folder, **options):
    try:
        return runner.run(deck, corner, folder, **options)
    except runner.RunError as error:
        raise SimulationError(str(error)) from None


def run_many(jobs, progress=None):
    """{key: (deck, corner, folder, options)} run on all cores, as {key: Result}. progress is told the count of runs
    that ended, every tenth of them."""
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        futures = {key: pool.submit(run, deck, at, folder, **options) for key, (deck, at, folder, options) in jobs.items()}
        if progress is not None:
            step = max(1, len(futures) // 10)
            for done, _ in enumerate(concurrent.futures.as_completed(futures.values()), start=1):
                if done % step == 0 or done == len(futures):
                    progress(f"{done} of {len(futures)} runs ended")
        return {key: future.result() for key, future in futures.items()}


def figures(netlists, corner, folder, t2_units, samples=0, runs=RUNS):
    """Simulated figures of the schematic at a corner, for the hand table, from the runs named in runs (the
    operating point is always run). The leakage copy moves only the substrate terminals of the core, whose port e2
    stays whether or not the block ties it to gnd.

    Returns (operating point, {figure: value}, mismatch samples of Vref in V)."""
    if unknown := set(runs) - set(RUNS):
        raise SimulationError(f"no run {', '.join(sorted(unknown))}; the runs are {', '.join(RUNS)}")
    folder = Path(folder)
    hot = dataclasses.replace(corner, temp=125.0)
    cells = netlists.includes(folder / "cells")
    opened_cells = Netlists(netlists.core, opened(netlists.block)).includes(folder / "opened")
    bare = Netlists(without_leakage(netlists.core), netlists.block).includes(folder / "bare")
    decks = {
        "op": (op_deck(cells), corner),
        "loop": (open_loop_deck(opened_cells, supply=False), corner),
        "supply": (open_loop_deck(opened_cells, supply=True), corner),
        "pole": (pole_deck(opened_cells), corner),
        "tian": (loop_deck(opened_cells.lines, LOAD), corner),
        "line": (bench_deck("line", cells), corner),
        "psrr": (bench_deck("psrr", cells), corner),
        "noise": (bench_deck("noise", cells), corner),
        "hot": (op_deck(cells), hot),
        "hot_bare": (op_deck(bare), hot),
    }
    jobs = {name: (deck, at, {}) for name, (deck, at) in decks.items() if name == "op" or name in runs}
    for sample in range(1, samples + 1):
        jobs[f"sample_{sample}"] = (bench_deck("dc", cells), corner, {"seed": sample, "mismatch": True})
    results = run_many({name: (deck, at, folder / name, options) for name, (deck, at, options) in jobs.items()})

    op = operating_point(results["op"], cells)
    found = {
        "vref_v": op["vref"],
        "i_ptat_ua": op["t2"]["ic"] * t2_units * 1e6,
        "iq_ua": results["op"].value("iq_ua"),
    }
    found["i_ptat_literal_ua"] = found["i_ptat_ua"]
    for name in ("t1", "t2", "t3", "t4"):
        found[f"vce_{name}_v"] = op[name]["vbe"] - op[name]["vbc"]
    if "line" in results:
        found |= {key: results["line"].value(key) for key in ("vdd_min_v", "line_reg_mv_per_v")}
    if "loop" in results:
        found |= {"a5_db": results["loop"].value("a5_db"), "crossover_hz": results["loop"].value("crossover_hz")}
    if "supply" in results:
        found["a1"] = found["a1_paper"] = 10 ** (results["supply"].value("a1_db") / 20)
    if "psrr" in results:
        found["psrr0_db"] = found["psrr0_paper_db"] = results["psrr"].value("psrr_1hz_db")
        found["psrr_100hz_db"] = results["psrr"].value("psrr_100hz_db")
    if "pole" in results:
        found["pole_b_hz"] = results["pole"].value("pole_b_hz")
    if "tian" in results:
        found["pm_deg"] = loop_figures(results["tian"])["pm_deg"]
    if "hot" in results and "hot_bare" in results:
        found["leak_shift_125c_mv"] = (results["hot"].value("v(vref)") - results["hot_bare"].value("v(vref)")) * 1e3
    if "noise" in results:
        found["noise_white_nv"] = results["noise"].value("noise_10khz_nv")
        found["noise_100hz_nv"] = results["noise"].value("noise_100hz_nv")
    vrefs = [results[f"sample_{sample}"].value("vref_mv") * 1e-3 for sample in range(1, samples + 1)]
    if samples > 1:
        found["sigma_vref_mv"] = statistics.stdev(vrefs) * 1e3
    return op, found, vrefs
