Hand model of the bandgap
=========================

The hand model (``lenta_sizer/blocks/bandgap/hand.py``) turns the specification rows into first sizes and predicts the main figures of the schematic from an ngspice operating point. ``lenta-sizer hand`` prints both, with the simulated value and the ratio beside each hand value, at any corner of the table (``--corner``). This note gives the equations as we apply them to our schematic of variant 3, the first sizes with their reasons, and the table of one run.

Schematic
---------

The block is rendered from the device table into ``cells/bandgap.spice``, which instantiates ``bandgap_core``. Every element is a kit device (rppd, npn13G2, sg13_hv_nmos, sg13_hv_pmos, cap_cmim), and every unit is an instance of its own.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Nets (d/c, g/b, s/e, bulk)
     - Units
   * - CORE
     - bandgap_core
     - a b c1 e2 gnd
     - 1 (112 T1 units, 224 four-emitter T2 units)
   * - Rx, R1, R4, R2, R5
     - rppd, 1 µm wide
     - vref-n, n-a, n-b, a-c1, e2-gnd
     - chains of 2, 14, 14, 2 and 2 equal segments
   * - M1
     - sg13_hv_nmos 10.88/1.51 µm
     - vdd out vref gnd
     - 1
   * - T3, T4
     - npn13G2, Nx = 1
     - y a gnd, x b gnd
     - j = 16 each
   * - M3, M6, M2
     - sg13_hv_pmos 5.22/8.21 µm
     - z z vdd, w z vdd, out z vdd
     - 1, n - 1, n (n = 5)
   * - M4, M5, M7
     - sg13_hv_nmos 2.37/5.34 µm
     - out out x, z out y, w w y
     - n, 1, n - 1
   * - Cc
     - cap_cmim 35 x 35 µm
     - out gnd
     - 6 (11.0 pF)
   * - M17, C2, M18, M19, M20, M21, M22
     - start-up
     - s2 z vdd, s2 gnd, p s2 vdd, p vref gnd, q p vdd, q p gnd, out q vdd
     - 1 each

The NMOS bulks are on gnd, so M1 and the amplifier NMOS see their body effect. The PMOS bulks are on vdd. The start-up follows 'A Low-Power Bandgap Voltage Reference for LDO', section 2.2. M17 copies the current of M3 into C2 (1 pF) once the loop runs, which turns M18 off, and M19 pulls the inverter input low once vref rises, which turns M22 off.

Equations
---------

With equal branch currents I the loop forces V(a) = V(b), so the currents in R1 and R4 are equal, and

- ΔVBE = nf(T) VT ln m, with m = 8 and nf(T) = nf (1 + tnf (T - tnom)) read from the npn13G2 card (nf = 1.018, tnf = 1.5e-4/K),
- I_PTAT = nf(T) VT ln m / (R2 + R5), printed beside the literal ln(m) VT / (R2 + R5) (DR-14),
- Vref = VBE(T1) + nf(T) VT ln m (R1 + 2Rx) / (R2 + R5), eq. (1), with VBE(T1) read from the operating point,
- Vdd_min = Vref + VGS(M1) + VOD, eq. (2). M2 runs in weak inversion and keeps 63% of its saturated current at a VSD of VT, which the loop makes up by lowering its gate, so we take VOD = VT.

The resistances come from the rppd card: R = rsh l / (w + 0.012 µm) (1 + tc1 ΔT + tc2 ΔT²) + 2 x 35 Ω·µm / w (1 + tc1rc ΔT, with tc1rc = -950 ppm/K) for each segment. On single devices this agrees with ngspice within 0.05% from 20 µm to 80 µm and at 125 °C.

