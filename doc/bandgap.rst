Bandgap reference
=================

The block is the low-power, high-PSRR bandgap reference of the plan, on IHP SG13G2. A core of two npn13G2 arrays sets a PTAT current, a self-biased active-load amplifier holds the two core branches equal, and the follower M1 feeds the core from vref. The core (``bandgap_core``, see the core notes) is drawn. The whole block (``bandgap``) is a schematic, whose devices, equations and first sizes are in the hand-model notes. The amplifier is the variant with M6 and M7 (variant 3). The plain mirror (variant 1) and the self-biased load without M6 and M7 (variant 2) are rendered from the same table for the gain study in the note 'Amplifier variants', where variant 3 gives 98.9 dB of PSRR at 100 Hz at tt against 85.7 dB and 49.5 dB.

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

The loop and startup benches run at 0 pF and at 10 pF on vref, and the phase-margin row of at least 45° and the start-up and settling rows hold at both. Neither bench is built yet (``lenta:loop`` and ``lenta:load_cap`` in the pending list).

The dc, tempco and psrr benches run on the schematic of ``bandgap`` at every corner.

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

Every bench sets nodesets on the core, amplifier and start-up nodes. The row core_ua of our own holds the current of Rx (both core branches) between 2.5 µA and 12 µA at every corner and in each of 40 mismatch samples, which fails a sample in the zero-current state.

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
