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
     - RS in res_high_po, a 4-bit CS bank (PHASE) restores the product on each die, and the M divider gives a fixed advance. The offset trim corrects comparator offset only. A saturated code fails the trim. The benches that flip (``system``, ``flip``, ``powerup``) first run the tester's trim at 27 C on the corner's process and then run at the corner with the codes found.
     - ``trim`` bench (codes printed, saturation fails); the flipping benches print the codes they were given
   * - R4
     - Opening the N-side half of SFLIP after a tail time needs a timer that nothing can provide, and opening it with current flowing rings LXF to 5.7 to 10 V.
     - serious
     - The N-side half stays on from P_FLIP through N_CONVERT while the LXF-side half blocks, so every flip ends on a body diode.
     - ``flip`` bench (prints the LXF range)
   * - R5
     - Reset released while V(P) falls can start a flip with the ZCD already past its trip point, so no edge ever ends the flip.
     - serious
     - A ZCD is armed only after its output is seen on the pre-crossing side, and a 3 us timeout ends any flip.
     - controller bench (a ZCD output high at flip entry, a ZCD edge inside the mode clock hold, and the timeout); row ``powerup_flip``: the ``powerup`` bench starts from a discharged CP, releases reset while P falls, and prints the longest of the first two flips (2.42 us at typical, ``signoff sim signoff/sliph.toml powerup --corner tt``)
   * - R6
     - The whole-circuit run takes about 16 CPU minutes, so repeating it for the model and for faults breaks the CI budget.
     - serious
     - One system bench per corner prints power and the model error. Faults aim at the block benches.
     - ``system`` bench (prints ``cpu_min``, the half cycle's ``half_cpu_min`` and ``model_error_pct``); see L1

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
     - The model takes the level where conversion ends from the half cycle that the ``system`` bench runs at each corner, 0.145 to 0.181 V below the level detector's trip.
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
     - row ``zcd_dc_recovery`` at every corner: the ``zcd`` bench starts P', N', S and M of a disabled detector 0.9 V off and the error left after 3 ms must stay within 30 mV
   * - S3
     - A trim that minimises the edge error puts half the dies late, and one amplitude cannot separate RC error from offset.
     - serious
     - The trim targets an edge 4% early and measures at 2.0 and 4.8 V, and any late edge counts as a 100% error.
     - ``trim`` bench
   * - S4
     - The controller has no clock, so a flow without constraints finds no register path and both slack rows pass at any derate.
     - serious
     - Every trigger is to be defined as a clock with gating and pulse-width checks.
     - not built yet, listed in the open items with the flow

Review of the first landing
---------------------------

The first landing was read as netlists, benches, notes and sign-off output, and the whole-circuit run was tried once with the controller event-driven. The table gives the state of each finding in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the controller as the kit's transistor cells a four-period run took 74 minutes, and the flip-flops lost state unless the step was at most 1 us.
     - serious
     - The whole-circuit benches run the mapped controller event-driven through d_cosim and Icarus, with KLU. The quiescent bench keeps the transistor cells.
     - ``system`` bench prints ``cpu_min``. It was 10.3 minutes at tt before the sensed pulse sequence, and it is now 30.5, 24.1 and 41.4 minutes at tt, slow and fast with a truncation tolerance of 3 (clean-clone CI run of e6a89f4), over the 10-minute target, which stands in the open items (``system_cpu``)
   * - L2
     - The one full-length run gave -0.29 uW: the cycle stopped after the first N-side peak.
     - serious
     - Driver dead times (L5). The event-driven run goes through every mode.
     - ``system`` bench prints ``flips`` and ``converts`` in its window (4 and 4 at every corner)
   * - L3
     - LXB reached 6.57 V with 2.59 mA of reverse LB current in the first convert.
     - serious
     - Not seen since L5 was mended. With the first on-time generator LXB still reached 7.07 V at slow, where the last off-time ran past the current zero; with the generator mended at slow the highest node is 4.49, 4.50 and 4.81 V at tt, slow and fast. SDMP now closes on the sensed end of the last tail (V1), and the ``convert`` bench gives 4.65, 4.65 and 4.85 V.
     - rows ``node_high_system``, ``node_low_system``, ``node_high_convert`` and ``node_low_convert`` at every corner
   * - L4
     - No flip completed from 2.0 V at tt and slow, nor at fast.
     - serious
     - The flip bench runs 1.8 ms, so the late peak at 2.0 V falls inside it.
     - ``flip_efficiency`` row at vflip 2.0 and 3.3 V, every corner
   * - L5
     - The event-driven run stopped at the SHP gate as the first convert began: SDMP and SHP, then SHP and SLS, were on together.
     - serious
     - SLS closes through a turn-on delay in its level shifter and every switch opens at once. SHP, SHN and SDMP close without delay, but only after the mode clock hold at the start of a phase or on the sensed tail end, when SLS and the other of the two are already open.
     - row ``dead_time_convert`` (6.3, 13.5 and 3.8 ns at tt, slow and fast); ``deadtime`` bench; ``system`` and ``convert`` benches complete at every corner
   * - L6
     - Dead times and the pulse register's clock stretch were logic delays, with no meaning in an event-driven run.
     - serious
     - The dead times come from the SLS driver and from the sensed pulse sequence, and the delay cells are gone. The pulse register's clock comes from an analog pulse former (``sliph_pulse_hold``, a hold of 1.7 to 4.6 ns), and its delay gate is gone.
     - row ``dead_time_convert``, printed by the ``convert`` bench from its own pulses at every corner; the ``convert`` and ``level_latch`` benches run the pulse former
   * - L7
     - The on-time generator's own bench failed at slow and ran 27% short at fast.
     - serious
     - The input switches are driven from BAT and the OTAs have a native input pair, so the slow corner works and follows R times C (15 to 24% long). The fast corner still runs 20 to 27% short, and the floor and first on-time miss their budgets; these stand in the open items.
     - ``vot`` bench at every corner (no row)
   * - L8
     - The LF clamp was never seen at a real N_FLIP end, the trim checked late edges only up to 4.0 V, and the flow's trigger clocks did not exist.
     - minor
     - The ``flip_pair`` bench runs a P_FLIP and an N_FLIP and watches SCL after the N_FLIP, ended by the ZCD or by the timeout. The trim checks late edges at 2.0 and 4.8 V. The flow clocks are not built yet.
     - rows ``lf_clamp_gate`` and ``lf_clamp_offset`` (ZCD end, from 3.3 V) and ``lf_clamp_gate_timeout`` and ``lf_clamp_offset_timeout`` (timeout, from 1.5 and 3.7 V), every corner; ``trim`` bench for the 4.8 V ring; the flow in the open items
   * - L9
     - At fast the disabled ZCD drew 295 nA, the level detector 32 nA in slow mode and the buck 96.7 pJ a pulse in gate energy.
     - minor
     - The ZCD's off PMOS devices are longer (0.28 nA at fast). The level detector figure was an average across its trip, and the settled figure is 20.1 nA at fast. The gate energy is not mended yet.
     - ``zcd`` and ``level`` benches print ``idle_na``; the gate energy stands in the open items
   * - L10
     - The power-up bench had never been run.
     - serious
     - Run, and mended: a trigger inside the mode clock hold was lost, which left the macro in P_FLIP.
     - row ``powerup_flip`` at every corner; controller bench case for a ZCD edge inside the hold

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - SDMP closed a fixed time after SLS opened catches up to 1.3 mA, which circulates and adds to every later pulse.
     - serious
     - A pulse ends with a tail phase that lasts until ``sliph_lxb_sense`` sees LXB rise. The next pulse then closes SHP, and after the last pulse SDMP closes, both without a driver delay. An LXB catch clamp carries the tail at about -0.4 V. Pulses start at -0.39, -0.35 and -0.43 mA at tt, slow and fast, and the last pulse peaks at 2.5, 2.9 and 2.1 mA.
     - row ``lb_start_convert`` (``convert`` bench prints ``lb_start_max_ma`` and ``last_peak_ma`` at every corner); controller bench cases for the tail and SDMP
   * - V2
     - A timed-out N_FLIP has passed its current zero, and opening SFLIP then takes LXF past 5 V within a nanosecond.
     - serious
     - A timed-out N_FLIP opens the NMOS and the LXF-side half and keeps the N-side half on until the LXF release sense reports the diode tail over. SCL has its own driver, which closes only while the three SFLIP gates are sensed off.
     - rows ``node_high_timeout`` and ``node_low_timeout`` (``flip_pair`` with both ZCDs held low, from 1.5 and 3.7 V, every corner); controller bench cases for the timeout and its tail
   * - V3
     - With the battery present before VDD, a level-shifter latch settles either way and SLS can short the battery through LB.
     - serious
     - The supply monitor holds both level shifters and the on-time generator's input-switch latch off, and clears the controller, until VDD is good.
     - rows ``ramp_lb_current``, ``ramp_lf_current``, ``ramp_sls_gate`` and ``ramp_flip_gate`` (``ramp`` bench, controller as transistors, latches started on, every corner); ``quiescent`` row for the monitor's cost
   * - V4
     - The buck samples the continuous-time level detector at toff_done, a race once in about 5,000 phases.
     - minor
     - The level passes a kit latch that closes as the off-time starts and as the peak arrives, so each register samples a settled value.
     - row ``level_latch_clean`` (``level_latch`` bench, controller as transistor cells, the level falls from 30 ns before to 15 ns after the latch closes as the off-time starts, and within 1 ns of the off-time's end); controller bench cases for a level that falls in the on-time, the off-time and the tail, turns unknown while latched, or moves just after the peak
   * - V5
     - RESET_N opens every switch at once, also with current in an inductor.
     - serious
     - A flip under reset ends on its crossing or timeout and a pulse through its off-time. The controller then rests in P_CHARGE with SDMP and SCL closed.
     - rows ``node_high_reset`` and ``node_low_reset`` (``reset`` bench, reset at the peak flip current and inside the first on-time, every corner); controller bench cases for reset in an on-time, at the peak of a P_FLIP, in a timed-out N_FLIP and in N_CHARGE

Review of the corners landing
-----------------------------

The corners landing was read as netlists, RTL, benches and logs, and its sign-off was rerun on a clean clone. The rows below are the findings on run cost and on the checkout path.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C10
     - A clean-clone CI run cost about 394 CPU minutes (the four-period system run about 129, the tester's trim repeated in every flipping bench about 124), which on a two-core machine exceeds CI's 120-minute limit.
     - serious
     - Partly mended. The tester's trim loads its circuit once a run and steps each code along its bank from the bank's known slope until two measured codes bracket the target, the on-time generator bench, the ZCD recovery run and the convert bench take larger steps where no event needs small ones, and every deck prints its simulator CPU time. The four-period run, the flip pair and the supply-ramp bench are unchanged, because their time goes to edges and ringing that the design has (open items ``system_cpu`` and ``ci_two_cores``).
     - ``make cost`` at the end of ``make test``, which prints each bench's CPU minutes at each corner; the two-core clean-clone run of 6c5f12d, which passed in 3 h 58 min with 474 CPU minutes on a shared machine, still over the limit (open items ``system_cpu`` and ``ci_two_cores``)
   * - C11
     - From a checkout whose path holds capital letters the event-driven controller cannot start, because ngspice lowercases the d_cosim model card and the Icarus image is then not found.
     - serious
     - The bench runner links the image into the run folder and names it there in lower case, as signoff does for the decks that it runs itself.
     - ``make capital_path`` (part of ``make test``), which runs a short whole-circuit bench as a deck and through the runner from a copy of the tree under ``Checkout/SLIPH``
   * - C12
     - At slow, flips after a convert phase fired 9.3% early, because M kept the CP peak level.
     - serious
     - M became a compensated divider that follows P and N.
     - row ``zcd_after_convert`` (``system`` bench)
