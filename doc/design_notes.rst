Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and its fix. Unless an entry names another run, it was seen on the block's own bench (schematic netlist) at the typical corner.

Controller
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Interpolation between integer samples gave 0 instead of 0.5 in the waveform tests.
     - Tcl integer division in the interpolation.
     - Interpolate in floating point. The ``at-integer`` test catches it.
   * - The mapped controller ended a flip at once when the ZCD output was already high at flip entry, while the RTL did not (``make logic``, mapped netlist).
     - Yosys built the arming latch from a plain latch whose data and enable both followed the flip signal, so it raced at flip entry.
     - The arming latch is the kit's resettable latch, cleared outside flips and opened only by a low ZCD output.
   * - The first whole-circuit run warned of a singular matrix at the SLS drive and never reached the flip.
     - Yosys merged outputs with equal logic (SFLIP NMOS and LXF-side PMOS, SLS and the off-time enable), so the second port of each pair was left open in the SPICE netlist.
     - One output drives both loads. The netlist writer now fails on any port that reaches no cell pin.
   * - The convert bench drew 36 mA out of CP at the end of the first on-time.
     - SLS closed while the SHP pair was still turning off.
     - A second dead-time delay holds SLS off for about 1.2 ns after the high side opens.
   * - A slow peak detector edge left the mode register uncaptured (debug deck with a 2 us ramp on pkp).
     - The nanoamp comparator output rises over microseconds, and every register bit saw a clock that crawled through its threshold.
     - Each trigger passes a Schmitt trigger (``sliph_schmitt``) before the controller.

Power stage and on-time generator
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The SDMP driver turned on only 3.6 ns after its turn-off.
     - The slow stage's pull-down was too strong.
     - A longer channel (L = 12 um) gives 12.3 ns at typical.
   * - On-time stayed near 250 to 280 ns at every input voltage.
     - Switching the mirror units at their sources kicked the shared VBN line by 40 to 60 mV, so the floor timer fired early.
     - Drain-side switches, tails behind a 500 kohm link and 2 pF on VBN.
   * - The V-to-I followers sat below their taps with the OTA outputs at VDD.
     - The PMOS mirror diodes left no headroom at 1.8 V.
     - Low-threshold mirror devices.
   * - The first on-time ramp started 150 ns late.
     - The mirror gate node slewed from VDD with 0.5 uA.
     - Smaller mirror devices (W = 1 um, L = 1 um).
   * - The dividers overshot for 100 ns after enable.
     - The poly capacitance of each divider arm sat at V(P) while disabled.
     - Narrow units of 150 kohm cut the area about 14 times.
   * - The on-time error reached +15% at 1.2 V.
     - A fixed delay of about 33 ns in the ramp.
     - The on-time resistor splits the error over the range (about +-8% at typical). The delay itself remains.
   * - At slow the on-times ran 47 to 218% long and the second off-time never ended (``vot`` bench, ``--corner slow``).
     - The input switches were gated from VDD (1.6 V) with their sources near 0.55 V, so at ss and -20 C each 5 V NMOS was barely on (14.5 kohm) and the divided input fell about 30% low.
     - A BAT-domain latch and buffer drive the switch gates to BAT. The later on-times at slow are now 15 to 24% long, which follows R times C.
   * - The first on-time at slow was 25% short.
     - The low-threshold input pair needed 0.53 V of gate drive at ss and -20 C, which left its tail in triode, so the OTAs slewed and the extra charge tripped the Schmitt trigger early.
     - A native input pair (two nfet_03v3_nvt of W 8, L 0.9 in series) with lvt loads of W 8, L 4, and single W 10, L 1 tails, because the 40 old L 4 tail units kicked the bias line by 50 mV.
   * - The off-time depended on how fast the OTAs recovered between on and off.
     - CONV dropped during the 5 ns gap between TON and TOFF.
     - Weak devices (W 0.42, L 4) let CONVB rise slowly, so the gap no longer stops the OTAs.
   * - After the native pair went in, idle VDD current rose to 862 nA at typical.
     - Current leaked through the native pair into the output clamp.
     - PMOS headers on each OTA load, gated by CONVB (2 nA at typical).
   * - The flip timeout fired after 2.13 us at the fast and hot crossing with a 1.6 V supply, before the 2.2 us flip ends at its zero crossing (``vot`` bench on the crossing configuration).
     - The timer discharges its capacitor from VDD to the Schmitt trigger's lower threshold with a fixed 100 nA, so the timeout follows VDD: 2.83 us at tt, 2.58 us at fast and 3.13 us at slow.
     - The timer capacitor grows from two 8 um to two 8.5 um units. The timeout is now 2.39 us at that crossing, 2.90 us at fast, 3.19 us at tt and 3.51 us at slow. A threshold that does not follow VDD would hold the planned 3 us.

Peak and level detectors
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - PK fired at t = 0.
     - ``uic`` started every node at 0, so the blanking signal was low.
     - The operating point is taken with ARM low.
   * - The built-in offset came out at 13 mV instead of 8 mV (lag 13.5%).
     - 4:5 input units, with a weak-inversion slope of about 53 mV per e-fold in the model.
     - 10:11 input units.
   * - One of 20 mismatch samples fired at the end of blanking.
     - A 10% wider hold-side device gave only about 1.3 mV, less than three sigma.
     - The offset is set by unit count (10:11).
   * - 100 nA at the fast corner.
     - Short-channel logic leaks 10 to 20 nA a device at 70 C.
     - All logic at L = 1 um, W = 0.42 um.
   * - The timer fired at 34 us in 2 of 20 samples.
     - Trapezoidal ringing with 5 us steps made the timer node jump 1.5 V in one step.
     - The peak bench integrates with Gear.
   * - The blanking ended at 46 us in one of 20 samples with slow transistors and fast passives (``peak`` bench at the ``slow_fast_rc`` crossing).
     - Gear at the default truncation tolerance of 7 accepted a 2 us step in which the timer node jumped 1 V while the bias was still starting. The same sample ends its blanking at 0.61 ms with 1 us steps or with a tolerance of 1.
     - The peak bench runs with ``trtol=1``, as the whole-circuit benches do (their XSPICE devices force it). The lag at tt is unchanged at 14.2%.
   * - The level detector drew 32 nA in slow mode at fast, against its 20 nA budget (``level`` bench, ``--corner fast``).
     - About 14 nA of that was crowbar current in the first output buffer while the 5 nA second stage slewed through mid-rail, because the bench averaged across the trip. The settled currents are the designed bias.
     - One bias unit now limits the first buffer in slow mode and a switch bypasses it in fast mode. The bench prints the settled current below and above the trip: 14.5 and 20.1 nA at fast, 12.4 and 17.8 nA at tt.

Zero-crossing detector
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - S minus M crossed 0.18 us after the current zero, and P' minus N' was only 0.23 of VCP/3.
     - The RS and CS branch and the M divider loaded the attenuators.
     - CS and M on 4 um units, RS retuned.
   * - ZC pulsed high for 20 ns right after EN rose.
     - The second stage turned on while its input node was still low.
     - That node is held at VDD while EN is low.
   * - The disabled detector drew 11 uA.
     - A pull-up conducted backwards through the input pair and the trim sinks.
     - The load mirror's common source opens with EN, and every trim switch is gated by EN.
   * - The edge at mid codes was 0.8% earlier at 4 V than at 2 V.
     - The comparator delay grows as the input slope falls, which acts as an offset.
     - Five fixed trim units, and the rest of the amplitude dependence is left to TRIM.
   * - The disabled detector drew 295 nA at fast (``zcd`` bench, ``--corner fast``).
     - A pfet_01v8 at L 0.15 leaks about 28 nA/um when off at ff and 70 C, against about 3 pA/um from L 0.25. The four trim-steering NOR gates, two code inverters and the output PMOS each had such a device off.
     - Those PMOS devices go to L 0.25 (the output PMOS to W 2.2, keeping its W/L). The disabled detector draws 0.28 nA at fast and 0.09 nA at tt, and the edge moves by at most 0.1% of the half period.
   * - The tester's trim found no PHASE code at fast (27 C on the ff process with low resistors and capacitors): code 15 still left the amplitude-independent advance at 4.07% against a 4% target, and a saturated code fails the trim (``flip`` bench, ``--corner fast``).
     - RS put the nominal edge at PHASE 8, with 14 of 22 units fixed, so the bank reached only 1.32 of nominal CS while RS times CS falls to about 0.75 of nominal there.
     - The bank is re-centred so that the nominal edge sits at PHASE 6 and the bank spans about 0.70 to 1.45 of nominal CS (first RS to 700 um on the schematic, then the drawn values in the ZCD layout section below). On the schematic the fast trim then picked PHASE 12. The untrimmed figure is taken at PHASE 6 and the mid TRIM code.
   * - In the whole circuit at slow, every N_FLIP that followed an N_CONVERT ended 8.6 to 9.3% of the half period before the LF current zero, against about 5% for a flip from a settled level (``system`` bench, four-period run, row ``zcd_after_convert``).
     - M reached P and N through CMTOP and CMBOTTOM on P' and N', so a step of P moved it by a third of its DC weight, and the 1.3 pF of xhigh_po on M, with about 30 Mohm, held the rest for some 70 us. After a convert phase from 4.3 to 3.2 V, M sat 85 mV above its settled level as the flip started, so S crossed it early. These levels come from a scratch deck that stepped P and N of the extracted cell by 1.2 V over 10 us through 10 ohm and compared M, S and P' 1 us later with their levels 0.3 ms later, which the project does not keep. P' also lagged by 30 mV, because RS, CS and the xhigh_po load it as well.
     - M is a compensated divider: CMP from P, CMN from N and CMG to VSS, each matched to its xhigh_po leg with the xhigh_po, wiring and input capacitance of M counted in the ground share. The lower attenuator legs go from 80 to 70 units for their own load. A 1.2 V step of P or N now leaves M within 0.5 mV of its settled level at tt (2 and 5 mV at slow and fast) and P' within 2 mV. See M divider sizing below.

M divider sizing
----------------

Once M follows P and N, its weights set the edge of every flip, not only its start. Each attempt below is the drawn cell with the resistors matched to its capacitors (with the same scratch deck), trimmed by the ``trim`` bench at each corner's own process, supply and temperature (nominal die), and gives the PHASE codes at slow, tt and fast. The benches that flip trim at 27 C instead, which at fast chose PHASE 12 for the kept divider.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - CMP, CMN, CMG and fixed CS, in units; weights of P and N
     - PHASE codes
     - Result
   * - 7, 10, 3 and 8 on the schematic; 0.115 and 0.165
     - none at tt
     - The weights that match the old divider's edge in a simple model. On the schematic code 15 still left 6.5% against 4%, about four codes earlier than the old divider.
   * - 7, 9, 4 and 8; 0.110 and 0.126, before the resistors were matched (M 5 mV low after a step)
     - 3, 5, 13
     - The in-circuit edge after a convert phase (``half_cycle`` deck) was 2.6, 3.2 and 1.9% early against 3.4, 3.7 and 3.3% for a settled flip (``flip`` deck) at tt, slow and fast.
   * - 7, 8, 9 and 8; 0.113 and 0.124
     - 3, 5, 13
     - Kept. 20 mismatch samples at tt all choose PHASE 5, with 5.40% after trim, but at PHASE 6, the old untrimmed code, one sample fired late. The edge after a convert phase is 2.6, 3.2 and 1.8% early against 3.6, 3.7 and 3.4% for a settled flip at tt, slow and fast (``half_cycle`` and ``flip`` decks at the codes above).
   * - 7, 8, 9 and 7
     - 4, 7, none
     - At fast PHASE 13, 14 and 15 ring at 4.59, 4.16 and 4.56%, so the bank cannot reach 4% there.
   * - 7, 7, 10 with fixed CS 7, 6 and 5; 0.107 and 0.107
     - 2, 4, 9; 3, 5, 11; 4, 6, 12
     - With fixed CS 4 the fast trim found no code again. With 5 the untrimmed error at tt averaged about 9% over 19 of 20 samples and one fired late, because the lower weight of N flattens the S minus M crossing and a comparator offset moves the edge further.
   * - 7, 6, 11 with fixed CS 6, 3 and 2; 0.102 and 0.087
     - 1, 3, 8; 4, 6, 10; 4, 8, 12
     - With fixed CS 2 and the resistors matched (5, 8, 13), two of 20 samples at tt saturated TRIM_N at 15.

The kept divider puts the typical die at PHASE 5, so the untrimmed die is now judged at PHASE 5 and the mid TRIM code (5.89%, 3 sigma of 20 samples). Its in-circuit edge is given in the datasheet.

ZCD layout
----------

