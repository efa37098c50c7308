"""lenta-sizer: sizes, netlists and layouts of analog blocks on IHP SG13G2."""

import argparse
import os
import sys
from pathlib import Path

from . import runner, sizes, spec
from .blocks.bandgap import floorplan, hand
from .blocks.bandgap import netlist as netlists

# quantity, unit, scale of the printed value
QUANTITIES = (
    ("vref_v", "Vref, eq. (1)", "V", 1), ("i_ptat_ua", "I_PTAT, nf(T) VT ln m / (R2 + R5)", "uA", 1),
    ("i_ptat_literal_ua", "I_PTAT, literal VT ln m / (R2 + R5)", "uA", 1), ("vdd_min_v", "Vdd_min, eq. (2)", "V", 1),
    ("a5_db", "A5(0), eq. {gain}", "dB", 1), ("a1", "A1(0), eq. (13) over 1 + A5 j gmu Rb", "", 1),
    ("a1_paper", "A1(0), eq. (13)", "", 1), ("psrr0_db", "PSRR(0), eq. (3)", "dB", 1),
    ("psrr0_paper_db", "PSRR(0), eq. (4)", "dB", 1), ("vce_t1_v", "VCE of T1", "V", 1), ("vce_t2_v", "VCE of T2", "V", 1),
    ("vce_t3_v", "VCE of T3", "V", 1), ("vce_t4_v", "VCE of T4", "V", 1), ("sigma_vref_mv", "sigma(Vref)", "mV", 1),
    ("pole_b_hz", "node b pole", "kHz", 1e-3), ("crossover_hz", "loop crossover", "kHz", 1e-3),
    ("pm_deg", "phase margin, 10 pF on vref", "deg", 1),
    ("leak_shift_125c_mv", "Vref shift from leakage at 125 C", "mV", 1),
    ("offset_gain", "gain of the input offset to Vref", "", 1),
    ("early_shift_mv", "Vref shift, Early effect of unequal VCE", "mV", 1),
    ("noise_white_nv", "white noise of Vref (noise bench at 10 kHz)", "nV", 1),
)

