Bandgap reference
=================

The block is the low-power, high-PSRR bandgap reference of the plan, on IHP SG13G2. A core of two npn13G2 arrays sets a PTAT current, a self-biased active-load amplifier holds the two core branches equal, and the follower M1 feeds the core from vref. The core (``bandgap_core``, see the core notes) is drawn. The whole block (``bandgap``) is a schematic, whose devices, equations and first sizes are in the hand-model notes. The shipped sizes are those of the optimiser (note 'Optimiser'), with N1 = 112. R5 has no segment, so the whole PTAT drop lies on R2 and the core's e2 is tied to gnd, which halves the weight of the collector leakage of node b in Vref, and Rz of four rppd segments (96 kΩ) in series with Cc gives the loop back the phase that R5 had given it (hand-model notes, The split of R5). The amplifier is the variant with M6 and M7 (variant 3). The plain mirror (variant 1) and the self-biased load without M6 and M7 (variant 2) are rendered from the same table for the gain study in the note 'Amplifier variants', where variant 3 gives 98.4 dB of PSRR at 100 Hz at tt against 85.2 dB and 49.0 dB. That note is of the equal split of R2 and R5 (2026-12-25). At the sizes without R5, ``make variants`` stops at variant 2, whose operating point at tt the open-loop deck of the tool does not find, so it was not run again.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 2.7 V to 3.6 V, nominal 3.3 V
   * - gnd
     - supply
     - substrate and ground
   * - vref
     - output
     - about 1.03 V, into a high-impedance input of at most 10 pF with its wiring

The load on vref sits inside the loop, through the source resistance of M1 (at least VT/I, about 8.6 kΩ at 3 µA). A bypass capacitor on vref is not allowed, since 100 pF would put a pole near the node b pole and take the phase margin to a few degrees. The 10 pF covers the input of the LDO error amplifier and its wiring.

Benches and load
----------------

The benches run on the schematic of ``bandgap`` at every corner. The line and noise figures are stretch rows, line_reg and vdd_min of the specification and noise_10khz (at most 300 nV/√Hz) and noise_0p1hz_10hz (at most 5 µV rms) of our own. The loop and startup benches run at 0 pF and at 10 pF on vref, and the phase-margin row of at least 45° and the start-up and settling rows hold at both. The TC row is held at the corners without mismatch. Under mismatch some untrimmed parts at sf_res_low and fs_res_high exceed 50 ppm/°C. Of the sign-off's 40 samples (seeds 1 to 40), 2 exceed it at sf_res_low, the worst at 58.6 ppm/°C, and 3 at fs_res_high, the worst at 55.6 ppm/°C (``signoff sim signoff/bandgap.toml tempco --schematic --corner sf_res_low,fs_res_high --samples 40``, 2026-12-27).

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - dc
     - operating point, found at 0 °C and carried to the corner's temperature by a dc sweep
     - vref_mv, iq_ua, vce_max_v (T1 to T4 from their node voltages), core_ua (current of Rx)
   * - tempco
     - dc sweep of temperature, 27 °C to 125 °C in 7 °C steps and 27 °C to -40 °C in 6.7 °C steps
     - tc_ppm by the box method, (Vmax - Vmin)/(Vref(27 °C) x 165 K), and the printed points
   * - psrr
     - ac on the supply, with the carried point as its nodesets
     - psrr_1hz_db, psrr_100hz_db, psrr_10khz_db, and core_ua of the operating point of the ac run
   * - line
     - dc sweeps of the supply from 3.3 V, up to 3.6 V and down to 1.8 V in 10 mV steps
     - line_reg_mv_per_v (magnitude, 2.7 V to 3.6 V), vdd_min_v, and core_ua at 3.3 V
   * - noise
     - .noise on vref, from 10 Hz to 100 kHz and from 0.1 Hz to 10 Hz
     - noise_100hz_nv and noise_10khz_nv (nV/√Hz), noise_10hz_100khz_uv and noise_0p1hz_10hz_uv (µV rms), and core_ua and core_2_ua of the operating points of the two runs
   * - loop
     - two ac runs at M1's gate (Tian's method), at the load of the row's ``at``
     - pm_deg, ugf_hz, loop_1hz_db, and vref_mv and vref_2_mv of the operating points of the two runs
   * - startup
     - four transients from a supply of 0 V, ramps of 1 µs and 1 ms at 0 pF and 10 pF
     - settle_1us_us, settle_1ms_us, started_1us, started_1ms, each once for each load

