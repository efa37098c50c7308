"""The search of the bandgap's sizes over the corners: the counts that draw, one ngspice session for each corner,
the rows of the table and the sizes that it writes."""

import concurrent.futures
import copy
import dataclasses
import functools
import itertools
import math
import re
import statistics
import subprocess
import tomllib
from pathlib import Path

from ... import optimiser, reducer, runner, session, spec
from ... import sizes as sizing
from . import core_layout, floorplan, hand, netlist, resistors, simulate

# SEARCH SPACE
# A box around the hand sizes, which the search refines. The PTAT gain (R1 + 2Rx)/(R2 + R5), in squares of rppd,
# sets the TC and R2 + R5 the current, so the search moves the gain and R2 + R5 rather than R1 and R2, whose good
# values lie along a narrow diagonal. R2 + R5 is given in squares, so that one box serves every split of its
# segments (68 to 92 squares are 17 um to 23 um segments at 2 + 2). The MOS sizes go from two thirds to one and a
# half times the hand sizes: in a first box of up to four times, two of the first three candidates found no
# operating point at 2.7 V or at 125 C.
GAIN = "gain"
PTAT = "ptat_squares"
RZ = "resistor.rz_length"
SPACE = optimiser.Space((
    optimiser.Dimension(GAIN, 8.2, 9.0),
    optimiser.Dimension(PTAT, 68.0, 92.0),
    optimiser.Dimension("amplifier.m1_w", 5.3, 12.0, log=True),
    optimiser.Dimension("amplifier.m1_l", 1.35, 3.0, log=True),
    optimiser.Dimension("amplifier.pmos_w", 2.7, 6.0, log=True),
    optimiser.Dimension("amplifier.pmos_l", 6.7, 15.0, log=True),
    optimiser.Dimension("amplifier.nmos_w", 1.35, 3.0, log=True),
    optimiser.Dimension("amplifier.nmos_l", 2.7, 6.0, log=True),
    optimiser.Dimension("amplifier.cc_side", 34.0, 46.0),
))
# Rz's segment goes from two thirds to one and a half times the hand model's first size at the combination's
# counts, as the MOS sizes do. The box follows the hand model, so a change of its Rz makes a new space.
RZ_LOW, RZ_HIGH = 2 / 3, 1.5
GRID_UM = 0.01  # the written sizes
# Counts of T1 units, each with twice as many four-emitter units in T2. j and n stay at the sizes' values
# until the input pair and the MOS devices have generators of their own to refuse a count. The split of R2 and R5
# and the segments of Rz are counts as well, by default those of the sizes file.
COUNTS = (96, 112, 128)
BENCHES = ("dc", "tempco", "psrr", "loop")  # every candidate
SCREENED = ("startup",)                     # only a candidate that can become the best
CORE = "core"
# device probed after a reset for each kind of sized device, by its instance path in the deck
# (the capacitance of a cap_cmim reads 0 until an analysis, so its width is read)
PROBES = {"rppd": "@n.{path}.nr1[{key}]", "sg13_hv_nmos": "@n.{path}.nsg13_hv_nmos[{key}]",
          "sg13_hv_pmos": "@n.{path}.nsg13_hv_pmos[{key}]", "cap_cmim": "@c.{path}.c1[w]"}
# bench parameters that copy a size of the sizes file, which the search holds
MIRRORED = {"rx_segments": "resistor.rx_segments", "rx_length": "resistor.rx_length", "rx_width": "resistor.width"}

# AREA
# Planning figures until the top cell is drawn: the parts beside the core at their pitches, Cc over the core
# array (Metal5 to TopMetal1) where it fits, and a share for the wiring of the top cell
ROUTING = 0.15
PAIR_ROW = 8                # units of T3 and T4 in one row of the pair
GUARD_UM = 2.8              # gap and substrate ring on each side of an array
RESISTOR_HEAD_UM = 1.0      # contact head at each end of an rppd segment
RESISTOR_GAP_UM = 1.0       # between segments
DUMMY_SEGMENTS = 2          # at the ends of each row of segments
ROWS = (("r1", "r4"), ("r2", "r5"), ("rx",), ("rz",))  # rows of rppd segments, Rz's only where it has segments
MOS_RIM_UM = 1.0            # diffusion, contacts and spacing around a MOS unit
TAP_SHARE = 1.0             # wells and ties of the MOS rows, against the devices


class SearchError(RuntimeError):
    pass