GAIN_EQUATIONS = {1: "(5)", 2: "(8)", 3: "(12)"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lenta-sizer", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, words in (("netlist", "render the netlist of a cell"), ("layout", "draw the GDS of bandgap_core"),
                        ("hand", "first sizes, and the hand model against ngspice at a corner"),
                        ("study", "the collector-leakage study of the box TC, every attempt with its figures"),
                        ("variants", "A5(0) and PSRR of the three amplifier variants at every corner"),
                        ("dynamics", "the loop, the counts of Cc and the start-up at every corner, with the extracted core")):
        command = commands.add_parser(name, help=words)
        command.add_argument("--sizes", default="sizes/bandgap.toml", type=Path)
        if name in ("netlist", "layout", "study", "variants", "dynamics"):
            command.add_argument("--out", type=Path, required=True)
        if name == "netlist":
            command.add_argument("--cell", choices=netlists.CELLS, default="bandgap_core")
        if name in ("hand", "study", "variants", "dynamics"):
            command.add_argument("--config", default="signoff/bandgap.toml", type=Path)
            command.add_argument("--folder", default=f"build/{name}", type=Path, help="run folders")
        if name == "dynamics":
            command.add_argument("--core", default="build/extracted/bandgap_core.spice", type=Path, help="the extracted bandgap_core")
        if name == "study":
            command.add_argument("--split", action="store_true",
                                 help="the attempts of the split of R5 with Rz, into the folder --out (doc/attempts)")
            command.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)), help="cores of each signoff sim")
        if name == "hand":
            command.add_argument("--corner", default="tt")
            command.add_argument("--samples", type=int, default=40, help="mismatch samples for sigma(Vref), 0 for none")
    commands.add_parser("loop", help="the loop bench under sign-off, from its SIGNOFF_* variables")
    command = commands.add_parser("mc", help="Monte Carlo of Vref at every corner under signoff sim, into a note and a histogram")
    command.add_argument("--config", default="signoff/bandgap.toml", type=Path)
    command.add_argument("--samples", type=int, default=500)
    command.add_argument("--seed", type=int, default=25122026)
    command.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--folder", default="build/mc", type=Path, help="run folders")
    command.add_argument("--out", default="doc/monte_carlo.rst", type=Path)
    command.add_argument("--picture", default="doc/monte_carlo_vref.png", type=Path)
    command.add_argument("--study", type=Path, help="TOML of the array-size study (default: doc/array_study.toml, where it exists)")
    command.add_argument("--corners", help="corners with commas between them (default: every corner of the configuration)")
    command.add_argument("--again", action="store_true", help="read the runs that ended under --folder again rather than run them")
    command = commands.add_parser("arrays", help="the array-size study: sigma(Vref) at the worst corner and the area of each candidate")
    command.add_argument("--sizes", default="sizes/bandgap.toml", type=Path)
    command.add_argument("--config", default="signoff/bandgap.toml", type=Path)
    command.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--folder", default="build/arrays", type=Path, help="run folders, which a study that stopped reads again")
    command.add_argument("--out", default="doc/array_study.toml", type=Path)
    command.add_argument("--candidates", help="names with commas between them (default: every candidate)")
    for name, words in (("size", "search the sizes over the corners against every row, and write them"),
                        ("rows", "every row at every corner for one sizes file, by the search's own evaluation")):
        command = commands.add_parser(name, help=words)
        command.add_argument("--sizes", default="sizes/bandgap.toml", type=Path)
        command.add_argument("--config", default="signoff/bandgap.toml", type=Path)
        command.add_argument("--folder", default=f"build/{name}", type=Path, help="run folders")
        if name == "size":
            # the search's defaults are filled in later, so that the other commands do not load Optuna
            command.add_argument("--out", default="build/sizes/bandgap.toml", type=Path)
            command.add_argument("--study", default="build/size/study.db", type=Path, help="SQLite file of the study, which a run resumes")
            command.add_argument("--trials", type=int, help="TPE trials for each count (default: the search's budget)")
            command.add_argument("--local", type=int, help="Nelder-Mead evaluations from the best trials (default: the search's budget)")
            command.add_argument("--starts", type=int, help="best trials that the refinement starts from (default: the search's budget)")
            command.add_argument("--seed", type=int, default=1)
            command.add_argument("--counts", help="units of T1 to search, such as 96,112 (default: the search's counts)")
            command.add_argument("--splits", help="segments of R2 and R5 to search, such as 4:0,2:2, or a total such as 8 for every "
                                                  "split of it that the PTAT row draws (default: the split of the sizes file)")
            command.add_argument("--rz-segments", help="segments of Rz to search, such as 0,4, where 0 leaves Rz out "
                                                       "(default: those of the sizes file)")
            command.add_argument("--start", choices=("hand", "sizes", "random"), default="hand")
        else:
            command.add_argument("--no-samples", action="store_true", help="statistic rows from the hand model only")
            command.add_argument("--bare", action="store_true", help="the same runs as batch decks, one process a corner")
    args = parser.parse_args(argv)
    try:
        if args.command == "loop":
            from .blocks.bandgap import loop

            for name, value in loop.from_environment().items():
                print(f"{name} = {value:.6g}")
            return 0
        if args.command in ("size", "rows"):
            return sizing(args)
        if args.command == "mc":
            return monte_carlo(args)
        if args.command == "arrays":
            return array_study(args)
        found = sizes.load(args.sizes)
        if args.command == "netlist":
            write(args.out, netlists.render(args.cell, found, args.sizes))
        elif args.command == "layout":
            from .blocks.bandgap import core_layout

            layout, plan = core_layout.draw(found, args.sizes)
            args.out.parent.mkdir(parents=True, exist_ok=True)
            layout.write(str(args.out))
            box = layout.top_cell().dbbox()
            print(f"{args.out}: {len(plan.units)} units, {box.width():.2f} um x {box.height():.2f} um = {box.area():.0f} um2")
        elif args.command == "study" and args.split:
            import datetime

            from .blocks.bandgap import study

            command = f"lenta-sizer study --split --out {args.out}"
            records, _ = study.split_study(found, list(runner.corners(args.config).values()), args.config, args.folder, args.cores,
                                           command, datetime.date.today().isoformat(), text=args.sizes.read_text())
            for name, lines in records.items():
                write(args.out / name, "\n".join(lines) + "\n")
        elif args.command == "study":
            from .blocks.bandgap import study

            lines = study.report(found, runner.corners(args.config), args.folder)
            header = [f"Generated by `lenta-sizer study --out {args.out}` from {args.sizes}. Do not edit.", ""]
            write(args.out, "\n".join(header + lines) + "\n")
        elif args.command == "variants":
            from .blocks.bandgap import variants

            command = f"lenta-sizer variants --out {args.out}"
            lines, _ = variants.report(found, args.sizes, list(runner.corners(args.config).values()), args.folder, command)
            write(args.out, "\n".join(lines))
        elif args.command == "dynamics":
            from .blocks.bandgap import dynamics

            command = f"lenta-sizer dynamics --out {args.out}"
            write(args.out, "\n".join(dynamics.report(found, args.sizes, list(runner.corners(args.config).values()), args.folder, args.core, command)))
        else:
            print_hand(found, args)
    # the kit, model, run and simulation errors are RuntimeErrors
    except (sizes.SizesError, floorplan.DrawError, netlists.TableError, spec.SpecError, RuntimeError, ValueError) as error:
        print(f"lenta-sizer: {error}", file=sys.stderr)
        return 1
    return 0


