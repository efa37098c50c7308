Optimiser
=========

The optimiser refines the hand sizes of the bandgap against every row of ``signoff/bandgap.toml`` and the table that it includes, at every corner, with the benches that sign-off runs. ``make size`` runs it with the default budget and writes ``build/sizes/bandgap.toml``, and ``make adopt`` makes those the shipped sizes and refreshes the committed netlists. ``make test`` renders the committed sizes and never starts a search (DR-12).

Search
------

Unit counts change the number of instances, which alterparam cannot do, so the search enumerates short lists of counts outside the search and searches the continuous sizes at each combination of them (DR-6). The counts are the T1 units, the split of the PTAT resistance into segments of R2 and R5, and the segments of Rz. For each count of T1 units the core takes the cluster shapes of least area that the floorplan draws, the layout generator draws it (its refusal decides what is drawable), and ``signoff extract`` extracts it, so the wiring and the collector capacitance on node b count (DR-13). T2 always has twice as many four-emitter units as T1. j and n stay at the values of the sizes file until the input pair and the MOS devices have generators of their own to refuse a count. The counts of T1 units are 96, 112 and 128.

The core depends on the T1 units alone, so it is drawn and extracted once for each count of them and shared by every split and count of Rz there, each of which renders and loads a netlist of its own. By default the search takes the split and the Rz segments of the sizes file, so ``make size`` searches as many combinations as before. Other counts are given as options:

- ``--splits`` gives R2:R5 segments (``--splits 4:0,2:2``), or a total for every split of it that the PTAT row draws (``--splits 8`` for 8:0, 6:2 and 4:4).
- ``--rz-segments`` gives the segments of Rz (``--rz-segments 0,4``), where 0 leaves Rz out and Cc sits on the output.

The PTAT row of the layout generator draws R2 and R5 about one centre, so it refuses R5 above R2 and two odd counts, and a split that it refuses fails with its reason before anything is drawn. Each combination has a study and a run folder named by its counts (``n1_112_r2_4_r5_0_rz_4``), and the progress lines and the rows before and after name them (N1 = 112, R2:R5 = 4:0, Rz of 4 segments).

At each combination Optuna's TPE sampler (multivariate, with constant liar for several workers) runs a budget of trials. The first trial is the start, by default the hand model's first sizes (``lenta-sizer hand``) on the counts of the sizes file: its gain (R1 + 2Rx)/(R2 + R5) and R2 + R5, with the R1 segment that gives that gain at the file's counts of segments and its Rx, which the search holds. At another split the segment of R2 and R5 is scaled so that R2 + R5 keeps its squares, and with it the gain, and Rz's segment starts at the hand model's first size. At N1 = 112 the hand model asks for 15 segments of R1, Rx of 29.15 µm and seven units of Cc, which the start leaves at the file's 14, 28.58 µm and six. The next nine trials are random. Each trial asks a sampler seeded from the seed and the numbers of finished and running trials, so a stopped run that resumes asks what an unbroken run would have asked. SciPy's Nelder-Mead, bounded to the box and started with a simplex of 0.05 of the box along each axis, then refines from the best trials of all combinations. The best trial is put on a 0.01 µm grid, evaluated again with the samples of the rows that have them, and written. Where it fails there, the next best is taken, up to the best five (Failures).

The search space is a box around the hand sizes:

.. list-table::
   :header-rows: 1

   * - Dimension
     - Range
     - Scale
     - Hand value
   * - PTAT gain (R1 + 2Rx)/(R2 + R5), in squares of rppd
     - 8.2 to 9.0
     - linear
     - 8.695
   * - R2 + R5, in squares of rppd
     - 68 to 92
     - linear
     - 79.08 (four segments of 19.77 µm)
   * - M1 width and length
     - 5.3 µm to 12 µm, 1.35 µm to 3 µm
     - log
     - 8 µm, 2 µm
   * - PMOS unit width and length
     - 2.7 µm to 6 µm, 6.7 µm to 15 µm
     - log
     - 4 µm, 10 µm
   * - NMOS unit width and length
     - 1.35 µm to 3 µm, 2.7 µm to 6 µm
     - log
     - 2 µm, 4 µm
   * - Cc unit side (six units)
     - 34 µm to 46 µm
     - linear
     - 40 µm
   * - Rz segment, only where Rz has segments
     - two thirds to one and a half times the hand size
     - log
     - the hand model's first size at the segment count

