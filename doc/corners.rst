Crossings of the operating ranges
=================================

The sign-off corners tie the process to its own supply and temperature: slow is ss at -20 C with a 3.0 V battery, a 1.6 V logic supply and high resistors and capacitors, and fast is ff at 70 C with 3.6 V, 1.95 V and low resistors and capacitors. The specification's ranges also allow the crossings of those settings. The shortest bench of each block was run once at three crossings, outside CI, on schematic netlists (the ZCD extracted). The slow corner is already the slow and cold case at 3.0 V, so it is not repeated. These runs were made before the ZCD's M became a compensated divider (066dc0e), and the ZCD and flip benches at the crossings were not run again since, so their ZCD figures are those of the earlier divider.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 20

   * - Crossing
     - Process
     - Battery
     - Logic supply
     - Temperature
     - Resistors and capacitors
   * - ``fast_low``: fast and hot at the low supplies
     - ff
     - 3.0 V
     - 1.6 V
     - 70 C
     - low
   * - ``slow_fast_rc``: slow transistors, fast passives
     - ss
     - 3.0 V
     - 1.6 V
     - -20 C
     - low
   * - ``fast_slow_rc``: fast transistors, slow passives
     - ff
     - 3.6 V
     - 1.95 V
     - 70 C
     - high

The corners are defined in ``signoff/crossings/sliph_crossings.toml``, which includes the sign-off configuration, so every row of the project is judged there too. ``make crossings`` runs the benches below at the three crossings, two at a time, and collects the logs in ``build/crossings``. One bench at one crossing is:

.. code-block:: sh

   signoff sim -j 1 signoff/crossings/sliph_crossings.toml peak --corner slow_fast_rc

The flip bench runs the tester's trim first, as in sign-off, so the trim itself is judged at every crossing through it.

Results
-------

Each figure comes from one run of the command above on the tree that carries this file, except where a row names an earlier run. The peak bench runs 20 mismatch samples and gives the three-sigma lag.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Figure (bench)
     - fast_low
     - slow_fast_rc
     - fast_slow_rc
     - Outcome
   * - Peak lag, 3 sigma of 20 (``peak``)
     - 13.9%
     - 14.5%
     - 12.9% (worst sample)
     - met; the slow_fast_rc case failed first, see below
   * - Blanking time, range of 20 samples (``peak``)
     - 0.44 to 0.54 ms
     - 0.48 to 0.61 ms
     - 0.66 to 0.80 ms
     - below the planned 0.5 ms at fast_low, but no sample fired before the true peak
   * - Level trip over VBAT (``level``)
     - 1.1218
     - 1.1216
     - 1.1217
     - met (1.12 planned)
   * - Level detector current below and above the trip (``level``)
     - 13.0 and 18.6 nA
     - 12.7 and 18.0 nA
     - 12.2 and 17.8 nA
     - within the 20 nA budget
   * - ZCD error left 3 ms after 0.9 V of wrong charge (``zcd``)
     - 2.6 mV
     - 1.3 mV
     - 21.2 mV
     - met (row ``zcd_dc_recovery``, 30 mV)
   * - On-time error at 0.35 V of headroom (``vot``)
     - 36% short
     - 34% short
     - not measured
     - open item ``vot_fast``; at fast_slow_rc the floor on-time passes the bench's window (open item ``vot_floor``)
   * - Flip timeout (``vot``)
     - 2.13 us, 2.39 us after the fix
     - 2.41 us before the fix
     - not measured
     - mended, see below, and kept as row ``flip_timeout_min``
   * - On-time loop phase margin (``vot_loop``)
     - 67.4 deg
     - 69.3 deg
     - 65.3 deg
     - met (45 deg)
   * - Mode clock hold (``clock_hold``)
     - 103 ns
     - 142 ns
     - 76 ns
     - holds; the bench's idle figure is taken 200 ns after the last pulse and is not a settled current
   * - Dead time, SHP open to SLS closed (``deadtime``)
     - 6.6 ns
     - 10.6 ns
     - 4.8 ns
     - positive everywhere
   * - Flip ratio of the power stage alone (``power``)
     - 0.881
     - 0.882
     - 0.907
     - leakage from P with every switch off is 105 nA at fast_low, as at the fast corner
   * - Flip, tester's trim first (``flip``)
     - trim fails
     - trim fails
     - 0.923 from 2.0 V, 0.908 from 3.3 V (PHASE 2)
     - open item ``crossing_trim``
   * - Conversion efficiency (``convert``)
     - 84.0%, 50 pulses
     - 85.1%, 44 pulses
     - 91.6%, 11 pulses
     - met (70%); the lowest node is -0.25 to -0.33 V; the short on-time at ff and at low resistors (open item ``vot_fast``) doubles the pulse count

Failures met at the crossings
-----------------------------

Blanking at slow_fast_rc
   In one of the 20 samples the blanking ended after 46 us and the detector fired 75 us after the flip. Gear integration at ngspice's default truncation tolerance of 7 accepted a 2 us step in which the timer node jumped 1 V while the bias was still starting. The same sample blanks for 0.61 ms with 1 us steps or with a tolerance of 1. The peak bench now runs at ``trtol=1``, as the whole-circuit benches do, and the lag at tt is unchanged at 14.2%. Later the blanking latch was fed from the timer current (design notes, Whole-circuit run time). With that repair a run of the peak bench at this crossing with the tolerance set back to 7, not kept, blanked for 0.48 to 0.62 ms in every sample, with a lag of 14.46%.

Flip timeout at fast_low
   The timer discharges its capacitor from VDD to a Schmitt threshold with a fixed 100 nA, so its time follows VDD. At ff, 70 C and 1.6 V it fired after 2.13 us, before a flip ends at its zero crossing (about 2.2 us). The timer capacitor is now 13% larger, which gives 2.39 us there, 2.90 us at fast, 3.19 us at tt and 3.51 us at slow. The row ``flip_timeout_min`` holds it above 2.4 us at the sign-off corners.

Trim at fast_low and slow_fast_rc
   The tester's trim at 27 C found no PHASE code. At fast_low the edge depends strongly on amplitude (8.7% early at 2.0 V and 15.0% at 4.8 V at mid codes), so its amplitude-independent part extrapolates to 19.5% and code 15 still leaves 4.6% against the 4% target. At slow_fast_rc code 15 leaves 6.6%, and code 15 gave earlier edges than code 14, so the bank is not monotonic there. Both stand in the open item ``crossing_trim``.
