SLIPH datasheet
===============

SLIPH is a storage-less piezoelectric energy harvester macro on SKY130. It charges a 3.0 to 3.6 V battery from a cantilever transducer, and the transducer's own capacitance CP is its only input storage. One switch network grounds whichever CP terminal is negative, inverts the CP voltage through an off-chip inductor LF at each vibration peak (SSHI, synchronized switch harvesting on inductor), and forms a discontinuous-mode buck through a second inductor LB whose on-time is inversely proportional to the input minus the battery voltage. The buck converts only while CP exceeds 1.12 times the battery voltage. Every node stays between ground and 5 V, so the power devices are the kit's 5 V transistors and every gate swings between ground and a rail of 5 V at most.

You connect the transducer between P and N, LF between P and LXF, and LB between LXB and the battery. You supply a 1.8 V logic rail, a 50 nA bias current and the ZCD trim codes that the tester's trim procedure finds for your die.

Every figure below says where it comes from: the whole circuit or a block on transistors (schematic blocks, with the ZCD pair extracted from its layout, capacitance only), the ZCD's extracted layout alone, or the real-number energy model. Unless a figure names another run, it comes from the clean-clone sign-off run of commit 066dc0e on eight cores (``signoff run`` through ``.ci/run``), whose row table the README holds.

Block diagram
-------------

.. code-block:: text

                 LF 47 uH                      LB 47 uH
          +------/\/\/\------+ LXF     LXB +----/\/\/\----+ BAT
          |                  |             |              |
   P o----+----+---------+   |             |              |
          |    |  SHP    |   |             |              |
  CP      |    +--|>|----+---------+-------+-- SDMP -----+
  (trans- |    | ground  | SFLIP   |  SLS  |
  ducer)  |    | pair    |         |  to   |
   N o----+----+---------+---------+  VSS  +
               |  SHN
   peak x2   ZCD x2   level   on-time gen   clock hold + Schmitt triggers
      \________\_________\_________/____________/
                 sliph_ctrl (six modes, 61 sky130_fd_sc_hd cells)

The blocks are:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Function
   * - Ground pair
     - Two cross-coupled NMOS devices ground whichever CP terminal is negative, with no driver.
   * - SFLIP and SCL
     - The flip switch rings CP against LF for half a resonance period, and the clamp holds LXF at P between flips.
   * - SHP, SHN, SLS, SDMP
     - The buck's high sides from P and N, its low side and the LXB clamp to the battery.
   * - Peak detectors (2)
     - Fire at the CP voltage peak on each side, blanked for 0.7 ms after a flip.
   * - Zero-crossing detectors (2)
     - End each flip at the LF current zero through an RC phase shift, with a 4-bit phase bank (PHASE) and a 4-bit offset trim each (TRIM_P, TRIM_N).
   * - Level detector
     - Tells whether the high CP terminal exceeds 1.12 times the battery voltage.
   * - On-time generator
     - Times each buck on-time and off-time and the 3 us flip timeout.
   * - Controller
     - Six-mode state machine, clocked only by detector edges, on the kit's standard cells.
   * - Supply monitor
     - Holds every battery-domain driver off while the logic supply is low. It runs from the battery, and with the battery up it releases at a VDD of 1.27, 1.47 and 1.09 V at tt, slow and fast (sizing deck). With the battery not yet up these levels do not hold, so the battery must be connected before VDD rises (see Operation).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 16 18 46

   * - Pin
     - Type
     - Range
     - Function
   * - P, N
     - analog
     - 0 to 5 V
     - transducer terminals
   * - LXF
     - analog
     - -0.6 to 5 V
     - flip inductor end (LF from P)
   * - LXB
     - analog
     - -0.6 to 5 V
     - buck switching node (LB to BAT)
   * - BAT
     - supply
     - 3.0 to 3.6 V
     - battery and gate-drive supply
   * - VDD
     - supply
     - 1.60 to 1.95 V
     - controller, comparators and timing
   * - VSS
     - ground
     -
     -
   * - IBIAS
     - bias
     - 50 nA sunk
     - reference current
   * - RESET_N
     - digital input
     - VDD
     - asynchronous reset, every switch off and the controller in P_CHARGE
   * - PHASE[3:0]
     - digital input
     - VDD
     - ZCD phase bank code, shared by both detectors
   * - TRIM_P[3:0], TRIM_N[3:0]
     - digital input
     - VDD
     - ZCD offset trim codes
   * - STATE[2:0]
     - digital output
     - VDD
     - current mode, for test

