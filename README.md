# lenta-sizer

lenta-sizer sizes analog blocks on IHP SG13G2. It turns a specification table into device sizes by hand equations, renders the netlists from a device table, draws the layouts with the kit's PCells and carries each block through extraction and sign-off. The first block is a low-power, high-PSRR bandgap reference with a self-biased active-load amplifier.

The sizes come from a search over the corners: `make size` refines the hand sizes with batch ngspice under Optuna and SciPy against every row of `signoff/bandgap.toml`, with one ngspice session for each corner and bench, and writes `build/sizes/bandgap.toml` (`doc/optimiser.rst`). `make test` judges the committed `sizes/bandgap.toml` and never starts a search.

So far the core of the bandgap is drawn and signed off as a cell: the npn13G2 pair T1 and T2 in a 3x3 common-centroid array with dummies and a substrate guard ring (cell `bandgap_core`), with its core bench and rows. The whole block (cell `bandgap`, amplifier variant 3 with the start-up) is a schematic without a layout, which sign-off holds to the specification's rows on the schematic with the dc, tempco, psrr, line, noise, startup and loop benches. The hand model sizes it and checks itself against ngspice (`doc/hand_model.rst`). The open items are listed in `signoff/pending`.

## Commands

| Command | Does |
|---|---|
| `make size` | installs the package, searches the sizes of the bandgap with the default budget, shows its progress, writes `build/sizes/bandgap.toml` and prints the rows before and after; about 2 h 40 min on eight cores, and 39 min on four cores for `make size SEARCH="--trials 2 --local 0 --counts 112"` (two trials, the chosen sizes and their samples); a stopped run resumes from `build/size/study.db`. `SEARCH` passes more options of `lenta-sizer size`, such as `make size SEARCH="--sizes build/arrays/n1_140/sizes.toml --counts 140 --trials 20 --local 16"` |
| `make adopt` | copies `build/sizes/bandgap.toml` over the shipped `sizes/bandgap.toml` and refreshes the committed netlists |
| `make` | installs the package into `.venv` and builds the netlists and layouts into `build/` |
| `make test` | runs the tests and `signoff run signoff/bandgap.toml` |
| `make views` | copies the rendered netlists over the committed `cells/bandgap_core.spice` and `cells/bandgap.spice` after a change of sizes, table or template (sign-off checks that they are equal) |
| `lenta-sizer rows` | every row at every corner for one sizes file, by the search's own evaluation, with the rows' mismatch samples (`--no-samples` for the hand values only, `--bare` for the same runs as batch decks) |
| `lenta-sizer hand` | prints the first sizes from the specification rows, and the hand model against ngspice at a corner (`--corner`, `--samples`), with the terms of sigma(Vref) and of the white noise of Vref |
| `lenta-sizer study --out FILE` | the study of the collector leakage against the box TC, every attempt with its figures |
| `lenta-sizer study --split --out doc/attempts` | the attempts of the split of the PTAT resistance between R2 and R5 at the counts of the sizes file (none, a quarter and a half in R5), each with Rz sized for the phase margin, R1 re-centred for the least worst-corner TC and every bench of `signoff sim` on the schematic; writes a record of each attempt and `doc/attempts/r5_split.txt` with the pick, and a stopped run takes up the stages that ended under `--folder`; about an hour on six cores |
| `make variants` | runs `lenta-sizer variants`, the gain study of the three amplifier variants at every corner, and writes `doc/variants.rst`. At the shipped sizes without R5 it stops at variant 2, whose operating point at tt the tool's open-loop deck does not find (2026-12-26), so `doc/variants.rst` is still that of the equal split of 2026-12-25 |
| `make dynamics` | extracts `bandgap_core` with `signoff extract` and runs `lenta-sizer dynamics`, the loop, the counts of Cc and the start-up at every corner, into `doc/dynamics.rst` |
| `make arrays` | runs `lenta-sizer arrays`, the array-size study, into `doc/array_study.toml`, which `make mc` renders; each candidate's sizes file lies under `build/arrays`, and a study that stopped reads the runs that ended again; about two hours on four cores |
| `make mc` | runs `lenta-sizer mc`, the Monte Carlo of Vref at every corner, into `doc/monte_carlo.rst` and `doc/monte_carlo_vref.png`; 14 min 8 s on four cores on 2026-12-26, where it took about 49 min before the benches started at 0 °C |

