Bandgap reference
=================

The block is the low-power, high-PSRR bandgap reference of the plan, on IHP SG13G2. A core of two npn13G2 arrays sets a PTAT current, a self-biased active-load amplifier holds the two core branches equal, and the follower M1 feeds the core from vref. The core (``bandgap_core``, see the core notes) is drawn. The whole block (``bandgap``) is a schematic, whose devices, equations and first sizes are in the hand-model notes. The shipped sizes are those of the optimiser (note 'Optimiser'), with N1 = 112. The amplifier is the variant with M6 and M7 (variant 3). The plain mirror (variant 1) and the self-biased load without M6 and M7 (variant 2) are rendered from the same table for the gain study in the note 'Amplifier variants', where variant 3 gives 98.4 dB of PSRR at 100 Hz at tt against 85.2 dB and 49.0 dB.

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

The benches run on the schematic of ``bandgap`` at every corner. The loop and startup benches run at 0 pF and at 10 pF on vref, and the phase-margin row of at least 45° and the start-up and settling rows hold at both.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - dc
     - operating point, carried from 27 °C to the corner's temperature by a dc sweep
     - vref_mv, iq_ua, vce_max_v (T1 to T4 from their node voltages), core_ua (current of Rx)
   * - tempco
     - dc sweep of temperature, 27 °C to 125 °C in 7 °C steps and 27 °C to -40 °C in 6.7 °C steps
     - tc_ppm by the box method, (Vmax - Vmin)/(Vref(27 °C) x 165 K), and the printed points
   * - psrr
     - ac on the supply
     - psrr_1hz_db, psrr_100hz_db, psrr_10khz_db
   * - loop
     - two ac runs at M1's gate (Tian's method), at the load of the row's ``at``
     - pm_deg, ugf_hz, loop_1hz_db, and the vref_mv of its operating point
   * - startup
     - four transients from a supply of 0 V, ramps of 1 µs and 1 ms at 0 pF and 10 pF
     - settle_1us_us, settle_1ms_us, started_1us, started_1ms, each once for each load

Every bench sets nodesets on the core, amplifier and start-up nodes, whose values are parameters, except the load nodes x, y and w of M6 and M7, which the plain-mirror variant lacks: ngspice ignores a plain nodeset on a node that is missing but stops on one given by a parameter. The psrr, loop and startup benches carry the operating point from 27 °C to the corner's temperature by a dc sweep, as the dc bench does, and take its last point as the nodesets of their own operating point. From the nodesets of 27 °C alone, the loop bench found no operating point at ff_hot_low (125 °C, 2.7 V) for some sizes of the search, which the carried nodesets solved. The row core_ua of our own holds the current of Rx (both core branches) between 2.5 µA and 12 µA at every corner and in each of 40 mismatch samples, which fails a sample in the zero-current state. With the output held at 0 V, ngspice at the configuration's reltol of 1e-4 stops with 'timestep too small' in the carrying sweep rather than finding that state, which fails the run as well, so the tests of DR-9 find it at the default reltol.

Loop
~~~~

M1's gate and the amplifier output are one net in the cell, so the loop bench is a command bench of sign-off (``lenta-sizer loop``). It copies the netlist that sign-off hands over, moves only M1's gate terminal to a new net g1, and runs benches/loop.sp on the copy. M1 is found as the one sg13_hv_nmos of ``bandgap`` from vdd to vref, so the renumbered devices of an extracted netlist do not hide it. A voltage probe in series from the output to g1 and a current probe into g1 give the voltage ratio Tv and the current ratio Ti, and the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which counts the loading on both sides of the break. The phase margin is 180° plus the phase of T where |T| = 1. The command fails where |T| crosses 1 other than once, where T at 1 Hz is not positive, or where ngspice reports an error.

With Cc of six units of 35 µm (11.0 pF) and j = 16, the least margin in the note 'Loop and start-up' is 51.0° at sf_res_low with 10 pF, on the schematic with the extracted core. The unity-gain frequency lies between 96 kHz and 138 kHz. The node b pole behind R4 sets the margin, and a 10 pF load takes about 5° more through the follower's pole at vref. The counts of Cc units from 3 to 7 give least margins of 33.7°, 40.8°, 46.5°, 51.0° and 54.7° at 10 pF. The first sizes, with units of 40 µm, left about 11° over the row for the wiring of the top cell on node b and the output; the optimiser's sizes leave 6°, since the search holds the least margin over all rows and the margin trades against the area and the TC. Whether 6° covers the top cell's wiring is open until the top cell is drawn.

Start-up
~~~~~~~~

The startup bench takes the operating point from an .op with the carried nodesets on every node, and then ramps the supply from 0 V in 1 µs and in 1 ms, without uic, under trap integration with reltol = 1e-4 and trtol = 1. Settling is the time from the end of the ramp until vref stays within 1% of the operating point, interpolated between the output points, and 200 µs (the whole window after the ramp) where vref is outside 1% at the stop time. A started figure is 1 only where vref ends within 1% of the operating point, vref lies between 0.9 V and 1.2 V, and the core current lies between 2.5 µA and 12 µA, so an operating point and a transient that both stick low still fail (DR-9).

M22 pulls the output up until vref passes the threshold of M19, which releases it at about 0.8 V. At tt the amplifier then moves the output the last 0.33 V over Cc in about 20 µs, and this sets the settling after the 1 µs ramp (at most 31.6 µs, at ss_cold_low with 0 pF, in the note 'Loop and start-up'). After the 1 ms ramp vref is settled before the ramp ends at every corner. Once C2 is charged, the start-up draws no static current. Its paths from vdd (M17, M18, M20 and M22) carry 0.035 pA together at tt and 47 pA at ff_hot_high in an operating point on the schematic, and a test in ``tests/test_loop_and_startup.py`` holds them under 1 nA at tt. Without M22 the block stays in the zero-current state (the fault ``startup_pullup_removed``).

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