The gain sets the TC and R2 + R5 the current, so the search moves the gain and R2 + R5 rather than R1 and R2, whose good values lie along a narrow diagonal: at the hand R2, 2% on R1 moves the worst-corner TC by about 29 ppm/°C. R1 follows from the gain and R2 + R5, and the segment of R2 and R5 from the squares over the segments of the split. In squares one box serves every split. 68 to 92 squares are the earlier box of the segment, 17 µm to 23 µm, at 2 + 2 segments of 1 µm width, and segments about half as long at 6 + 2. Rz's segment is a dimension only where Rz has segments, since without Rz its parameter would reach no device, which the search's decks refuse. Its box follows the hand model at the file's count of T1 units, so each combination has a space of its own, and a study of another space is refused (Failures). The MOS sizes go from two thirds to one and a half times the hand sizes. In a first box of up to four times, two of the first three candidates found no operating point, at ff_hot_low in the loop bench and at ss_cold_low in the dc bench. Rx is held, since it is the trim resistor and the dc and startup benches copy its segment to read the core current, and the search fails where a bench's copy differs from the sizes. The start-up devices are held, since only the start-up rows depend on them.

Rows and score
--------------

The rows are read with every key that they carry. A min or max row is reduced over its corners and every combination of its ``at`` key by its worst value, the least for a min row and the greatest for a max row, and every value that a bench prints under a name counts (DR-7). Its margin is normalised by the limit (by half the window for a row with both limits), and is negative where the row fails. A pass/fail row (started_1us, started_1ms) has no margin when met and -1 when it fails. A candidate's score is the least margin over the rows that gate, so the search centres the design on its tightest row.

- A statistic row takes the hand model's value during the search: sigma(Vref) from the mismatch sum at each corner's operating point (that of the psrr bench), and the sigma of the core's dvbe_vt from the area draw of its units. The sizes before and after get the row's own 40 fixed-seed samples at every corner with the kit's mismatch sections.
- A row with samples but no statistic (core_ua) is read on the nominal run during the search and on every sample before and after.
- Stretch rows are recorded and gate nothing. A row out of reach (core_dvbe_vt_hot) is recorded and gates nothing either, since a figure that no size moves would pin every score.
- The area row takes a planning area: the bounding box of the drawn core, the input pair (j units each of T3 and T4 in rows of eight with a ring of dummies and a guard ring), the rppd segments with their heads and a dummy segment at each end of each row (R1 with R4, R2 with R5 at their own counts, Rx, and Rz where it has segments), the MOS units with their diffusion and twice that for wells and ties, C2, and Cc where its area reaches past the core's, which it covers between Metal5 and TopMetal1 (the kit's DRC finds that clean, note 'Core', Layout), with 15% for the wiring of the top cell. The comparison of areas assumes that every unit fits over the core's outline, which holds for the counts and sides so far (21 units of 35 µm fit over the core of 112 units), but a grid of larger units can fit fewer than the areas allow (4 of 60 µm, where 8 are under the core's area). It is to be checked against bandgap.area_um2 once the top cell is drawn.
- The search refuses to start where a row that gates has no figure in it.

Evaluation
----------