The ZCD is drawn by a Magic script (``make layout``) and signed off in its own analog configuration, with DRC in the kit's KLayout deck and Magic's full rules, LVS, and the capacitance-only extraction that every bench of the macro now simulates. Both detectors are instances of this one cell. Unless an entry names another run, it was seen on the extracted cell in the ``ring`` bench of that configuration at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Magic found 78 poly contacts too close to P diffusion (licon.9 with psdm.5a).
     - The gate contacts sat 0.19 um from the diffusion, which is enough for NMOS but not for the P+ implant of a PMOS, which needs 0.235 um.
     - Every gate contact sits 0.235 um from its diffusion.
   * - Magic found 58 xhigh_po bodies 5 nm narrower than 0.35 um at the snake bends.
     - Segment lengths such as 17500/58 um are off the 5 nm grid, and the generator left slivers where a segment meets its bend.
     - Segment lengths are rounded to 0.01 um. The extracted lengths lie within 0.06% of the schematic's.
   * - RS was extracted 632.2 um long against the schematic's 636 um, which moves the phase of the S branch by 0.6%.
     - Magic measures the four-segment snake 3.8 um shorter than the sum of its segments.
     - RS is drawn 3.8 um longer than the schematic's length.
   * - LVS counted 60 NMOS devices against 58.
     - Two code inverters were listed in one stack with their diffusion and gate nets out of turn, and the trim DAC stack had four fingers too many.
     - The stacks were corrected. LVS matches.
   * - The ring bench put the edge 32% early on the schematic.
     - N was grounded through 1 ohm, so P swung to -3.3 V and P' forward-biased the junctions of the CS switches.
     - The bench carries the two devices of the ground pair, which keep the lower of P and N at ground, as in the macro.
   * - The first extraction delayed the ZC edge 84 ns after the S minus M crossing, against 15 ns on the schematic.
     - Every net ran along shared channels to one spine at the east edge of the cell, so LEFT, RIGHT and SECOND carried 70 to 90 fF of wiring, where the schematic estimated 5 fF on SECOND alone.
     - Nets of the transistor rows alone turn at their own east end, and the comparator has two short rows of its own. LEFT, RIGHT and SECOND now carry 28, 25 and 19 fF, and the delay is 51 ns.
   * - S and M carried 180 and 280 fF of wiring, against 10 fF estimated for each.
     - Magic counts metal4 over a MIM top plate as coupling to the bottom plate. One array held the CS bank and the M divider, and each row ran a line of every net across every unit.
     - The CS bank and the M divider are separate common-centroid arrays. S is the only top net of the CS rows, dummies are shorted to NSCALED or PSCALED, lines start at their first unit and are spread across the unit, and the attenuators are contacted through a narrow strip. S and M carry 132 and 122 fF.
   * - The tester's trim chose PHASE code 1 of 15 in all 20 samples (``trim`` bench, extracted cell), and the edge at mid codes is 6.5% late.
     - The remaining wiring on S and M moves the S minus M crossing about 8% of the half period late, which the CS bank takes back from near the bottom of its range.
     - The fixed part of CS goes from 14 to 8 units and RS from 636 to 655 um (drawn 658.8 um), so the extracted nominal returns to PHASE 6 and the bank spans 0.72 to 1.43 of nominal. The trim now chooses PHASE 6 or 7 in every sample, and the error is 5.15% after trim and 6.05% at PHASE 6 and the mid TRIM code (3 sigma of 20, ``signoff sim signoff/sliph.toml trim --corner tt``).

Whole-circuit simulation
------------------------

The whole circuit holds about 1,240 transistors and 5,400 circuit equations, and ngspice spends about 40 ms on each time point. The failures below were met on the ``flip`` bench at typical (P at 2.36 V when the peak is detected) and on debug copies of it that saved the controller's inner nets.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 1.2 ms bench took more than 8 minutes for its first 50 us.
     - A print step of 20 ns also capped the time step at 20 ns.
     - The decks give a print step of 1 us and an explicit step ceiling.
   * - With a 10 us step ceiling the mode register changed state at about 60 us, long before any trigger, and at the first peak it skipped P_FLIP or landed in the unused code 010.
     - The kit's flip-flops lost or gained state inside large steps. ngspice's default truncation tolerances (trtol 7, chgtol 1e-14) do not see the femtocoulomb charges of the cells' inner nodes, so steps that held a whole trigger pulse, or a step cut short after a failed attempt, were accepted.
     - ``trtol = 1`` and ``chgtol = 1e-16`` in the harness, and a step ceiling of 1 us. With them the flip bench completes (see the attempts below). A 2 us ceiling still failed.
   * - A mode register bit failed to capture on a clean 2 ns trigger edge in a debug deck of the controller alone.
     - The same tolerance problem, seen without the analog blocks.
     - The same options. The controller alone then captured both edges of a P_FLIP.

Event-driven whole circuit
--------------------------

The whole-circuit benches (``system``, ``flip``, ``convert`` and ``powerup``) now run the controller's mapped netlist inside ngspice through d_cosim and Icarus, with bridges at its pins only (``scripts/ctrl_cosim.tcl`` writes the wrapper and both views). The ``quiescent`` bench keeps the kit's transistor cells. The failures below were met on schematic netlists, on the bench and corner that each row names (``signoff sim signoff/sliph.toml BENCH --corner CORNER``), and on debug copies of those decks that saved more nodes. Unless a row names another, it is the ``system`` bench at typical.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The run stopped at 2.399 ms with a time step too small at the SHP gate, as the first P_CONVERT began.
     - SDMP and SHP were on together, and at the next pulse SHP and SLS. The only dead times were two delay cells in the controller, which have no delay in an event-driven run and about 1.2 ns in silicon, against a turn-off of about 2 ns for a 20 ohm pair. SDMP's driver was also made slow to close on purpose.
     - Every pswitch driver and level shifter now closes its switch through a turn-on delay (a weak PMOS charging 60 fF) and opens it at once. The ``deadtime`` bench measures 5.5, 13.0 and 3.1 ns from SDMP open to SHP closed, and 5.9, 12.9 and 3.5 ns from SHP open to SLS closed, at tt, slow and fast. SDMP uses the same driver, and the delay cells are gone from the controller.
   * - The cycle stopped after the first N-side peak, and LXB reached 6.57 V with 2.59 mA of reverse LB current in the first convert (the 74-minute run with the transistor controller).
     - Not separated in that run. Both came at the instant of the overlap above, which shorted P through the high side and SLS.
     - With the dead times in the drivers the event-driven run goes through every mode: 4 flips and 4 convert phases in the measured window, 14.1 uW, LXB at most 4.47 V and the LB current never below -7 uA at typical.
   * - After every P_FLIP the run spent about 20 us in 2 ns steps, about 3,700 time points a flip.
     - LF rings with the few picofarads at LXF once the flip tail ends, near 10 MHz with a Q near 3,000, because nothing holds LXF in N_CHARGE.
     - An RC snubber (``sliph_snubber``: res_high_po of W 2.85 and L 38, and 5 pF of MIM) from LXF to ground damps it within a few cycles. A one-off step-response deck, run with signoff sim and not kept, read 4.4 kohm and 5.1 pF at tt. By C times V squared it costs about 90 pJ a flip.
   * - Trapezoidal integration left point-to-point ringing on the coil currents and the bridge outputs after each switch event, and 7 ms took 765 s.
     - Trapezoidal integration does not damp modes much faster than the step.
     - Gear integration in the ``system`` bench. With reltol 2e-3 as well, 7 ms took 220 s. The full run takes 10.6, 12.2 and 9.1 CPU minutes at tt, slow and fast in the clean-clone ``make test`` run, over the 10-minute target, which stands in the open items.
   * - With ``xtrtol = 7`` (the default truncation tolerance for the analog part) pkn fired 65 us after a P_FLIP, inside its 0.7 ms blanking.
     - The blanking timer of the peak detector follows the step control. Its cause inside the block is not found yet.
     - The benches kept trtol at 1, as ngspice sets it with any XSPICE device. The blanking latch was repaired later (see Whole-circuit run time below).
   * - At fast the macro drew 1.05 uA from VDD in charge mode and delivered 0.65 uW.
     - The new turn-on delay chains used 0.15 um PMOS devices, which leak about 28 nA/um when off at ff and 70 C. The output PMOS of each of the eight chains was off while idle.
     - Those devices, and the input inverter PMOS of the pswitch driver, go to L 0.25. VDD current at fast fell to 0.47 uA and power rose to 8.9 uW.
   * - In the same fast run pkp fired 60 us after an N_FLIP, inside its blanking, and started a flip from 3.1 V that took P and N to -0.56 and -0.43 V.
     - The blanking timer node (9.8 pF charged by 10 nA) jumped from 0 to 0.94 V in one 1 us step, and its latch then snapped it to VDD. No current in the circuit can do that, so an accepted step found the latched solution of the timer's positive feedback. The run with the leakage fix above did not repeat it.
     - Mended later by feeding the blanking latch from the timer current (see Whole-circuit run time below).
   * - The first ``powerup`` bench saw no flip at all in 4.5 ms at typical.
     - Reset was released at 2.2 ms, after P had already fallen to ground, so the first peak it could see came near 5.6 ms.
     - Reset is released at 1.92 ms, while P falls through 0.5 V, and the bench runs 8.6 ms and measures the first two flips.
   * - LXB falls to -0.88 to -1.01 V in every convert phase at every corner (``system`` and ``convert`` benches, rows ``node_low_system`` and ``node_low_convert``).
     - Between SHP opening and SLS closing (3.5 to 12.9 ns) the buck current of up to 6 mA flows through the SLS body diode, whose drain junction sits near 0.9 V at that current.
     - Mended by the LXB catch clamp, see Buck pulse sequence below.
   * - In the ``powerup`` bench the first flip never ended, and the macro stayed in P_FLIP with every switch open.
     - With P discharged, pkp fired at P = 0 and started a flip in the wrong direction. The ZCD, already past its trip point, ended it 13 ns later, inside the 90 ns clock hold, so the mode clock stayed high and never gave the register a second edge.
     - The controller masks its trigger while the mode clock is high, so a trigger inside the hold gives a fresh edge once the hold ends. The controller bench now has that case. The ``powerup`` bench then shows a 0.09 us wrong-direction flip and a 2.42 us flip, both inside the 3 us timeout.
   * - After the sensed pulse sequence went in, the four-period run did not finish within its 30-minute bound.
     - A convert phase now takes 22 pulses at tt and about 8,000 time points, some 350 a pulse, most of them in the off-time and the tail, where the controller's events, the pulse former and the LXB sense cut the step below 1 ps. The first 9 ms (three converts) took 15 CPU minutes on a loaded machine, 85% of the points inside the converts.
     - A truncation tolerance of 3 (``xtrtol=3``) ran the first 6 ms in 381 s against 650 s with the battery charge 0.3% apart, but at fast the peak detector's blanking timer then jumped over its threshold 61 us after a flip, pkn fired in the post-flip dip, and the window held 8 flips and 2 converts (3.99 uW). The bench stays at a tolerance of 1 with a bound of 120 minutes, and the 10-minute target stays open (``system_cpu``).
   * - The reset bench's pulse case stopped at its first time point at fast (``reset``, ``--corner fast``, ``reset_case=1``).
     - The operating point put the M node of the N-side ZCD at -6.3e14 V. M connects only through three res_xhigh_po legs (45, 24.2 and 7.9 mm), and the kit's model scales their body resistance by 1.1228 - 0.1228 ``sqrt(1 + (1.304 |V| Efac)^2)``, which turns negative beyond a few hundred kV, so Newton found a second, false solution. A 1 Tohm shunt on every node, tried first, moved that solution without removing it, and P then climbed to 20 V.
     - A ``.nodeset`` on both M nodes near their divider level (0.117 and 0.217 of the starting P, now 0.113 and 0.124 with the matched divider). The operating point then gives 0.476 and 0.885 V there, and the case runs at every corner. In a later clean-clone CI run the flip bench at tt from 3.3 V settled the same way, with M at 82 kV, and stopped at 0.68 ms with a node at 24 V, so the ``system``, ``flip``, ``convert`` and ``flip_pair`` benches now set both M nodes the same way, and the flip run then starts with M at 0.54 V. The level detector's xhigh_po chains have no such guard and stand in the open items (``false_op``).


Whole-circuit run time
----------------------

The four-period run must take at most 10 CPU minutes a corner. It took 54.2, 43.6 and 67.4 minutes at tt, slow and fast in the clean-clone CI run of the tree before this section. A debug copy of the ``convert`` deck with the ``system`` bench's options (Gear, reltol 2e-3, a 5 us step ceiling, tt) took 13,365 accepted time points, 5,281 rejected ones and 73,787 Newton iterations for 1.1 ms. 12,106 of those points fall in the 7.4 us convert phase, about 550 a pulse, and the convert phases hold about 90% of the points of the system run. Each pulse has about 17 logic transitions, each resolved in 15 to 30 steps of 20 to 50 ps, which the truncation error of sub-nanosecond analog edges sets at trtol 1. 55% of the convert points fall within 2 ns of an edge of the pulse former (six a pulse) and 19% after the LXB sense. Device evaluation takes 74% of the CPU time, about 4.4 ms an iteration.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With ``xtrtol=3`` the blanking timer at fast jumped over its threshold 61 us after a flip (8 flips, 3.99 uW), and at the ``slow_fast_rc`` crossing with trtol 7 one peak bench sample blanked for only 46 us (lag row 74.7%).
     - Reasoned, not shown in a run: the latch PMOS fed the 9.8 pF timer node straight from VDD, so for steps above about 1 us the step's equations had a second solution in which the latch supplies C times the voltage change over the step, and a step could land on it.
     - The latch draws from the timer current node, so the timer node can never rise faster than the timer current allows. In the ``peak`` bench (20 mismatch samples) the blanking moves by 5 us or less and the lag row is unchanged (14.20% at tt, 14.08% at fast); at the crossing it blanks alike at trtol 1 and 7 (0.48 to 0.62 ms, lag 14.46%). The timer keeps drawing its current after the blanking until its node reaches VDD, so the detector's active current averaged over a half period rises from 37 to 42 nA to 43 to 47 nA at tt and from 44 to 48 nA to 61 to 63 nA at fast.

Attempts on the run time, each on the tree it names:

1. Gear integration with reltol 2e-3 and the controller event-driven, before the sensed pulse sequence: 10.3 minutes at tt (see Attempts on the power row). With the sensed pulse sequence the same settings took 54.2, 43.6 and 67.4 minutes (clean-clone CI run).
2. ``xtrtol=3`` with the old blanking timer: the first 6 ms in 381 s against 650 s, but the timer jump above at fast, so it was taken back.
3. ``xtrtol=3`` with the repaired timer, kept: 33.6, 39.3 and 40.9 CPU minutes at tt, slow and fast on a loaded machine (``signoff sim signoff/sliph.toml system --corner CORNER``), with 4 flips and 4 converts, 14.24, 14.79 and 11.27 uW, and the node range unchanged.
4. Looser settings on the convert proxy (debug copies at tt, one change each). Iteration counts against the system options (73,787): input bridge delay 0.1 ns 71,286; chgtol 3e-14 65,904; chgtol 1e-13 55,342; chgtol 1e-12 24,231 but 16 pulses against 22 and 91.4% against 90.0%; xtrtol 3 54,805 (kept); xtrtol 3 with chgtol 1e-13 35,079, but the whole run at tt then took 33.7 minutes with no gain and a highest node of 4.92 V; xtrtol 5 with chgtol 1e-13 27,769 and xtrtol 7 23,075, but the on-time product Ton (Vin - VBAT) grows from 174 to 181 V ns to 190 and 206 V ns, which the design holds constant. ``bypass=1`` ran the charge phase about three times slower.

5. Attempts 5 to 12 ran on a shorter form of the convert proxy at tt, stopped at 1.069 ms, 1.74 us into the convert phase (six pulses), one change each. With the system options it takes 15,924 Newton iterations, 2,589 accepted and 930 rejected points. ``bypass=1`` gave 18,504 iterations with 6,027 and 2,941 points.
6. ``vntol=1e-5`` with ``abstol=1e-10``: 17,081 iterations, 2,922 and 1,055 points.
7. ``minbreak=0.5n``, so that the end of each 0.3 ns output bridge ramp is no longer a breakpoint: 17,898 iterations, 2,575 and 1,066 points.
8. Output bridge ramps of 0.2 ns, inside ngspice's default breakpoint spacing of 0.25 ns (5e-5 of the step ceiling), with the same aim: 18,503 iterations, 3,043 and 1,095 points.
9. A controller output delay of 0.3 ns in place of the d_cosim default of 1 ns, so that the edges of one round trip overlap: 15,505 iterations, 2,523 and 910 points. The 2.6% gain does not justify a change of the controller's timing in every whole-circuit bench, so it was not kept.
10. ``chgtol=3e-14`` with ``xtrtol=3``: 15,483 iterations, 2,310 and 890 points. Not kept for the same reason (2.8%).
11. Gear up to order 3 (``maxord=3``): 16,188 iterations, 2,623 and 949 points.
12. Trapezoidal integration with the same tolerances. The peak detector fired later and the convert phase had not begun by 1.069 ms, so the run cannot be compared. Gear was chosen for its damping of the coil ringing, and this was not pursued.
13. The on-time restored at fast, as the PHASE bank proposed for ``vot_fast`` would do. In a debug copy of the full convert proxy at fast, the on-time capacitor (two MIM of 8 by 8 um) grew to 9.12 by 9.12 um, 1.30 times the area. The convert phase then took 22 pulses against 33, with a last peak of 3.96 mA against 3.10 mA and 320 points a pulse, and the proxy took 48,946 iterations against 68,170 (28% fewer), with 7,969 and 2,981 points against 11,306 and 4,255. As the convert phases hold about 90% of the points, the four-period run at fast would fall from 41.4 to about 30 minutes, still over 20. This only sizes the pulse count. The bank itself is not built, and its effect on the vot, vot_loop and convert rows at every corner is not known.
14. To bound what a cheaper pulse former could give, a debug copy of the short tt proxy replaced it by an event-driven delay (an input bridge, a buffer rising after 0.9 ns and falling after 2.4 ns, and an output bridge with the same 0.3 ns ramp and 1 kohm). The four whole pulses in its window took 338 accepted points each against 334 in the unchanged copy, so the former is not what holds the step.
15. The same what-if at slow, where the on-time runs long: the on-time capacitor shrunk to 7.3 by 7.3 um (0.83 times the area) in a debug copy of the full convert proxy at slow. The convert phase then took 23 pulses against 16, with a last peak of 3.96 mA against 4.45 mA and 338 points a pulse against 344, and the proxy took 57,266 iterations against 42,500 (35% more), with 8,853 and 3,545 points against 6,561 and 2,609. A bank that centers the on-time at every corner therefore moves the slow run from 24.1 to about 32 minutes while it moves the fast run to about 30, so every corner would sit near 30 minutes, and the cost of each pulse must fall as well to reach 20.

The numbers of attempts 5 to 15 come from debug copies of the deck that ``signoff sim signoff/sliph.toml convert --corner tt`` (or ``--corner fast``) writes, with the options line, the step ceiling, the saved nodes or the cell netlist changed, and ``rusage all`` at the end. The copies were not kept. The machine was shared and loaded during these runs, and an iteration cost 14 to 18 ms of CPU against about 4.4 ms in the runs above, so the attempts are compared by their iteration and point counts, not by their CPU time.

Where the time points go
~~~~~~~~~~~~~~~~~~~~~~~~

The debug copy of the ``convert`` deck with the ``system`` bench's options (Gear, reltol 2e-3, xtrtol 3, a 5 us step ceiling) took 8,390 accepted time points, 3,197 rejected ones and 52,752 Newton iterations for 1.1 ms at tt. Stopped at 0.84 ms, before the convert phase, it took 346, 57 and 1,516. The 7.3 us convert phase and the start of the flip after it therefore hold 96% of the accepted points and 97% of the iterations, with 6.4 iterations an accepted point and 28% of the attempted steps rejected. The phase has 22 pulses of 335 accepted points each.

Each of the three phases of a pulse ends in a round trip through the controller. A detector edge (ton_done, toff_done or lxb_high) reaches the controller, which raises pulse_trigger after d_cosim's output delay of 1 ns. The pulse former raises pulse_clock about 1 ns later, the pulse register changes the switch commands 1 ns after that, and the former lets the clock fall 2 to 2.5 ns later. The table gives the mean accepted points of each part of a pulse over the 21 whole pulses of the phase at tt.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part of the pulse
     - Points
     - Length
   * - On-time, from SHP closing to ton_done
     - 62.6
     - 262 ns
   * - On to off, from ton_done to the former's clock falling
     - 77.3
     - 5.9 ns
   * - Off-time, to toff_done
     - 59.3
     - 19.8 ns
   * - Off to tail, from toff_done to the clock falling
     - 70.7
     - 5.9 ns
   * - Tail, to lxb_high
     - 24.5
     - 17.3 ns
   * - Tail to on, from lxb_high to SHP closing
     - 41.0
     - 3.5 ns

The three round trips hold 56% of the points in 15 ns of a 330 ns pulse, with steps of 25 to 70 ps. The step there is set by the truncation error, not by breakpoints. After a bridge breakpoint the step restarts at 2.5 to 8 ps and doubles for about four steps, then stays at 30 to 60 ps while any node of the chain moves. A copy that saved every node over six pulses was used to find, at each accepted point, the node that strayed furthest from a quadratic extrapolation of its last three points, relative to reltol. That node lay in the pulse former or on its two pins at 40% of the points (pulse_clock alone at 11%), in the power stage, LXB and its sense at 34%, and in the on-time generator at 18%. No single block holds the step, though. With the former replaced by an event-driven delay (attempt 14) a pulse still took 338 points against 334, because the bridges, the drivers, LXB and the on-time generator move in the same nanoseconds. The count follows the number of edges in a round trip, at about ten points an edge. At fast the phase has 33 pulses of 314 points each, with the round trips at 52% of them, and the full proxy takes 68,170 iterations, 11,306 accepted and 4,255 rejected points.

Options, breakpoints, bridge settings and a cheaper pulse former cannot reach the target (attempts 4 to 12 and 14), because the points are spent on edges that the design has. The run time follows the pulse count and the edges in each switching event, none of which was found to be needless. The ``vot_fast`` mend shortens the fast run and lengthens the slow one by about as much (attempts 13 and 15), so it cannot reach the target alone. The target stays open (``system_cpu``).

Buck pulse sequence
-------------------

Each buck pulse now runs in three phases: on (SHP closed), off (SLS closed) and tail. The tail ends when ``sliph_lxb_sense`` sees LXB rise back above a few hundred mV, and only then does the next pulse close SHP, or, after the last pulse, SDMP close. The level detector output is latched as the off-time starts.

SDMP does not close between pulses. It would close with the reverse current that builds up while the sense and the driver respond (0.35 to 0.43 mA in the ``convert`` bench), and when it opened for the next pulse that current would lift LXB by up to 8 kohm (the characteristic impedance of LB with the LXB capacitance) times the current, about 3 V, during SHP's turn-on. This was estimated, not simulated. SHP, SHN and SDMP therefore use ``sliph_pdrv_fast``, which has no turn-on delay, and the first pulse of a phase waits for the mode clock hold (about 90 ns) after SDMP opens. SLS keeps the delayed level shifter, so the dead time from the high side opening to SLS closing is 6.3, 13.5 and 3.8 ns at tt, slow and fast in the ``convert`` bench.

The failures below were met on the ``convert`` bench (``signoff sim signoff/sliph.toml convert --corner CORNER``), on its debug copies that saved the driver gates, and on one-off DC and ramp decks of single cells run at the three corners and not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every pulse after the first started with about 40% of the previous peak still in LB, and the peak grew to 5.85 mA at tt against 4 mA planned.
     - The next pulse started as soon as SLS opened, while the tail still flowed through the SLS body diode, and SDMP closed only at the end of the phase.
     - The tail phase waits for the sensed rise of LXB. The pulses now start at -0.39, -0.35 and -0.43 mA at tt, slow and fast, which is the current that charges LXB between the current zero and the closing of SHP, and every pulse of a phase peaks alike (3.8 mA at most at tt).
   * - A sensed SLS turn-on could not keep LXB above -0.7 V.
     - LXB carries only about 0.45 pF, so at 5 mA it falls from 3.8 V to -0.8 V in about 0.4 ns once SHP has opened (debug deck at tt). The tail at 40% of the peak also needs the diode: a DC sweep of the SLS body diode gives -0.72, -0.78 and -0.65 V at 2 mA at tt, slow and fast. A junction diode of 2000 um2 from the kit (pw2nd_05v5) drops more than the SLS junction, because its model has a low high-injection knee.
     - The LXB catch clamp (``sliph_lxb_clamp``), a native NMOS (5 x W 100, L 0.9) with its gate grounded, in series with a 1.8 V enable switch that is on from the start of the off-time to the end of the tail. A DC sweep gives 6 mA at -0.39, -0.40 and -0.38 V at tt, slow and fast, and 20 to 46 pA of leakage when disabled with LXB at 3.6 to 4.5 V. The ``convert`` bench gives a lowest node of -0.31, -0.35 and -0.25 V.
   * - A trial of the pulse former drew 40 nA from VDD at fast while idle.
     - The output PMOS was copied from the clock hold at L 0.15, and it is off while the clock is low.
     - L 0.25 at W 2.5.
   * - The mode clock hold's output PMOS (W 1.5, L 0.15) leaked the same way, 43 nA from VDD at fast while idle (``clock_hold`` bench).
     - It is the same device as in the pulse former and is off while the clock is low.
     - L 0.25 at W 2.5. The ``clock_hold`` bench gives 3.9 nA idle at fast, and a hold of 93.4, 181.4 and 59.5 ns with a rise delay of 1.90, 2.92 and 1.44 ns at tt, slow and fast (93.3, 181.3 and 59.4 ns and 1.85, 2.83 and 1.41 ns before).
   * - The mapped controller failed its bench with unknown states after the level was made unknown at the start of an off-time (``make logic``), while the RTL passed.
     - The bench changed the level in the same instant as the off-time command, and in the mapped netlist the latch closes about 0.3 ns after that command.
     - The bench makes the level unknown 1 ns after the off-time starts. The latch still closes within the pulse former's hold, before any register samples it.
   * - In 2 of the 8 runs of the ``level_latch`` bench at tt, the mode left P_FLIP 90 ns after entering it, with no ZCD edge and no timeout.
     - The step control, as in the failures of the whole-circuit section above. The bench ran the controller's transistor cells with a 5 ns step ceiling, and a rerun of one of those cases alone stayed in P_FLIP.
     - The bench's step ceiling is now 0.5 ns (see the next row). In all 24 runs at tt, slow and fast the mode then stays in P_FLIP from its entry to the end of the run.
   * - The ``level_latch`` bench gave 1 unclean run of 8 at slow and 2 at fast after the mode-change repairs were merged (``signoff sim signoff/sliph.toml level_latch --corner fast``). At fast, an off-time ended 3 ns early and the next pulse started 0.8 ns later with no tail, once with the level falling 30 ns before the off-time and once at its end.
     - Two causes. At fast, a flip-flop of the pulse register changed state with no pulse clock edge (a debug copy of the case with the level falling at the off-time end saved the pulse clock, which had no edge there). The same case ran correctly with a step ceiling of 1 or 0.5 ns, so the 5 ns ceiling let an accepted step find the other state of the cell's latch. At slow, the run was judged against the SLS command, but the level latch closes 2.6 ns before that command rises (debug copy saving the controller's ``level_open`` net). A level that fell 2 ns before the SLS command therefore fell after the latch had closed, and the pulse that followed was correct.
     - The step ceiling is 0.5 ns, and the bench takes the off-time start where the latch closes (``level_open`` falling after the first on-time starts). All 8 runs are clean at tt, slow and fast (``signoff sim signoff/sliph.toml level_latch --corner CORNER``), about 13 minutes a corner. The supply monitor, first suspected, releases at 0.6 ns in every run and is not involved.
   * - The conversion efficiency at fast fell from 90.2% to 84.3%.
     - With every pulse starting near zero current, the fast-corner on-time, which runs 20 to 27% short (open item ``vot_fast``), gives peaks of 2.9 mA and 36 pulses a phase, each paying the gate energy of about 97 pJ (open item ``power_stage_fast``).
     - Not mended here. The row (at least 70%) is met, and both causes stand in the open items.