The amplifier gain is eq. (12), A5(0) = n gm(T4) r_o(M2), where r_o(M2) is that of the whole of M2, so A5 = gm(T4) / gds of one M2 unit. Eq. (13) gives A1(0) near 1, which does not hold on our schematic: the simulated A1(0) is 0.096. The output swing reaches node b through the collector-base conductance gmu of T4 (its collector x follows the output through the diode M4), and node b sits behind Rb = R4 + Rx ∥ (R1 + VT/I). This local loop divides the supply's path to the output by 1 + A5 j gmu Rb, about 10 at tt. The same loop divides the loop gain from M1's gate. At tt the gain from vref to the amplifier input reads 0.87 with the output held at AC ground and 0.10 with it free, about 19 dB apart (ac runs of the tool's pole and loop decks). We therefore use the general form of eq. (3) for the PSRR,

    PSRR(0) = (1 + T) / (A1 A3 + A2),  T = A3 A4 A5 / (1 + A5 j gmu Rb),  A1 = A1,eq.(13) / (1 + A5 j gmu Rb),

with A3 = gm1 / (gm1 + gmb1 + gds1) the follower M1 with its body effect, A2 = gds1 / (gm1 + gmb1 + gds1) the supply's path through M1's drain, and A4 = R1 / (R1 + VT/I + Rx) from vref to the amplifier input. The factor 1 + A5 j gmu Rb cancels in PSRR(0) when A2 is small, so PSRR(0) is close to A4 A5 / A1,eq.(13). The paper's eq. (4), A5/A1 with A1 = 1, is printed beside it.

The loop gain from M1's gate is gm(T4) A3 A4 (Rz + 1/(s Cc)), where A3 is the follower's gain into the core, which loads vref, and A4 the gain from vref to V(b) - V(a). With ρ = nf VT/I and S = R2 + R5, A4 = R1 S / [(R1 + ρ)(ρ + R5) + Rx (2ρ + R5 - R2)], 0.88 at the equal split and 1.96 without R5: without the degeneration of R5, T2 adds about as much again to node b as R4 does. Each four-emitter unit of T2 puts its cbc, cbep, cbcp and overlap cbco on node b (11.2 fF at tt on a single unit in an ac run), T4 adds its base capacitances, and the extracted core adds 626 fF of wiring, which the schematic figures leave out. T2 multiplies its collector-base capacitance Cμ by 1 + Zc1/(ρ + R5), with Zc1 = ρ (R1 + R2)/(R1 + ρ), about 1.5 at the equal split and 2 without R5, so the node b pole is 1/(2π [Rb Cg + (Rb (1 + Zc1/(ρ + R5)) + Zc1) Cμ]), with Cg the rest of the node's capacitance. Node b also reaches node a through Cμ and R2, a zero in the right half plane at S/(2π [Cg ρ (ρ + R5) + Cμ R2 (R5 + 2ρ)]), near 4 MHz without R5. Rz in series with Cc adds a zero at 1/(2π Rz Cc), and the follower's pole fv = (gm1 + gmb1 + gds1)/(2π CL) lies at vref for a load CL (10 pF, the largest that the ports allow). The hand model solves the loop gain with these poles and zeros for its crossover and phase margin. At tt the hand margin with 10 pF reads 58.4° at the equal split, 29.1° without R5 and 74.8° without R5 with Rz of four segments of 93.2 µm, against 58.9°, 28.5° and 72.6° in the loop bench (the phase-margin tests of ``tests/test_hand_model.py``, 2026-12-26).

The schematic above is variant 3, the one that ships. The block table also renders variants 1 and 2 for the gain study (``amplifier.variant`` in the sizes file):

- Variant 1, the plain mirror of the paper's Fig. 3. T3's collector is on M3's diode and T4's collector is the output, with M3 and M2 at n units each and no M4 to M7. Eq. (5) gives A5(0) = gm(T4) (r_o(M2) ∥ r_o(T4)). The supply reaches the output through M2 and, mirrored, through T3's output conductance, so A1(0) = (1/r_o(M2) + g(T3)) / (1/r_o(M2) + g(T4)), near 1.
- Variant 2, the self-biased load without M6 and M7, with M3 and M5 at n units. M5 over T3 cancels T4's output conductance (eqs. (6) and (7)), so A5(0) = gm(T4) r_o(M2), eq. (8).
- Variant 3 raises the output resistance n times, eqs. (9) to (12), so the step A5(3)/A5(2) is n by hand.

In variant 1 T4's collector sits about 1.5 V over its base, and the collector-base conductance gmu of the npn13G2 model (weak avalanche) is about ten times its go there (20.8 nS against 1.91 nS for the 16 units at tt). It loads the output like go, so r_o(T4) of the hand model is 1 / (j (go + gmu)) in every variant. With go alone the hand A5(0) of variant 1 read 76.3 dB against 57.6 dB simulated, in a first run of ``make variants`` at tt. In variants 2 and 3 gmu is 0.68 nS and the self-biased load cancels it with go.

``make variants`` writes the note 'Amplifier variants' with the hand and simulated A5(0), the PSRR of the psrr bench, the VCE of T3 and T4 and the gain step at every corner. At tt and the shipped sizes it gives A5(0) of 58.3, 86.6 and 100.6 dB by hand against 58.4, 86.5 and 98.8 dB simulated, and a simulated step of 4.13 against n = 5. Variant 1 leaves 1.9 V to 3.0 V across T3 and T4, above the 1.5 V row, so it is a study circuit only.

The sigma of Vref sums, at the corner's temperature, the area draw of every HBT unit (10% one sigma, nf VT of VBE), the PMOS threshold draw of the mirror (4.5 mV·µm, input offset nf VT sqrt(2/n) σVT gm/Id), and the rppd draws of each segment (1.5%·µm on the sheet resistance, 0.01 µm on width and length). Each source reaches Vref through a sensitivity of our schematic:

- T1, 1 + K/(R2 + R5), about 10.0, with K = nf VT/I + R1 + 2Rx,
- T2, K/(R2 + R5), about 9.0,
- the input offset, [K (nf VT/I + R5)/(R2 + R5) - Rx]/R1, about 1.14 at the equal split and 0.51 without R5,
- R1, R4, R2, R5 and Rx, each from the current balance that the loop enforces.

The sensitivities come from the small-signal core with unequal R2 and R5. The loop holds R1 I1 = R4 I2 + Vos, the core holds R2 I1 + R5 I2 = nf VT ln(m I1/I2) with the offsets of T1 and T2 in series with their bases, and Vref = V(a) + R1 I1 + Rx (I1 + I2). The input offset thus moves a current Vos/R1 from T2's branch to T1's, as the leakage of node b does. R5 gives no term where it has no segment, and Rz carries no DC current. At tt the hand gain of the offset reads 1.138 at the equal split and 0.506 without R5 (r2_segments = 4, r5_segments = 0), against 1.146 and 0.514 from operating points with 1 mV in series with T4's base, and every other sensitivity lies within 6% of its perturbed operating point at both splits (the sensitivity tests of ``tests/test_hand_model.py``, 2026-12-26).

The leakage shift at 125 °C takes the collector-to-substrate current of every T2 unit from node b (Lb) and of every T1 unit from node c1 (Lc1), from the card's ibcip and ibcnp (86 pA and 229 pA a unit at 125 °C). The loop forces I(R1) = I(R4) = I(T2) + Lb, and the shift that follows is given in Leakage and the TC.

White noise
-----------

The white noise of Vref sums, at the corner's temperature and operating point, the collector shot noise of the four HBT groups and the thermal noise of the resistors, each carried to Vref by the sensitivity of the mismatch sum:

- The shot noise 2qI of a group that carries I in all acts as a noise of its VBE of nf VT sqrt(2q/I), since gm = I/(nf VT). It reaches Vref through the sensitivity of T1, of T2 or of the input offset (for T3 and for T4 each).
- The thermal noise of a resistor R that carries I acts as a voltage sqrt(4kTR) in series with it, which moves Vref as a relative change of R by sqrt(4kTR)/(I R). It reaches Vref through the resistor's sensitivity, so the term is sqrt(4kTR) |S| / (I R). R1, R2 carry the current of T1, R4, R5 that of T2, and Rx both.

The base shot noise, the thermal noise of the HBT terminal resistances, the MOS devices and all flicker noise are left out. ``lenta-sizer hand`` prints the sum beside the spot noise of the noise bench at 10 kHz, and the terms with the largest marked. At tt and the shipped sizes (``lenta-sizer hand --corner tt --samples 0``, 2026-12-25, the benches and code of commit ec776b3) the terms are:

.. list-table::
   :header-rows: 1

   * - Source
     - nV/√Hz
   * - R2, R5
     - 120.5, 120.0
   * - T1
     - 93.4
   * - T2
     - 83.8
   * - R4
     - 57.2
   * - T3, T4
     - 28.1 each
   * - Rx
     - 15.7
   * - R1
     - 7.0

The sum is 223 nV/√Hz against 227 nV/√Hz at 10 kHz in the noise bench, and the hand value lies within 2% of the bench at every corner (note 'Bandgap reference', Line and noise). R2 and R5 lead because the gain (R1 + 2Rx)/(R2 + R5) carries their noise to Vref, and R1 is small because its sensitivity nearly cancels.

First sizes
-----------

The table above gives the shipped sizes, which the optimiser chose (note 'Optimiser'). ``lenta-sizer hand`` gives the first sizes from the rows and the counts of the sizes file. This section and the hand table below are those of the first sizes file (N1 = 96, n = 5, the widths), from which the optimiser started:

- The iq row (10 µA) is held at the corner with the largest PTAT current, ff_hot_high at 125 °C with the bcs passives, which carries 1.466 times the typical current by hand. With 10% margin the typical Iq is 6.20 µA. Each amplifier branch carries j/N1 of a core branch, so a core branch carries 2.658 µA, and R2 = R5 = 10.30 kΩ (two segments of 19.77 µm each).
- The zero TC at 27 °C follows the slope of nf(T) VT ln m along the PTAT current, which gives a gain (R1 + 2Rx)/(R2 + R5) of 8.638, R1 = R4 = 148.3 kΩ (14 segments of 40.95 µm) and Rx = 14.8 kΩ (two segments of 28.58 µm), a tenth of R1, left as the trim resistor.
- j is the smallest multiple of 4 at which the input pair adds at most 0.35 of the core's 3.22 mV, which gives j = 16 (1.09 mV).
- Cc puts the crossover at half the node b pole (355 kHz with the wiring of the extracted core, behind R4 + Rx ∥ (R1 + VT/I)), which gives 13.0 pF, six units of 40 µm x 40 µm (14.4 pF). The loop bench holds that count. On the schematic with the extracted core and 10 pF on vref, six units give a least phase margin of 56.4° over the corners, against 51.9° for five and 46.2° for four (note 'Loop and start-up'). Six units leave about 11° over the 45° row for the wiring that the top cell adds on node b and the output. j stays at 16 from the mismatch sum, since a larger j raises the crossover with gm(T4).

The first shipped sizes differed from these only in R1. The hand R1 gives a zero TC at 27 °C, but the leakage of node b bends Vref up above 100 °C, so the segment of 40.05 µm that shipped then was the one of least worst-corner TC on the schematic (see Leakage and the TC). Without the leakage the best R1 segment at tt is 40.87 µm, within 0.2% of the hand value.

Hand table
----------

``lenta-sizer hand`` at tt with 40 mismatch samples, on commit 2a45b49 and the sizes of this note (2026-12-25, six cores, 19 s). It printed the figures of an earlier run on commit a7aacf4 unchanged, and the phase margin besides:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand
     - Simulated
     - Ratio
   * - Vref, eq. (1)
     - 1.0348 V
     - 1.0362 V
     - 0.999
   * - I_PTAT, nf(T) VT ln m / (R2 + R5)
     - 2.658 µA
     - 2.666 µA
     - 0.997
   * - I_PTAT, literal VT ln m / (R2 + R5)
     - 2.611 µA
     - 2.666 µA
     - 0.980
   * - Vdd_min, eq. (2)
     - 2.068 V
     - 2.076 V
     - 0.996
   * - A5(0), eq. (12)
     - 101.1 dB
     - 100.2 dB
     - 1.009
   * - A1(0), eq. (13) over 1 + A5 j gmu Rb
     - 0.075
     - 0.096
     - 0.787
   * - A1(0), eq. (13)
     - 1.000
     - 0.096
     - 10.4
   * - PSRR(0), eq. (3)
     - 99.3 dB
     - 99.2 dB
     - 1.001
   * - PSRR(0), eq. (4)
     - 101.1 dB
     - 99.2 dB
     - 1.019
   * - VCE of T1, T2
     - 0.543 V
     - 0.543 V
     - 1.000
   * - VCE of T3, T4
     - 1.150 V
     - 1.152 V
     - 0.998
   * - sigma(Vref)
     - 3.52 mV
     - 3.24 mV
     - 1.085
   * - node b pole (no wiring)
     - 452 kHz
     - 355 kHz
     - 1.273
   * - loop crossover
     - 130 kHz
     - 112 kHz
     - 1.159
   * - phase margin, 10 pF on vref (no wiring)
     - 67.1°
     - 63.6°
     - 1.054
   * - Vref shift from leakage at 125 °C
     - 8.3 mV
     - 7.3 mV
     - 1.143

The simulated A5(0) comes from the loop opened at M1's gate on a copy of the rendered netlist, in which only M1's gate terminal moves to a new net (DR-15). The loop is closed at DC through a large inductor and driven at AC through a large capacitor, so the operating point is that of the closed block. A1(0) is read the same way with the supply driven and vref held at AC ground. The node b pole is read with the amplifier output held at AC ground, as the -3 dB point of v(b)/v(n). The phase margin is that of the loop bench (Tian's method) with 10 pF on vref. The leakage shift is the difference of Vref at 125 °C between the netlist and a study copy whose T1 and T2 substrate terminals sit on their collectors. Iq is 6.22 µA at tt.

The terms of sigma(Vref) at tt are T1 2.68 mV, T2 1.70 mV, T3 and T4 1.07 mV, R2 and R5 0.71 mV each, R4 0.34 mV, Rx 0.19 mV, the PMOS mirror 0.17 mV and R1 0.04 mV. The core alone gives 3.17 mV, so the design sits near its 3.25 mV aim only through the core's N1 = 96, and a 40-sample estimate scatters by about 11%. At 125 °C the sum scales by 1.33 to about 4.7 mV. At the optimiser's sizes (N1 = 112) the sum reads 4.46 mV at ff_hot_high against 4.32 mV from 500 samples of seed 25122026, and in the array-size study it lies from 0.3% under to 8% over 500 samples for each of its candidates (note 'Monte Carlo of Vref').

The tests in ``tests/test_hand_model.py`` hold each hand figure to the simulation at tt: Vref within 1%, Vdd_min within 50 mV, A5(0) and PSRR(0) within 3 dB, the PTAT current within 2%, sigma(Vref) within 20% of 40 samples, each sensitivity within 10% of a perturbed operating point (1 mV in series with the bases of T1, T2 or T4, or 1% on the length of one resistor) at the equal split and without R5, the node b pole within a factor of 1.5, the phase margin with 10 pF on vref within 5° of the loop bench at the equal split and without R5 with and without Rz, the leakage shift within 30% at both splits and the white noise within 25% of the noise bench at 10 kHz (a factor of 2 in noise power is 41% in density). Vdd_min is read from the line bench. The slope of ΔVBE from 17 °C to 37 °C is held within 1% of the hand slope (DR-14).

Listed miss: A1(0) is held within 10% and reads 16% low, because the divisor 1 + A5 j gmu Rb uses the hand A5 of eq. (12), which lies about 2 dB over the simulated A5. The test stays in as an expected failure.

Leakage and the TC
------------------

The loop holds I(R1) = I(R4). With Lb leaving node b and Lc1 leaving c1, T2 carries I - Lb and T1 carries I - Lc1, and R2 I + R5 (I - Lb) = nf VT ln(m (I - Lc1)/(I - Lb)) gives the rise of the branch current

    dI = [nf VT (Lb - Lc1)/I + R5 Lb] / (R2 + R5).

Vref rises by (R1 + 2Rx) dI, and by nf VT/I (dI - Lc1) through VBE(T1). At the PTAT current nf VT/I is (R2 + R5)/ln m, so Lb weighs 1/ln m + R5/(R2 + R5) and Lc1 weighs -1/ln m:

- at the equal split, Lb 0.98 and Lc1 -0.48,
- without R5, Lb 0.48 and Lc1 -0.48.

Without R5 the shift from node b halves, and leakage on c1 cancels it at full weight. At tt the hand shift reads 8.84 mV at the equal split and 3.82 mV without R5, against 8.87 mV and 3.86 mV between the netlist and its copy without leakage (the leakage tests of ``tests/test_hand_model.py``, 2026-12-26).

Without R5 the collectors of T1 and T2 no longer sit at one voltage, and VCE(T2) - VCE(T1) = I (R2 - R5) is 55 mV at tt. The card's forward Early voltage (vef = 189 V) acts on the collector-base voltage, which is R2 I forward on T1 and R2 I reverse on T2, so against the equal split VBE(T1) rises and VBE(T2) falls by nf VT I (R2 - R5)/(2 vef) at one current. Vref moves by that times 1 + 2K/(R2 + R5), 0.073 mV without R5 by hand (``early_shift_mv`` of the hand figures). The operating points of the two splits at tt show VBE(T1) 3.86 µV higher and VBE(T2) 3.23 µV lower at their currents, which gives 0.068 mV (the Early test of ``tests/test_hand_model.py``, 2026-12-26). The shift grows as (nf VT)², so from -40 °C to 125 °C it spans 0.09 mV by hand, 0.5 ppm/°C of the box TC before the gain takes up its linear part. The equal collector voltages of the equal split are worth no more than that.

The collector leakage of the T2 array (43.7 nA from node b at 125 °C) is the largest threat to the tc row. We reproduced the study of the plan with the real amplifier and rppd, by a golden-section search of the box TC over the R1 segment at tt, with ``lenta-sizer study --out doc/attempts/tc_leakage.txt`` (2026-12-25, 13 minutes on eight cores, the replica runs stopped at 300 s each). Every attempt and its figures are in that file, which the command writes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Within the iq row
     - Best box TC at tt
   * - 1, the split of the first sizes (2.66 µA a core branch, amplifier branches at j/N1 = 1/6 of it)
     - yes, 9.23 µA at ff_hot_high
     - 28.1 ppm/°C with the leakage, 8.0 ppm/°C without it
   * - 2, j = 8 and 2.86 µA a core branch at the same Iq
     - yes
     - 25.8 ppm/°C, with sigma(Vref) 0.15 mV higher
   * - 3, a replica of 24 four-emitter units with every terminal on one net, its leakage mirrored eight times into node b by PMOS units of the amplifier
     - yes
     - 11.1 ppm/°C where it converged, but three of the six runs of the search failed in ngspice
   * - 4, junction area on c1
     - no
     - not simulated: c1 cancels at about half weight, so about 90 nA of leakage is needed there, about 27,000 µm² of npn13G2 collectors at 3.3 pA/µm², over the area row

The replica works where ngspice finds its operating point, and brings the TC near the 8.0 ppm/°C of the circuit without leakage. Its node carries a few pA at 27 °C, every replica unit has near-singular internal nodes, and half of the runs failed. Sign-off runs 40 samples at six corners, so a remedy that fails in ngspice this often cannot be judged, and we keep the split. The replica is the candidate once its operating point can be found in every run.

The first sizes shipped attempt 1 with the R1 segment chosen for the least worst-corner TC, 40.05 µm. With the tt optimum of 39.59 µm the worst corner was fs_res_high at 49.4 ppm/°C. At 40.05 µm the TC was 30.9 ppm/°C at tt and 40.8 ppm/°C at the worst corner, sf_res_low (attempt 4), above the 20 ppm/°C aim at tt and under the 50 ppm/°C row at every corner. The optimiser keeps the split of attempt 1 and holds the least margin over all rows rather than the TC alone: its sizes give 38.2 ppm/°C at tt and 45.4 ppm/°C at ss_cold_low (``signoff run`` of 2026-12-25 on the working tree of the optimiser issue), while sigma(Vref), 4.85 mV of the 5 mV row at the hand sizes in the optimiser's 40 samples, comes to 4.14 mV in sign-off's.

The split of R5
~~~~~~~~~~~~~~~

Since R5 carries the leakage of node b into Vref at full weight, the split of the PTAT resistance between R2 and R5 is a size. ``lenta-sizer study --split --out doc/attempts`` (2026-12-26, 59 minutes on six cores) keeps the PTAT resistance of the shipped sizes at N1 = 112 and tries three splits: none in R5 (R2 of four segments), a quarter (two of eight) and a half (two of four, the shipped split). For each it sizes Rz of four segments for the greatest worst phase margin over the corners and both loads, out of 0, 24, 48, 96, 144 and 192 kΩ, re-centres R1 and R4 for the least worst-corner TC by a golden-section search, and runs every bench of ``signoff sim`` on the schematic with the samples of the rows. The shipped sizes run the same way. Each attempt's record is in doc/attempts (r5_split_none, r5_split_quarter and r5_split_half), and the summary with the pick in r5_split.

.. list-table::
   :header-rows: 1

   * - Sizes
     - TC worst (ppm/°C)
     - TC at tt
     - PSRR 100 Hz / 10 kHz (dB)
     - pm 0 pF / 10 pF (°)
     - settling 1 µs ramp (µs)
     - Iq worst (µA)
     - Rz (kΩ)
     - leakage shift, hand / simulated (mV)
   * - shipped (2 and 2)
     - 45.4 (ss_cold_low)
     - 38.2
     - 90.7 / 66.0
     - 60.0 / 54.9
     - 31.5
     - 8.711
     - none
     - 8.84 / 8.87
   * - none (4 and 0)
     - 36.3 (sf_res_low)
     - 14.6
     - 97.1 / 73.0
     - 80.1 / 68.1
     - 53.0
     - 8.673
     - 96
     - 3.84 / 3.88
   * - a quarter (6 and 2)
     - 37.8
     - 27.1
     - 93.4 / 68.9
     - 95.9 / 84.1
     - 64.2
     - 8.697
     - 144
     - 6.32 / 6.35
   * - a half (2 and 2)
     - 45.1
     - 37.9
     - 90.8 / 66.1
     - 105.5 / 96.6
     - 67.1
     - 8.711
     - 144
     - 8.83 / 8.86

Every attempt meets every row that the shipped sizes meet, and after the 1 ms ramp every one is settled before the ramp ends. Without R5 the TC at tt falls from 38 ppm/°C to 15 ppm/°C, and the worst corner moves to the skewed passives (sf_res_low 36.3 and fs_res_high 36.0 ppm/°C, without mismatch), whose spread of slope is the floor of an untrimmed block. Under mismatch some untrimmed parts at these two corners exceed 50 ppm/°C (note on the bandgap, Benches and load). At the half split the re-centred R1 segment (42.22 µm against the shipped 42.27 µm) reads 0.3 ppm/°C under the shipped sizes, so the shipped R1 was near its best already. Rz gives back the phase that R5 took: without Rz the margin at 10 pF reads 24.5° without R5, 42.7° at the quarter split and 54.9° at the half, and the settling after the 1 µs ramp grows with Rz, inside its 100 µs row. sigma(Vref) of the 40 samples at ff_hot_high falls from 4.14 mV to 3.91 mV without R5, since the input pair's gain halves (Mismatch). The study picks the attempt without R5, which the optimiser then refines at that split and count of Rz (note 'Optimiser').

Hazards
-------

- With the rppd resistors on a node, a nodeset on that node fails under KLU ("KLU mode cannot create a new element"), so the benches of the block use the default solver.
- A nodeset of c1 that does not fit the split of R2 and R5 puts T2 off its VBE and some mismatch samples into the zero-current state. With the nodesets of the equal split (c1 at 0.54 V, e2 at 0.03 V), 26 of the 240 sign-off samples of the dc bench stuck without R5, so the benches set c1 a ΔVBE below a and e2 at 0 V, which fit every split (note 'Bandgap reference', Benches and load).
- At -40 °C, 15 of 40 mismatch samples of ss_cold_low found a second state with Vref near 0.5 V and almost no core current, from the nodesets of 27 °C. The dc bench therefore finds its operating point at 0 °C, where the first Newton try also converges (note on the bandgap, Benches and load), and carries it to the corner's temperature by a dc sweep, whose last point gives the figures. The psrr, line, noise, loop and startup benches carry it in the same way and take the last point as their nodesets. In DC the start-up cannot act, because M17 charges C2 to vdd in every state with any current.
- A temperature sweep costs about 0.1 s a point on the schematic, almost all in the temperature update of the 400 HBT models, so the tempco bench takes 15 points on the hot side and 11 on the cold side.