Each combination has one ngspice session (``lenta_sizer/session.py``) for each corner, temperature and bench, 34 at the six corners, each in its own run folder on one thread with a fixed seed. A session loads its bench once, on the netlist with the continuous sizes as parameters (the loop bench on the netlist opened at M1's gate, as its command does), with the kit's corner sections and the table's ngspice options. A candidate is set by alterparam and reset, after which the session reads back one device value for every parameter and fails the candidate where a parameter changed and its device did not move (DR-10). Each run sets its condition (the supply, the load, and the parameters that the bench alters, at their deck values) by alterparam and reset, and sends the bench's own control section. A run at another temperature than its corner's has a session of its own, since a reset inside a bench restores the deck's temperature. A first version merged the benches into one deck for each corner, and at ff_hot_low the loop bench's operating point failed to converge there for sizes at which its own deck converged, so each bench keeps its own deck.

The runs follow from the rows. At every corner the dc bench runs at the corner, at 3.3 V for the iq row and at 3.6 V and 125 °C for the vce_max row, the tempco and psrr benches at the corner, and the loop bench at 0 pF and 10 pF. The core bench runs once a combination, since no continuous size changes the core.

The startup bench is screened: it runs only for a candidate whose other rows leave it a score above the best of its study. A score is a least margin, so more rows can only lower it, and a candidate that the screen passes by can never be the best. The candidates that the screen passes by are recorded as screened, and their score leaves out the start-up rows.

Failures
--------

A candidate fails on an operating point that ngspice does not find within the limits of the configuration, an ngspice error, a failed measure, a missing or garbled figure, a read-back that did not move, or a loop gain with other than one crossing, and never reads one as zero. The limits are a count of Newton iterations and steps (``signoff/spice.toml``, and the notes on the bandgap, Benches and load), so a failed operating point takes the same iterations on any machine, and strict error handling ends the session's ngspice at the first one, which the next candidate starts again. The message names the bench and the corner, such as 'loop bench at tt: ngspice in build/size/n1_112/tt_loop while running loop: ngspice found no operating point within the iteration and stepping limits', followed by ngspice's own lines. Its trial stores the score -10, below every real score, and the message, and the search goes on. Its progress line reads 'failed' with the first line of the message in place of the score.

The session's time-out of 900 s stays only as a guard against an ngspice that stops answering. Reaching it is a failure of the tool, not of the candidate: the trial is left unscored, the run stops with a message that names the study, and the same command resumes there and evaluates that trial again.

The last stage takes the best trials in turn, at most five. Each is put on the grid and evaluated with its samples, and one that fails there is kept as failed with its message, shown, and listed under the table, and the next is taken. The run fails only where none of the five evaluates, and keeps the study. The start is evaluated before the search, and where it fails the table shows the rows after alone and lists the start under it.

The study of each combination and phase is kept in the SQLite file ``build/size/study.db``, with the search space, so a stopped run resumes: the search counts the finished trials of the study, fails a trial left running by the stop, and the refinement answers the points that it has already evaluated from the study. The stages outside the trials keep their evaluations and samples, and those that failed, in a study of records beside them (``hand_seed_1/records``, for example), each with the sizes that it was made for, so a resumed run evaluates neither the start nor a trial on the grid again. A study of another search space is refused.

``make size SEARCH="--trials 2 --local 0 --counts 112"`` shows both. On a fresh clone with an empty HOME and four cores, it ran for 34 min at commit 2620424, before the limits by count, and stopped at the session's time-out of 900 s in the loop bench at tt while it evaluated the best trial (trial 1, score -0.283) on the grid, without writing sizes. At commit 272a47e, with them, the same command (2026-12-26) found the two trials with the same scores, failed trial 1 on the grid in the loop bench at tt with the message above, evaluated trial 0 (score -0.518) on the grid with its samples and those of the start, and wrote its sizes in 39 min in all. The loop bench of trial 1 on the grid (``tests/cases/search/loop_at_tt_hung.toml``) alone fails in 4.7 s on one core, deck loading included. Since the benches find their first operating point at 0 °C (note on the bandgap, Benches and load), the same loop bench gives its figures at tt, since the carried nodesets let the gmin stepping of its ac runs converge. With its start at 27 °C as before it failed by count until the benches gained the resistor Re2 on node e2, and a run of the test with Re2 in the benches found its operating point (2026-12-26). We did not look further into why. Since then that start finds its operating point as well, so ``tests/test_search.py`` keeps the case of the old start as a listed miss and holds the start at 0 °C within a minute. That small run was not repeated with the start at 0 °C.

Each stage shows its progress: the count being drawn and extracted, the bench and corner of each session that ends with the count of sessions (for example 'N1 = 112, hand sizes: loop bench at tt done (14 of 28 sessions)' in the small run), each trial with its count against the budget and the best score, each step of the refinement against its budget, each trial on the grid, and the runs of the samples by tenths.

Benches
-------

The psrr, line, noise, loop and startup benches find their operating point at 0 °C and carry it to the corner's temperature by a dc sweep, as the dc bench does, and take its last point as their nodesets, whose values are parameters in every bench. The load nodes x, y and w of M6 and M7 keep plain values at 27 °C: the plain-mirror load has no such nodes, and ngspice ignores a plain nodeset on a node that is missing but stops with '.nodeset syntax error' on one given by a parameter (``tests/test_variants.py``). From the nodesets of 27 °C alone, the loop bench found no operating point at ff_hot_low for some sizes of the search. The dc bench no longer takes an operating point at the corner's temperature before its sweep, since it only read the temperature there, and one at ff, 125 °C and 3.3 V failed to converge.

Outcome
-------

``make size`` ran on 2026-12-25 with the default budget (``search.Budget``): seed 1, the hand start, 40 TPE trials at each of N1 = 96, 112 and 128, and 30 Nelder-Mead evaluations, 15 from each of the best two trials. It evaluated 149 candidates: 120 TPE trials and 29 steps of the refinement, of which one was answered from the study. Both best trials were at N1 = 112, so the refinement ran there. The run stopped once, when the machine restarted during the first refinement, and resumed from ``build/size/study.db`` without evaluating a finished trial again. Its parts, from the times of the trials in the study, on eight cores:

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time
     - Median evaluation (screened / with the startup bench)
   * - draw, extract and the hand sizes
     - 2 min
     -
   * - TPE at N1 = 96
     - 22.7 min
     - 22.5 s / 68.4 s
   * - TPE at N1 = 112
     - 51.7 min
     - 59.4 s / 120.9 s
   * - TPE at N1 = 128
     - 29.3 min
     - 30.2 s / 89.3 s
   * - refinement, both starts
     - 45.1 min, with the stop and one time-out of 15 min
     - 46.9 s to 61.2 s screened
   * - the chosen sizes and 40 samples before and after
     - 7 min
     -

A full run thus takes about 2 h 40 min on eight cores. One candidate of the first refinement found no operating point in the loop bench at ss_cold_low (-40 °C) and ran until the session's time-out of 900 s, after which it failed with the score -10. That run had ngspice's default stepping, before the limits by count (Failures).

Rows before and after, each at its worst corner, as ``make size`` printed them. Before is the hand model's first sizes at N1 = 96 (R1 segments of 40.95 µm, the start of the search), after is N1 = 112 with the sizes of ``sizes/bandgap.toml``. Both are evaluated with the extracted core of their count, and the statistic rows with (hand) from the hand model. The 40-sample runs of this table were run without the configuration's ngspice options (reltol = 1e-4), which the sessions had and which the runner now adds to every deck:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - After
   * - tc
     - at most 50 ppm/°C
     - 69.8 (sf_res_low), missed
     - 45.4 (ss_cold_low)
   * - iq
     - at most 10 µA
     - 9.23 (ff_hot_high)
     - 8.71 (ff_hot_high)
   * - psrr_100hz
     - at least 70 dB
     - 90.1 (ff_hot_low)
     - 90.7 (ff_hot_low)
   * - vref_sigma, 40 samples
     - at most 5 mV
     - 4.85 (ff_hot_high)
     - 4.32 (ff_hot_high)
   * - vref_sigma (hand)
     - at most 5 mV
     - 4.80 (ff_hot_high)
     - 4.46 (ff_hot_high)
   * - pm
     - at least 45°
     - 56.0 (sf_res_low, 10 pF)
     - 51.0 (sf_res_low, 10 pF)
   * - settle_1us
     - at most 100 µs
     - 35.3 (ss_cold_low)
     - 31.6 (ss_cold_low)
   * - settle_1ms, started_1us, started_1ms
     - at most 100 µs, 1, 1
     - 0, 1, 1
     - 0, 1, 1
   * - area (planned)
     - at most 50,000 µm²
     - 37,549
     - 44,893
   * - vce_max, at the operating point
     - at most 1.5 V
     - 1.22 (sf_res_low, 125 °C, 3.6 V)
     - 1.16 (sf_res_low, 125 °C, 3.6 V)
   * - core_ua, 40 samples
     - 2.5 µA to 12 µA
     - 3.69 (ss_cold_low)
     - 3.57 (ss_cold_low)
   * - core_dvbe_vt
     - 2.0171 to 2.1418
     - 2.1275 (sf_res_low)
     - 2.1275 (sf_res_low)
   * - core_dvbe_vt_hot, out of reach
     - 2.0171 to 2.1418
     - 2.1565 (ff_hot_high), missed
     - 2.1555 (ff_hot_high), missed
   * - core_dvbe_vt_sigma, 40 samples
     - at most 0.01625 in that run
     - 0.01265 (ff_hot_high)
     - 0.01214 (ff_hot_high)
   * - psrr_10khz, stretch
     - at least 50 dB
     - 67.9 (ss_cold_low)
     - 66.0 (ss_cold_low)

The score, the least margin of the rows that gate, went from -0.397 (tc) to 0.0916 (tc). The search read the TC at 46.2 ppm/°C off the grid, and the chosen sizes on the 0.01 µm grid read 45.4. The sizes that shipped before this run were the hand sizes with R1 segments of 40.05 µm, chosen by hand for the TC (hand-model notes, Leakage and the TC), and they met every row but core_dvbe_vt_hot on the schematic with sigma(Vref) at about 4.85 mV, 3% inside its row. The optimiser's sizes keep at least 9% on every row that gates. The core_dvbe_vt_sigma row was then tightened with the count to 1.3 times the hand value at 112 units, 0.01504.

``signoff run`` re-simulated the adopted sizes on the schematic with its own benches and samples (2026-12-25, eight cores, about 5 min): iq 8.71 µA (ff_hot_high), tc 45.4 ppm/°C (ss_cold_low), psrr_100hz 90.7 dB (ff_hot_low), vref_sigma 4.14 mV (ff_hot_high, 40 samples), settle_1us 31.5 µs (ss_cold_low), settle_1ms 0, started 1 at every corner and load, vce_max 1.16 V, core_ua from 3.53 µA, pm 54.9° (sf_res_low, 10 pF, on the schematic core), core_dvbe_vt_sigma 0.0121 and the core area 29,897 µm². A fresh draw of 200 samples with seed 7 at ff_hot_high and tt (``signoff sim signoff/bandgap.toml dc core --corner ff_hot_high,tt --samples 200 --seed 7``) gave sigma(Vref) 4.69 mV at ff_hot_high and 3.47 mV at tt, and the sigma of dvbe_vt 0.0116. The row of 5 mV is met there by 6%, and the hand mismatch sum (4.46 mV) reads 5% under that draw. Sign-off reads the x, y and w nodesets as plain values, where the run of ``make size`` carried them with the output (see Benches); iq, tc, psrr_100hz and vce_max agree to the printed digits and settle_1us to 0.2 µs, while pm reads 3.9° more on the schematic core than on the extracted one.

What the search could not reach:

- core_dvbe_vt_hot, out of reach with the npn13G2 emission coefficient at 125 °C (core notes, Core rows). No size of the search moves it: 2.1565 before and 2.1555 after, against at most 2.1418.
- N1 = 128 never met every row: its best trial scored -0.022, with the planned area at 51,098 µm² over the 50,000 µm² row, and N1 = 96 reached at most 0.0586, held by the hand sigma of Vref (4.71 mV).
- The TC binds at the chosen sizes: 45.4 ppm/°C at ss_cold_low, 9% inside the row, against 40.8 ppm/°C at the sizes shipped before, whose sigma(Vref) was the tighter row. The score is the least margin, so the search gave up margin on the TC to raise that of sigma(Vref) (4.85 mV to 4.32 mV in its 40 samples).
- The aim of the design review's DR-16 for sigma(Vref), an upper end of the worst corner's 500-sample 95% interval of at most 4.1 mV, is not reached: the search holds the hand sigma to the row's 5 mV, and the fresh draw of 200 samples reads 4.69 mV at ff_hot_high, where a 40-sample estimate exceeds 5 mV in roughly one draw of four. The array-size study weighs N1, j and R2 and R5 against the area row for it (note 'Monte Carlo of Vref'). Of its candidates only 140 units in T1 reach the aim within the area, and at those sizes the TC binds. ``make size SEARCH="--sizes build/arrays/n1_140/sizes.toml --counts 140 --trials 20 --local 16"`` on 2026-12-26 searched that count from the hand sizes on four cores. It was restarted with 14 trials and 10 refinement steps after four trials, and was stopped after ten trials, none of which had come within 8 ppm/°C of the row. Seven trials gave figures, two failed in the loop bench (no operating point at sf_res_low, and the 900 s limit at fs_res_high) and one was lost to the restart, and none met every row. The best read 58.3 ppm/°C at ss_cold_low with an Iq of 8.57 µA, and the other six 59.4 ppm/°C to 104.0 ppm/°C. The sizes were therefore not changed.
- The reserve of phase margin for the top cell's wiring: the first sizes left about 11° over the 45° row at sf_res_low with 10 pF on the extracted core, and the chosen sizes leave 6° (51.0°), since the search holds the row's 45° on the core's extraction alone. The wiring of the top cell on node b and the output is not in the search until the top cell is drawn.
- The line rows (line_reg, vdd_min) have no bench yet and are not in the search.

The split of R5 and Rz
~~~~~~~~~~~~~~~~~~~~~~

The attempts of the split of R5 (hand-model notes, The split of R5) picked R5 without a segment and Rz of four segments of 93.14 µm (96 kΩ), with R1 segments of 42.48 µm. We adopted them through a short search at that split and count of Rz, ``make size SEARCH="--sizes build/study_split/none/sizes.toml --start sizes --counts 112 --splits 4:0 --rz-segments 4 --trials 3 --local 1 --starts 1"`` and ``make adopt`` (2026-12-26, 38 min on six to eight cores, after a first run on two cores that we stopped in its first trial and whose stale trial the study keeps as failed). Its budget was three TPE trials and one Nelder-Mead step. The start itself scored best (0.0756, held by the planned area of 46,220 µm² against 50,000 µm²), the two other trials missed a row, and the step from the start found no better point, so the written sizes are the attempt's sizes on the grid. On the extracted core the search read the TC at 36.3 ppm/°C (sf_res_low, without mismatch), the phase margin at 64.3° (sf_res_low, 10 pF), Iq at 8.67 µA and sigma(Vref) of its 40 samples at 4.14 mV (ff_hot_high). A default budget at this split was not run.

Two ratios
----------

The cost of one evaluation against the floor: ``lenta-sizer rows --no-samples`` evaluates the shipped sizes at every corner once through the 34 sessions, and ``lenta-sizer rows --no-samples --bare`` runs the same runs as batch decks, one ngspice process for each session with all its runs in one control section. Three pairs in turn, after one warm-up each, on eight cores, each whole process from its start (the core drawn and extracted in the warm-up, then read from the run folder): the sessions took 159 s of wall time and 769 s of CPU, the batch decks 156 s and 719 s (medians). Pair by pair the ratio is 1.00 of wall time (0.95 to 1.10) and 1.08 of CPU time (1.07 to 1.11). Both read the same score, 0.0916, which also compares the sessions with a second simulation. The sessions thus cost what the batch decks cost: alterparam, reset and the read-back add about 8% of CPU time, and the wall times are equal within the scatter of the machine. An evaluation is dominated by the analyses themselves, above all the four transients of the startup bench, which the screen spares most candidates.

The evaluations to meet every row: from the hand sizes the search at N1 = 96 met every row first at evaluation 6, and from a random start with the same budget and seed (``lenta-sizer size --start random --counts 96 --local 0``, 40 trials, seed 1) also at evaluation 6, a ratio of 1.0. The hand start itself misses the TC (score -0.397), and the random first trial came closer (-0.040). The next nine trials are TPE's random start-up trials, and since each trial asks a sampler seeded from the seed and the number of finished trials, both runs drew the same nine: trial 5 met every row in both, and both reached their best, 0.0586, at trial 31. The hand model's value to the search is thus the box it centres, within which a random draw does as well as its point, and not the point itself. At seed 1 the two starts cannot be told apart; a comparison over several seeds was not run.

Tests
-----

- ``tests/test_reducer.py``: each kind of row with unequal values in both orders, values just past and at each limit, rows with ``at``, corners, statistics, stretch and out of reach, pass/fail rows, and missing, empty or garbled readings, which fail. The fault ``reducer_swapped`` exchanges min and max in the reducer, and the faults check of ``signoff run`` runs these tests on the faulted copy, which must fail.
- ``tests/test_session.py``: a session runs a bench as its batch deck does, reads back a changed parameter from its device, fails a candidate whose parameter reaches no device (tests/cases/session/divider.sp), and fails on an ngspice error, a failed measure, a missing or garbled figure, a failed operating point, a time-out (as a failure of the tool) and a process that stops, after which the next candidate starts a new process.
- ``tests/test_limits.py``: a first try of 100 Newton iterations passes and one of 101 fails (tests/cases/limits/cubic.sp), a limit under 100 acts as 100, a node with no operating point fails after dynamic gmin stepping and the source steps within seconds, and every configuration of ours takes the same [spice] section.
- ``tests/test_optimiser.py``: a run stopped after a fixed number of trials and resumed loses at most one trial and asks what an unbroken run asks, the same seed and budget give the same best trial, two worker processes on one SQLite study run distinct trials and lose none, a failed candidate scores -10 and is never the best, and the refinement stays in its box, keeps to its budget and replays from the study.
- ``tests/test_search.py``: the runs at the conditions of each row, the session of each corner, temperature and bench, the read-back of every size, the figures of the sessions against the same runs as batch decks and against the dc bench's own deck, the screen of the startup bench, the planned area against a hand calculation (also at 6 + 2 with Rz), the counts that draw and those that do not, the gain at equal, unequal and no R5 against a hand count of squares, R1 from the gain at an unequal split, the space with and without Rz, the splits and Rz counts of the options and the splits that the row refuses, the sizes file that the search writes with its split and Rz, and a search of two trials and two refinement steps on a table of one corner that resumes without evaluating again. The loop bench of the sizes on which ``make size`` hung (tests/cases/search/loop_at_tt_hung.toml) gives its figures at tt within a minute, and fails with its message within a minute from the start at 27 °C that the bench had then. On a stand-in for the drawing, the sessions and the evaluation, a candidate that fails in the search and the best trial that fails on the grid leave the sizes of the next best, a run in which none of the best few evaluates fails and a run again tries none of them twice, a start that fails is listed, every split and count of Rz is searched on one core per count of T1 units and the best written in either order of the lists, a refused split fails before anything is drawn, and a run stopped on the grid and resumed writes the sizes of a run that never stopped without evaluating the start or a trial again. The records of an evaluation and of readings read back as they were written.