def sizing(args):
    """The commands size and rows."""
    import dataclasses
    import datetime
    import textwrap

    from .blocks.bandgap import search

    corners = list(runner.corners(args.config).values())
    rows = spec.load(args.config)[1]
    if args.command == "rows":
        found = sizes.load(args.sizes)
        count = search.prepare(found, sizes.count(found, "core.t1_units"), args.folder / "core", args.config)
        one = search.problem(rows, corners, count, args.folder)
        try:
            evaluation = search.evaluate(one, search.sized_values(found), bare=args.folder / "bare" if args.bare else None)
        finally:
            one.close()
        sampled = {} if args.no_samples else search.samples(rows, corners, count, found, args.folder / "samples")
        print(f"Rows of {args.sizes} at every corner, {'batch decks' if args.bare else 'one ngspice session for each corner, temperature and bench'}, "
              f"score {evaluation.score:.4g}")
        for line in search.table(rows, None, evaluation, {}, sampled, corners):
            print(line)
        return 0

    given = {"trials": args.trials, "local": args.local, "starts": args.starts}
    budget = dataclasses.replace(search.Budget(), **{name: value for name, value in given.items() if value is not None})
    try:
        counts = list(search.COUNTS) if args.counts is None else [int(one) for one in args.counts.split(",")]
    except ValueError:
        raise search.SearchError(f"--counts {args.counts!r} is not a list of whole numbers") from None
    splits = None if args.splits is None else search.given_splits(args.splits)
    rz_counts = None if args.rz_segments is None else search.given_rz(args.rz_segments)
    try:
        outcome = search.size(args.config, args.sizes, args.folder, args.study, budget, args.seed, counts, args.start,
                              splits=splits, rz_counts=rz_counts)
    except runner.ToolError as error:
        raise runner.ToolError(f"{error}; {args.study} keeps every finished trial, and the same command resumes from it") from None
    header = textwrap.wrap(
        f"Sizes of the bandgap reference, written by `lenta-sizer size` on {datetime.date.today()} from {args.sizes} and the rows "
        f"of {args.config}: seed {args.seed}, start {args.start}, {budget.trials} TPE trials at each of N1 = {', '.join(map(str, counts))}, "
        f"R2:R5 = {', '.join(f'{r2}:{r5}' for r2, r5 in outcome.splits)} and Rz of {', '.join(map(str, outcome.rz_counts))} segments, "
        f"{budget.local} Nelder-Mead evaluations from the best {budget.starts}. `make adopt` ships them.", 104, break_on_hyphens=False)
    write(args.out, search.sizes_text(args.sizes.read_text(), outcome.sizes, header))
    shown = f"{outcome.count_before}, {args.start} sizes" + (", failed" if outcome.before is None else "")
    print(f"\nRows before ({shown}) and after ({outcome.count_after}), {outcome.evaluations} evaluations")
    for line in search.table(rows, outcome.before, outcome.after, outcome.before_samples, outcome.after_samples, corners):
        print(line)
    for name, count in outcome.first_met.items():
        print(f"{name}: {'no trial met every row' if count is None else f'every row met first at evaluation {count}'}")
    for what, message in outcome.failures:
        print(f"Failed: {what}: {message}")
    return 0


def array_study(args):
    import datetime

    from .blocks.bandgap import arrays

    known = {one.name: one for one in arrays.CANDIDATES}
    names = list(known) if args.candidates is None else args.candidates.split(",")
    if unknown := [name for name in names if name not in known]:
        raise arrays.StudyError(f"no candidate {', '.join(unknown)}; the candidates are {', '.join(known)}")
    if args.cores < 1:
        raise arrays.StudyError("--cores takes 1 or more")
    command = "lenta-sizer arrays" + (f" --candidates {args.candidates}" if args.candidates is not None else "") + f" --out {args.out}"
    text = arrays.study(sizes.load(args.sizes), args.sizes.read_text(), args.config, args.folder, args.cores, command,
                        datetime.date.today().isoformat(), [known[name] for name in names])
    write(args.out, text)
    return 0