Operation
---------

Six modes repeat once per vibration period, and each ends on one detector edge. The controller has no clock. Only the edge that the current mode expects can advance it.

.. list-table::
   :header-rows: 1
   :widths: 16 10 30 44

   * - Mode
     - STATE
     - Ends on
     - What the network does
   * - P_CHARGE
     - 000
     - peak on P
     - N is grounded and the source charges P.
   * - P_CONVERT
     - 001
     - an off-time that ends with P below the conversion level
     - Buck pulses from P, N grounded.
   * - P_FLIP
     - 011
     - the P-side ZCD edge, or the 3 us timeout
     - LF rings CP through SFLIP, so P falls and N rises.
   * - N_CHARGE
     - 100
     - peak on N
     - P is grounded and the source charges N.
   * - N_CONVERT
     - 101
     - as P_CONVERT
     - Buck pulses from N, P grounded.
   * - N_FLIP
     - 111
     - the N-side ZCD edge, or the 3 us timeout
     - LF rings CP back.

At a peak the controller converts if the CP voltage exceeds the conversion level, and flips directly otherwise. In a convert phase the pulses peak at 1.8 to 4.8 mA in LB, 2.2 to 3.7 mA on average in a phase, lowest at fast and highest at slow (read from the LB current tables of the ``convert`` bench and of the ``system`` bench's half cycle at every corner), and the controller decides at the end of every off-time whether to start another, so a phase never ends inside a pulse. RESET_N never opens a switch that carries inductor current.

Connect the battery before VDD rises, because the supply monitor that holds the battery-domain drivers off runs from the battery, and connect it while the transducer is at rest with CP discharged. A power-up that breaks either rule fails, because LXB and LXF can then leave the 0 to 5 V range.

You trim the ZCDs once per die. Ring a known LC tank (47 uH, 12 nF) through both detectors at 2.0 and 4.8 V, pick the PHASE code that puts the amplitude-independent part of the edge 4% of the half period before the current zero, then pick TRIM_P and TRIM_N at that PHASE. ``scripts/trim.tcl`` does exactly this on the simulated die, and every bench that flips runs it first at 27 C on its corner's process, with VDD at that corner's logic supply (1.80, 1.60 and 1.95 V at tt, slow and fast). The tester's circuit holds only the two ZCDs, the ground pair and the bias, which all run from VDD, so the battery voltage plays no part in the trim.

Electrical characteristics
--------------------------

The corners are typical (tt process, battery 3.3 V, VDD 1.8 V, 27 C), slow (ss, 3.0 V, 1.6 V, -20 C, high resistors and capacitors) and fast (ff, 3.6 V, 1.95 V, 70 C, low resistors and capacitors). The transducer is CP 12 nF, IP 20 uA and RP 600 kOhm at 224 Hz, and both inductors are 47 uH with 1 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 40 14 11 11 11 13

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Unit
   * - Net power into the battery, last two of four periods (whole circuit)
     - at least 4
     - 14.62
     - 15.75
     - 11.41
     - uW
   * - Flip efficiency from 2.0 V
     - at least 0.70
     - 0.922
     - 0.910
     - 0.922
     -
   * - Flip efficiency from 3.3 V
     - at least 0.70
     - 0.897
     - 0.881
     - 0.907
     -
   * - Conversion efficiency of one convert phase
     - at least 70
     - 89.6
     - 91.8
     - 84.4
     - %
   * - ZCD timing error after trim, 3 sigma of 20 mismatch samples (tester ring)
     - at most 10
     - 5.40
     -
     -
     - % of half resonance period
   * - ZCD timing error in the whole circuit, worst flip after a convert phase, nominal die plus the 3 sigma spread of the trim
     - at most 10
     - 5.21
     - 6.93
     - 5.06
     - % of half resonance period
   * - ZCD timing error untrimmed (PHASE 5, TRIM 8), 3 sigma of 20 samples
     - at most 10 (stretch)
     - 5.89
     -
     -
     - % of half resonance period
   * - Peak detector lag, 3 sigma of 20 samples
     - at most 15
     - 14.2
     -
     -
     - % of half vibration period
   * - Quiescent power in charge mode, every supply
     - at most 1
     - 0.393
     -
     -
     - uW
   * - On-time loop phase margin
     - at least 45
     - 65.8
     - 65.2
     - 66.9
     - deg
   * - Highest node over the four-period run
     - at most 5.0
     - 4.43
     - 4.17
     - 4.67
     - V
   * - Lowest node over the four-period run
     - at least -0.7
     - -0.31
     - -0.37
     - -0.26
     - V
   * - Flip timeout
     - at least 2.4
     - 3.19
     - 3.51
     - 2.90
     - us
   * - ZCD comparator delay (extracted layout alone)
     - at most 60
     - 39.4
     - 46.8
     - 25.9
     - ns

The ZCD rows come from different benches. The tester ring (``trim`` bench) judges the trimmed die alone. The whole-circuit figure is the ``system`` bench's worst edge over the flips that follow a convert phase, in its half cycle and its four-period run, with the corner's trimmed codes. The nominal die's worst edge there is 4.12, 5.84 and 3.96% early at tt, slow and fast, and the 1.09% added for mismatch is how far the trim bench's three-sigma die lies beyond the nominal die at tt. No whole-circuit run was made under mismatch, and the mismatch spread at slow and fast was not simulated.

The system bench also runs the real-number model on parameters from its own half-cycle block run and compares it with the transistors on energy per cycle. The model read 0.39, 0.07 and 1.80% from the four-period run at tt, slow and fast, against at most 10%. After the stock flow the controller routes with no violation and keeps 0.907 ns of slack at the slow Liberty corner and 0.301 ns at the fast one with a 5% derate (``make flow``). The README lists every row of the sign-off at each corner.

Typical curves
--------------

.. figure:: datasheet_energy.png

   Net energy into the battery per vibration cycle against the conversion level, at seven vibration frequencies, from the real-number model at its typical parameters (``make model-sweep``, drawn by ``make plots``). The typical parameters come from the ``system`` bench's half-cycle block run at tt (``model/typical.par``) of the same run as the star. At the highest levels and frequencies CP skips some conversions (``make model-sweep`` marks them). The star is the whole circuit on transistors at tt, 224 Hz and a level of 1.12 (the ``system`` bench's power over 224 Hz, clean-clone run of 066dc0e).

