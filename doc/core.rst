Bandgap core
============

The core of the bandgap reference is the npn13G2 pair that sets Vref and most of its mismatch. T1 is built of N1 one-emitter units and T2 of 2 N1 four-emitter units, so the emitter ratio is 8 and every unit is one mismatch draw of the kit's model. The cell ``bandgap_core`` holds the pair, its dummies and a substrate guard ring. The amplifier, the resistors and the start-up are not built yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
   * - a
     - base of T1 (fed through R1 in the block)
   * - c1
     - collector of T1 and base of T2
   * - b
     - collectors of T2 (fed through R4 in the block)
   * - e2
     - emitters of T2 (to R5 in the block)
   * - gnd
     - emitters of T1, dummies, substrate and guard ring

Sizes
-----

N1 is 112, the count that the optimiser chose among 96, 112 and 128 (see the optimiser notes, Outcome). T2 is split into eight clusters of N1/4 four-emitter units, each with as many emitters as T1, so N1 must be a multiple of 4. At 112 the 3x3 array draws with full clusters in the shapes of least area that the floorplan finds for the count: T1 7 x 16 units, the side clusters 7 x 4 and the six end clusters 4 x 7. The end bands are then the wider, by 54.8 µm. The hand sigma of dvbe_vt is 0.1 sqrt(1/112 + 1/224) = 0.01157, against 0.0125 at the 96 units of the first sizes and 0.01225 at the budget's 100.

The emitter ratio, the unit counts and the cluster shapes are in ``sizes/bandgap.toml``. The device table ``lenta_sizer/blocks/bandgap/block.toml`` gives the nets. The netlist template and the layout generator both read the same floorplan, and the generator refuses a count that fills no cluster shape.

Layout
------

Units in a row share their substrate rings, which gives a pitch of 5.80 µm for a one-emitter unit and 11.35 µm for a four-emitter unit, and 6.21 µm between rows. Every row is centred, so the array is symmetric about its centre in both axes and the emitter centroids of T1 and T2 coincide. A ring of dummies surrounds the clusters (a one-emitter dummy at each row end and a dummy row above and below), 34 one-emitter and 42 four-emitter units in all. Collectors, bases and emitters reach horizontal Metal3 tracks through Metal2 stubs, and the tracks end on Metal4 buses left of the array, which carry the port labels. A p+ guard ring with contacts and Metal1 surrounds the array and the buses and is tied to gnd. Metal5 and TopMetal1 stay free for Cc.

Cc goes over the core. A probe cell (``lenta_sizer/blocks/bandgap/cc_probe.py``) places the Cc units of the sizes file, the kit's cmim PCell, in a grid centred over the core's outline, joins their Metal5 plates into one sheet tied to the gnd bus by Via4 pairs away from every MIM, and joins the top plates by TopMetal1 straps. The units sit 0.66 µm apart rather than at the MIM spacing of 0.6 µm, since the PCell draws its top plate 0.49 µm inside the MIM and TopMetal1 needs 1.64 µm between plates. A count that does not fit over the outline is refused. The kit's DRC (``signoff run --only drc`` on a copy of the configuration with the probe as one more cell) finds the probe and the core clean with the six units of 35 µm and with 21, the most that fit over the core of 112 units (7 by 3), in about 25 s each on 2026-12-26. Of the rules that name MIM in the kit's decks, read for this probe, none keeps it off the layers below Metal5. ``tests/test_cc_probe.py`` runs the DRC of the shipped probe, holds every unit and plate inside the outline on the top layers, refuses 22 units and draws 21, and shows that the deck reports TM1.b on ten gaps when the units sit at 0.6 µm.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Array of units
     - 250.9 µm x 106.5 µm (26,708 µm²)
   * - Cell with buses and guard ring
     - 267.3 µm x 111.9 µm (29,897 µm²)
   * - Instances
     - 112 T1, 224 T2, 76 dummies

The cell passes the kit's DRC, LVS matches 412 devices and 5 ports, and the extraction gives the netlist that the benches simulate (``signoff run`` of ``.ci/run`` on a clean clone of commit 80c4bf6, eight cores, 2026-12-25).

Core bench
----------

``benches/core.sp`` forces equal collector currents with its own sources. Ic1 feeds the collector of T1 and the base of T2, and Ie2 draws the emitter current of T2, so both collectors carry ibranch less the base current of T2. T1 is diode connected through an ideal buffer, and node b follows node a as the amplifier holds it in the block. The bench prints:

- dvbe_vt, (VBE1 - VBE2)/VT, whose hand value is ln 8 = 2.079,
- dvbe_mv, the same in mV,
- core_ua, the current into node b,
- leak_b_na, the current into node b with T2 off, which is the collector-to-substrate leakage of the T2 array.

The branch current is 1.5 µA, the plan's typical branch current. The bench sets the KLU solver. With the default solver, the shorted dummies left near-singular nodes inside their models, and some mismatch samples at 125 °C lost the operating point or stalled. KLU solved all 40 samples at each of the six corners.

Core rows
---------

Two rows of our own hold the core, with the same limits at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corners
     - Result
   * - core_dvbe_vt
     - 2.0171 to 2.1418 (ln 8 within 3%)
     - tt, ss_cold_low, sf_res_low, fs_res_high
     - met, 2.1037 (ss_cold_low) to 2.1275 (sf_res_low)
   * - core_dvbe_vt_hot
     - 2.0171 to 2.1418
     - ff_hot_high, ff_hot_low
     - missed, 2.1555, out of reach
   * - core_dvbe_vt_sigma
     - at most 0.01504 (1.3 times 0.01157), 40 samples
     - all six
     - met, worst 0.01214 at ff_hot_high and ff_hot_low

The figures are from a ``signoff run`` of the same sizes on the working tree (2026-12-25, eight cores). The sigma of dvbe_vt reads 0.01177 at ss_cold_low, 0.01190 at the three 27 °C corners and 0.01214 at 125 °C, and a fresh draw of 200 samples with seed 7 reads 0.0114 at tt and 0.0116 at ff_hot_high. The hand value 0.1 sqrt(1/112 + 1/224) = 0.01157 counts one area draw of 10% for each instance. In the model each draw moves VBE by nf VT times its relative error, so the expected sigma is nf times the hand value (0.01178 at 27 °C and 0.01195 at 125 °C), and a 40-sample estimate scatters by about 11%. The row's limit follows the count: it was 0.01625 at the first sizes' 96 units.

The dvbe_vt row is out of reach at 125 °C. The kit's npn13G2 model has nf = 1.018 with tnf = 1.5e-4 per kelvin, so nf ln 8 is 2.117 at 27 °C and 2.148 at 125 °C, already above 2.1418. Its reverse Early voltage of 5.3 V adds 0.5% at 27 °C and about 0.8% at 125 °C, since VBE1 exceeds VBE2 by dvbe. Neither depends on the array or its sizes. Three attempts at 125 °C are recorded in ``doc/attempts``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Branch current
     - dvbe_vt at ff_hot_high and ff_hot_low
   * - 1
     - 1.5 µA
     - 2.1565
   * - 2
     - 5 µA
     - 2.1607
   * - 3
     - 0.5 µA
     - 2.1445

Lower currents read lower, because the collector leakage of T1 (at the 96 units of these attempts, 86 pA a unit and 8.3 nA in all at 125 °C) leaves node c1 and takes that share of the current from T1. At 0.3 µA the figure reads 2.1323 and at 0.1 µA 2.0696 (``signoff sim signoff/bandgap.toml core --samples 0 --at ibranch=0.3u``). The row is met there only because one error offsets another, and at that current the 44 nA that leaves node b is 15% of the branch current, which the tc row cannot carry (design review, DR-8). The row is kept at its limits, split by corner so that the emitter-ratio fault stays visible at the corners where the row is met, and held open in the pending list. The npn13G2L, whose nf is 1.004, is the only device of the kit that would bring the row inside at 125 °C, and it is not the plan's device.

Leakage of node b
-----------------

At ff_hot_high the bench reads 43.7 nA against the hand value of 44.0 nA (192 four-emitter units at 229 pA). At 27 °C it reads 0.11 nA, which is mostly the simulator's gmin across the reverse-biased junctions. ``tests/test_bench.py`` compares the figure with the hand value within 10% at 125 °C and dvbe at 27 °C with nf VT ln 8 within 1%.

Fault
-----

The fault ``emitter_ratio_one`` patches ``sizes/bandgap.toml`` to 112 one-emitter T2 units in smaller clusters and rebuilds the netlist and the layout with ``make netlist layout``. The faulted copy still passes LVS (``tests/test_faults.py``), and ``core_dvbe_vt`` catches it at all four of its corners, where dvbe_vt reads about zero.
