Design review
=============

The plan was reviewed before design work by reading it against the specification. Each finding below was worked through as a concrete case. The last column names the bench or run that now covers it, or says plainly that nothing covers it yet.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Right after a flip V(P) dips for about 0.3 ms while the source current still flows the old way. A peak detector armed at once fires below VR and the cycle settles at three flips per half period.
     - serious
     - Each peak detector is blanked for 0.7 ms after every flip and after reset. Benches start at the source phase where a flip lands.
     - ``peak`` bench (prints the time of the first pk after the flip), ``system`` bench
   * - R2
     - CP and LB form a 62.6 ohm tank, so a pulse reaches Ipk only with enough headroom. At 6 mA the last pulse can start with too little, the on-time never ends and the LB current reverses.
     - serious
     - Ipk 4 mA, a floor current caps Ton at 1.2 us, the buck decides at the end of each off-time, and the off-time factor is 0.6 less 10 ns.
     - ``convert`` bench (prints the most negative LB current)
   * - R3
     - The RS CS product spreads from 0.7 to 1.45 of nominal over corners. An offset trim cannot correct it, because an offset moves the edge in inverse proportion to the amplitude.
     - serious
     - RS in res_high_po, a 4-bit CS bank (PHASE) restores the product on each die, and the M divider gives a fixed advance. The offset trim corrects comparator offset only. A saturated code fails the trim.
     - ``trim`` bench (codes printed, saturation fails)
   * - R4
     - Opening the N-side half of SFLIP after a tail time needs a timer that nothing can provide, and opening it with current flowing rings LXF to 5.7 to 10 V.
     - serious
     - The N-side half stays on from P_FLIP through N_CONVERT while the LXF-side half blocks, so every flip ends on a body diode.
     - ``flip`` bench (prints the LXF range)
   * - R5
     - Reset released while V(P) falls can start a flip with the ZCD already past its trip point, so no edge ever ends the flip.
     - serious
     - A ZCD is armed only after its output is seen on the pre-crossing side, and a 3 us timeout ends any flip.
     - controller bench (a ZCD output high at flip entry, and the timeout); the ``powerup`` bench starts from a discharged CP and releases reset while P falls (``signoff sim signoff/sliph.toml powerup``); it has not been run yet, because the whole-circuit runs are not reliable yet
   * - R6
     - The whole-circuit run takes about 16 CPU minutes, so repeating it for the model and for faults breaks the CI budget.
     - serious
     - One system bench per corner prints power and the model error. Faults aim at the block benches.
     - ``system`` bench (prints its own run time); the whole-circuit cost proved higher than planned, about 40 ms a time point, see the design notes

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Failing case
     - Fix
   * - R7
     - A PMOS pair turned off by a 1.8 V to BAT shifter keeps about 1 V of gate drive when its node is at 4.5 V.
     - The pswitch driver is powered from the pair's common source and ties the gate to it. The ``power`` block bench prints the off-state leakage at 4.8 V.
   * - R8
     - The off-time factor of 0.85 assumed the coil sees exactly Vin minus VBAT. CP droop and the on path resistance change that by 0.92 to 1.11.
     - Off-time factor 0.6 with a 10 ns control budget.
   * - R9
     - Gate energy of the buck switches is 50 to 80 pJ per pulse.
     - Budget 80 pJ per pulse and 20 ohm per pair.
   * - R10
     - The last pulse undershoots VR by 30 to 110 mV, so a model that flips from VR is 4% off.
     - The model takes the level where conversion ends from the convert bench.
   * - R11
     - With CS discharged at the start of a flip bench the ZCD ends the flip after 60 ns.
     - Benches start with the filters settled or let them settle first.
   * - R12
     - Several budget figures disagreed with each other.
     - Restated in the architecture.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After N_FLIP nothing clamps LXF. When the tail current stops, LF rings with the few picofarads at LXF towards 6.9 V, and a flip ended by the timeout leaves reverse current with no path.
     - serious
     - A back-to-back PMOS clamp across LF (P to LXF) closes as SFLIP opens after N_FLIP, on timeout too, and holds until the next P_FLIP.
     - ``system`` bench (prints the highest node voltage); the ``flip`` bench prints the LXF range during and after a P_FLIP (-0.52 to 3.85 V at typical from 3.19 V, ``make test``)
   * - S2
     - The ZCD's capacitive nodes have no DC path, so leakage moves M and the edge within a second while every bench, lasting at most 18 ms, passes.
     - serious
     - P', N' and M have res_xhigh_po dividers matched to their capacitive ratios.
     - the ``zcd`` block bench starts M from a wrong charge and prints the error left after 3 ms (6 mV at typical, schematic, on the ``zcd`` bench run while the block was designed); it is not a signed-off row yet and stands in the open items
   * - S3
     - A trim that minimises the edge error puts half the dies late, and one amplitude cannot separate RC error from offset.
     - serious
     - The trim targets an edge 4% early and measures at 2.0 and 4.0 V, and any late edge counts as a 100% error.
     - ``trim`` bench
   * - S4
     - The controller has no clock, so a flow without constraints finds no register path and both slack rows pass at any derate.
     - serious
     - Every trigger is to be defined as a clock with gating and pulse-width checks.
     - not built yet, listed in the open items with the flow