.. figure:: datasheet_zcd_error.png

   Worst ZCD edge error of each of the 20 mismatch samples of the ``trim`` bench at tt, untrimmed and after the tester's trim, with the ZCD extracted from its layout (clean-clone run of 066dc0e, drawn by ``make plots``). The untrimmed die runs at PHASE 5 and TRIM 8.

.. figure:: datasheet_flip.png

   A P_FLIP at tt from 3.19 V (the case named vflip 3.3): P, N and LXF, and the LF current, from the ``flip`` bench on transistors with the ZCD extracted (clean-clone run of 066dc0e, drawn by ``make plots`` from that bench's ``flip.dat``). The flip ends at the ZCD edge just before the current zero, and the remaining current reaches N through the body diode.

.. figure:: datasheet_convert.png

   One P_CONVERT at tt (clean-clone run of 066dc0e): P falls toward the end level in buck pulses of 2.3 to 3.8 mA peak in LB, each starting from zero current, from the ``convert`` bench on transistors (drawn by ``make plots`` from that bench's ``convert.dat``).

.. figure:: zcd_layout.png

   Layout of the ZCD pair with its phase bank, 446 by 472 um (``make picture``).

Not drawn yet: the power against battery voltage at each corner, which needs a four-period whole-circuit run at each battery voltage and corner, outside CI, and a second transistor point on the model's curve. Both stand in the open items (``datasheet``).
