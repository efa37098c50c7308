Design review
=============

The plan went through a design review before design work began. We keep one row for each finding with the test or sign-off run that covers it. Where nothing covers a finding yet, the row says not built yet and names the part that will bring it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1. The mismatch budget undercounts the core and the input pair.
     - With 32 units in T1, 256 in T2 and j = 4, sigma(Vref) comes to 5.0 mV to 5.2 mV at 27 °C, above the 5 mV row. T1's area error reaches Vref with a sensitivity of about 9.7, and the input-pair offset with a gain of about 1.12.
     - high
     - The hand model computes sigma from the sensitivities at the chosen sizes. j rises to about 16, and the design aims at 3.25 mV at 27 °C.
     - Partly. The core row ``core_dvbe_vt_sigma`` runs 40 fixed-seed samples at all six corners on the extracted core. It holds the sigma of dvbe_vt to 1.3 times the hand value 0.1 sqrt(1/N1 + 1/N2), where N1 and N2 are the unit counts of T1 and T2. tests/test_hand.py checks that hand value against a hand calculation. The hand model computes sigma(Vref) from the sensitivities of our schematic at the chosen sizes (3.52 mV at tt against 3.24 mV from 40 samples), and ``tests/test_hand_model.py`` holds it within 20% of a 40-sample run at tt and each sensitivity within 10% of a perturbed operating point. j = 16 comes from the mismatch sum.
   * - DR-2. Mismatch grows with temperature, but sign-off ran it at the typical corner only.
     - Every mismatch term scales with absolute temperature, and sigma at 125 °C is 1.33 times the 27 °C value. At 48 units in T1 that is 5.7 mV at the hot corners, which a Monte Carlo run at the typical corner does not see.
     - high
     - The locked vref_sigma row runs its 40 samples at all six corners. The aim of 3.25 mV at 27 °C gives 4.3 mV at 125 °C.
     - Partly. The core sigma row and the vref_sigma row of the specification run 40 samples at all six corners, the latter on the schematic of ``bandgap`` with the dc bench until the cell has a layout (``bandgap:spec:vref_sigma*``).
   * - DR-3. The phase margin was set with one unit in T1.
     - Node b carries the T2 collectors (about 2.2 fF each) behind R4 (about 200 kΩ). With 36 units in T1 its pole falls from 22 MHz to about 0.5 MHz, and a macro-model loop with 3 pF gives 15° of phase margin (30° with 49 units and j = 16).
     - high
     - Cc is sized with j at the final array size. The loop bench measures the phase margin at all six corners against a row of at least 45°, and the hand model places the node b pole.
     - Yes on the schematic. The loop bench measures the phase margin by Tian's method at all six corners with 0 pF and 10 pF on vref, against the row ``pm`` of our own (at least 45°). At the optimiser's sizes (N1 = 112, Cc units of 35 µm) sign-off read at least 54.9° on the schematic (sf_res_low, 10 pF), and the search read 51.0° there with the extracted core. Without R5 the margin fell to 24.5°, and Rz of 96 kΩ in series with Cc brings it to 68.1° on the schematic and 64.3° with the extracted core in the search at the shipped sizes (hand-model notes, The split of R5). At the first sizes (N1 = 96, Cc units of 40 µm) the note 'Loop and start-up' gave at least 56.4° with the extracted core, against 51.9° and 46.2° for five and four units of Cc. A test holds the margin within 5° of the one that the overshoot of a closed-loop current step into node b gives by the second-order relation, and the hand margin within 5° of the loop bench at tt at the equal split and without R5, with and without Rz. The hand model places the node b pole, and a test holds it within a factor of 1.5 of an ac run with the amplifier output held (452 kHz against 355 kHz at tt). The row waits for the top cell's layout (``bandgap:spec:pm*``).
   * - DR-4. The area budget does not close at the sizes that the other rows need.
     - With 49 one-emitter units in T1, 392 in T2, j = 16 and a 10 pF Cc, the block comes to 53,000 µm² to 57,000 µm² with routing, over the 50,000 µm² row. The sum in the plan had also left out the T3 and T4 array.
     - high
     - T2 is built of 2 N1 four-emitter units against N1 one-emitter units in T1, which needs about 35% less array area for the same sigma. Cc is placed over the HBT array where DRC allows, and the budget counts all parts.
     - Partly. The core array is drawn with 112 one-emitter T1 units and 224 four-emitter T2 units, and sign-off measures its area (``bandgap_core.area_um2``, 29,897 µm²). The optimiser holds the area row with a planning area of the whole block (44,893 µm² at the shipped sizes, note 'Optimiser'), and it left out N1 = 128, whose planning area came to at least 51,098 µm². The area row of the whole block is not built yet (``bandgap:spec:area*``). The array-size study compares the shipped array with 140 units in T1, with a T2 of one-emitter units and with a larger input pair and wider R2 and R5 at ff_hot_high (DR-16).
   * - DR-5. The circuit faults did not reach the netlist that sign-off simulates.
     - The plain-mirror fault patched the template, but the layout generator still drew variant 3. Sign-off read about 90 dB of PSRR on the extracted netlist, and LVS failed instead of the named row. The other circuit faults failed in the same way.
     - high
     - The block is described once, as a table of devices that the templates and the layout generator both read. A circuit fault patches that table or the sizes file, and its build renders the netlist and redraws the layout.
     - Yes. The block table (lenta_sizer/blocks/bandgap/block.toml) and sizes/bandgap.toml are read by both the netlist template and the layout generator. The fault ``emitter_ratio_one`` patches sizes/bandgap.toml and rebuilds with ``make netlist layout``. tests/test_faults.py shows that the faulted copy still passes LVS, and the faults check of ``signoff run`` shows the row ``core_dvbe_vt`` catching it. The fault ``plain_mirror_load`` patches the variant in sizes/bandgap.toml to the plain mirror and rebuilds with ``make netlist``. The top cell has no layout yet, so the faults check shows the row ``psrr_100hz`` catching it on the schematic (40.3 dB at ff_hot_high against at least 70, sign-off of the optimiser's sizes). It moves to the extracted netlist when the top cell is drawn from the same table.
   * - DR-6. Unit counts could not be drawn or changed in the way the plan assumed.
     - The budget asked for 32 or 48 units in T1, but the generator drew square clusters only. A count of 40 from the optimiser gives a netlist that the layout cannot match, and alterparam and reset cannot change the number of instances in a loaded netlist.
     - medium
     - The optimiser enumerates a short list of drawable counts outside the search and renders and loads a netlist for each. The generator refuses a count that it cannot draw.
     - Yes for the core. The generator refuses a count that it cannot draw (tests/test_floorplan.py), and LVS in sign-off matches the device counts of the sizes file. The optimiser enumerates the counts of T1 units of its list (96, 112 and 128) outside the search, takes for each the cluster shapes of least area that the floorplan draws, draws and extracts the core with ``signoff extract`` and loads one netlist a corner for it (note 'Optimiser'). ``tests/test_search.py`` shows the shapes of the shipped count, a count that does not draw and one that no shape draws. j and n stay at the sizes' values until the input pair and the MOS devices have generators of their own.
   * - DR-7. The worst-corner reducer misreads rows with statistic, at or stretch.
     - Reduced as the worst value over the corners, the vref_sigma row (figure dc.vref_mv, max 5, statistic sigma) holds about 1,044 mV against 5. All trials then fail by a constant and the search has no gradient toward the unit counts. The at and stretch rows are misread in the same way.
     - medium
     - The tool reads all keys of a row. A sigma row comes from the hand model during the search and from its samples for the chosen sizes. An at row is evaluated at its conditions, and a stretch row is recorded without gating.
     - Yes. lenta_sizer/spec.py reads all keys that a row may carry and refuses an unknown key (tests/test_spec.py). The reducer (``lenta_sizer/reducer.py``) takes the least value of a min row and the greatest of a max row over the row's corners and every combination of its ``at`` key, reads a statistic row from its own key (the hand model's sigma during the search, the statistic of the row's samples for the chosen sizes), and records stretch rows and rows out of reach without letting them gate the score. ``tests/test_reducer.py`` holds each kind of row with unequal values in both orders, values just past each limit and missing or garbled readings, and the fault ``reducer_swapped`` (min and max exchanged) fails 11 of its cases in the faults check of ``signoff run``.
   * - DR-8. Collector leakage of the T2 array bends the TC at the hot end.
     - The npn13G2 model leaks 86 pA per one-emitter instance and 229 pA per four-emitter instance at 125 °C. With 64 units in T1 and 512 in T2, about 45 nA leaves node b and raises Vref by about 12 mV there. The best box TC rose from 16 ppm/°C to 56 ppm/°C, over the 50 ppm/°C row.
     - high
     - The hand model includes the leakage. The sizes are chosen against it with a higher core current, a matched junction area on node a, or both. TC is checked at the chosen array size over all corners before the layout is frozen.
     - Partly. The core bench prints the leakage of node b. On the extracted core it reads 51.0 nA at ff_hot_high against the hand value 51.3 nA (224 four-emitter units at 229 pA), at the optimiser's sizes. The hand model gives the shift of Vref at 125 °C from the leakage of nodes b and c1 (8.3 mV against 7.3 mV simulated at tt), and a test holds it within 30%. The leakage study with the real amplifier and rppd is recorded in the hand-model notes (Leakage and the TC): the split of current of the first sizes gave 30.9 ppm/°C at tt and 40.8 ppm/°C at the worst corner on the schematic, and the optimiser's sizes, which hold the least margin over all rows rather than the TC alone, give 38.2 ppm/°C at tt and 45.4 ppm/°C at ss_cold_low, and a replica mirror into node b reached 11.1 ppm/°C where ngspice converged, which was in half of its runs. The tc row runs at every corner on the schematic (``bandgap:spec:tc*``).
   * - DR-9. A nodeset on vref alone lets a stuck block pass as started.
     - On the core with an ideal amplifier (gain 1e5), a nodeset of 1.04 V on vref alone landed the operating point at 0.283 V. With the operating point and the transient both stuck low, the started figure reads 1 and the settling time 0. One Monte Carlo sample in the low state pushes sigma to about 160 mV.
     - medium
     - The operating points that figures depend on have nodesets on all core and amplifier nodes, and each bench prints the core current. The started figure also needs vref and the core current inside absolute windows, and the temperature sweep runs outward from 27 °C.
     - Yes on the schematic. The dc, tempco, psrr, startup and loop benches set nodesets on all core, amplifier and start-up nodes, the tempco sweep runs outward from 27 °C, and the dc bench finds its operating point at 0 °C and carries it to the corner's temperature, since 15 of 40 samples at ss_cold_low found a low state from the nodesets alone at -40 °C. The psrr, line, noise, loop and startup benches carry it in the same way and take its last point as their nodesets. The row core_ua holds the core current at every corner and sample, and a test shows it failing with the amplifier output held at 0 V and passing at the shipped sizes. At the sizes without R5 and with Rz that test is a listed miss: with the output held at 0 V ngspice at its default stepping finds no operating point, so the bench prints no figure and the row fails for that reason instead (2026-12-26). The startup bench needs vref between 0.9 V and 1.2 V and the core current between 2.5 µA and 12 µA at the stop time for a started figure of 1. Tests show started = 0 with the operating point and the transients held low, on a stand-in whose operating point and transient both end at 30 mV, and just past each window, and the fault ``startup_pullup_removed`` (M22 removed) is caught by the row started_1us.
   * - DR-10. An alterparam that reaches no device is silent, and the corner processes load no mismatch models.
     - A parameter name that no device uses changes nothing and raises no error, and all candidates of that dimension read the same figures. The six corner processes load no mismatch sections and cannot give the sigma row.
     - medium
     - After each reset the runner reads back one device value for each parameter that it changed, and fails the candidate where a value did not move. The sigma row comes from the hand model during the search and from a process with the mismatch models for the chosen sizes.
     - Yes. The runner fails a run on any ngspice error, a missing device, parameter or vector, or a garbled value. The search keeps one ngspice session (``lenta_sizer/session.py``) for each corner, temperature and bench, which after each alterparam and reset reads back one device value for every parameter of the candidate and fails the candidate where a parameter changed and its device value did not move. ``tests/test_session.py`` shows it on a case (tests/cases/session/divider.sp) with a parameter that reaches no device, and ``tests/test_search.py`` on the search's own deck with a size read back from a device that it does not reach. The sessions load no mismatch sections. The sigma rows come from the hand model's mismatch sum during the search, and for the sizes before and after from the rows' own 40 samples with the mismatch sections.

Second review
-------------

A second review of the plan raised the case below. Its failing case is worked at the array size of the plan (N1 = 100).

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 1. The load capacitance at vref is inside the loop, but no limit is set and no bench applies it.
     - A user may put a bypass capacitor on vref. With N1 = 100 and R4 = 256 kΩ the T2 collectors put the node b pole near 350 kHz. M1's source resistance (at least VT/I, about 8.5 kΩ at 3 µA) with 100 pF adds a pole at or below 190 kHz. A design that just passes 45° unloaded falls to about 2°, and 10 pF costs about 10°. All rows still pass, because sign-off sees only the unloaded block.
     - not rated
     - The port table in the block notes states a maximum load of 10 pF on vref (the LDO input and its wiring, no bypass capacitor). The loop and startup benches will run at 0 pF and 10 pF, with the 45° row and the start-up rows held at both.
     - Yes on the schematic. The loop bench runs at 0 pF and 10 pF on vref through the row's ``at`` key, and the startup bench runs both loads in one deck and prints each figure once for each, all of which sign-off judges. With 10 pF the margin falls by about 5° (note 'Loop and start-up').

Findings of our own
-------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``core_dvbe_vt`` at 125 °C. The emitter-ratio row cannot be met at the hot corners.
     - The core row ``core_dvbe_vt`` holds dvbe_vt within 3% of ln 8 = 2.079 (at most 2.1418). The npn13G2 model of the kit has an emission coefficient nf = 1.018 with a temperature coefficient of 1.5e-4 per kelvin (nf = 1.033 at 125 °C) and a reverse Early voltage of 5.3 V. Together they put dvbe_vt on the extracted core at 2.128 at 27 °C and 2.157 at 125 °C at the branch current of the plan (1.5 µA). Only at about 0.3 µA and below does the collector leakage of T1 pull the figure back inside, and there the 44 nA leaving node b is 15% of the branch current.
     - medium
     - None within the device and the core current of the plan. The row keeps its limits and is split into the four corners at 27 °C and below (``core_dvbe_vt``, met) and the two 125 °C corners (``core_dvbe_vt_hot``, out of reach and held open in the pending list).
     - The two rows in ``signoff run``, and the analysis and attempts in the core notes (Core rows).
   * - The start-up lifts the VCE of T4 over its row.
     - After the 1 µs ramp with 10 pF at ff_hot_high, repeated start-up pulses take T4's collector above 1.5 V.
     - high
     - None yet.
     - Not built yet (``bandgap:spec:vce_max*`` stays open).

Review of the next issues
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11. Rows of our own on a cell without a layout need locked pending rows.
     - With the cell bandgap listed with layout = "", every row on it fails its item ROW, and only ROW/schematic carries the figure.
     - high
     - The locked pending list carries bandgap:spec:core_ua* and bandgap:spec:pm*.
     - Yes. ``signoff lock`` passes in every run with the rows bandgap:spec:core_ua* and bandgap:spec:pm* in the pending list.
   * - DR-12. A search inside ``make`` would run in every CI run.
     - ``make test`` depends on ``all``, and 300 evaluations over six corners cost about an hour.
     - high
     - The search is its own target, ``make size``, and ``make test`` renders from the committed sizes.
     - Yes. ``make size`` runs the search and writes build/sizes/bandgap.toml, ``make adopt`` copies it to sizes/bandgap.toml, and ``make test`` renders the committed sizes. ``tests/test_cli.py`` shows that ``make test`` calls no search and ``make size`` does. The search's own tests run a budget of two trials and two refinement steps on a table of one corner, and a full run of ``make size`` with the default budget took about 2 h 40 min on eight cores (note 'Optimiser', Outcome).
   * - DR-13. The optimiser would size against an incomplete set of rows.
     - The settle, started, area and own rows had no figures, and the node b capacitance grows with N1.
     - high
     - The loop and start-up benches come before the optimiser, which reads signoff/bandgap.toml with its included table.
     - Yes. The optimiser reads the rows of signoff/bandgap.toml with its included table, own rows too, and refuses to start where a gating row has no figure in the search. Each count is simulated with its extracted core, and its area is the drawn core's bounding box plus planning areas of the other parts, to be checked against bandgap.area_um2 once the top cell is drawn. ``tests/test_search.py`` holds the planned area of the shipped sizes to a hand calculation and reads every row at every point of its corners and conditions.
   * - DR-14. The literal ln(m) VT does not hold for the kit's npn13G2.
     - nf = 1.018 with tnf = 1.5e-4 per kelvin puts ΔVBE 2.35% over ln 8 VT and its slope 7.5% over the literal one.
     - high
     - The hand model uses nf(T) VT ln m with nf(T) read from the card, sizes the zero-TC gain from that slope, and prints the literal form beside it.
     - Yes. ``tests/test_hand_model.py`` holds the hand PTAT current within 2% of the simulation (the literal form reads 2% low) and the hand slope of ΔVBE from 17 °C to 37 °C within 1% of the core bench. The zero-TC R1 of the hand model lies within 0.2% of the best R1 without leakage.
   * - DR-15. A plain deck cannot break the loop at M1's gate.
     - M1's gate and the amplifier output are one net inside the cell.
     - medium
     - The tool opens the loop on a copy of its rendered netlist by moving only M1's gate terminal to a new net, which a deck reaches as xdut.g1.
     - Yes. The loop bench is a command bench with cell = "bandgap" (``lenta-sizer loop``), which finds M1 by its nets, moves its gate to g1 on a copy of the netlist and injects there. ``tests/test_loop_and_startup.py`` shows that the copy that the command writes differs in that one terminal only, that M1 is found in a netlist with renumbered devices and pieces of nets, that the command's operating point gives the dc bench's Vref, and that its margin lies within 5° of a closed-loop step. ``tests/test_block_benches.py`` shows that the netlist gives the dc bench's Vref closed and opened at DC. The gain study of the three amplifier variants opens each variant's netlist in the same way.
   * - DR-16. The 40-sample sigma row would pass or fail by chance after extraction.
     - The kit draws each npn13G2 area once per instance in netlist order, so moving devices into cells and the renumbering of an extraction give a new draw of the row's 40 samples. At the 300-sample figure of 4.84 mV, a 40-sample estimate exceeds 5 mV in about 36% of draws.
     - high
     - The array-size study aims at an upper end of the worst corner's 500-sample 95% interval of at most 4.1 mV, where a 40-sample estimate exceeds 5 mV in about one draw of forty, and weighs N1, j and the R2 and R5 segments against the area row.
     - Partly. ``make mc`` runs 500 samples of seed 25122026 at every corner beside the sign-off's 40 (note 'Monte Carlo of Vref'), and ``make arrays`` measures each candidate of the study at ff_hot_high with 500 samples, its hand sigma, planned area, TC, phase margin and Iq. At the sizes of the equal split (N1 = 112) the interval at ff_hot_high was 4.07 mV to 4.61 mV around 4.32 mV, and a 40-sample estimate exceeds 5 mV in about 8% of draws at that sigma. Without R5 the input pair's weight halves (DR-23), and ``make mc`` at the shipped sizes reads 3.90 mV to 4.42 mV around 4.15 mV (2026-12-26, a chance of 3.3% over 5 mV), so the aim is still not met. Only 140 units in T1 reach the aim within the area (3.83 mV, interval to 4.09 mV, 48,652 µm² planned), and with the gain and R2 re-centred by the hand model their TC reads 58.2 ppm/°C against the 50 ppm/°C row. A search at that count found no sizes that met every row in its ten trials (note 'Optimiser', Outcome). An input pair of 32 units and R2 and R5 twice as wide end at 4.57 mV and 4.58 mV, and a T2 of one-emitter units at 4.24 mV with 63,083 µm² planned, over the area row. The aim stands open on the pending list (``lenta:vref_sigma_aim``). ``tests/test_montecarlo.py`` holds the chi-square chance within 2 points of a count over 2,000 seeded draws of 40 from a normal generator, and ``tests/test_arrays.py`` holds each candidate's hand sigma within 20% of its 500-sample sigma.
   * - DR-20. Benches that start cold from the 27 °C nodesets print figures of a dead block.
     - At -40 °C, 15 of 40 samples at ss_cold_low landed near 0.5 V with almost no core current when started from the 27 °C nodesets. A stuck line sweep reads a flat, excellent line regulation, and a stuck psrr run the PSRR of an unbiased block.
     - medium
     - The line, noise and psrr benches find their operating point as the dc bench does, print its core current, and fail their figures where it lies outside the core_ua window.
     - Yes for the line, noise and psrr benches. Each carries its operating point from 0 °C, prints core_ua through the dc bench's copy of an Rx segment, and prints its figures only between 2.5 µA and 12 µA. ``tests/test_line_and_noise.py`` holds the shipped block with its output at 0 V in each of the three benches and sees no figure printed (a listed miss since the sizes without R5, where ngspice finds no operating point in that state, which prints no figure either), and on a stand-in with a given core current sees the figures at 2.53 µA and 11.9 µA and none at 2.47 µA and 12.1 µA. A test holds the window of each bench equal to the core_ua row. The dc bench keeps printing its figures in that state, where the core_ua row fails the run. The crossings are not built yet (``lenta:crossings``).
   * - DR-21. The count would be frozen before the floorplan that it needs is confirmed.
     - Scaled from the drawn cores, the core at N1 = 140 takes about 34,000 µm², and the pair, the resistors with a 96 kΩ Rz and the MOS devices about 8,200 µm² more. A 10 pF Cc beside the core adds 6,700 µm², near 49,000 µm² with routing still to come, so N1 = 140, and 128 with little routing, fit the area row only if Cc sits over the core.
     - high
     - The probe of Cc over the core runs through the kit's DRC before the count is chosen, and until it passes the planned area counts Cc beside the core with a routing allowance.
     - Yes for the probe. ``lenta_sizer/blocks/bandgap/cc_probe.py`` draws the Cc units of the sizes file over bandgap_core between Metal5 and TopMetal1, with the Metal5 plates tied to the core's gnd bus, and the kit's DRC finds it clean (note 'Core', Layout), so the planned area keeps counting Cc only where its area reaches past the core's. On that basis, with the gain, R2 and Cc re-centred by the hand model as the array-size study does, the planned area is 44,893 µm² at N1 = 112 (core 29,897 µm²), 51,757 µm² at 128 (core 35,899 µm²) and 48,652 µm² at 140 (core 33,217 µm²), each with six units of 35 µm, which fit over each core. ``tests/test_cc_probe.py`` runs the DRC and holds the units inside the outline, and refuses a count past the fit. The planned area compares areas rather than the grid, which holds for the sizes so far but would count too little for larger units (note 'Optimiser', Rows and score). DRC of the top cell is not built yet (``lenta:cell_bandgap``).
   * - DR-22. The 500-sample work of the count would run before the 125 °C remedy.
     - Every ff_hot_high operating point took 20 s to 25 s in dynamic gmin stepping with eight runs at once, so 500 samples cost about three core-hours a candidate. Sample 494 of seed 25122026 lost its operating point there at N1 = 112. A lost sample dropped from the interval that picks the count would bias it toward the samples that converge.
     - medium
     - The remedy for the hot operating points comes first, and a lost sample fails the run that it belongs to in the study, in ``make mc`` and in sign-off.
     - Yes on the schematic. The gmin stepping came from the one-emitter dummies of the core, whose first Newton try fails from 20 °C up, so the benches find their first operating point at 0 °C and carry it to the corner's temperature (note on the bandgap, Benches and load). No operating point of the dc bench starts with gmin stepping any more. Six samples take 11.8 s at ff_hot_high on one idle core against 47.0 s before, and the 3,240 runs of ``make mc`` found every operating point in 14 min 8 s on four cores. The 500 samples of the study's candidate t2_single at ff_hot_high, run again on its netlists rendered from the study's code (``signoff sim`` with seed 25122026, 37 min on two cores, 2026-12-26), found every operating point too, among them sample 247, which had hung in gmin stepping for 30 minutes in the study, and give a sigma of 3.97 mV from all 500. ``make mc`` and ``make arrays`` fail at a lost sample with its corner and seed and take no interval without it, and sign-off gives a row with a lost sample no figure, which fails it. ``tests/test_lost_sample.py`` shows the tied unit failing its first try from 20 °C, sample 494 found without gmin stepping within 1 µV of its recorded Vref, and 40 samples at ff_hot_high within 1 µV of the start at 27 °C. ``tests/test_montecarlo.py`` and ``tests/test_arrays.py`` fail a run with a lost sample by its seed. After extraction this is not shown yet (``lenta:cell_bandgap``).
   * - DR-23. The input pair's weight falls with R5, so j = 32 no longer buys sigma.
     - An input offset forces V(b) - V(a) and moves a current Vos/R1 between the branches, as the leakage of node b does. Its gain to Vref is about 1.12 at the equal split and about 0.51 without R5, so at j = 16 the pair gives about 2% of the variance at 125 °C without R5, and a j = 32 candidate would buy under 1% of sigma for about 2,000 µm² and raise the worst Iq.
     - medium
     - The mismatch budget states the pair's gain as a function of the split, j = 32 is a candidate only where the hand sum gives the pair more than a tenth of the variance, and the hand sensitivity to the offset is tested against a perturbed operating point at both splits.
     - Partly. The hand model derives the offset's gain for any split of R2 and R5 (hand-model notes, Mismatch), 1.138 at the equal split and 0.506 without R5 at tt, against 1.146 and 0.514 from operating points with 1 mV in series with T4's base. ``tests/test_hand_model.py`` holds both within 10%. The rule for a j = 32 candidate is not built yet (the issue that chooses the array count).
   * - DR-24. The TC of the chosen count would meet the crossings only after adoption.
     - The TC is the row that the count trades against sigma. cornerHBT moves VBE by 6 mV to 8 mV and tilts the untrimmed Vref by about 20 ppm/°C to 25 ppm/°C, and the rppd corner adds about 8 ppm/°C, so how these sections pair decides the worst TC, while the count was to be chosen on the six corners alone.
     - medium
     - Every candidate that meets the sigma aim runs the tempco bench at every crossing before adoption, and is judged on its worst crossing.
     - Not built yet (the crossings run, ``lenta:crossings``, and the issue that chooses the array count).
   * - DR-25. One R5 segment against three of R2 has no common centroid.
     - A row of four slots has no middle slot, so one segment of R5 can never share the centroid of three of R2, the trap of DR-18. The optimiser would enumerate a split that the resistor generator must refuse.
     - medium
     - R2 and R5 are never both odd, a quarter split is two segments of eight, and the list of splits reads the generator's refusal.
     - Yes for the split. ``lenta_sizer/blocks/bandgap/resistors.py`` orders R2 and R5 in one row mirrored about its middle and refuses R5 above R2 and two odd counts. The netlist refuses such a split in the sizes file, and the splits that ``lenta-sizer size`` enumerates come from the same row. ``tests/test_resistors.py`` checks the mirror and the common centroid of every split that draws, up to eight segments of R2, and the refusal of 3 and 1 and of R5 above R2, and ``tests/test_netlist.py`` renders and simulates the splits 4 and 0, 6 and 2 and 2 and 2. The symmetry test of the drawn resistor cell is not built yet (the issue that draws the input pair and the resistor array as cells).