Mode changes
------------

A timed-out N_FLIP ends as a P_FLIP does. The NMOS and the LXF-side half open, and the N-side half is kept on by a latch in the controller, so the reversed current reaches N through the LXF-side body diode. The LXF release sense (``sliph_lxf_sense``) reports when that tail has ended, and only then does the N-side half open and SCL close. SCL has its own driver (``sliph_clamp_driver``), which starts its turn-on delay only while the SFLIP NMOS gate is low and neither SFLIP PMOS half has gate drive. Reset never opens a switch that can carry coil current. A flip under reset ends on its crossing or timeout, a pulse ends through its off-time, and the controller then rests in P_CHARGE with SDMP and SCL closed. The supply monitor (``sliph_supply_monitor``) holds every BAT-domain latch off and clears the controller until VDD is good. The failures below were met on the benches that each row names (``signoff sim signoff/sliph.toml BENCH --corner CORNER``) and on debug copies of them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Once reset no longer cleared the mode register during a flip or a convert, the controller bench left every output unknown after reset.
     - A reset that waits for the flip or pulse in progress cannot clear a register whose state is unknown, as it is at power-up.
     - The supply monitor clears the controller (``supply_ok``) while VDD is low, and the harness starts the monitor holding, as it does while VDD comes up.
   * - The N-side keep latch was set at the end of a P_FLIP that timed out (controller bench).
     - All three mode bits change between P_FLIP and N_CHARGE, so the decode of N_FLIP glitched while the timeout was still high.
     - The set term is masked while the mode clock is high.
   * - After a timed-out N_FLIP from 3.7 V the N-side half stayed on and SCL never closed (``flip_pair``, tt, ZCD disabled).
     - The first sense looked for LXF a PMOS threshold below the SFLIP common source. With its drain at N near ground the N-side half conducts only while the common source is a threshold above ground, so the tail ended with P and LXF at 1.22 V and the common source at 0.74 V, and LXF never fell below it.
     - The sense also reports the tail as ended once a 1/1600 replica of the N-side half, gate at ground, stops conducting, and it confirms either condition for 23 to 80 ns over the corners (block deck), so the few ns in which the diode takes over at the timeout never reach the controller.
   * - The supply monitor released at 1.74 V at tt and 1.87 V at slow, above the slow corner's 1.6 V supply (monitor sizing deck).
     - The VDD-sensing stack was too narrow for the latch pull-up.
     - A 20 um stack and a pull-up of two 20 um long devices in series: release at 1.25 V at tt, 1.45 V at slow and 1.07 V at fast.
   * - The release sense gave no operating point at slow.
     - Its 1.8 V sink had L = 20 um, outside the range that the kit's models cover at ss.
     - L = 8 um.
   * - The first supply-ramp run showed 80 mA in LB.
     - The operating point was solved with SLS held on by ``.ic``, so LB started with its DC short-circuit current.
     - The operating point also holds LXB at BAT, so LB starts with none.
   * - Once the fast pulse case of the ``reset`` bench ran, CSHP reached 5.30 V, and the same effect gave 4.83 V at tt.
     - Reset ends the first pulse while P is at its peak (4.58 V at fast). The diode left CSHP floating at 4.19 V, and at the tail end LXB rose from 0 to 3.62 V in about 4 ns as SDMP closed. That edge coupled 1.1 V into the common source through the LXB-side junction and overlap capacitance.
     - About 1 pF of MIM from every pswitch common source to VSS. CSHP now peaks at 4.57 V at fast and 4.28 V at tt. This also removed a ring of 4 mA in LB between SDMP opening and SHP closing, since CSDMP no longer falls by 0.5 V when SDMP's gate charge is shared with it. A 2 pF trial changed CSHP by 1 mV and was not kept. The ``convert`` bench then gives 89.9% with 23 pulses at tt and 84.7% with 34 pulses at fast.
   * - The reset bench's pulse case asserted reset at tt 82 ns into P_CONVERT, before the first on-time began at 95 ns.
     - The first on-time waits for the mode clock hold, which lasts 56 ns at fast and 95 ns at tt, and the bench counted a fixed delay from the mode output.
     - Reset now comes 50 ns after the SHP command, so about 1 mA flows in LB when it is asserted at every corner.
   * - LB carried 1.06 mA in the supply-ramp run at tt (``ramp``, ``--corner tt``).
     - As VDD passed 0.75 to 1.06 V, the cleared controller asked for SDMP and SCL closed, as its reset state requires. Their drivers were not held by the supply monitor, and a 1.8 V pull-down could not yet flip a latch powered from the common source, so the two fought for about 3 us and drew 2.2 mA from BAT, 1 mA of it through LB. SDMP then closed at 1.06 V, below the monitor's release at 1.27 V.
     - Every pswitch driver has a HOLD input from the monitor, which ties the pair's gate to its common source and keeps the pull-down off (W 4 and W 8, L 0.5). The ramp bench now also starts every PMOS pair on. LB stays at 0.197, 0.061 and 0.225 mA at tt, slow and fast, and SDMP and SCL close only after the release. LF reaches 0.896 mA at slow against the 1 mA row, because the SFLIP halves started on take 20 to 30 ns to open.

LXF catch clamp
---------------

Four instances of the LXB catch clamp cell (``sliph_lxb_clamp``) sit from LXF to ground. The controller's ``lxf_clamp`` output enables them from every flip end, through the mode clock hold (which covers SCL's turn-on), and through N_CHARGE and N_CONVERT, where LXF rests at the grounded P and the clamp carries no current. They are off during every flip, and in P_CHARGE and P_CONVERT after the hold. A one-off DC deck of the four cells with the SFLIP drain junction, not kept, gives 40 mA at -0.53 V at every corner and 10 mA at -0.23 to -0.30 V, and 0.09 to 0.17 nA of leakage when disabled at fast with LXF at 1 to 4.5 V. The failures below were met on the ``flip_pair`` and ``flip`` benches (``signoff sim signoff/sliph.toml BENCH --corner CORNER``) and on debug copies of them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At an N_FLIP ended by its crossing, LXF fell to -0.72, -0.80 and -0.63 V at tt, slow and fast (``flip_pair``, vflip 3.3, ZCD enabled). After a P_FLIP timeout it fell to -0.74 V at tt and -0.92 V at slow from 3.7 V, and to -0.77 V at slow from 1.5 V.
     - When SFLIP opens, LF still drives current out of LXF. After a crossing end that is 9.8 mA at tt, which only the SFLIP NMOS drain junction takes for the 6 ns until SCL closes. After a P_FLIP timeout it is the reversed current, up to about 40 mA at slow from 3.7 V, which no switch takes in N_CHARGE. A DC sweep of the SFLIP cell alone gives -0.72 V at 9.7 mA at tt and -0.92 V at about 28 mA at slow.
     - The LXF catch clamp. After the crossing end LXF stays above -0.27, -0.31 and -0.19 V at tt, slow and fast. With both flips timed out the lowest node is -0.35, -0.52 and -0.23 V from 3.7 V and -0.25, -0.29 and -0.16 V from 1.5 V, so ``node_low_timeout`` is met at every corner.
   * - An enable that held the clamp only after a timed-out P_FLIP (a second keep latch) left LXF at -0.50 V at tt after every normal P_FLIP (``flip_pair``, tt, vflip 3.3, ZCD enabled).
     - Once the P_FLIP tail through the LXF-side body diode ends, LXF stands near V(N) and rings with LF towards the grounded P, and its first swing below ground ends on the substrate diode.
     - The clamp stays enabled through the N-side modes. The ``flip`` bench's lowest node at tt went from -0.49 and -0.50 V to -0.19 V from 2.0 and 3.3 V. While the tail flows the enabled natives also conduct, which lowers the flip efficiency at fast by 0.0010 from 2.0 V and 0.0005 from 3.3 V. At tt it moves by less than 0.0003.
   * - With that latch, the mapped controller gave one buck pulse too many in every convert phase of the controller bench (``make logic``, mapped netlist), while the RTL passed.
     - At the end of each tail the pulse register clears ``phase_off`` and sets ``stop`` on the same pulse clock edge, and ``pulse_on`` glitches high whenever ``phase_off`` falls first, which depends on the gates that ABC picks.
     - Not mended at its cause. The committed enable maps without the glitch (0 failures on the RTL and on the mapped netlist), and the race stands in the open items (``pulse_race``).

Attempts on the power row
-------------------------

Each attempt below changed the design or the simulation. The first three ran on the ``flip`` bench, which must pass before a four-period system run can. The fourth met the row.

1. Default integration, 10 us step ceiling. The mode register left P_CHARGE at about 60 us with no trigger, and at the first peak it went straight to N_CHARGE or to the unused code 010. No flip was completed, so the system run could not deliver power.
2. Schmitt triggers on the four detector outputs (``sliph_schmitt``), an analog clock hold on the mode register clock (``sliph_clock_hold``, about 90 ns at typical), and a 2 us step ceiling. A slow ramp on pkp no longer left the register uncaptured in the controller-only deck, but the whole circuit still lost register state at the first peak.
3. ``trtol = 1``, ``chgtol = 1e-16`` and step ceilings of 0.2, 0.5 and 1 us. The flip bench completed at each ceiling with a flip efficiency of 0.918 from 2.36 V, a flip of 2.28 us and LXF between -0.52 and 3.12 V. A 2 us ceiling still failed. With a 1 us ceiling the flip bench also completed at slow from 3.20 V (0.855). After its start level was lowered so that the peak lands at the named flip level, it gave 0.898 from 3.19 V at typical in the clean-clone ``make test`` run, but from 2.0 V at typical and slow, and at fast, no flip completed within the run. The convert bench completed one convert phase at typical with a 0.2 us ceiling, from 4.28 V down to 3.63 V, in 1.8 us with a peak LB current of 6.6 mA and no reverse current beyond 0.01 mA. Its energy ratio was first printed as 26.5% because the integration window ran 1 us into the following flip. Recomputed from the same table with the window ending at P_FLIP, it was about 89%. With a 0.5 us ceiling the same convert phase stalled after a few pulses. At this cost a four-period system run takes more than an hour, so the sign-off run stops it at the bench's 30-minute bound and the power row stays open. One system run at typical was let run to its end outside the sign-off (the ``system`` deck as signoff wrote it, ngspice alone, 74 minutes). It printed -0.29 uW over the last two periods: V(P) peaked at 4.31 V at 2.15 ms and V(N) at 4.23 V at 4.39 ms, and no energy reached the battery after that, so the cycle stopped after the first N-side peak. The same run printed LXB at 6.57 V at 2.40 ms and a reverse LB current of 2.59 mA, so the first P_CONVERT also breaks the 5 V node limit. Both are open and listed.
4. The controller event-driven, dead times in the drivers, the LXF snubber, Gear integration with reltol 2e-3 and a 5 us step ceiling in the ``system`` bench. The four-period run at typical delivered 14.1 uW in 10.3 CPU minutes (``signoff sim signoff/sliph.toml system --corner tt``), with 4 flips and 4 convert phases in the measured window. The same bench gave 15.5 uW at slow and 7.1 uW at fast (``--corner slow`` and ``--corner fast``), but at slow LXB reached 7.07 V and the LB current -0.49 mA at the end of the first convert phase: the last off-time ran past the current zero, SLS opened with reverse current, and LXB flew up until SDMP closed 12.6 ns later. Attempt 5 mends that node fault.
5. The on-time generator mended at slow (see its notes) and the driver delay chains made of 0.25 um PMOS devices. The clean-clone ``make test`` run gave 14.1, 15.8 and 8.9 uW at tt, slow and fast, with 4 flips and 4 convert phases in every window and the highest node at 4.49, 4.50 and 4.81 V. The slow-corner overshoot is gone, because the last off-time now ends before the current zero. The power rows are met.

Sign-off configuration
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every trim sample failed in the first clean-clone ``make test`` run with "unknown subckt sliph_bias".
     - The trim bench named only the ZCD as its cell, so the netlist that signoff hands the script lacked the tester deck's bias diode and ground pair.
     - The bench names all three cells.
   * - A pending row under which nothing fails turns the verdict into a failure.
     - The convert row passed at every corner once its window was mended, but still stood in the open items.
     - The row was taken out of the open items.

Convert bench
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The energy ratio of one convert phase read 26.5%.
     - The integration window ran 1 us past the start of P_FLIP, and the flip moves CP's energy into LF.
     - The window now closes as P_FLIP starts.

Tester trim cost
----------------