Every bench sets nodesets on the core, amplifier and start-up nodes, whose values are parameters, except the load nodes x, y and w of M6 and M7, which the plain-mirror variant lacks: ngspice ignores a plain nodeset on a node that is missing but stops on one given by a parameter. The nodeset of c1 lies a ΔVBE below a (0.515 V) and that of e2 at 0 V, which gives T2 the VBE of the running state at every split of R2 and R5. With c1 at 0.54 V and e2 at 0.03 V, as for the equal split, a copy of the block without R5 put 26 of the 240 sign-off samples of the dc bench in the zero-current state (``signoff sim`` of every bench on the schematic, 2026-12-26), and with the new values none of 40 samples at any of the six corners stuck at the splits 4 and 0, 6 and 2 and 2 and 2 (720 runs of the dc bench through the tool's runner, 2026-12-26). Without R5 the block ties e2 to gnd and has no net e2, so every bench but core holds a node of that name with 1 TΩ to ground (Re2), on which the nodeset and the VCE of T2 read alike at every split. Every bench but tempco and core finds its first operating point at 0 °C from these nodesets, and carries it to the corner's temperature by a dc sweep of at most 62.5 °C a step, and of 20 °C below 0 °C (one step to 27 °C, two to 125 °C and two to -40 °C). The dc bench reads its figures at the last point, and the psrr, line, noise, loop and startup benches take the last point as the nodesets of their analyses. From the nodesets of 27 °C alone, the loop bench found no operating point at ff_hot_low (125 °C, 2.7 V) for some sizes of the search, which the carried nodesets solved. A sweep that stops short of the corner by rounding gives no figures. The row core_ua of our own holds the current of Rx (both core branches) between 2.5 µA and 12 µA at every corner and in each of 40 mismatch samples, which fails a sample in the zero-current state. With the output held at 0 V, ngspice at the configuration's reltol of 1e-4 stops with 'timestep too small' in the carrying sweep rather than finding that state, which fails the run as well, so the tests of DR-9 find it at the default reltol.

Until 2026-12-26 the benches started at 27 °C, and every operating point at 20 °C and above began with dynamic gmin stepping, which took most of the time of a Monte Carlo sample. The cause is the 34 one-emitter dummies of the core (npn13G2 with Nx = 1 and every terminal on gnd). For the first Newton iteration VBIC starts every junction at its critical voltage, and from there the iterates of a tied one-emitter unit do not settle. Alone in a deck at 27 °C such a unit did not converge in 2,000 iterations, with or without self-heating, and its thermal node turned to NaN on the way ('The temperature limiting function received NaN', which every log of the block showed). The part of the model involved is the intrinsic collector of the epi model, which ngspice does not limit: in a copy of the card with the velocity saturation off (vo = 1 MV) or with rci halved to its two-emitter value, the tied unit converged in ten iterations, and tied units of two, three and four emitters converge in 9 to 12. The first try succeeds when it is cold. A tied unit converged in 5 to 9 iterations from -40 °C to 15 °C at the typ, bcs and wcs sections of the HBT, and failed from 20 °C up at bcs and from 25 °C up at typ, while at wcs it still converged at 25 °C (single-unit decks on 2026-12-26, of which ``tests/test_lost_sample.py`` keeps seven cases). The whole dc bench of sample 1 at ff_hot_high finds its operating point at 0 °C in 14 iterations, against 423 with gmin stepping at 27 °C. An earlier note placed the cause at the NaN, but with selft = 0 on the 76 dummies the operating point of that sample at 27 °C still took dynamic gmin stepping (513 iterations).

The dummies and their wiring stay as they are, since the layout has them and the remedy must hold on the extracted netlist too. No tolerance changed. The start at 0 °C removes the stepping from the dc bench, and with it the bench agrees with its start at 27 °C within 0.07 µV of Vref in six samples at tt and within 0.01 µV at ff_hot_high (``signoff sim signoff/bandgap.toml dc --schematic --samples 6`` on both trees, 2026-12-26), and within 1 µV in the 40 samples at ff_hot_high that ``tests/test_lost_sample.py`` runs. Each point of a temperature sweep evaluates the kit's temperature expressions of every instance again, about 0.3 s here, so the sweep takes few steps where it took eight. Going cold the steps are shorter: with one step from 0 °C to -40 °C, five of the sign-off's 40 samples at ss_cold_low ended 1.9 µV to 6.1 µV from the Vref of the start at 27 °C, which a reltol of 1e-7 confirms within 0.01 µV for the worst of them, and with two steps every one ended within 0.021 µV. ``signoff run`` on two cores, the two trees side by side on 2026-12-26, took 1,707 s at commit 7d6542c and 1,215 s with the start at 0 °C and one step to -40 °C (the spec group 1,368 s and 846 s). Their figures agree within 0.1 µV of Vref in every sample but those five, which moved the sigma at ss_cold_low by 0.37 µV, and every other value of ``values.csv`` within 2e-5 of itself, settle_1us within 0.1 ns. Run again with the two cold steps, the ss_cold_low figures of every bench and its 40 samples agree with commit 7d6542c within 0.021 µV of Vref and 1 nV of its sigma. Six samples of the dc bench (``signoff sim signoff/bandgap.toml dc --schematic --samples 6 -j 1``, which also runs the two conditions of the rows without samples) took 7.9 s at tt, 5.9 s at ss_cold_low and 11.8 s at ff_hot_high on one idle core, against 23.0 s, 29.4 s and 47.0 s with the start at 27 °C, the two timed in turn on the same core (medians of three runs, 2026-12-26). That is 1.0 s, 0.7 s and 1.5 s a run, and the 3,240 runs of ``make mc`` took 14 min 8 s on four cores (note 'Monte Carlo of Vref'), where they took about 49 min before. An analysis that finds an operating point of its own at the corner's temperature (ac, noise, a new sweep of the supply, the operating point of a transient) starts again from VBIC's critical voltages, so at 20 °C and above it still begins with gmin stepping. The psrr, noise and loop benches therefore take no operating point apart from their analyses. ngspice keeps the operating point of each ac and noise run in a plot of its own (option keepopinfo), whose core current (psrr, noise) or Vref (loop) the bench judges, and the loop bench gives no figures where the operating points of its two runs differ by 1 mV or more. The line bench takes the last point of its walk to 3.3 V, and the startup bench the last point of its sweep, as the operating point that they judge against.

In sample 494 of seed 25122026 at ff_hot_high at the shipped sizes, dynamic and true gmin stepping, source stepping and the transient operating point all failed at ngspice's default limit of 100 Newton steps when the bench started at 27 °C. From 0 °C the bench finds it without gmin stepping. An earlier draw lost sample 51 of the same seed at ss_cold_low at the sizes before the optimiser. Run again here at those sizes, with the same command, that draw found every operating point, so that sample is not kept as a case. ``tests/test_lost_sample.py`` keeps sample 494 on the netlists of the time as a fixed case.

Every run ends by a count of Newton iterations and steps, not by time (``signoff/spice.toml``, which every configuration of ours includes). A first try takes at most 100 Newton iterations, then comes ngspice's dynamic gmin stepping alone and ten source steps, and strict error handling ends the run at the first operating point that fails. ngspice raises any Newton limit under 100 to 100, so every try, gmin or source step, sweep point and transient time point takes at most 100 iterations, and itl2 only sets when dynamic gmin stepping takes a step as fast (at most a quarter of itl2) or slow (more than three quarters). The true gmin stepping, the adaptive source stepping and the transient operating point that ngspice tries by default are off, since they have no such end. Dynamic gmin stepping gives up once a step fails at a factor under 1.00005, which no option bounds further. The fixed gmin ladders that an option bounds (gminsteps above 1) were probed and dropped. A ladder of 55 steps by a factor of 1.5 lost 104 of the runs that a sign-off run had ended when it was stopped, 82 of them in the core bench. Ladders of 24 to 290 steps by factors from 1.1 to 3, with and without the first try, run again on copies of those runs, each lost the transient operating point of the startup bench at four to six of the six corners and the line bench's operating point at both 125 °C corners, where dynamic gmin stepping, which restarts from zero node voltages, finds them. Why the ladders fail there was not found. The dc bench sets itl2 = 20 for the stepping that follows a point of its sweep that fails, which ngspice takes again as a whole operating point. With it, a copy of the bench that starts at 27 °C finds sample 494 in about 6 s, where at itl2 = 50 it failed and the bench used to raise itl1 to 500 for true gmin stepping. Since the benches gained Re2 and the nodesets of c1 and e2 that fit every split (2026-12-26), that copy finds the sample at itl2 = 50 as well, and the test that showed the failure is kept as a listed miss. The figures of the whole sign-off (``signoff run`` on 2026-12-26 at these limits against one at commit 2620424 before them, every bench at every corner and the 240 samples) agree to their printed digits, and every value of ``values.csv`` within 3e-7 of itself.

The psrr, line and noise benches print the core current of the operating point of their analyses through the same copy of an Rx segment as the dc bench, and print their figures only where it lies between 2.5 µA and 12 µA, the window of the core_ua row. Otherwise they say so in the log and print no figure, so sign-off finds the rows not measured and fails them (DR-20). A block in the zero-current state would otherwise show the flat Vref of a dead reference as an excellent line regulation, and the PSRR or noise of an unbiased block.

Line and noise
~~~~~~~~~~~~~~

The line bench finds the running state at the corner's supply and temperature as the dc bench does, and walks it to 3.3 V by a sweep of the supply, whose last point is its operating point. From 3.3 V it sweeps the supply in two halves, up to 3.6 V and down to 1.8 V, each starting from the nodesets of that point. The figures do not depend on the corner's supply. line_reg_mv_per_v is |Vref(3.6 V) - Vref(2.7 V)| / 0.9 V. vdd_min_v is the first supply on the way down at which Vref leaves 1% of its 3.3 V value, interpolated between the two points around the crossing, and 1.8 V where Vref stays within 1% to the end of the sweep, which the log then says. A half that stops before its end or starts more than 1 mV away from the operating point gives no figures. Sign-off refuses a deck that never uses {vdd} on a row whose corners set it, so the bench starts at the corner's supply rather than at 3.3 V.

The noise bench runs two .noise analyses on vref with the supply as the input source, 20 points a decade, from the carried nodesets, and judges the core current of the operating point of each. ngspice integrates the output noise over the range of each analysis, so each band has its own. The spot figures are read at 100 Hz and 10 kHz, which lie on the grid of the first band, and a grid without them gives no figures.

Figures on the schematic from ``signoff sim signoff/bandgap.toml line --schematic`` and ``... noise --schematic`` (2026-12-25, the benches and code of commit ec776b3), with the hand Vdd_min of eq. (2) and the hand white noise from ``lenta-sizer hand --corner X --samples 0`` on the same tree. The hand Vdd_min is taken at the corner's own supply, so ff_hot_high and ff_hot_low differ by hand and not in the bench. R2 and R5 give nearly equal terms, and the larger of the two is named.

.. list-table::
   :header-rows: 1

   * - Corner
     - line_reg (mV/V)
     - vdd_min (V)
     - Vdd_min by hand (V)
   * - tt
     - 0.0136
     - 2.014
     - 2.011
   * - ss_cold_low
     - 0.0110
     - 2.073
     - 2.080
   * - ff_hot_high
     - 0.0203
     - 1.957
     - 1.930
   * - ff_hot_low
     - 0.0203
     - 1.957
     - 1.935
   * - sf_res_low
     - 0.0143
     - 2.062
     - 2.058
   * - fs_res_high
     - 0.0129
     - 1.969
     - 1.966

.. list-table::
   :header-rows: 1

   * - Corner
     - at 100 Hz (nV/√Hz)
     - at 10 kHz (nV/√Hz)
     - white by hand (nV/√Hz), largest term
     - 10 Hz to 100 kHz (µV rms)
     - 0.1 Hz to 10 Hz (µV rms)
   * - tt
     - 252
     - 227
     - 223, R2
     - 71.9
     - 2.92
   * - ss_cold_low
     - 227
     - 208
     - 205, R2
     - 65.5
     - 2.50
   * - ff_hot_high
     - 284
     - 249
     - 246, R5
     - 79.4
     - 3.53
   * - ff_hot_low
     - 284
     - 249
     - 246, R5
     - 79.4
     - 3.53
   * - sf_res_low
     - 241
     - 216
     - 212, R2
     - 69.4
     - 2.87
   * - fs_res_high
     - 262
     - 237
     - 234, R2
     - 73.6
     - 2.98

The line regulation lies about 25 times under the 0.5 mV/V row at its worst corner and under the 0.07 mV/V measured in 'Design of Low Power, High PSRR Voltage Reference' (section 5, 300 µV from 2.5 V to 6.5 V) and the 0.33 mV/V of 'A Low-Power Bandgap Voltage Reference for LDO' (section 3, about 1 mV from 2.5 V to 5.5 V). Those are measured on silicon over wider ranges, and ours is a schematic figure. Vdd_min lies between 1.96 V and 2.07 V, under the 2.5 V row and within 27 mV of the hand value at every corner and under the papers' 2.3 V and 2.5 V, because our Vref is 1.03 V against their 1.2 V and M1 runs in weak inversion. The line regulation follows the PSRR at 1 Hz: at tt it reads -97.3 dB as a ratio against a PSRR of 98.9 dB, and the chord from 2.7 V to 3.6 V is steeper than the slope at 3.3 V.

The noise at 100 Hz lies about 11% over the noise at 10 kHz, so flicker noise adds little in that band. The white part comes from the core: by hand, R2 and R5 give 120 nV/√Hz each at tt, T1 and T2 93 nV/√Hz and 84 nV/√Hz, R4 57 nV/√Hz, and the input pair 28 nV/√Hz for each of T3 and T4 (note 'Hand model', White noise). The sum at tt is 223 nV/√Hz by hand against 227 nV/√Hz at 10 kHz in ngspice.

Loop
~~~~

M1's gate and the amplifier output are one net in the cell, so the loop bench is a command bench of sign-off (``lenta-sizer loop``). It copies the netlist that sign-off hands over, moves only M1's gate terminal to a new net g1, and runs benches/loop.sp on the copy. M1 is found as the one sg13_hv_nmos of ``bandgap`` from vdd to vref, so the renumbered devices of an extracted netlist do not hide it. A voltage probe in series from the output to g1 and a current probe into g1 give the voltage ratio Tv and the current ratio Ti, and the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which counts the loading on both sides of the break. The phase margin is 180° plus the phase of T where |T| = 1. The command fails where |T| crosses 1 other than once, where T at 1 Hz is not positive, or where ngspice reports an error.

With Cc of six units of 35 µm (11.0 pF) behind Rz of 96 kΩ and j = 16, the least margin in the note 'Loop and start-up' is 64.3° at sf_res_low with 10 pF, on the schematic with the extracted core (``make dynamics``, 2026-12-26). The unity-gain frequency lies between 235 kHz and 323 kHz. Without R5, node b follows vref about twice as much as at the equal split and its pole falls, which took the least margin to about 25° without Rz, and the zero of Rz with Cc near the crossover gives the phase back (hand-model notes, Equations). A 10 pF load takes about 10° through the follower's pole at vref. The counts of Cc units from 3 to 7 give least margins of 42.5°, 51.8°, 58.8°, 64.3° and 68.6° at 10 pF. At the equal split without Rz the least margin was 51.0° there. The 19° over the row are left for the wiring of the top cell on node b and the output, which is open until the top cell is drawn.

Start-up
~~~~~~~~

The startup bench takes the operating point from the last point of its temperature sweep, and then ramps the supply from 0 V in 1 µs and in 1 ms, without uic, under trap integration with reltol = 1e-4 and trtol = 1. Settling is the time from the end of the ramp until vref stays within 1% of the operating point, interpolated between the output points, and 200 µs (the whole window after the ramp) where vref is outside 1% at the stop time. A started figure is 1 only where vref ends within 1% of the operating point, vref lies between 0.9 V and 1.2 V, and the core current lies between 2.5 µA and 12 µA, so an operating point and a transient that both stick low still fail (DR-9).

After the 1 µs ramp the start-up fires repeatedly. Each time vref passes the threshold of M19, M22 releases, the amplifier pulls its output down while T2 is still off, vref falls back below the threshold, and M22 fires again, until C2 has charged. vref rings during these pulses, which set the settling, and they take the collector of T4 above the 1.5 V of the vce_max row. At tt with 10 pF on vref, vref swings between 0.72 V and 1.04 V before it settles. At ff_hot_high (3.6 V, 125 °C) the collector of T4 peaks at 1.80 V with 10 pF and at 1.27 V with 0 pF, and at 1.24 V after the 1 ms ramp (``signoff sim signoff/bandgap.toml startup --schematic --corner ff_hot_high,tt,ss_cold_low`` with a copy of the bench that also saves x, 2026-12-27). The vce_max row reads the operating point of the dc bench, at most 1.16 V, so the schematic fails the row only during the start-up, and the row stays open. No bench of the block records x during a transient. The settling after the 1 µs ramp is at most 53.1 µs (ss_cold_low, 10 pF) in the note 'Loop and start-up', inside the 100 µs row. After the 1 ms ramp vref is settled before the ramp ends at every corner. Once C2 is charged, the start-up draws no static current. Its paths from vdd (M17, M18, M20 and M22) carry 0.035 pA together at tt and 47 pA at ff_hot_high in an operating point on the schematic, and a test in ``tests/test_loop_and_startup.py`` holds them under 1 nA at tt. Without M22 the block stays in the zero-current state (the fault ``startup_pullup_removed``).

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - State
   * - bandgap_core
     - drawn, DRC and LVS clean, extracted
   * - bandgap (top cell with the amplifier, T3 and T4, the resistors, the start-up and Cc)
     - schematic, judged on the schematic by sign-off, not drawn yet