# COUNTS
def shapes(units):
    return [[rows, units // rows] for rows in range(1, units + 1) if units % rows == 0]


def with_count(found_sizes, t1_units, t2_emitters=4):
    """The sizes with t1_units in T1, T2 of twice as many four-emitter units (or eight times as many one-emitter
    units) and the cluster shapes of least area that the floorplan draws; a count that no shape draws fails."""
    if t2_emitters not in (1, 4):
        raise floorplan.DrawError(f"core.t2_emitters = {t2_emitters}: T2 is built of four-emitter or of one-emitter units")
    per_cluster = t1_units // 4 if t2_emitters == 4 else t1_units
    if t2_emitters == 4 and t1_units % 4:
        raise floorplan.DrawError(f"core.t1_units = {t1_units} can't be drawn, since each of the eight T2 clusters needs a whole count")
    best = None
    for centre, side, end in itertools.product(shapes(t1_units), shapes(per_cluster), shapes(per_cluster)):
        changed = copy.deepcopy(found_sizes)
        changed["core"].update(t1_units=t1_units, t1_emitters=1, t2_units=8 * t1_units // t2_emitters, t2_emitters=t2_emitters,
                               t1_cluster=centre, side_cluster=side, end_cluster=end)
        try:
            plan = floorplan.core(changed)
        except floorplan.DrawError:
            continue
        if best is None or plan.width * plan.height < best[0]:
            best = (plan.width * plan.height, changed)
    if best is None:
        raise floorplan.DrawError(f"core.t1_units = {t1_units} can't be drawn in any cluster shape")
    return best[1]


@dataclasses.dataclass(frozen=True)
class Count:
    """One drawable combination of counts: its sizes, which hold the T1 units, the split of R2 and R5 and the
    segments of Rz, the extracted bandgap_core of its T1 units and the core's drawn area."""
    t1_units: int
    sizes: dict
    folder: Path  # where the core was drawn and extracted
    core: str
    core_um2: float
    t2_unit: str  # instance path of one T2 unit inside the bandgap cell

    @property
    def split(self):
        return resistors.split(self.sizes)

    @property
    def rz_segments(self):
        return sizing.count(self.sizes, "resistor.rz_segments", least=0)

    @property
    def name(self):
        """The name of its study and run folder, such as n1_112_r2_4_r5_0_rz_4."""
        r2, r5 = self.split
        return f"n1_{self.t1_units}_r2_{r2}_r5_{r5}_rz_{self.rz_segments}"

    @property
    def words(self):
        r2, r5 = self.split
        return f"N1 = {self.t1_units}, R2:R5 = {r2}:{r5}, " + (f"Rz of {self.rz_segments} segments" if self.rz_segments else "no Rz")


def checked_split(r2_segments, r5_segments):
    """A split of R2 and R5 that the PTAT row refuses fails with the row's reason."""
    try:
        resistors.ptat_row(r2_segments, r5_segments)
    except resistors.RowError as error:
        raise SearchError(f"the split R2:R5 = {r2_segments}:{r5_segments} can't be searched: {error}") from None


def given_splits(text):
    """The splits of R2 and R5 of an option such as 4:0,2:2 (segments of R2 and R5), in which a total such as 8 stands
    for every split of that many segments that the PTAT row draws. A split that the row refuses fails."""
    found = []
    for one in text.split(","):
        parts = one.strip().split(":")
        if len(parts) > 2 or not all(re.fullmatch(r"\d+", part) for part in parts):
            raise SearchError(f"--splits {text!r}: {one.strip()!r} is neither R2:R5 segments such as 2:2 nor a total such as 4")
        if len(parts) == 1:
            if not (every := resistors.splits(int(parts[0]))):
                raise SearchError(f"--splits {text!r}: the PTAT row draws no split of {int(parts[0])} segments")
            found += every
        else:
            checked_split(int(parts[0]), int(parts[1]))
            found.append((int(parts[0]), int(parts[1])))
    return list(dict.fromkeys(found))


def given_rz(text):
    """The segment counts of Rz of an option such as 0,4, where 0 leaves Rz out."""
    parts = [one.strip() for one in text.split(",")]
    if not all(re.fullmatch(r"\d+", part) for part in parts):
        raise SearchError(f"--rz-segments {text!r} is not a list of whole numbers of at least 0")
    return list(dict.fromkeys(int(part) for part in parts))


def at_counts(found_sizes, split, rz_segments):
    """The sizes with a split of R2 and R5 and a count of Rz. R2's segment is scaled so that R2 + R5 keeps its
    squares, which keeps the gain, and Rz's segment so that Rz keeps its squares where the sizes have Rz."""
    checked_split(*split)
    r2, r5 = resistors.split(found_sizes)
    held = sizing.count(found_sizes, "resistor.rz_segments", least=0)
    changed = copy.deepcopy(found_sizes)
    resistor = changed["resistor"]
    resistor.update(r2_segments=split[0], r5_segments=split[1], rz_segments=rz_segments)
    if sum(split) != r2 + r5:
        resistor["r2_length"] = resistor["r2_length"] * (r2 + r5) / sum(split)
    if held and rz_segments and held != rz_segments:
        resistor["rz_length"] = resistor["rz_length"] * held / rz_segments
    return changed


def rz_first(rows, found_sizes, corners):
    """The hand model's first segment length of Rz at the counts of the sizes."""
    first, _ = hand.first_sizes(rows, found_sizes, corners, hold_j=True)
    if RZ not in first:
        raise SearchError(f"the hand model gives no first size of Rz at {sizing.count(found_sizes, 'resistor.rz_segments')} segments")
    return first[RZ][0]


def space(rz_length=None):
    """The search space of a combination: the box, and with Rz its segment around rz_length, the hand model's first
    size. Without Rz the space has no dimension of it, since its symbol would reach no device."""
    if rz_length is None:
        return SPACE
    return optimiser.Space(SPACE.dimensions + (optimiser.Dimension(RZ, round(rz_length * RZ_LOW, 2), round(rz_length * RZ_HIGH, 2), log=True),))


def combined(rows, corners, found_sizes, split, rz_segments, start="hand"):
    """(the sizes with a split of R2 and R5 and a count of Rz, their search space). Rz's segment starts at the hand
    model's first size, or where the sizes have Rz and the start is not the hand model's, at their resistance."""
    changed = at_counts(found_sizes, split, rz_segments)
    if not rz_segments:
        return changed, space()
    first = rz_first(rows, changed, corners)
    if start == "hand" or not has_rz(found_sizes):
        changed["resistor"]["rz_length"] = first
    return changed, space(first)


def t2_unit(core_text):
    """The path of one T2 unit of the extracted core, which renumbers its devices: the first npn13G2 from b to e2 with its base on c1."""
    for line in core_text.split("\n"):
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].lower() == "npn13g2" \
                and simulate.piece(words[1], "b") and simulate.piece(words[2], "c1") and simulate.piece(words[3], "e2"):
            return f"xdut.xcore.{words[0].lower()}"
    raise SearchError("the extracted bandgap_core has no npn13G2 from b to e2 with its base on c1")


def prepare(found_sizes, t1_units, folder, config):
    """Draw and extract the core at a count under folder, with `signoff extract` on the configuration's cell. The
    drawing and extraction of the same core sizes in the folder serve again."""
    folder = Path(folder)
    changed = with_count(found_sizes, t1_units)
    core_netlist = netlist.render("bandgap_core", changed, "the search")
    path, key, cells = folder / "extracted/bandgap_core.spice", folder / "extracted/sizes.toml", folder / "cells/bandgap_core.spice"
    wanted = "".join(f"{name} = {_toml(value)}\n" for name, value in changed["core"].items())
    held = tomllib.loads(key.read_text()) if key.is_file() else {}
    if not (path.is_file() and cells.is_file() and cells.read_text() == core_netlist
            and key.read_text().startswith(wanted) and isinstance(held.get("area_um2"), float)):
        key.unlink(missing_ok=True)
        layout, _ = core_layout.draw(changed, "the search")
        for part in ("gds", "cells", "extracted"):
            (folder / part).mkdir(parents=True, exist_ok=True)
        layout.write(str(folder / "gds/bandgap_core.gds"))
        cells.write_text(core_netlist)
        try:
            done = subprocess.run(["signoff", "extract", str(config), "bandgap_core", "-D", f"build={folder}", "--to", str(folder / "extracted"),
                                   "--out", str(folder / "signoff")], capture_output=True, text=True)
        except FileNotFoundError:
            raise SearchError("signoff is not found on PATH") from None
        if done.returncode != 0 or not path.is_file():
            raise SearchError(f"signoff extract of bandgap_core at {t1_units} T1 units failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        held = {"area_um2": layout.top_cell().dbbox().area()}
        key.write_text(wanted + f"area_um2 = {held['area_um2']!r}\n")
    core = path.read_text()
    return Count(t1_units, changed, folder, core, held["area_um2"], t2_unit(core))


# AREA
def segments(found_sizes, key):
    """(segments, length, width in um) of the chain of a resistor: R4 as R1, and R5 with R2's segment."""
    if key == "r4":
        key = "r1"
    length = "resistor.r2_length" if key == "r5" else f"resistor.{key}_length"
    count = sizing.count(found_sizes, f"resistor.{key}_segments", least=0 if key in ("r5", "rz") else 1)
    return count, sizing.value(found_sizes, length), hand.width(found_sizes, key)


def area(found_sizes, core_um2):
    """Planning area of the block in um2: the drawn core and the other parts at their pitches, with Cc over the core."""
    j = sizing.count(found_sizes, "amplifier.j")
    rows = math.ceil(2 * j / PAIR_ROW)
    pair = ((PAIR_ROW + 2) * floorplan.pitch(1) + floorplan.RING) * ((rows + 2) * floorplan.ROW_PITCH + floorplan.RING) / 1e6
    pair = (math.sqrt(pair) + 2 * GUARD_UM) ** 2
    resistor_um2 = 0.0
    for row in ROWS:
        chains = [segments(found_sizes, key) for key in row]
        if not sum(count for count, _, _ in chains):
            continue
        dummies = (DUMMY_SEGMENTS,) + chains[0][1:]
        resistor_um2 += sum(count * (length + 2 * RESISTOR_HEAD_UM) * (width + RESISTOR_GAP_UM) for count, length, width in [dummies] + chains)
    mos = 0.0
    for one in netlist.instances(found_sizes):
        size = dict(one.parameters)
        if one.type.startswith("sg13_hv_"):
            mos += (float(size["w"][:-1]) + 2 * MOS_RIM_UM) * (float(size["l"][:-1]) + 2 * MOS_RIM_UM)
    mos *= 1 + TAP_SHARE
    c2 = sizing.value(found_sizes, "startup.c2_side") ** 2
    cc = sizing.count(found_sizes, "amplifier.cc_units") * sizing.value(found_sizes, "amplifier.cc_side") ** 2
    return (core_um2 + max(0.0, cc - core_um2) + pair + resistor_um2 + mos + c2) * (1 + ROUTING)


# DECKS
def held(found_sizes, decks):
    """The bench parameters that copy a size must equal the sizes, since the search does not move them."""
    for name, text in decks.items():
        for key, value in session.params(text, f"benches/{name}.sp").items():
            if key in MIRRORED:
                size = sizing.value(found_sizes, MIRRORED[key])
                number = float(value[:-1]) if value.endswith("u") else float(value)
                if not math.isclose(number, size, rel_tol=1e-9):
                    raise SearchError(f"benches/{name}.sp sets {key} = {value}, but the sizes give {MIRRORED[key]} = {size}")


@dataclasses.dataclass(frozen=True)
class Run:
    """One bench at one condition of a corner."""
    bench: str
    vdd: float
    temp: float
    params: tuple  # ((name, value), ...) of the deck, such as the load

    def before(self, defaults):
        """The lines that set the run's condition from any state of its session: the parameters that the bench
        alters at their deck values, the run's own and the supply, which all keep through the bench's resets."""
        values = dict(defaults) | dict(self.params) | {"vdd": _number(self.vdd)}
        return [f"alterparam {name}={value}" for name, value in values.items()] + ["reset"]


def _number(value):
    return format(value, ".12g") if isinstance(value, (int, float)) else str(value)


def runs(rows, corners, benches):
    """{corner: {Run: [(figure, Point), ...]}}: every bench run that the rows need at each corner, and the readings that it gives."""
    found = {corner.name: {} for corner in corners}
    by_name = {corner.name: corner for corner in corners}
    for row in rows:
        bench = row.figure.split(".")[0]
        if bench not in benches or row.statistic:
            continue
        for point in reducer.points(row, list(by_name)):
            corner = by_name[point.corner]
            conditions = dict(point.at)
            params = tuple(sorted((name, str(value)) for name, value in conditions.items() if name not in ("vdd", "temp")))
            run = Run(bench, float(conditions.get("vdd", corner.vdd)), float(conditions.get("temp", corner.temp)), params)
            served = found[corner.name].setdefault(run, [])
            if (row.figure, point) not in served:
                served.append((row.figure, point))
    return found


@dataclasses.dataclass(frozen=True)
class Deck:
    """One bench of the search on the netlist of one count, with its sizes as parameters."""
    text: str       # the bench without its control section
    body: str       # the control section, which each run sends
    defaults: dict  # parameters that the control section alters, at their deck values


@dataclasses.dataclass(frozen=True)
class Decks:
    benches: dict   # name: Deck
    params: dict    # .param name: value of each size in the decks
    probes: dict    # .param name: device value that it reaches


def search_decks(count, folder):
    """The benches of the search, each on its own, on the netlist with its sizes as parameters. A deck that merged
    the benches into one circuit had another node order, and at ff, 125 C and 2.7 V the loop bench's operating point
    failed to converge there for sizes at which its own deck converged."""
    folder = Path(folder)
    keys = sized_keys(count.sizes)
    folder.mkdir(parents=True, exist_ok=True)
    block = netlist.bandgap(count.sizes, "the search", symbols=keys)
    (folder / "bandgap_core.spice").write_text(count.core)
    (folder / "bandgap.spice").write_text(block)
    (folder / "opened.spice").write_text(simulate.opened(block))

    probes = {}
    for one in netlist.instances(count.sizes, symbols=keys):
        for key, text in one.parameters:
            found = re.fullmatch(r"\{(\w+)\}", text)
            if found and found.group(1) not in probes:
                probes[found.group(1)] = PROBES[one.type].format(path=f"xdut.x{one.name.lower()}", key=key)
    params = {netlist.symbol(key): f"{sizing.value(count.sizes, key):.12g}u" for key in keys}
    if set(probes) != set(params):
        raise SearchError(f"the sizes {sorted(set(params) - set(probes))} reach no device of the netlist")

    texts = {name: simulate.bench(name) for name in BENCHES + SCREENED}
    held(count.sizes, texts)
    sized = "".join(f".param {name}={value}\n" for name, value in params.items())
    benches = {}
    for name, text in texts.items():
        # the loop bench runs on the netlist with M1's gate moved to g1, as its command does
        block_path = folder / ("opened.spice" if name == "loop" else "bandgap.spice")
        head = f".include {(folder / 'bandgap_core.spice').resolve()}\n.include {block_path.resolve()}\n{sized}"
        deck, body = session.split(text, f"benches/{name}.sp")
        title, _, rest = deck.partition("\n")
        found = session.params(text, f"benches/{name}.sp")
        if name == "loop":
            # the loop command puts the load in front of the bench
            found = {"cload": "0p"} | found
            rest = ".param cload=0p\n" + rest
        # a name that a control variable completes, such as node_$node, stands for every parameter that starts with it
        altered = re.findall(r"alterparam\s+(\w+)(\$)?", body)
        defaults = {key: value for key, value in found.items() if any(key == one or (prefix and key.startswith(one)) for one, prefix in altered)}
        if missing := [one + ("*" if prefix else "") for one, prefix in altered if not any(key == one or (prefix and key.startswith(one)) for key in defaults)]:
            raise SearchError(f"benches/{name}.sp alters {', '.join(sorted(set(missing)))}, which it does not define")
        benches[name] = Deck(f"{title}\n{head}{rest}", body, defaults)
    return Decks(benches, params, probes)


# EVALUATION
@dataclasses.dataclass
class Problem:
    """What every evaluation shares: the rows, the corners, the runs that they need and the sessions of one count."""
    rows: list
    corners: list
    count: Count
    decks: Decks
    runs: dict          # corner: {Run: [(figure, Point)]}
    screened: dict      # corner: {Run: [(figure, Point)]}
    core: dict          # readings of the core bench at each corner
    sessions: dict      # (corner, temperature, bench): session.Session

    def close(self):
        for one in self.sessions.values():
            one.close()


def problem(rows, corners, count, folder, timeout=900):
    """The sessions of a count: one for each corner, temperature and bench, since a reset inside a bench restores
    the deck's temperature."""
    folder = Path(folder)
    gating = [row for row in rows if not row.stretch and not row.out_of_reach]
    sources = set(BENCHES) | set(SCREENED) | {CORE, "bandgap"}
    if missing := [row.name for row in gating if row.figure.split(".")[0] not in sources]:
        raise SearchError(f"the rows {', '.join(missing)} gate and have no figure in the search")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SearchError("two corners share a name")
    decks = search_decks(count, folder / "deck")
    every = runs(rows, corners, BENCHES)
    late = runs(rows, corners, SCREENED)
    core = core_readings(rows, corners, count, folder / "core")
    sessions = {}
    for corner in corners:
        for run in sorted({run for found in (every, late) for run in found[corner.name]}, key=lambda one: (one.temp, one.bench)):
            if (corner.name, run.temp, run.bench) in sessions:
                continue
            where = corner.name + ("" if run.temp == corner.temp else f"_{_number(run.temp)}c") + f"_{run.bench}"
            sessions[corner.name, run.temp, run.bench] = session.Session(
                decks.benches[run.bench].text, dataclasses.replace(corner, temp=run.temp), folder / where,
                params=decks.params, probes=decks.probes, timeout=timeout)
    return Problem(rows, corners, count, decks, every, late, core, sessions)


def places(problem, runs_of):
    """(corner, session key, {Run: readings}) of every session that has runs."""
    found = []
    for corner in problem.corners:
        for key in problem.sessions:
            mine = {run: served for run, served in runs_of[corner.name].items() if (corner.name, run.temp, run.bench) == key}
            if mine:
                found.append((corner, key, mine))
    return found


def core_readings(rows, corners, count, folder):
    """The core bench at each corner on the extracted core, which no continuous size changes."""
    cells = simulate.Netlists(count.core, netlist.render("bandgap", count.sizes, "the search")).includes(Path(folder) / "cells")
    deck = simulate.bench_deck(CORE, cells)
    results = simulate.run_many({corner.name: (deck, corner, Path(folder) / corner.name, {}) for corner in corners})
    readings = {}
    for row in rows:
        if row.figure.split(".")[0] != CORE or row.statistic:
            continue
        for point in reducer.points(row, [corner.name for corner in corners]):
            readings[row.figure, point] = results[point.corner].every(row.figure.split(".", 1)[1])
    return readings


HAND_PROBES = ("@q.{t2}.qnpn13g2[ic]", "@n.xdut.xm2_1.nsg13_hv_pmos[gm]", "@n.xdut.xm2_1.nsg13_hv_pmos[ids]")


def at_corner(run, corner):
    return (run.vdd, run.temp, run.params) == (corner.vdd, corner.temp, ())


def steps(problem, corner, runs):
    """(run, readings that it gives, lines that set its condition, control lines) of each run at a corner."""
    found = []
    for run, served in runs.items():
        deck = problem.decks.benches[run.bench]
        body = deck.body
        if run.bench == "psrr" and at_corner(run, corner):
            # the psrr bench's operating point at the corner feeds the hand model's mismatch sum
            body += "\nprint " + " ".join(probe.format(t2=problem.count.t2_unit) for probe in HAND_PROBES)
        found.append((run, served, run.before(deck.defaults), body))
    return found


def read(problem, corner, run, served, result):
    """({(figure, Point): values}, operating point for the hand model or None) of one run's result."""
    if run.bench == "loop":
        try:
            simulate.loop_figures(result)
        except simulate.SimulationError as error:
            raise session.SessionError(str(error)) from None
    op = None
    if run.bench == "psrr" and at_corner(run, corner):
        op = {"t2": {"ic": result.value(HAND_PROBES[0].format(t2=problem.count.t2_unit))},
              "m2": {name: result.value(probe) for name, probe in zip(("gm", "ids"), HAND_PROBES[1:])}}
    return {(figure, point): result.every(figure.split(".", 1)[1]) for figure, point in served}, op


def place(corner, key):
    """The words for one session: its bench and corner, and its temperature where the corner has another."""
    _, temp, bench = key
    return f"{bench} bench at {corner.name}" + ("" if temp == corner.temp else f", {_number(temp)} C")


def place_readings(problem, corner, key, values, runs):
    """Set a candidate in one session and run its runs there: ({(figure, Point): values}, operating point for the
    hand model or None). A failure names the bench and the corner."""
    one = problem.sessions[key]
    readings, op = {}, None
    try:
        one.change({netlist.symbol(size): f"{value:.12g}u" for size, value in values.items()})
        for run, served, before, body in steps(problem, corner, runs):
            found, at = read(problem, corner, run, served, one.run(run.bench, body, before))
            readings.update(found)
            op = at or op
    except runner.RunError as error:
        raise type(error)(f"{place(corner, key)}: {error}") from None
    return readings, op


def bare_readings(problem, values, runs_of, folder):
    """The same runs as batch ngspice, one process for each session with its runs in one control section: the floor
    of an evaluation's time, and a second simulation of its figures."""
    jobs, plans = {}, {}
    for corner, key, runs in places(problem, runs_of):
        session_ = problem.sessions[key]
        text = session_.text.partition("\n")[2]
        for size, value in values.items():
            text = re.sub(rf"(?m)^\.param {netlist.symbol(size)}=.*$", f".param {netlist.symbol(size)}={value:.12g}u", text)
        where = session_.folder.name
        plans[where] = (corner, steps(problem, corner, runs))
        control = ["set numdgt=10"]
        for index, (_, _, before, body) in enumerate(plans[where][1]):
            control += [f"echo {session.SEGMENT} {index}", *before, "destroy all", body]
        title = session_.text.partition("\n")[0]
        jobs[where] = (f"{title}\n{text}.control\n" + "\n".join(control) + "\n.endc\n.end\n", Path(folder) / where)
    try:
        results = run_decks(jobs)
    except runner.RunError as error:
        raise optimiser.EvaluationError(str(error)) from None
    parts = []
    for where, (corner, planned) in plans.items():
        pieces = re.split(rf"(?m)^{session.SEGMENT} (\d+)$", results[where].log)
        logs = {int(number): log for number, log in zip(pieces[1::2], pieces[2::2])}
        if sorted(logs) != list(range(len(planned))):
            raise optimiser.EvaluationError(f"ngspice in {folder}/{where} printed {len(logs)} of {len(planned)} runs")
        for index, (run, served, _, _) in enumerate(planned):
            result = runner.Result(Path(folder) / where, runner.values(logs[index], f"{folder}/{where}"), logs[index])
            parts.append((corner, functools.partial(read, problem, corner, run, served, result)))
    return gathered(parts)


def gathered(parts):
    """The readings and the operating points for the hand model of (corner, call) pairs, each call giving
    (readings, operating point or None); a run error fails the candidate."""
    readings, ops = {}, {}
    for corner, call in parts:
        try:
            found, op = call()
        except runner.RunError as error:
            raise optimiser.EvaluationError(str(error)) from None
        readings.update(found)
        if op:
            ops[corner.name] = op
    return readings, ops


def run_decks(jobs):
    """{key: (whole deck, folder)} run as batch ngspice on all cores, as {key: Result}."""
    with concurrent.futures.ThreadPoolExecutor(simulate.workers()) as pool:
        futures = {key: pool.submit(runner.execute, deck, folder) for key, (deck, folder) in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def hand_readings(problem, values, ops):
    """The statistic rows from the hand model: sigma(Vref) from the mismatch sum at each corner's operating point, and the
    core's dvbe_vt sigma from the area draw of its units."""
    found_sizes = candidate(problem.count.sizes, values)
    readings = {}
    core_sigma = hand.core(found_sizes)["dvbe_vt_sigma"]
    for row in problem.rows:
        if row.statistic != "sigma":
            continue
        for point in reducer.points(row, [corner.name for corner in problem.corners]):
            if row.figure == "dc.vref_mv":
                corner = next(one for one in problem.corners if one.name == point.corner)
                if point.corner not in ops:
                    raise SearchError(f"no operating point at {point.corner} for the hand model's sigma")
                terms = hand.sigma_terms(hand.design(found_sizes, corner), ops[point.corner], found_sizes)
                readings[reducer.key(row), point] = [hand.sigma_vref_mv(terms)]
            elif row.figure == "core.dvbe_vt":
                readings[reducer.key(row), point] = [core_sigma]
            else:
                raise SearchError(f"row {row.name}: the search has no hand value of {reducer.key(row)}")
    return readings


def area_readings(problem, values):
    found = area(candidate(problem.count.sizes, values), problem.count.core_um2)
    names = [corner.name for corner in problem.corners]
    return {(row.figure, point): [found] for row in problem.rows if row.figure == "bandgap.area_um2" for point in reducer.points(row, names)}


def candidate(found_sizes, values):
    changed = copy.deepcopy(found_sizes)
    for key, value in values.items():
        section, name = key.split(".")
        changed[section][name] = value
    return changed


def measure(problem, values, runs_of, progress=None):
    """Readings of every session in parallel, one thread a session; any failure fails the candidate. progress is
    told the bench and corner of each session that ends."""
    found = places(problem, runs_of)
    with concurrent.futures.ThreadPoolExecutor(max(1, len(found))) as pool:
        futures = [(corner, pool.submit(place_readings, problem, corner, key, values, runs)) for corner, key, runs in found]
        if progress is not None:
            words = {future: place(corner, key) for (corner, future), (_, key, _) in zip(futures, found)}
            for done, future in enumerate(concurrent.futures.as_completed(words), start=1):
                progress(f"{words[future]} {'failed' if future.exception() else 'done'} ({done} of {len(words)} sessions)")
        return gathered((corner, future.result) for corner, future in futures)


@dataclasses.dataclass
class Evaluation:
    values: dict
    judgements: list
    score: float
    screened: bool  # the screened benches were not run, since the candidate could not become the best

    @property
    def met(self):
        """Every gating row met. A screened candidate scores no more than one before it, so it is never the first
        to meet every row, and counts as not met."""
        return not self.screened and all(one.met for one in self.judgements if one.gates)


def evaluate(problem, values, incumbent=None, bare=None, progress=None):
    """Every row at every corner for one candidate. The screened benches run only where the other rows leave the
    candidate a score above the incumbent, since a score is the least margin and more rows can only lower it.
    bare: a folder in which to run the same runs as batch decks instead of the sessions. progress is told of each
    session that ends."""
    def take(runs_of, part):
        return bare_readings(problem, values, runs_of, Path(bare) / part) if bare else measure(problem, values, runs_of, progress)

    readings, ops = take(problem.runs, "benches")
    readings.update(problem.core)
    readings.update(hand_readings(problem, values, ops))
    readings.update(area_readings(problem, values))
    names = [corner.name for corner in problem.corners]
    early = [row for row in problem.rows if row.figure.split(".")[0] not in SCREENED]
    try:
        judgements = reducer.judge(early, readings, names)
        first = reducer.score(judgements)
    except reducer.ReducerError as error:
        raise optimiser.EvaluationError(str(error)) from None
    if incumbent is not None and first <= incumbent:
        return Evaluation(values, judgements, first, True)
    late, _ = take(problem.screened, "screened")
    readings.update(late)
    try:
        judgements = reducer.judge(problem.rows, readings, names)
        return Evaluation(values, judgements, reducer.score(judgements), False)
    except reducer.ReducerError as error:
        raise optimiser.EvaluationError(str(error)) from None


def attributes(evaluation):
    """What a trial stores: the deciding value of each row and whether it met."""
    rows = {one.row.name: [one.value, str(one.at), one.met, one.margin] for one in evaluation.judgements if one.worst is not None}
    return {"met": evaluation.met, "screened": evaluation.screened, "rows": rows}


def objective(problem, studies, progress=None):
    """The score of a candidate and what its trial stores, screened against the best of the given studies."""
    def score(values):
        tops = [optimiser.best(study) for study in studies]
        known = [top.value for top in tops if top is not None]
        evaluation = evaluate(problem, sized(problem.count.sizes, values), max(known) if known else None, progress=progress)
        return evaluation.score, attributes(evaluation)
    return score


# SAMPLES
def samples(rows, corners, count, found_sizes, folder, progress=None):
    """Readings of the rows with samples from their own benches with the kit's mismatch models, seeds 1 to the row's
    samples: the statistic of a statistic row, and every sample of a row that every sample must meet. A sample that
    fails fails the candidate (optimiser.EvaluationError)."""
    folder = Path(folder)
    cells = simulate.Netlists(count.core, netlist.render("bandgap", found_sizes, "the search")).includes(folder / "cells")
    by_name = {corner.name: corner for corner in corners}
    wanted = [row for row in rows if row.samples]
    jobs = {}
    for row in wanted:
        bench = row.figure.split(".")[0]
        if bench not in (CORE, "dc"):
            raise SearchError(f"row {row.name}: the search runs no samples of the {bench} bench")
        for point in reducer.points(row, list(by_name)):
            if point.at:
                raise SearchError(f"row {row.name}: the search runs no samples at conditions ({point})")
            for seed in range(1, row.samples + 1):
                jobs.setdefault((bench, point.corner, seed), (simulate.bench_deck(bench, cells), by_name[point.corner],
                                                              folder / f"{bench}_{point.corner}_{seed}", {"seed": seed, "mismatch": True}))
    try:
        results = simulate.run_many(jobs, progress)
    except simulate.SimulationError as error:
        raise optimiser.EvaluationError(str(error)) from None
    readings = {}
    for row in wanted:
        bench, _, name = row.figure.partition(".")
        for point in reducer.points(row, list(by_name)):
            try:
                values = [value for seed in range(1, row.samples + 1) for value in results[bench, point.corner, seed].every(name)]
            except runner.RunError as error:
                raise optimiser.EvaluationError(str(error)) from None
            if row.statistic == "sigma":
                readings[reducer.key(row), point] = [statistics.stdev(values)]
            elif row.statistic:
                raise SearchError(f"row {row.name}: the search reads no statistic {row.statistic}")
            else:
                readings[row.figure, point] = values
    return readings


# THE SEARCH
@dataclasses.dataclass(frozen=True)
class Budget:
    trials: int = 40  # TPE trials for each count, the start first
    local: int = 30   # Nelder-Mead evaluations, shared by the starts
    starts: int = 2   # best trials that the refinement starts from

    def __post_init__(self):
        for name, least in (("trials", 1), ("local", 0), ("starts", 1)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < least:
                raise SearchError(f"the budget's {name} = {value!r} must be a whole number of at least {least}")


STARTS = ("hand", "sizes", "random")


def start_sizes(rows, found_sizes, corners, start):
    """The sizes that the search starts from: the hand model's first sizes on the counts of the sizes file, the sizes
    file itself, or the sizes file for its counts only (random). The hand start takes the hand model's point of the
    search space, its gain and the continuous sizes, and keeps the counts and the held sizes of the sizes file (the
    segments, Rx, the units of Cc, j), which the search does not move and the benches copy."""
    if start not in STARTS:
        raise SearchError(f"start = {start!r} is none of {', '.join(STARTS)}")
    if start != "hand":
        return copy.deepcopy(found_sizes)
    first, _ = hand.first_sizes(rows, found_sizes, corners, hold_j=True)
    held = candidate(found_sizes, {key: value for key, (value, _) in first.items()})
    point = space_values(held) | ({RZ: sizing.value(held, RZ)} if has_rz(found_sizes) else {})
    return candidate(found_sizes, sized(found_sizes, point))


def has_rz(found_sizes):
    return sizing.count(found_sizes, "resistor.rz_segments", least=0) > 0


def squares(found_sizes, key):
    """Squares of rppd in the chain of a resistor, contacts left out."""
    count, length, width = segments(found_sizes, key)
    return count * length / width


def ptat_squares(found_sizes):
    """R2 + R5 in squares of rppd, contacts left out."""
    return squares(found_sizes, "r2") + squares(found_sizes, "r5")


def gain(found_sizes):
    """(R1 + 2Rx)/(R2 + R5) of the sizes in squares of rppd, contacts left out."""
    return (squares(found_sizes, "r1") + 2 * squares(found_sizes, "rx")) / ptat_squares(found_sizes)


def sized(found_sizes, values):
    """The sizes that a point of the search space gives, by the key of the sizes file: the segment of R2 and R5 from
    their squares at the split of the sizes, and R1 from the gain and R2 + R5. A point may give R2's segment in place
    of the squares."""
    found = {key: value for key, value in values.items() if key not in (GAIN, PTAT)}
    if PTAT in values:
        found["resistor.r2_length"] = values[PTAT] * hand.width(found_sizes, "r2") / sum(resistors.split(found_sizes))
    changed = candidate(found_sizes, found)
    found["resistor.r1_length"] = ((values[GAIN] * ptat_squares(changed) - 2 * squares(changed, "rx"))
                                   * hand.width(changed, "r1") / sizing.count(changed, "resistor.r1_segments"))
    if found["resistor.r1_length"] <= 0:
        raise SearchError(f"a gain of {values[GAIN]:g} needs no R1")
    return found


def space_values(found_sizes, searched=SPACE):
    """The point of a search space of a sizes file, which must lie inside it."""
    figures = {GAIN: gain, PTAT: ptat_squares}
    values = {key: figures[key](found_sizes) if key in figures else sizing.value(found_sizes, key) for key in searched.keys()}
    try:
        searched.unit(values)
    except optimiser.OptimiserError as error:
        raise SearchError(f"the sizes lie outside the search space: {error}") from None
    return values


def sized_keys(found_sizes):
    """The sizes that change by alterparam in one loaded netlist, with Rz's segment only where Rz has segments."""
    keys = ["resistor.r1_length", "resistor.r2_length"] + [key for key in SPACE.keys() if key not in (GAIN, PTAT)]
    return keys + ([RZ] if has_rz(found_sizes) else [])


def sized_values(found_sizes):
    return {key: sizing.value(found_sizes, key) for key in sized_keys(found_sizes)}


def rounded(values):
    return {key: round(round(value / GRID_UM) * GRID_UM, 6) for key, value in values.items()}


@dataclasses.dataclass
class Outcome:
    before: Evaluation | None   # None where the start sizes failed
    after: Evaluation
    count_before: str           # N1, the split of R2 and R5 and the segments of Rz, in words
    count_after: str
    sizes: dict                 # the written sizes
    before_samples: dict        # readings of the rows with samples
    after_samples: dict
    evaluations: int            # every trial of the search, failed ones too
    first_met: dict             # study name: evaluations up to the first that met every row
    failures: list              # (what, message) of the start sizes and of each trial that failed on the grid
    splits: list                # (R2, R5) segments of the splits searched
    rz_counts: list             # segments of Rz searched


class Progress:
    def __init__(self, show, label):
        self.show, self.label = show, label

    def __call__(self, line):
        if self.show:
            self.show(f"{self.label}: {line}")


def opened(path, name, searched):
    """A study of the search, whose stale trials are failed; one that another search space made fails."""
    study = optimiser.open_study(path, name)
    space = [[one.key, one.low, one.high, one.log] for one in searched.dimensions]
    if study.user_attrs.get("space", space) != space:
        raise SearchError(f"{path} holds {name} of another search space; remove it or give another --study")
    study.set_user_attr("space", space)
    optimiser.stale(study)
    return study


# RECORDS
# The stages outside the trials keep what they found in a study of records, each with the sizes that it was found
# for, so that a resumed run takes them up: the evaluation of the start and each one on the grid, and their samples.
def _point(point):
    return [point.corner, [list(pair) for pair in point.at]]


def _unpoint(found):
    return reducer.Point(found[0], tuple(tuple(pair) for pair in found[1]))


def evaluation_record(evaluation):
    judgements = []
    for one in evaluation.judgements:
        worst = None if one.worst is None else [one.worst.least, _point(one.worst.least_at), one.worst.greatest, _point(one.worst.greatest_at)]
        judgements.append({"row": one.row.name, "worst": worst, "margin": one.margin, "met": one.met, "gates": one.gates})
    return {"values": evaluation.values, "score": evaluation.score, "screened": evaluation.screened, "judgements": judgements}


def evaluation_from(record, rows):
    by_name = {row.name: row for row in rows}
    judgements = []
    for one in record["judgements"]:
        if one["row"] not in by_name:
            raise SearchError(f"a record of the study judges the row {one['row']}, which the table does not hold")
        worst = one["worst"] and reducer.Worst(one["worst"][0], _unpoint(one["worst"][1]), one["worst"][2], _unpoint(one["worst"][3]))
        judgements.append(reducer.Judgement(by_name[one["row"]], worst, one["margin"], one["met"], one["gates"]))
    return Evaluation(record["values"], judgements, record["score"], record["screened"])


def readings_record(values, readings):
    return {"values": values, "readings": [[figure, *_point(point), found] for (figure, point), found in readings.items()]}


def readings_from(record):
    return {(figure, _unpoint([corner, at])): found for figure, corner, at, found in record["readings"]}


def recorded(records, key, values, make, record, restore):
    """What the records hold under key for values, or else what make() returns, kept there by record(). Returns
    (restore(record), None), or (None, the message) of a candidate that failed (optimiser.EvaluationError)."""
    found = records.user_attrs.get(key)
    if not (isinstance(found, dict) and found.get("values") == values):
        try:
            found = record(make())
        except optimiser.EvaluationError as error:
            found = {"values": values, "failure": str(error)}
        records.set_user_attr(key, found)
    if "failure" in found:
        return None, found["failure"]
    return restore(found), None


FEW = 5  # best trials that the last stage takes in turn, until one evaluates on the grid


def size(config, sizes_path, folder, study_path, budget, seed, counts=COUNTS, start="hand", show=print, timeout=900,
         cells=None, with_samples=True, few=FEW, splits=None, rz_counts=None):
    """Search the sizes at each drawable count of T1 units, split of R2 and R5 (by default that of the sizes file) and
    count of Rz segments (likewise), and return the rows before and after. cells: the configuration whose library
    draws and extracts the core, by default config. A candidate that fails is kept as failed in the study, and the
    search goes on; the sizes come from the best of the few best trials that evaluates on the grid."""
    show = show or (lambda line: None)
    folder, config = Path(folder), Path(config)
    loaded = sizing.load(sizes_path)
    splits = [resistors.split(loaded, str(sizes_path))] if splits is None else list(splits)
    rz_counts = [sizing.count(loaded, "resistor.rz_segments", str(sizes_path), least=0)] if rz_counts is None else list(rz_counts)
    if not splits or not rz_counts:
        raise SearchError("the search needs a split of R2 and R5 and a count of Rz segments, at least one of each")
    for split in splits:
        checked_split(*split)
    if any(isinstance(one, bool) or not isinstance(one, int) or one < 0 for one in rz_counts):
        raise SearchError(f"the counts of Rz segments {rz_counts} must be whole numbers of at least 0")
    rows = spec.load(config)[1]
    corners = list(runner.corners(config).values())
    started = start_sizes(rows, loaded, corners, start)
    own = sizing.count(started, "core.t1_units")
    counts = list(counts) + ([own] if own not in counts else [])
    # each split and count of Rz with its search space, before anything is drawn
    planned = [combined(rows, corners, started, split, rz, start) for split, rz in itertools.product(splits, rz_counts)]
    label = f"{start}_seed_{seed}"
    records = optimiser.open_study(study_path, f"{label}/records")
    failures = []

    # COUNTS
    # The core depends on N1 alone, so it is drawn and extracted once for each N1, and each combination at that N1
    # loads its own netlist on it
    cores = {}
    for units in counts:
        show(f"N1 = {units}: drawing and extracting the core")
        try:
            cores[units] = prepare(started, units, folder / f"n1_{units}", cells or config)
        except floorplan.DrawError as error:
            show(f"N1 = {units} left out: {error}")
    if own not in cores:
        raise SearchError(f"the count of the sizes file, N1 = {own}, can't be drawn")
    prepared, spaces = {}, {}
    for units, (found_sizes, searched) in itertools.product(cores, planned):
        count = dataclasses.replace(cores[units], sizes=copy.deepcopy(found_sizes | {"core": cores[units].sizes["core"]}))
        prepared[count.name], spaces[count.name] = count, searched
    order = list(prepared)

    def evaluated(count, values, words):
        one = problem(rows, corners, count, folder / count.name, timeout)
        try:
            return evaluate(one, values, progress=Progress(show, words))
        finally:
            one.close()

    def sampled(count, found_sizes, where, words):
        show(f"{words}: running the rows with samples")
        return samples(rows, corners, count, found_sizes, folder / where, Progress(show, words))

    # BEFORE
    first = cores[own]
    start_values = sized_values(started)
    words = f"{first.words}, {start} sizes"
    show(f"{words}: evaluating")
    before, failure = recorded(records, f"before/{first.name}", start_values, lambda: evaluated(first, start_values, words),
                               evaluation_record, lambda found: evaluation_from(found, rows))
    if failure:
        show(f"{words}: failed: {failure.splitlines()[0]}")
        failures.append((f"the {start} start", failure))

    # GLOBAL SEARCH
    studies = {}
    for name, count in prepared.items():
        values = space_values(count.sizes, spaces[name])
        study = opened(study_path, f"{label}/{name}/tpe", spaces[name])
        studies[name] = [study]
        one = problem(rows, corners, count, folder / name, timeout)
        words = f"{count.words}, search"
        try:
            optimiser.search(study, spaces[name], objective(one, [study], Progress(show, words)), budget.trials, seed,
                             start=None if start == "random" else values, progress=Progress(show, words))
        finally:
            one.close()

    # LOCAL REFINEMENT
    ranked = sorted(((trial.value, order.index(name), trial.number, trial) for name, (study,) in studies.items()
                     for trial in study.get_trials(deepcopy=False) if trial.value is not None and trial.value > optimiser.FAILED
                     and not trial.user_attrs.get("screened")), key=lambda one: (-one[0], one[1], one[2]))
    tops = ranked[:budget.starts] if budget.local else []
    for index, (_, place, _, trial) in enumerate(tops):
        name = order[place]
        study = opened(study_path, f"{label}/{name}/local_{index}", spaces[name])
        one = problem(rows, corners, prepared[name], folder / name, timeout)
        words = f"{prepared[name].words}, refinement {index + 1}"
        try:
            optimiser.refine(study, spaces[name], objective(one, studies[name] + [study], Progress(show, words)), dict(trial.params),
                             max(1, budget.local // len(tops)), progress=Progress(show, words))
        finally:
            one.close()
        studies[name].append(study)

    # AFTER
    # The best trials in turn, ties in the order of the combinations, studies and trials, until one evaluates on the grid
    best = sorted(((trial.value, name, study.study_name, trial) for name, found in studies.items() for study in found
                   for trial in study.get_trials(deepcopy=False) if trial.value is not None and trial.value > optimiser.FAILED
                   and not trial.user_attrs.get("screened")), key=lambda one: -one[0])[:few]
    if not best:
        raise SearchError("every candidate of the search failed")
    for rank, (score, name, study_name, trial) in enumerate(best, start=1):
        count = prepared[name]
        values = rounded(sized(count.sizes, dict(trial.params)))
        written = candidate(count.sizes, values)
        key = f"{study_name}#{trial.number}"
        words = f"{count.words}, trial {trial.number} of {study_name} (score {score:.6g}, {rank} of the best {len(best)})"
        show(f"{words}: evaluating on the grid of {GRID_UM} um")
        after, failure = recorded(records, f"grid/{key}", values, lambda: evaluated(count, values, words),
                                  evaluation_record, lambda found: evaluation_from(found, rows))
        after_samples = {}
        if with_samples and not failure:
            after_samples, failure = recorded(records, f"samples/{key}", values,
                                              lambda: sampled(count, written, "samples_" + re.sub(r"\W", "_", key), words),
                                              lambda found: readings_record(values, found), readings_from)
        if not failure:
            break
        show(f"{words}: failed on the grid: {failure.splitlines()[0]}")
        failures.append((f"trial {trial.number} of {study_name} on the grid", failure))
    else:
        raise SearchError(f"none of the best {len(best)} trials evaluates on the grid of {GRID_UM} um; {study_path} keeps every "
                          "trial and what failed, which a run with a larger budget takes up")

    before_samples = {}
    if with_samples and before is not None:
        before_samples, failure = recorded(records, f"samples/before/{first.name}", start_values,
                                           lambda: sampled(first, started, "samples_before", f"{first.words}, {start} sizes"),
                                           lambda found: readings_record(start_values, found), readings_from)
        if failure:
            show(f"{first.words}, {start} sizes: the rows with samples failed: {failure.splitlines()[0]}")
            failures.append((f"the samples of the {start} start", failure))
            before_samples = {}
    met = {study.study_name: optimiser.first_met(study) for found in studies.values() for study in found[:1]}
    total = sum(len(study.get_trials(deepcopy=False, states=(optimiser.TrialState.COMPLETE,))) for found in studies.values() for study in found)
    return Outcome(before, after, first.words, count.words, written, before_samples, after_samples, total, met, failures,
                   splits, rz_counts)


# THE SIZES FILE
def _leaves(found, prefix=""):
    for key, value in found.items():
        if isinstance(value, dict):
            yield from _leaves(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}", value


def _toml(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, list)):
        raise SearchError(f"{value!r} is no size that the sizes file holds")
    if isinstance(value, list):
        return "[" + ", ".join(_toml(one) for one in value) + "]"
    return repr(float(value)) if isinstance(value, float) else str(value)


def sizes_text(text, written, header):
    """The text of a sizes file with every value that differs from it put in place, and header as its first comment lines."""
    original = tomllib.loads(text)
    old, new = dict(_leaves(original)), dict(_leaves(written))
    if set(old) != set(new):
        raise SearchError(f"the written sizes hold other keys than the sizes file: {sorted(set(old) ^ set(new))}")
    changed = {key for key in new if new[key] != old[key] or type(new[key]) is not type(old[key])}
    lines, section, done = text.split("\n"), None, set()
    for index, line in enumerate(lines):
        if found := re.match(r"^\[(\w+)\]\s*$", line):
            section = found.group(1)
        elif (found := re.match(r"^(\w+)\s*=", line)) and f"{section}.{found.group(1)}" in changed:
            lines[index] = f"{found.group(1)} = {_toml(new[f'{section}.{found.group(1)}'])}"
            done.add(f"{section}.{found.group(1)}")
    if changed - done:
        raise SearchError(f"the sizes file has no line of its own for {', '.join(sorted(changed - done))}")
    first = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    result = "\n".join([f"# {line}" for line in header] + lines[first:])
    if tomllib.loads(result) != written:
        raise SearchError("the written sizes file does not read back as the sizes")
    return result


# REPORT
def _shown(value):
    return "not run" if value is None else f"{value:.5g}"


def table(rows, before, after, before_samples, after_samples, corners):
    """Lines of the rows before and after (before may be None): the deciding value and its point, and whether it met.
    Statistic rows show the hand value of the search and, where samples were run, the statistic of the row's samples."""
    names = [corner.name for corner in corners]
    judged = {}
    for label, evaluation, sampled in (("before", before, before_samples), ("after", after, after_samples)):
        if evaluation is None:
            continue
        judged[label] = {one.row.name: one for one in evaluation.judgements}
        with_samples = [row for row in rows if row.samples]
        if with_samples and sampled:
            for row, one in zip(with_samples, reducer.judge(with_samples, sampled, names)):
                judged[label][row.name + " (samples)"] = one
    width = 34
    both = "before" in judged
    columns = [("row", 28, "<"), ("limit", 22, ">")] + ([("before", 10, ">"), ("at", width, "<")] if both else []) + [("after" if both else "value", 10, ">"), ("at", width, "<"), ("met", 3, "<")]
    lines = ["| " + " | ".join(f"{name:{align}{size}}" for name, size, align in columns) + " |",
             "|" + "|".join("-" * (size + 2) for _, size, _ in columns) + "|"]
    for name, other in judged["after"].items():
        one = judged.get("before", {}).get(name)
        row = other.row
        limit = " ".join(part for part in (f"min {row.min:g}" if row.min is not None else "", f"max {row.max:g}" if row.max is not None else "") if part)
        shown = name + (" (hand)" if row.statistic and "(samples)" not in name else "")
        kind = "" if other.gates else (" stretch" if row.stretch else " out of reach")
        met = "yes" if other.met else ("no" if other.met is False else "-")
        cells = [f"{shown:28}", f"{limit:>22}"]
        if both:
            cells += [f"{_shown(one.value if one else None):>10}", f"{str(one.at) if one and one.at else '':{width}}"]
        cells += [f"{_shown(other.value):>10}", f"{str(other.at) if other.at else '':{width}}", met + kind]
        lines.append("| " + " | ".join(cells) + " |")
    return lines