The tester's trim (``scripts/trim.tcl``) runs before every whole-circuit bench that flips and in the ``trim`` bench. In the clean-clone run of 13ae870 it made 351 ngspice runs of four rings each in 47 trims, 180 of the 603 simulator CPU minutes. A trim once took 8 to 11 runs, and each ring re-parsed the netlist with ``reset``. The deck and then the search were made cheaper, and neither moves an edge or changes a code.

The deck parses the circuit, resets it once and then rings both detectors at both amplitudes, setting the preset and enable sources with ``alter``, which needs no ``reset``. The single reset is kept on purpose. With the same 6,100 Newton iterations, the four rings took 30.1 s of CPU after one reset and 40.0 s on the circuit as first loaded (the two decks run side by side at tt), although the parse itself costs only about 1.3 s here. Each ring still ends at 2.9 us. A ring that ended at 2.6 us, about 140 ns after the tank's current zero, cut the accepted time points of a ring from 626 to 566, but an edge more than about 6% of the half period late was then not measured and failed the trim, where the 2.9 us ring measures up to 18.7% late and the search steers away from it, so the shorter ring was not kept. Every ring below gave the same early value with the old and the new deck to the six digits that ngspice prints, which also shows that a mismatch sample keeps its draw.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Run
     - Codes
     - Early values, both decks (zcp 2.0 V, zcp 4.8 V, zcn 2.0 V, zcn 4.8 V, %)
   * - tt
     - PHASE 6, TRIM 8/8
     - 3.42173, 4.06742, 3.42173, 4.06742
   * - slow
     - PHASE 6, TRIM 8/8
     - -1.58583, -1.48207, -1.58583, -1.48207
   * - fast
     - PHASE 6, TRIM 8/8
     - 7.16804, 10.7613, 7.16804, 10.7613
   * - tt sample 1
     - PHASE 8, TRIM 8/8
     - 0.119568, 1.21238, 0.13508, 1.0152
   * - tt sample 1
     - PHASE 6, TRIM 8/8
     - 2.32718, 3.54566, 2.46866, 3.49277
   * - tt sample 2
     - PHASE 6, TRIM 8/8
     - 3.68706, 3.68303, 3.94048, 4.06093

One run of four rings took 42.6 s of CPU with the old deck and 34.2 s with the new one, run side by side at tt (PHASE 6, TRIM 8/8). The table above was made with the deck before the single reset was added, and the tt and sample 2 rows were repeated with the final deck with the same values.

The search measures PHASE at the nominal code 6 with TRIM 8/8 first, which also gives the untrimmed figure. Every later run goes to the code that a slope predicts for the 4% target. The first step takes the bank's known slope, 1.8% a code for PHASE (its mean from code 6 to 10 at tt) and 0.55% a code for TRIM (from code 8 to 12 the TRIM banks move 0.49, 0.58 and 0.67% a code at slow, tt and fast). After that the measured codes give the slope, by interpolation when a measured code lies beyond the target and otherwise by extrapolation over the widest measured span of two or more codes. A span of one code never sets the slope, because two codes that differ in the lowest bit alone can ring alike. The search stops as soon as the closest measured code and its measured neighbour beyond the target bracket it. TRIM starts from the chosen PHASE's run at codes 8/8 and moves both detectors in one run a step, and a detector that is done keeps its code.

On a monotonic bank a wrong known slope costs runs but does not change the code, because the search always ends with the two codes around the target measured and picks the closer one, whatever path led there. Of two codes within 0.05% of each other the one on the target's side is kept, as before.

A trim fails with the codes and values named when:

- a code saturates (0 or 15),
- an interpolated code lies more than 1.5 steps of its slope from its prediction,
- a span of two or more codes does not move in the bank's direction,
- no measured pair of codes brackets the target, or the codes still move after six runs,
- the bank steps against its direction by more than 0.05%. A step of up to 1% between two codes that differ in the lowest bit alone is printed and passes instead, and the search then measures both neighbours of the chosen code, because the code behind it can be the closer one.

The banks are far from linear in the extracted ZCD, which shaped these rules:

- PH0 does not move the edge of the nominal die at tt (PHASE 7 rings 0.003% earlier than PHASE 6), so steps within 0.05% count as flat.
- PH0 can move the edge the wrong way. At ff and 27 C PHASE 11 rings 0.43% earlier than 10 and 15 0.42% earlier than 14, at ff and 70 C PHASE 11 rings 0.47% earlier than 10, and in 8 of the 20 mismatch samples at tt PHASE 7 rings 0.11 to 0.23% earlier than 6. No other step against a bank was seen, so only a step in the lowest bit may reverse.
- The steps are uneven elsewhere. At slow PHASE 2 to 3 moves the advance by 0.55% and 3 to 4 by 4.6%. The TRIM banks steepen toward code 15 (TRIM_P of tt sample 16 moves 0.26% a code from 8 to 10 and 0.70% from 10 to 12), and at slow TRIM 14 fails outright with the edge 98.9% early. The slope therefore cannot show that a neighbour is farther, so the target is always bracketed by measurement. An interpolation toward a ring that failed outright would creep one code a run, so the known slope replaces any interpolation that would move only one code.

The search was checked by replaying the 47 trims of the clean-clone run of 13ae870, which kept every tester deck and log (``build/signoff/sliph/spec/BENCH/CASE/trim_N.sp`` and ``trim_N.log``): the 20 samples of the ``trim`` bench and the 27 tester trims of the ``flip``, ``flip_pair``, ``reset``, ``powerup`` and ``system`` benches, 351 runs in all. A scratch replay script outside the project ran ``trim::run`` and answered each code triple from the case's own logs. It ran ngspice only for a triple that the case never measured, on a deck from ``trim::deck`` with the case's ``header_tester.spice`` (or ``header.spice``) and ``cells.spice``, with the run's ``.spiceinit`` and one run at a time on one core. A repeat of one kept triple (tt sample 1, PHASE 7, TRIM 10/10) gave the kept four rings to all six printed digits, so kept and new rings can be mixed. The replay of the present search repeats every run of each log in order. The new search's codes and figures were compared with the printed ones, and the untrimmed figure of the whole-circuit benches, which they do not print, with the present search's replay.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Trims
     - Runs before (PHASE, TRIM)
     - Runs after (PHASE, TRIM)
     - Codes and figures, before and after
   * - ``trim`` bench, 20 samples at tt
     - 144 (86, 58), 6 to 8 a trim
     - 105 (66, 39), 3 to 6 a trim
     - the same in every sample
   * - whole circuit at tt, 9 benches
     - 63 (36, 27), 7 a trim
     - 45 (27, 18), 5 a trim
     - PHASE 7, TRIM 9/9, 4.051%, untrimmed 4.067%
   * - whole circuit at slow, 9 benches
     - 63 (36, 27), 7 a trim
     - 45 (27, 18), 5 a trim
     - PHASE 4, TRIM 13/13, 4.477%, untrimmed 100%
   * - whole circuit at fast, 9 benches
     - 81 (63, 18), 9 a trim
     - 54 (36, 18), 6 a trim
     - PHASE 14, TRIM 12/12, 4.328%, untrimmed 11.330%
   * - all 47 trims
     - 351
     - 249
     - the same in every trim

The new runs are, for the nominal die, PHASE 6, 7 and 8 then TRIM 9/9 and 10/10 at tt, PHASE 6, 3 and 4 then TRIM 13/13 and 14/14 at slow, and PHASE 6, 11, 13 and 14 then TRIM 13/13 and 12/12 at fast. The replay made 23 ngspice runs for triples never measured. Eleven of them lie on the final search's path (tt samples 3, 9, 10, 11, 14, 16, 17 and 20, for instance PHASE 7 with TRIM 10/7, 12/8 and 11/8 in sample 16), and the other 12 belong to the first attempt below.

Attempts on the way, each replayed on the same rings:

1. The PHASE code that differs from the chosen one in the lowest bit was measured whenever it lay behind the chosen code, so that a reversed PH0 step next to the choice could never be missed. It changed tt sample 2 from PHASE 6 to 7, because PHASE 7 rings at 4.068% against 3.914% at code 6 and is the closer code, which the present search never measured (it measured codes 6, 2 and 5). The trimmed error would have read 4.466% against 4.338%. The rule also added a run at slow (PHASE 5) and at fast (PHASE 15). It was dropped, because the codes must stay those of the present search. Both searches therefore only guard a reversed step that they meet. The new search no longer meets the one at fast, since it measures PHASE 11, 13 and 14 and not 10 or 15, and still chooses 14, where 15 rings at 4.219% against 3.796% at 14 (0.219 and 0.204 from the target).
2. Every code predicted from a measured slope was confirmed against 1.5 steps of that slope. This failed tt sample 16, whose TRIM_P extrapolated from codes 8 and 10 (0.26% a code) to code 12 read 5.008% against 4.123% predicted, where the present search passes. Only interpolated codes are confirmed now. No interpolation in the replay moved more than one code, so the replay made no confirmation, and the rule is covered by a test case only.
3. Without the known slope taking over from a one-code interpolation, a known TRIM slope of 0.45% a code sent the first step at slow to TRIM 14, which fails outright, and the search then walked up from code 8 one run at a time (9 runs for the whole trim against 5). At 0.40% a code or less the slow trims failed after six runs. These figures come from a replay in which the rings of codes never measured were interpolated from measured codes, which was used only to explore.

With the override, that exploratory replay gave 249 to 303 runs for known slopes from 0.3 to 0.8% a code for TRIM and 1.3 to 2.3% a code for PHASE, always with the same codes. The values used, 0.55 and 1.8, gave the fewest (PHASE at 1.3 gave as few), and they were chosen on these 47 trims.

At the 30.8 s of CPU that a tester run took on average in the clean-clone run (180 minutes for 351 runs, on a machine shared with a second run), the 102 runs saved are about 52 CPU minutes of the 180, an estimate that no CI run has checked. The search cannot go below about three PHASE runs at tt, because code 6 gives the untrimmed figure, codes 6 and 7 ring alike, and code 8 must bracket the target.

The search before this one took a probe four codes toward the target, measured the interpolated code to confirm it, and then walked until two measured codes bracketed the target. It was checked against the successive approximation on the same runs (``signoff sim signoff/sliph.toml trim --corner CORNER``, with ``--samples 2`` for the two mismatch samples, and the tester's 27 C trim of the whole-circuit benches run alone on the corner's header). The codes and figures below are the printed ones.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Run
     - Successive approximation: PHASE, TRIM_P/TRIM_N, error, untrimmed, runs
     - Interpolating search
   * - tt
     - 7, 9/9, 4.051%, 4.067%, 8 runs
     - 7, 9/9, 4.051%, 4.067%, 7 runs
   * - tt sample 1
     - 7, 11/11, 4.830%, 3.546%, 8 runs
     - 7, 11/11, 4.830%, 3.546%, 7 runs
   * - tt sample 2
     - 6, 9/8, 4.338%, 4.061%, 8 runs
     - 6, 9/8, 4.338%, 4.061%, 6 runs
   * - slow (-20 C)
     - 4, 12/12, 4.475%, 100% (PHASE 6 rings late), 9 runs
     - 4, 12/12, 4.475%, 100%, 6 runs
   * - fast (70 C)
     - fails after 4 runs, PHASE saturated at 15
     - fails after 7 runs, no code reaches 4% (PHASE 14 gives 4.044%, 15 gives 4.433%)
   * - fast, tester at 27 C
     - 14, 12/12, 4.328%, 11.330%, 9 runs
     - 14, 12/12, 4.328%, 11.330%, 9 runs
   * - slow_fast_rc, tester at 27 C
     - no PHASE code (open item ``crossing_trim``)
     - fails after 3 runs, PHASE 12 gives 8.294% against 4.880% predicted
   * - fast_low, tester at 27 C
     - no PHASE code (open item ``crossing_trim``)
     - fails after 3 runs, PHASE 15 gives 12.410% against 4.709% predicted

The trim bench at fast fails with either of those searches, because at 70 C on the ff process the amplitude-independent advance stays above the 4% target at every PHASE code (4.044% at code 14, the lowest). The whole-circuit benches trim at 27 C, where both choose PHASE 14.

Not run: no sign-off and no bench after this change. The ``trim`` bench, the whole-circuit benches and the crossings were not run with the new search. The crossings and the ``trim`` bench at fast and 70 C are not in the replayed run, so their failures (last table) may now read differently. ``tclsh tests/trim.test`` and ``tclsh tests/trimmed.test`` pass. The cases that listed the runs of the old search now list those of the new one with the same chosen codes, the failures of a flat and a wrongly signed bank name the codes that the new search measures, and new cases cover a wrong known slope, a ring that fails outright and a key that is done while the other walks.

Run time of the flip pair, convert and ramp benches
---------------------------------------------------