`make mc` runs `signoff sim` of the dc bench on the schematic at each corner in turn, with 500 mismatch samples of seed 25122026 and then with the 40 samples of the sign-off, on every core and in the run folders under `build/mc`. The note gives the mean, sigma and its 95% interval of Vref at each corner beside the sign-off's sigma, the samples whose core current is outside the window of row `core_ua`, and the chance that a 40-sample sigma exceeds the limit at the worst corner. Each sigma must equal signoff's own figure in `values.csv`. A lost sample, whose deck found no operating point, fails the command once every corner has run, by corner and seed, and nothing is written, so no interval is taken without it. `make arrays` fails at the first candidate with a lost sample, naming its seeds, before that candidate's interval is taken. The note carries the array-size study of `doc/array_study.toml` where that file exists. `lenta-sizer mc --again` writes the note again from the runs that ended under `build/mc`, without running them, after the study has changed.

`lenta-sizer size` is the search that `make size` runs, with its budget, seed, counts and start as options (`lenta-sizer size --help`). It prints a line for each session that ends, each trial against the budget and each stage. A candidate whose operating point ngspice does not find within the limits of `signoff/spice.toml` fails in seconds. Its trial line reads `failed` with the first line of the message in place of the score, the trial keeps the score -10 and the message, and the search goes on. Where the best trial fails on the grid of 0.01 µm, the next best of the best five is taken. The small run above printed `N1 = 112, trial 1 of hand_seed_1/n1_112/tpe (score -0.283278, 1 of the best 2): failed on the grid: loop bench at tt: ngspice in build/size/n1_112/tt_loop while running loop: ngspice found no operating point within the iteration and stepping limits:` and wrote the sizes of trial 0. Each failure is listed under the table after `Failed:` with ngspice's lines. Where ngspice does not answer within the session's guard of 900 s, the run stops and says so, and the same command resumes from the study. `lenta-sizer netlist` and `lenta-sizer layout` are the package's own commands that the Makefile calls. Every command runs in the project's folder, which holds `benches/` and `signoff/`. `lenta-sizer loop` is the loop bench, which sign-off runs as a command bench with the `SIGNOFF_*` variables that it sets.

## Tools

| Tool | Used for |
|---|---|
| ngspice | the benches, under `signoff` |
| KLayout (the Python module `klayout`) | drawing the layouts with the kit's SG13_dev PCells, and the kit's DRC |
| Magic and netgen | extraction and LVS, under `signoff` |
| `signoff` | the sign-off of the project |
| the IHP SG13G2 kit in `$PDK_ROOT` | models, PCells and rule decks. Its PCell library asks for the Python package psutil, which we do not install, and prints a warning without it. Without psutil it reads its one `#ifdef` name from the environment only, so `lenta-sizer` holds that one line back |
| Python 3.11 or newer, make, patch | the package, its build and the fault patches |

`signoff run signoff/bandgap.toml` is the sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The Python packages are Jinja2, klayout, Matplotlib, Optuna (with its SQLAlchemy), SciPy and pytest.

## Layout of the repository

| Path | Contents |
|---|---|
| `lenta_sizer/` | what every block shares: spec reader, sizes reader, kit layers and PCells, the kit's model cards, the ngspice runner and its sessions, the worst-corner reducer and the optimiser |
| `lenta_sizer/blocks/bandgap/` | device table, floorplan, templates and netlists, layout generator, hand model, the tool's own simulations, the search of the sizes, the loop bench's command, the leakage study, the gain study of the amplifier variants and the loop and start-up study |
| `sizes/bandgap.toml` | the shipped sizes |
| `cells/bandgap_core.spice`, `cells/bandgap.spice` | the rendered netlists, generated |
| `benches/` | ngspice decks |
| `signoff/` | `bandgap.toml`, `spice.toml` (the ngspice options of every run, which the tests' tables include too), the locked limits copy and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | notes on the block, the core, the hand model, the optimiser, the amplifier variants and the loop and start-up, the design review, and the records of attempts in `doc/attempts/` |