def monte_carlo(args):
    from . import montecarlo

    known = [entry["name"] for entry in spec.load(args.config)[0]]
    corners = known if args.corners is None else args.corners.split(",")
    if unknown := [name for name in corners if name not in known]:
        raise montecarlo.MonteCarloError(f"{args.config} has no corner {', '.join(unknown)}; its corners are {', '.join(known)}")
    if args.samples < 2 or args.cores < 1:
        raise montecarlo.MonteCarloError("--samples takes 2 or more and --cores 1 or more")
    command = f"lenta-sizer mc --samples {args.samples} --seed {args.seed}"
    command += f" --corners {args.corners}" if args.corners is not None else ""
    command += " --again" if args.again else ""
    command += f" --out {args.out}"
    study = args.study or Path("doc/array_study.toml")
    return montecarlo.survey(args.config, corners, args.samples, args.seed, args.cores, args.folder, args.out, args.picture,
                             study, args.study is not None, command, again=args.again)


def print_hand(found, args):
    from .blocks.bandgap import simulate

    corners = runner.corners(args.config)
    if args.corner not in corners:
        raise runner.RunError(f"{args.config} has no corner {args.corner}; its corners are {', '.join(corners)}")
    corner = corners[args.corner]
    rows = spec.load(args.config)[1]

    # FIRST SIZES
    first, figures = hand.first_sizes(rows, found, list(corners.values()))
    print(f"First sizes from the rows of {args.config} ({figures['hot_corner']} carries {figures['hot_ratio']:.3f} times the typical current)")
    print(f"| {'size':22} | {'first':>8} | {'shipped':>8} | reason")
    for key, (value, reason) in first.items():
        print(f"| {key:22} | {value:8g} | {sizes.value(found, key):8g} | {reason}")

    # HAND AGAINST NGSPICE
    one = hand.design(found, corner)
    op, simulated, _ = simulate.figures(simulate.rendered(found, args.sizes), corner, args.folder, one.t2, args.samples)
    predicted, terms = hand.predict(one, op, found)
    print(f"\nHand model against ngspice on the schematic at {corner.name} ({corner.temp:g} C, {corner.vdd:g} V), "
          f"{args.samples} mismatch samples, runs in {args.folder}")
    print(f"| {'quantity':42} | {'unit':4} | {'hand':>10} | {'simulated':>10} | {'ratio':>6} |")
    for key, words, unit, scale in QUANTITIES:
        words = words.format(gain=GAIN_EQUATIONS[one.variant])
        mine = predicted[key] * scale
        theirs = simulated.get(key)
        shown = f"{theirs * scale:10.5g}" if theirs is not None else f"{'not run':>10}"
        ratio = f"{mine / (theirs * scale):6.3f}" if theirs else f"{'':6}"
        print(f"| {words:42} | {unit:4} | {mine:10.5g} | {shown} | {ratio} |")
    print(f"| {'Iq':42} | {'uA':4} | {'':10} | {simulated['iq_ua']:10.5g} | {'':6} |")
    print(f"| {'PSRR at 100 Hz, psrr bench':42} | {'dB':4} | {'':10} | {simulated['psrr_100hz_db']:10.5g} | {'':6} |")
    print(f"| {'line regulation, line bench':42} | {'mV/V':4} | {'':10} | {simulated['line_reg_mv_per_v']:10.5g} | {'':6} |")
    print(f"| {'noise of Vref at 100 Hz, noise bench':42} | {'nV':4} | {'':10} | {simulated['noise_100hz_nv']:10.5g} | {'':6} |")
    print(f"\nTerms of sigma(Vref) at {corner.name}")
    for name, value in terms.items():
        print(f"| {name:14} | {value * 1e3:6.3f} mV |")
    noise = hand.noise_terms(one, op)
    largest = hand.largest(noise)
    print(f"\nTerms of the white noise of Vref at {corner.name}, per root hertz (the noise bench reads "
          f"{simulated['noise_white_nv']:.1f} nV at 10 kHz)")
    for name, value in noise.items():
        print(f"| {name:14} | {value * 1e9:6.1f} nV |{'  largest' if name == largest else ''}")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{path}: written")


if __name__ == "__main__":
    sys.exit(main())