Each bench below was run at tt with ``signoff sim -j 1 signoff/sliph.toml BENCH --corner tt --out DIR``, and a debug copy of its deck (the ``run.sp`` that signoff wrote, with ``wrdata`` of the time vector, the mode outputs and the nodes named, and ``rusage all``) shows where its time points go. The CPU minutes were read on a machine shared with other runs, so they are about 1.6 to 2 times the clean-clone CI run's (ramp 16.2 against about 7.7, convert 19.1 against about 9, flip_pair from 3.7 V with the ZCD disabled 19.1 against 9). Compare them with each other, not with CI.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Bench
     - Where the time points go
     - Cause and what was done
   * - ``convert``
     - 1.1 ms to the P_FLIP at 1.074 ms. The charge phase before the convert phase, 1.067 ms, is held at the 0.2 us step ceiling (about 5,300 points), and the 7.5 us convert phase takes the rest, about 550 points a pulse as in the ``system`` bench. The run ends 26 us after P_FLIP starts, so its window is already tight.
     - The 0.2 us ceiling dates from the transistor-level controller, which lost its state in larger steps (see Attempts on the power row). The event-driven controller needs no such ceiling, and no pulse of the convert phase takes a step anywhere near it, so the ceiling is now 1 us, as in the ``flip`` and ``flip_pair`` benches. The peak detector's 0.7 ms blanking from reset and its lag of about 0.21 ms behind the peak at 0.85 ms set the start of the convert phase, so the start point was kept.
   * - ``flip_pair``, 3.7 V, ZCD disabled
     - 15,126 accepted points and 4,508 rejected ones in 3.6 ms. 3,600 points fall in the charge phases at the 1 us ceiling, 750 in the P_FLIP at 1.117 ms and its tail, about 10,000 (71%) from 3.331 to 3.338 ms, and about 600 in the N_FLIP and the clamp window. The 240 us after the clamp window closes cost about 240 points (1.6%).
     - At tt the N peak passes VR (1.12 VBAT, 3.70 V), so an N_CONVERT of 6.6 us comes before the N_FLIP, which then starts from 3.58 V. The deck's comment says that no convert phase comes between, which does not hold for this case at tt. The convert phase costs what a convert phase of the ``system`` bench costs, and the bench cannot drop it without changing the flip level of the case. Not mended in the bench.
   * - ``ramp``
     - 11,457 accepted points and 4,945 rejected ones in 40 us. 11,050 (96%) fall before 16.5 us, 550 to 1,200 a microsecond, and the 23.5 us after it hold about 400.
     - LB rings with the LXB capacitance at about 27 MHz (a half period of 18 ns) from the latches' forced start until the supply monitor releases at 16.0 us and SDMP closes. Nothing damps LXB while every switch is held open, so the ring decays only from 0.20 mA at 1 us to 0.05 mA at 16 us, and every period takes about 20 points. This is the design, not the bench. The window after the release costs 3.5%, so it was kept.

Attempts, each on the tree before it and with the command named:

1. ``convert`` with a step ceiling of 1 us (``signoff sim -j 1 signoff/sliph.toml convert --corner CORNER``, before and after on the same machine, except fast before, which is the clean-clone CI run). The start is unchanged (4.2813, 3.9834 and 4.5771 V at tt, slow and fast), and so is the highest node. The table gives the rows and the figures they rest on, before and after.

   .. list-table::
      :header-rows: 1
      :widths: 28 24 24 24

      * - Figure
        - tt
        - slow
        - fast
      * - Efficiency (%)
        - 89.86, 89.73
        - 91.71, 91.79
        - 84.66, 84.64
      * - Pulses
        - 23, 23
        - 14, 14
        - 35, 34
      * - Pulse-start current (mA)
        - 0.4099, 0.4103
        - 0.3772, 0.3779
        - 0.4439, 0.4443
      * - Dead time (ns)
        - 6.284, 6.286
        - 13.476, 13.475
        - 3.795, 3.795
      * - Lowest node (V)
        - -0.3107, -0.3104
        - -0.3492, -0.3612
        - -0.2565, -0.2531
      * - Highest node (V)
        - 4.3345, 4.3345
        - 4.0353, 4.0353
        - 4.629, 4.629
      * - Last pulse peak (mA)
        - 2.52, 2.61
        - 3.13, 2.97
        - 2.11, 2.13
      * - CPU minutes
        - 19.1, 14.9
        - 8.81, 8.78
        - not run, 14.4

   Once the phase starts, its steps differ only by the step history that enters it, and each of its pulses ends on a threshold crossing, so the difference carries to where the last pulse ends. At slow the phase then lasted 6.18 us against 5.98 us and took 0.92 nJ more from CP, and the lowest LXB dip of its 14 pulse tails went 12 mV deeper. At fast one pulse fewer was needed. The step ceiling cannot act inside the phase, so these moves are taken for numerical noise, but the spread between the pulse tails of one phase was not measured, so this is reasoned, not shown. The slow-corner lowest node stays 0.34 V inside its row. The CPU minutes were read under different loads, so they do not show the gain by themselves (see the point count below).
2. ``flip_pair`` was not changed. Its start is set by the same 0.7 ms blanking and peak lag as the ``convert`` bench, its end is 240 us past the clamp window, which costs 1.6% of its points, and the N_CONVERT that costs 71% of its points at tt from 3.7 V belongs to the case. A 5 us ceiling in the charge phases, which hold most of the points of the 1.5 and 3.3 V cases, was prepared but not run.
3. ``ramp`` was not changed (see the table).

Controller image path
---------------------

ngspice lowercases a ``.model`` card, strings included, so the d_cosim ``sim_args`` path of the Icarus image names no file when the checkout path holds capitals, and Icarus prints "Unable to open input file". Decks that signoff runs itself (``convert``) were never affected, because signoff links the image into the run folder as ``cosimN`` and names it ``./cosimN``. The benches run through ``scripts/trimmed.tcl`` (``system``, ``flip``, ``flip_pair``, ``reset``, ``powerup``) wrote the absolute path. The runner now links each image into its run folder as ``cosimN.vvp``, names it ``./cosimN.vvp`` in the deck and runs ngspice in that folder. A missing image fails the bench.

``make capital_path`` (part of ``make test``) copies the tracked files and the build under a temporary folder ``Checkout/SLIPH`` and runs a 3 us whole-circuit bench there at tt, once as a deck that signoff runs and once through the runner with the mid trim codes (``-codes 8,8,8``, which skips the trim). Each run must arm the P-side peak detector within 100 ns of the reset release and leave the mode outputs in P_CHARGE. Each run takes 0.22 CPU minutes. Before the runner links the image, the second run printed "/tmp/sliph_path.feshww/checkout/sliph/build/ctrl/sliph_ctrl_cosim.vvp: Unable to open input file." and the test failed. With the link both runs arm the detector 1.58 ns after the release.

Controller through the stock flow
---------------------------------

``make flow`` takes the controller through the kit's OpenROAD-flow-scripts (platform sky130hd) from floorplan to GDS on one thread, in a run folder of its own under ``build/flow``, and then times the routed layout at the kit's slow and fast Liberty corners. The ``flow`` bench of ``signoff/sliph.toml`` runs the same script (``flow/flow.sh``) and prints the figures that the rows ``flow_violations``, ``flow_slack_slow``, ``flow_slack_fast`` and ``flow_derate`` read. The flow places the mapped netlist that the benches simulate (``SYNTH_NETLIST_FILES``), so it does no synthesis of its own, and it repairs at both corners (``CORNERS = slow fast``). The kit ships no Liberty file at the macro's -20 and 70 C, so the flow takes the files that bound them. At 1.60 V the ss file at -40 C leaves less slack than the one at 100 C, because the cells are slower cold at that supply, and at 1.95 V the ff file at -40 C leaves less hold slack than the one at 100 C.

Each timing session loads one Liberty file, the routed database and its extraction, and reads ``flow/sliph_ctrl.sdc`` with every clock propagated (``flow/corner.tcl``). A session fails when OpenSTA's ``check_setup`` reports an unclocked register, an unconstrained endpoint, an input without a delay, a loop or a generated clock that its master does not reach. The printed slack of a corner is the worst of all setup-type and hold-type checks there, which include recovery, removal, clock gating, the data checks and the path bounds below. A second session at each corner reports the minimum pulse widths, and the script fails if one is violated.

The controller has no clock of its own. Every register and latch is clocked by a trigger, and each trigger is a clock at its port. Where triggers open a latch through gating logic, each has a combinational generated clock on the latch's gate pin.

.. list-table::
   :header-rows: 1
   :widths: 22 20 12 10 36

   * - Clock
     - Source
     - Period
     - High
     - Reason
   * - ``mode_clock``
     - port
     - 60 ns
     - 58.6 ns
     - The clock hold lasts at least 59.5 ns and rises 1.44 ns after a trigger (``clock_hold``, fast), and a trigger that comes during the hold raises the clock again as soon as it ends.
   * - ``pulse_clock``
     - port
     - 10 ns
     - 1.7 ns
     - The shortest phase of a buck pulse is the tail, 17.3 ns at tt, and the fast corner's timing runs up to 27% short. The former holds the clock for at least 1.76 ns (``pulse_hold``, fast).
   * - ``pkp``, ``pkn``, ``zcp``, ``zcn``, ``tflip_done``
     - ports
     - 0.48 ms
     - 1.4 ns
     - Each fires at most once a flip, and flips are at least a blanking time (0.5 ms) apart. A trigger stays high until the mode clock that it raises has risen.
   * - ``ton_done``, ``toff_done``, ``lxb_high``
     - ports
     - 120 ns
     - 0.8 ns
     - Each ends one phase of a pulse, and a pulse lasts at least its 130 ns on-time.
   * - ``phase_off``
     - pulse register
     - 30 ns
     - 20 ns
     - It rises on the first of three pulse clock edges and falls on the third.
   * - ``level_pkp``, ``level_pkn``, ``level_off``
     - level latch gate
     - as master
     - inverted
     - The latch closes at the peak of its side in a charge mode and as the off-time starts in a convert mode.
   * - ``arm_zcp``, ``arm_zcn``
     - ZCD arming latch gate
     - as master
     - inverted
     - The latch opens while the crossing of its side is low.
   * - ``keep_timeout``
     - keep latch gate
     - as master
     - as master
     - The latch opens on a flip timeout.
   * - ``async``
     - virtual
     - 60 ns
     -
     - Input delay of ``reset_n``, ``supply_ok``, ``lxf_free`` and ``above``, which follow no trigger.

The ``pulse_hold`` bench, the ``clock_hold`` bench with the pulse former in place of the clock hold, gives a rise delay of 1.12, 1.86 and 0.82 ns and a hold of 2.57, 4.66 and 1.76 ns at tt, slow and fast (``signoff sim signoff/sliph.toml pulse_hold --corner CORNER``).

Triggers follow one another through the mode and pulse sequences, never on a common time base, so every path from one trigger's logic to another's must settle within the capturing trigger's period, with ``set_max_delay -ignore_clock_latency``, and has no hold check. A hold check there would flag the mode change that ends a trigger, which is how every trigger ends. OpenSTA infers one clock gating check in this netlist, the flip state gating ``tflip_done``, and keeps its setup check against the mode clock period. The mode clock masks the mode decode from the keep latch's gate and from the mode trigger, and the pulse clock masks the pulse decode from the pulse trigger. OpenSTA infers no gating check on those complex cells, so each mask is a data check that requires it to close before the register outputs that it hides change. The removal check of the mode register clear against the mode clock is dropped, because a rising mode clock releases the clear only while it is asserted, in a charge mode under reset, where both peak detectors are disarmed. Every output must settle within 10 ns of its cause, the control path that the plan allows a pulse phase, and a 5% derate applies early and late to cells and nets.

The run below was made with ``taskset -c 5 signoff sim signoff/sliph.toml flow --out /tmp/flow/run3 -j 1`` (run folder ``build/flow/run.TXUrpz``, 3.0 minutes of wall time). All four rows are met.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow (ss, -40 C, 1.60 V)
     - fast (ff, -40 C, 1.95 V)
   * - Worst setup-type slack
     - 0.907 ns, keep latch mask
     - 0.313 ns
   * - Worst hold-type slack
     - 1.001 ns
     - 0.301 ns, pulse register
   * - Worst pulse width slack
     - 0.62 ns, mode clock low at the mode register
     - 1.25 ns, pulse register clear low
   * - Derate measured on the longest data path
     - 5.00% early and late
     - 5.00% early and late
   * - Routing violations
     - 0
     -

The routed block has 9 sequential cells, 46 other logic cells, 9 inverters, 63 clock buffers and 15 repair buffers (1,185 um2 of cells, 51% of the core, port buffers included). On the same layout the ss file at 100 C gives 0.963 ns of setup, 0.954 ns of hold and 0.82 ns of pulse width slack, and the ff file at 100 C gives 0.345, 0.310 and 1.23 ns.

The flow does not cover the following.

- The layout is extracted once, by OpenRCX with the platform's only rules, so no corner has its own RC. The 5% net derate is the only RC margin.
- The flow adds port buffers, clock trees and repair buffers, which the benches do not simulate. At the slow corner the routed controller takes 2.0 ns from ``toff_done`` to ``pulse_trigger`` and 3.2 ns from ``pulse_clock`` to ``sls``, where the event-driven view of the whole-circuit benches gives 1 ns each. With the former's rise delay of 1.86 ns at slow that is about 7 ns of the 10 ns that the plan gives the control path of the off-time, before the SLS driver. Buffering the ports with ``buf_2`` in place of the flow's ``clkdlybuf4s15_1`` saved 0.1 to 0.3 ns and was not kept.
- A step that comes during the pulse former's hold gives the next pulse clock edge about 2.6 ns after the last at fast. No phase of a pulse is that short in any bench, and the flow times pulse clock edges 10 ns apart.
- Crossings between triggers are bounded by the capturing trigger's period only, because their real windows are set by the analog blocks.

The failures below were met on the flow's own runs (``sh flow/flow.sh``, or ``make`` in ``$FLOW_HOME`` with ``DESIGN_CONFIG=flow/config.mk``) and on one-off OpenSTA sessions of the mapped netlist, not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The clock tree builder stopped with CTS-0114 ("Clock level_pkn overlaps a previous clock").
     - The level latch gate had three generated clocks and the arming latch gate two.
     - The SDC creates the second and third clocks of a pin only when ``::clock_tree_built`` is set, and ``flow/post_cts.tcl`` sets it, reads the SDC again and repairs (``SKIP_CTS_REPAIR_TIMING = 1``).
   * - After the tree the cells filled 92% of a core sized for 30%.
     - The tree builder used ``clkbuf_16`` sink buffers on nets of two to six sinks, and port buffers doubled the 512 um2 of the mapped cells.
     - Clock buffers up to ``clkbuf_4`` and a core sized for 20%. The block now fills 51% of it.
   * - ``check_setup`` reported "generated clock level_pkp ... missing paths from master clock pkp" for the level and arming latch clocks, once clocks were propagated, so their gate latency was taken as zero.
     - The gates invert the trigger (the level latch is open while the peak is low), and the generated clocks were declared upright.
     - The clocks of those two gates are ``-invert``.
   * - The pulse width report was empty, and a deliberately short mode clock high time still passed.
     - OpenSTA leaves a clock out of its pulse width report once a path exception names it.
     - A second session at each corner reads the SDC without its path exceptions and reports the pulse widths. With the mode clock high for 59.7 ns of 60, that session gives -0.28 ns with the ss file at 100 C.
   * - OpenSTA crashed (signal 11) on its first timing update.
     - A false path given with ``-through`` beside the mask data checks.
     - The false path names its end pins with ``-to``.
   * - The clock gating check of the flip state on ``tflip_done`` vanished from the report.
     - The crossing bound is a path delay exception, and OpenSTA drops a gating check that one matches.
     - The crossing from the mode clock to the timeout keeps OpenSTA's own relation (58.05 ns of setup slack at slow in the run above), with its hold check dropped.
   * - Without that crossing bound the keep latch mask failed by 57.9 ns at slow, with the ss file at 100 C.
     - The mask's data check was also taken against the timeout, which passes the mask before the mode clock that it raises closes it.
     - No setup check from the mode clock port to the timeout clocks.
   * - With a 2.5 ns pulse clock, edges back to back after a step during the former's hold, the level latch failed by 1.60 ns with the ss file at 100 C.
     - The latch opens as the on-time starts, and the check took the next pulse clock edge 2.5 ns later, where the real one is an on-time later.
     - The period follows the shortest phase of a pulse (10 ns). The case of a step during the hold is listed above as not covered.
   * - The flow's slow corner first took the ss file at 100 C, with 0.953 ns of slack and 0.82 ns of pulse width slack.
     - At 1.60 V the kit's cells are slower at -40 C, which gave 0.901 and 0.61 ns on the same layout.
     - The flow's slow corner is the ss file at -40 C.

Sign-off run cost
-----------------

Every deck ends by running ``scripts/cpu_time.sh``, which prints the user and system time of the ngspice process that called it (``ngspice_cpu_s``), and the tester deck does the same for each tester run. ``make cost`` (``scripts/cost.tcl``, with tcltest cases) reads every log of the last sign-off run, leaves out a command bench's own output, which repeats its run's log, and prints the CPU minutes of every bench at each corner and their sum. A simulator log without the line, a garbled figure, or a bench run that left no log fails it. The controller benches, the ZCD's layout fault and the logic fault run no simulator and are named as such.

Step ceilings were raised where no event needs them. Each change was compared with the committed step on the same deck (``signoff sim -j 1 signoff/sliph.toml BENCH --corner CORNER``, and debug copies of the deck that it writes run with signoff's ``.spiceinit``).

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Bench
     - Change and cost
     - Figures, committed step against the new one
   * - ``vot``
     - The transient took ``.tran 1n 8.6u``, so ngspice held every step to 1 ns (8,862 points). A 2 ns ceiling takes 158 s of CPU against 232 s at tt. The flip timer fault reruns this bench at every corner, so it is paid six times.
     - At tt, off-time 24.09 and 23.80 ns, on-time at 0.4 V 435.7 and 434.9 ns, flip timeout 3.1875 and 3.1872 us. A 0.5 ns ceiling gave 24.37 ns and 436.3 ns without signoff's ``.spiceinit``, so 1 ns is itself about 1% from the converged off-time. At slow the flip timeout moved from 3.5073 to 3.5025 us with a 10 ns ceiling, which was not kept because it moved the off-time at tt by 10%.
   * - ``zcd``
     - The 3 ms recovery run took steps of 1 us at most. A 20 us ceiling takes 72 s against 180 s for the whole deck at tt.
     - Error left after 3 ms 6.734 and 6.731 mV at tt, 22.49 and 22.49 mV at slow. The flip rings are unchanged.

Attempts that were not kept:

1. A ring of the tester deck with a 20 ns step ceiling took a third of the CPU, but moved the early values of one sample by 0.09 to 0.31% of the half period (2.33 to 2.24%, 2.47 to 2.16%, 3.55 to 3.67% at PHASE 6), against the 0.05% within which the trim search takes two codes as equal. A 50 ns ceiling moved them by up to 1.1%.
2. The ``level_latch`` bench runs nine transients at a 0.5 ns ceiling with the controller as transistor cells, and took more than 30 minutes of wall time at tt on the loaded machine. Ending each run 100 ns after the reference run's third pulse would end the runs at about 0.88 us at tt instead of 1.3 us, but at slow the first off-time ends at 0.64 us and the reference run holds no third pulse by 1.0 us, so the window would stay near 1.3 us there, and about 15% of the bench's points would be saved. It was not kept.

``signoff run signoff/sliph.toml --only faults`` runs the whole spec again as the faults' clean reference (``faults/clean-spec``), so it costs about a whole sign-off run, and a run of it that timed out after 60 minutes left its ngspice processes running after it had ended.

Both detectors in one ring
~~~~~~~~~~~~~~~~~~~~~~~~~~

A tester run rings one detector at a time, with the other detector disabled on the same tank and the same bias line, so each of its four transients carries both detectors and only one is measured. A deck with a tank for each detector rang both in one transient and halved the CPU of a run, but it moved every edge by about 0.2% of the half period, four times the 0.05% within which the search takes two codes as equal, so it was not kept. Each deck below ran alone on one core with signoff's ``.spiceinit`` on the tester decks of the six-core clean-clone run of 13ae870 (PHASE 6, TRIM 8/8).

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Deck
     - CPU of a run
     - Early values (zcp 2.0 V, zcp 4.8 V, %), tt and tt sample 1
   * - One tank, the other detector disabled (committed)
     - 14.8 s
     - 3.42173, 4.06742 and 2.32718, 3.54566
   * - Two tanks, both detectors enabled on one bias line
     - 7.3 s
     - 3.61996, 4.26866 and 2.6641, 3.66074
   * - Two tanks, a bias generator for each detector
     - 7.9 s
     - 3.19768, 3.83307

The bias line VBN feeds only gates, through the L = 4 um mirrors of each detector, so the shift is dynamic. The measured detector's switching couples onto VBN, and the other detector's mirror gates load it. With both detectors enabled on one line the edge moves 0.2% later in the ring, and with a line of its own it moves 0.22% earlier. In the product the detector that is not flipping sits disabled on the shared line, which the committed deck reproduces, so a ring costs a transient on the pair.

The matrix solver was compared on the same decks. KLU made the tester run slower (17.4 s against 14.8 s with Sparse 1.3, the same early values to five digits), and Sparse 1.3 made the convert bench at slow slower (472.8 s of analysis against 370.8 s with KLU, the deck of that run). The tester keeps Sparse 1.3 and the whole-circuit benches keep KLU.

Machine load
~~~~~~~~~~~~

A run's CPU minutes depend on how many simulations share the machine. The tester deck above took 14.8 s of CPU alone on one core, 17.2 to 17.7 s with a second copy on another core (cores 0 and 1, or 0 and 4), and 21.4 to 28.3 s with a copy on each of the eight cores. The convert bench at slow took 533.6 s of analysis in the six-core clean-clone run of 13ae870, which ran nine simulations on eight cores for most of its first hour, and 368.5 s on a machine running four simulations. The 603 CPU minutes of that run are therefore about 1.5 to 1.9 times what the same work costs on a quiet machine, and a two-core machine, which runs two simulations at once, pays about 1.17 times the cost of one simulation alone.


Energy model
------------

The real-number model (``doc/model.rst``) runs in Icarus alone. Every figure below comes from ``make model``, ``make model-sweep`` or the model run on a parameter file as named, on the tree that carries this section. No ngspice run was made for the model, and the ``system`` bench does not run it yet (open item ``model``).

Each parameter is meant to come from a printed figure of a block bench at the same corner. The typical file takes them from the clean-clone run of 13ae870 where it can.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - Parameter
     - Printed figure
     - Typical value
     - Missing
   * - ``flip_efficiency``
     - ``flip.efficiency`` (``flip`` bench at ``vflip`` 3.3)
     - 0.8968
     - The steady-state flip starts from the end level, 3.63 V at tt, 3.29 V at slow and 3.97 V at fast, and the row runs only at 2.0 and 3.3 V. A flip run from the corner's end level (``--at vflip=``) is not made.
   * - ``convert_efficiency_pct``
     - ``convert.efficiency_pct``
     - 89.73
     - Nothing. It is printed at every corner.
   * - ``end_drop_v``
     - ``level.trip_ratio_p`` times VBAT, less ``convert.v_end``
     - 0.066 V, from the convert phase that ended at 3.63 V in attempt 3 of the power row, on an earlier tree
     - ``convert.v_end`` is printed at every corner but no row keeps it, so the present tree's value is only in the run logs. The ``level`` bench has no row, so CI does not run it.
   * - ``level_ratio``
     - ``level.trip_ratio_p``
     - 1.12, the design ratio
     - The ``level`` bench is not run by CI (see above).
   * - ``quiescent_uw``
     - ``quiescent.power_uw``
     - 0.3933
     - The row is judged at tt only, and no slow or fast figure is recorded.
   * - ``lag_pct``
     - ``peak.lag_pct`` on the nominal die
     - 9.4, the 0.21 ms lag behind the 0.85 ms peak of the ``convert`` bench at tt
     - The row keeps the three-sigma lag of 20 mismatch samples at tt (14.2%), and the nominal die is run at no corner.
   * - ``rload_mohm``
     - 4 V over ``level.i_div_p_na`` for the level detector's divider
     - 77, the divider that the ``peak`` bench hangs on P
     - The two ZCDs' attenuator paths on P and the power stage leakage from P (``power.leak_na``, 3.7 nA at tt and 105 nA at fast) are not in it. No bench prints the whole DC current into P in charge mode.
   * - ``cp_nf``, ``ip_ua``, ``rp_kohm``, ``frequency_hz``
     - the transducer in ``benches/harness.spice``
     - 12, 20, 600, 224
     - Nothing.
   * - ``vbat_v``
     - the corner's battery voltage (``SIGNOFF_VDD``)
     - 3.3
     - Nothing.

The model prints energy per cycle (``energy_nj``) and power (``power_uw``). The ``system`` bench prints ``power_uw`` over its last two periods, so its energy per cycle is that figure over 224 Hz. At tt the model gives 14.99 uW against the system bench's 14.25 uW, 5.2% high. Two parameter files in ``/tmp``, not kept, changed only the battery voltage, the flip efficiency and the conversion efficiency to the slow and fast figures of the same run and kept the typical quiescent power, lag and end drop. They gave 15.56 uW against 14.74 uW at slow (5.6% high) and 13.56 uW against 11.28 uW at fast (20% high). The fast corner's quiescent power, P leakage and flip efficiency from 3.97 V are all unknown, so the cause of the gap there is not found.

The model also gives the level and source phase at which the steady state's flips land, which the ``system`` bench could start from. At tt these are 3.255 V (0.986 VBAT) and -5.1 deg, against the bench's 0.952 VBAT and -15 deg.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Icarus stopped with a syntax error at the model's ``always`` block.
     - The block was named ``solve``, which is a SystemVerilog keyword.
     - The block is named ``steady_state``.
   * - The parameter reader did not elaborate ("getc is not a string method").
     - Icarus 13 has no ``getc`` string method.
     - The reader indexes the string.
   * - The self-check called every case's state bits unknown, while they printed as 1 and 10.
     - Inside a condition, Icarus 13 gives 1 for ``$isunknown`` of a concatenation of known bits. A one-off deck showed ``$isunknown({a, b}) || $isunknown(n)`` true with every bit known, while each call alone was false.
     - The self-check compares the reduction XOR of the bits with x.
   * - The first no-conversion case (ηF 0.8, level 1.4 VBAT) had no steady state without a conversion.
     - Its closed form gives a detected level of 4.91 V, above the 4.62 V conversion level, so CP converts.
     - The case uses ηF 0.6, which gives 3.63 V.

Each change below was made to a copy of ``model/sliph_harvest.sv`` and run with the self-check, which failed every time. None is kept.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Change
     - Failed checks
   * - Energy from CP halved (a stray one half)
     - 13
   * - Lag taken before the true peak
     - 18
   * - Power made NaN
     - 11
   * - ``converts`` left unknown
     - 6
   * - Conversion when the detected level is below the conversion level
     - 48
   * - End level not stopped at VBAT
     - 9
   * - Quiescent energy added instead of taken
     - 7

``make model`` with the first change also failed as a whole, on a copy of the Makefile, the model and the test cases.

Planted quiescent power fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/vot_bat_divider_on.patch`` labels the gate of M15 in the on-time generator BAT instead of CONV_BAT. M15 connects the BAT divider (R10 to R15, about 0.9 Mohm) to the off-time amplifier, so with the slip the divider draws about 3.7 uA from the battery in every mode instead of only while an on-time or off-time runs. The model reads this as a larger ``quiescent_uw``. While the buck runs the divider is connected in either case, so the on-time and off-time should not move, which was not simulated. The ``[[fault]]`` entry rebuilds the netlists (``make -s netlists``) and expects ``spec:quiescent`` to fail. That row is judged at tt only, so the fault costs one quiescent run of about a CPU minute.

``signoff run`` was not run. Two scratch copies of the tree were made with ``git archive HEAD | tar -x -C DIR`` and ``make -s all``, and one of them was then patched with ``patch -p1`` and rebuilt with ``make -s netlists``. ``taskset -c 6 signoff sim signoff/sliph.toml quiescent --corner tt --out /tmp/fault/RUN -j 1`` was run in each, and each run took about 56 s of ngspice CPU.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Tree
     - I(BAT)
     - I(VDD), IBIAS included
     - ``power_uw``
     - Row ``quiescent``
   * - Clean
     - 7.40 nA
     - 111.79 nA
     - 0.3933
     - met
   * - Patched
     - 3668 nA
     - 111.75 nA
     - 12.473
     - missed

The slip moves ``quiescent_uw`` by 12.08 uW, about 32 times its clean value. After ``make model``, the model was run as ``vvp -n build/model/sliph_model.vvp +params=FILE`` on two copies of ``model/typical.par`` in ``/tmp``, not kept, with ``quiescent_uw`` set to 0.39331 and 12.473. The first gives 66.94 nJ a cycle (14.99 uW), as the typical file does, and the second 13.01 nJ (2.91 uW). The steady-state flips and the energy taken from CP (76.56 nJ) are the same in both, because PQ only comes off the net energy. The 2.91 uW is below the 4 uW of the ``power`` row, so the ``system`` bench should refuse the slip too, which was not run.

Attempts on the way:

1. The gate of one of the peak comparator's ten A-side input units labelled H, which gives a built-in offset about three times larger. The three-sigma lag of the ``peak`` bench (tt, 20 samples) moved only from 14.20 to 14.48%, against the row's 15%, so no row caught it.
2. Slips in the level detector, estimated from its schematic and not simulated. Its fast tail or load switch left on in charge mode would add about 50 nA from VDD (0.17 uW, counted at the battery voltage), and a BAT divider with every resistor a tenth as long would add under 75 nA (under 0.25 uW). Each would leave the row met, and all three together would reach only about 0.95 uW, so none was planted.

Controller bench around the energy model
----------------------------------------

The second controller bench (``tb/sliph_ctrl_model_tb.sv``) drives the controller from a time-domain view of the harvester (``tb/sliph_plant.sv``) instead of hand-set detector edges. The view reads ``model/typical.par`` through the model's own reader, solves the model's steady state, and takes the CP voltage between events from the model's function for Equation (3.2), anchored again at every flip and buck pulse. P minus N is one signed voltage. ``make logic`` runs this bench after the first one, on the RTL and on the mapped netlist, and the ``logic`` command bench reads ``failures`` and ``reset_unknowns`` from all four runs. A run that stops without both lines fails ``make logic``, and signoff then marks both rows as not measured (seen on a copy with the parameter file removed).

The view answers the controller's outputs as the table gives. Figures not taken from the parameter file are those of the ``vot`` bench and the sense and clamp blocks at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Behaviour in the view
   * - Source and CP
     - Equation (3.2) with the file's CP, IP, RP, Rload and frequency, taken every 1 us in the charge modes.
   * - Peak detectors
     - Blanked for 0.7 ms after the arm input rises. Each then tracks the highest voltage of its own terminal and fires the file's lag (9.4% of the half period) after it, as the model places the detection.
   * - Level detector
     - High above the file's conversion level, 1.12 VBAT. In a convert phase CP crosses the level inside an on-time, and the testbench chooses where the output then falls: in that on-time, inside the off-time, in the diode tail or in the next on-time. A fall is kept 3 ns clear of the off-time command, because the mapped latch closes a few tenths of a ns after it.
   * - Flip
     - CP follows V0 ((1 − ηF) / 2 + (1 + ηF) / 2 cos(πt / T)) from V0, where T = π √(LF CP) = 2.359 us with LF = 47 uH, so the current zero at T leaves −ηF V0. A flip held past T rings back with the same loss.
   * - ZCD
     - The output rises at T unless the testbench removes the crossing. An early output is raised at the peak, before the flip, and falls 50 ns into it.
   * - Flip timeout
     - 3.19 us. The reversed current left in LF decays through the LXF clamp at 0.5 V without moving CP, and the LXF sense reports 30 ns after it has ended.
   * - Buck pulse
     - The on-time is LB times 4 mA over Vin − VBAT, with LB = 47 uH, and at most 1.26 us. CP loses (Vin − VBAT) t² / (2 LB CP) while the high side is on. The off-time is 24 ns, the tail falls at VBAT + 0.4 V, and LXB rises 5 ns after the current zero.
   * - Clock hold and pulse former
     - A rise of 0.5 ns and a hold of 90 and 3 ns, as in the first bench.

The view counts as a failure every switch sequence that the coil currents forbid: SDMP or a high side closing while LB carries current, a flip starting while LB carries current, and SLS held past the LB current zero.

The testbench starts with CP discharged, so the first peaks stay below the conversion level and the controller only flips until a peak passes 3.696 V. It then runs converting half cycles on both sides with each of the four level falls, with a ZCD output already high at flip entry, and with a crossing removed on each side, so that the flip ends on its timeout and, after an N_FLIP, the N-side half stays kept until the LF tail has ended. Reset is then asserted in each of the six modes and in an N_FLIP that times out. The flip or pulse in progress must run to its end, and the controller must rest in P_CHARGE with every switch but SDMP and SCL open and every output known. Reset is released when P next leaves ground, so each release starts a new build-up from a low CP. These checks run throughout:

- Each mode ends on its own edge. A charge mode ends only on its peak out of reset, and converts exactly when the level was above at that peak. A convert mode ends in its flip, or under reset in its charge mode, and only once SDMP has closed. A flip ends in the other charge mode on its crossing or its timeout, after T or 3.19 us within 2 ns.
- 2 ns after every change of an output or of the mode, no switch, enable or timer is on in a mode where it must be off, and the switches and enables that the mode needs are on.
- A pulse follows only an off-time that latched the level high and a tail that ended out of reset, and each phase stops after the pulse whose off-time first latched the level low.
- No output is unknown after the power-up reset, and ``reset_unknowns`` adds the unknown outputs after each reset.
- Every sequence above must occur at least once, or the run fails.

The phase is taken from the mode register and not from ``fast``. In the mapped netlist ``fast`` gives a zero-width pulse at every flip end, as all mode bits change from P_FLIP to N_CHARGE and from N_FLIP to P_CHARGE (61 in one run, none in the RTL).

``make logic`` on the tree that carries this section gave the figures below, and ``signoff sim signoff/sliph.toml logic --out /tmp/ctrlbench/after -j 1`` met both rows in 11 s of wall time. Each run of the second bench takes about 3.8 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure of the second bench
     - RTL
     - Mapped netlist
   * - Half cycles, buck pulses and checks
     - 61, 790, 156,286
     - 61, 794, 129,872
   * - Converting half cycles on P and N, and plain ones (at start-up, after each reset and after each timeout)
     - 22 and 22, 10 and 7
     - 22 and 22, 10 and 7
   * - Timeouts on P and N
     - 1 and 2
     - 1 and 2
   * - Phases ended by a level fall in the on-time, off-time, tail and next on-time
     - 21, 13, 6, 4
     - 21, 13, 6, 4
   * - Last convert phase, detected and end level (model 4.4223 and 3.63 V)
     - 4.4333 and 3.6466 V
     - 4.4626 and 3.6513 V
   * - ``failures`` and ``reset_unknowns``
     - 0 and 0
     - 0 and 0

Each change below was made to a copy of ``rtl/sliph_ctrl.sv`` in a scratch copy of the tree and run with ``make -s ctrl`` and ``make -s logic``. None is kept. Every change but the last fails both benches on the RTL and on the mapped netlist.

.. list-table::
   :header-rows: 1
   :widths: 48 13 13 13 13

   * - Change
     - First bench, RTL
     - Second bench, RTL
     - First bench, netlist
     - Second bench, netlist
   * - The stop decision taken on the edge that ends the off-time (the planted fault)
     - 54
     - 90
     - 54
     - 90
   * - A flip that ends on the ZCD output without waiting for the arming
     - 66
     - 5
     - 66
     - 5
   * - The level latch closed as the tail starts, not as the off-time starts
     - 58
     - 27
     - 1549
     - 27
   * - No N-side keep after an N_FLIP timeout
     - 21
     - 6
     - 75
     - 309
   * - Reset clears the mode register at once in every mode
     - 2
     - 26
     - 2
     - 46
   * - The first pulse does not wait for the mode clock hold
     - 59
     - 46
     - 135
     - 393
   * - A convert under reset goes on to its flip
     - 6
     - 2
     - 6
     - 2
   * - The flip timeout ignored
     - 306
     - 52
     - 306
     - 52
   * - The LXF clamp not enabled in N_CHARGE and N_CONVERT
     - 109
     - 2921
     - 157
     - 2054
   * - The supply monitor does not clear the mode register (``reset_unknowns`` 12, 17, 34 and 34)
     - 2716
     - 872
     - 1527
     - 130
   * - The level latch left open through the peak in the charge modes
     - 0
     - 0
     - 0
     - 0

The last change is caught by neither bench. The latch only matters if the level moves between the peak and the mode clock edge 0.5 ns later, and neither bench moves it there (the first bench moves it 0.6 ns after the peak), so that is left to the flow's timing checks.

The bench does not cover the following. Timing is not judged, because the kit's functional cell models run with 0.1 ns unit delays, and setup, hold and pulse width belong to the stock flow (see Controller through the stock flow). The analog blocks are ideal apart from the figures in the table. The ZCD fires exactly at the current zero, the lag is fixed, only the typical parameter file is run, the source does not charge CP during a flip or a pulse (about 4 mV over a flip), and the reversed LF current after a timeout does not move CP. A ZCD edge inside the mode clock hold, an unknown level while the latch is closed, and the supply lost and restored are left to the first bench. A peak detector firing on a grounded node (open item ``peak_at_zero``) is not produced, because reset is released as P leaves ground. The ``pulse_race`` glitch does not occur in the committed netlist, so neither bench shows it.

The failures below were met while the bench was written, on ``make logic`` or on the bench compiled alone with the same commands.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every output stayed unknown after the power-up reset (RTL).
     - ``supply_ok`` started low at time 0, so the mode register's asynchronous clear never saw a falling edge.
     - ``supply_ok`` starts unknown and falls at 1 ns, as in the first bench.
   * - The view reported SLS held past the LB current zero at 1 ns.
     - SLS went from unknown to low at power-up, and the view took that for the end of an off-time.
     - The tail is computed only after a high side has opened.
   * - The pulse count failed in most convert phases (RTL).
     - The pulse number and the level crossing were taken in two blocks on the same SHP edge, whose order Icarus does not fix, so the crossing pulse was sometimes numbered one low.
     - One block numbers the pulse and then starts the level process.
   * - The last convert phase ended at 3.55 V against the model's 3.63 V.
     - The view's level detector fell at the model's end level in a convert phase, and the last pulse then took CP about 80 mV further. The model's end drop, measured on the ``convert`` bench, already holds that last pulse, so it was counted twice.
     - The detector trips at the conversion level in both speeds. The steady state then ends at 3.65 V.
   * - 152 failures on the mapped netlist at every flip end ("a phase ends only after an off-time that latched the level low").
     - The bench took the convert phase from ``fast``, which pulses for zero time in the mapped netlist as every mode bit changes.
     - The phase is taken from the mode register.
   * - 17 failures on the mapped netlist in the half cycles with an early ZCD output, where the flip ended at once.
     - The view raised the ZCD output in the same instant as the enable. In the mapped netlist the arming latch opened a few gate delays before it, so the controller took the edge for a crossing, as it must for an edge inside the clock hold, while the RTL saw the high output first.
     - The early output is raised at the peak, before the flip starts, as in the first bench.
   * - The change that disables the LXF clamp in N_CHARGE and N_CONVERT passed the second bench on the RTL (0 failures).
     - The mode checks only looked for outputs that must be off.
     - They also check the switches and enables that each mode needs (2921 failures with that change).

Planted logic fault
~~~~~~~~~~~~~~~~~~~

``tests/faults/stop_at_off_time_end.patch`` takes the buck's stop decision on the pulse clock edge that ends the off-time instead of the one that ends the diode tail, the words of the plan for where the buck decides. After the last pulse of each phase SDMP then closes, and the flip starts, while LB still carries the tail. The ``[[fault]]`` entry rebuilds the controller (``make -s -B ctrl``) and expects ``spec:logic_bench`` to fail. ``signoff run`` was not run. Instead the patch was applied with ``patch -p1`` to one scratch copy of the tree and not to another, and ``signoff sim signoff/sliph.toml logic --out /tmp/ctrlbench/RUN -j 1`` was run in each. The clean copy met both rows (``failures`` 0 in all four runs). The patched copy missed ``logic_bench`` with 54 failures in the first bench and 90 in the second, on the RTL and on the mapped netlist alike (in each run of the second bench, 46 SDMP closings and 44 flip starts while LB carried current), and met ``logic_reset``. Each run took 11 s of wall time.
