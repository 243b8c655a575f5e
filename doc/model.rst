Energy model
============

The real-number model in ``model/`` gives the energy that SLIPH delivers into the battery in each vibration cycle, at the conversion level and vibration frequency you choose. It follows the capacitor-free analysis of "Design of an Efficient Capacitor-Free Piezoelectric Energy Harvesting PMIC", Chapter 3, Section 3.1.2, with one change. The thesis flips CP at the source current zero, while the circuit flips where its peak detector fires, so the model solves for the source phase of the flip. It is SystemVerilog with real ports (``sliph_harvest``) and runs in Icarus (``iverilog -g2012``).

In each half cycle the transducer charges CP from the level that the last flip left. The peak detector fires a fixed fraction of the half period after the true peak. If CP is then above the conversion level, the buck takes it down to the end level, and the flip inverts what is left. The model repeats half cycles until two flips in a row land at the same level and source phase, and reports that steady state.

Equations
---------

The source current is IP sin φ, with φ = ωt. CP sees RP in parallel with the DC load on the high terminal, R = RP Rload / (RP + Rload). After a flip at phase θ that leaves CP at VI, Equation (3.2) reads::

   V(φ) = a sin φ + b cos φ + (VI − a sin θ − b cos θ) exp(−(φ − θ) / (ω R CP))

   a = IP R / (1 + (ω R CP)²)        b = −ω R CP a

The thesis takes θ = 0 and the next flip at φ = π, which gives Equations (3.4) and (3.5), VF = VP/2 + (VI + VP/2) ηRC with VP = −2b and ηRC = exp(−π / (ω R CP)). The model finds the flip instead:

1. The true peak φpk is the first phase after θ where dV/dφ falls through zero. The dip right after a flip that lands before the current zero is passed over.
2. The detector fires at φdet = φpk + λπ, where λ is the peak lag as a fraction of the half period. CP is then at VD = V(φdet).
3. CP converts when VD exceeds VR = k VBAT. The conversion ends at VE = max(VR − ΔVE, VBAT), because a buck cannot take CP below the battery.
4. The flip leaves VI = ηF VE after a conversion and ηF VD without one.
5. The next half cycle starts at θ = φdet − π.

The model starts from θ = 0 and VI = ηF VE and stops when VI and θ change by less than 1e-11 (in V and rad) from one half cycle to the next. It gives up after 1000 half cycles, and at the typical parameters it settles in 8. Each half cycle converts once, so the energy taken from CP in a vibration cycle is twice Equation (3.6), and the net energy and power follow Equation (3.7)::

   ECP = CP (VD² − VE²)          zero when CP does not convert
   E   = ηC ECP − PQ / f
   P   = E f

The quiescent power PQ is drawn over the whole cycle. The convert phase draws its own supply power inside ηC, as in the ``convert`` bench, and its few microseconds are not taken out of PQ.

Parameters
----------

You give the parameters in a file, one name and one number a line, with ``#`` starting a comment. The unit is part of the name. Every parameter must appear exactly once and within its range, or the model stops with an error that names the file and line. ``model/typical.par`` holds the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 24 30 14 12

   * - Name
     - Meaning
     - Range
     - Typical
   * - ``cp_nf``
     - transducer capacitance CP (nF)
     - above 0
     - 12
   * - ``ip_ua``
     - transducer current amplitude IP (uA)
     - above 0
     - 20
   * - ``rp_kohm``
     - transducer resistance RP (kohm)
     - above 0
     - 600
   * - ``rload_mohm``
     - DC load on the high terminal, Rload (Mohm)
     - above 0
     - 77
   * - ``frequency_hz``
     - vibration frequency f (Hz)
     - above 0
     - 224
   * - ``vbat_v``
     - battery voltage VBAT (V)
     - above 0 to 10
     - 3.3
   * - ``level_ratio``
     - conversion level over the battery voltage, k
     - 1 to 2
     - 1.12
   * - ``flip_efficiency``
     - CP voltage after the flip over the voltage before it, ηF
     - above 0 to 1
     - 0.8968
   * - ``convert_efficiency_pct``
     - energy into the battery over energy taken from CP in one convert phase, ηC (%)
     - above 0 to 100
     - 89.73
   * - ``end_drop_v``
     - conversion level minus the level where the conversion ends, ΔVE (V)
     - 0 to 10
     - 0.066
   * - ``quiescent_uw``
     - charge-mode power charged to the battery, PQ (uW)
     - 0 to 1000
     - 0.3933
   * - ``lag_pct``
     - peak detector edge after the true peak, λ (% of the half period)
     - 0 to 50
     - 9.4

The design notes (Energy model) give the bench figure behind each typical value and the figures that no bench prints yet.

Figures
-------

The model prints its figures in the form the sign-off reads (``name = value``), per vibration cycle and in the units of the ``system`` bench.

.. list-table::
   :header-rows: 1
   :widths: 22 60 18

   * - Figure
     - Meaning
     - Typical
   * - ``detect_v``
     - CP voltage when the peak detector fires, VD (V)
     - 4.4223
   * - ``peak_v``
     - true CP peak (V)
     - 4.47123
   * - ``end_v``
     - CP voltage as the flip starts, VE or VD (V)
     - 3.63
   * - ``start_v``
     - CP voltage after the flip, VI (V)
     - 3.25538
   * - ``flip_phase_deg``
     - source phase where the flip lands, θ, as the ``source_phase`` of a bench (deg)
     - -5.1356
   * - ``converts``
     - 1 when CP converts in the steady state
     - 1
   * - ``from_cp_nj``
     - energy taken from CP per cycle, ECP (nJ)
     - 76.5581
   * - ``energy_nj``
     - net energy into the battery per cycle, E (nJ)
     - 66.9398
   * - ``power_uw``
     - net power into the battery, P (uW)
     - 14.9945

The typical column comes from ``make model``. At 224 Hz the ``system`` bench delivered 14.25 uW at tt in the clean-clone run of 13ae870, which is 63.6 nJ a cycle, so the model reads 5.2% high. That bench measures its last two periods after a start at 0.952 VBAT and -15 deg, while the model's steady state starts at 0.986 VBAT and -5.1 deg, so this is not yet the comparison that the model agreement row will make.

Running the model
-----------------

``make model`` builds the model, runs its self-check and then the typical parameters. ``make model-sweep`` prints the sweep below. To run your own parameter file after ``make model``:

.. code-block:: sh

   vvp -n build/model/sliph_model.vvp +params=FILE

Energy against conversion level and frequency
---------------------------------------------

``make model-sweep`` solves the typical parameters at conversion levels from 1.00 to 1.40 of VBAT and frequencies from 100 to 400 Hz, and prints the three tables below. A dash after a value would mark a point where CP does not convert, and there is none in this range.

.. code-block:: text

   Net energy into the battery per vibration cycle (nJ)
   level / Hz      100      150      200      250      300      350      400
   1.00        186.06   118.07    82.82    61.44    47.14    36.94    29.30
   1.05        184.09   116.64    81.59    60.28    46.02    35.82    28.18
   1.10        180.40   113.92    79.24    58.09    43.90    33.73    26.10
   1.15        176.22   110.78    76.53    55.57    41.48    31.36    23.76
   1.20        171.56   107.22    73.44    52.72    38.75    28.71    21.15
   1.25        166.40   103.23    69.98    49.53    35.71    25.77    18.27
   1.30        160.75    98.82    66.14    46.00    32.37    22.54    15.12
   1.35        154.60    93.99    61.93    42.13    28.71    19.02    11.70
   1.40        147.96    88.72    57.34    37.92    24.74    15.22     8.01

   Net power into the battery (uW)
   level / Hz      100      150      200      250      300      350      400
   1.00         18.61    17.71    16.56    15.36    14.14    12.93    11.72
   1.05         18.41    17.50    16.32    15.07    13.81    12.54    11.27
   1.10         18.04    17.09    15.85    14.52    13.17    11.81    10.44
   1.15         17.62    16.62    15.31    13.89    12.44    10.98     9.50
   1.20         17.16    16.08    14.69    13.18    11.62    10.05     8.46
   1.25         16.64    15.49    14.00    12.38    10.71     9.02     7.31
   1.30         16.07    14.82    13.23    11.50     9.71     7.89     6.05
   1.35         15.46    14.10    12.39    10.53     8.61     6.66     4.68
   1.40         14.80    13.31    11.47     9.48     7.42     5.33     3.20

   CP voltage when the peak is detected (V)
   level / Hz      100      150      200      250      300      350      400
   1.00          5.34     4.70     4.33     4.09     3.92     3.80     3.70
   1.05          5.39     4.76     4.39     4.16     3.99     3.87     3.78
   1.10          5.46     4.85     4.50     4.27     4.11     3.99     3.90
   1.15          5.54     4.94     4.60     4.38     4.23     4.11     4.03
   1.20          5.61     5.04     4.71     4.50     4.35     4.23     4.15
   1.25          5.68     5.13     4.81     4.61     4.46     4.36     4.27
   1.30          5.76     5.22     4.92     4.72     4.58     4.48     4.40
   1.35          5.83     5.31     5.02     4.83     4.70     4.60     4.52
   1.40          5.90     5.41     5.12     4.94     4.81     4.72     4.64

Energy per cycle falls with frequency, because the open-circuit swing VP falls as ω R CP grows (5.05 V at 100 Hz, 2.35 V at 224 Hz and 1.32 V at 400 Hz). It falls with the conversion level too, since the optimum level of Equation (3.8) is 2.1 to 2.4 V over the sweep, below the battery. Note that the model does not know the buck's headroom. Below about 1.1 VBAT a pulse cannot reach its 4 mA peak, so the circuit would not keep the convert bench's efficiency there.

The detected level passes 5 V, the voltage rating of every node, at every level at 100 Hz, from 1.20 VBAT at 150 Hz and from 1.35 VBAT at 200 Hz. The true peak lies another 0.05 V or so above it. At the specification's 224 Hz and the design level of 1.12 VBAT it is 4.42 V.

Self-check
----------

The self-check (``model/sliph_harvest_tb.sv``) compares every figure of five cases with values worked out by hand, to a relative 1e-9, and fails on a wrong value, a NaN or infinity, an unknown state bit, or a steady state that was not reached. It then loads ``model/typical.par``, which must pass, and seven parameter files in ``tests/cases/`` that must each be refused (a missing file, a unit glued to a value, a missing name, a misspelt name, a name given twice, a value out of range and ``nan``).

In every converting case the flip leaves the fixed level VI = ηF VE, and the peak condition dV/dφ = 0 at φdet − λπ then reduces to one equation in θ::

   α sin θ + β cos θ = g VI
   g = exp(−(π − λπ) / (ω R CP)) / (ω R CP)
   α = b cos λπ − a sin λπ + g a
   β = g b − a cos λπ − b sin λπ

Its root with a maximum at φpk gives θ, and VD = −(a sin θ + b cos θ)(1 + ηRC) + VI ηRC. Without a conversion, VI = ηF VD, so VD = −(a sin θ + b cos θ) h with h = (1 + ηRC) / (1 − ηF ηRC), and the same steps with g replaced by g (ηF h + 1) and VI by zero give tan θ = −β/α.

.. list-table::
   :header-rows: 1
   :widths: 18 42 10 10 10 10

   * - Case
     - Parameters
     - VD (V)
     - θ (deg)
     - E (nJ)
     - P (uW)
   * - lossless
     - RP 750 kohm with Rload 3 Mohm (600 kohm), k 1.12, ηF 1, ηC 100%, ΔVE 0, PQ 0, λ 0
     - 4.66193
     - -22.861
     - 96.8785
     - 21.7008
   * - factor of 2
     - the lossless case with CP 24 nF, IP 40 uA and 300 kohm, so every voltage stays and the energy doubles exactly
     - 4.66193
     - -22.861
     - 193.757
     - 43.4016
   * - lossy
     - RP 600 kohm with 60 Mohm, k 1.12, ηF 0.9, ηC 90%, ΔVE 0.05 V, PQ 0.4 uW, λ 10%
     - 4.43848
     - -4.224
     - 67.4078
     - 15.0993
   * - no conversion
     - as lossy, with k 1.4, ηF 0.6, PQ 0.5 uW and λ 5%, so VD stays below VR = 4.62 V
     - 3.62872
     - -8.854
     - -2.23214
     - -0.5
   * - end at the battery
     - as lossy, with k 1.0, so VE stops at VBAT
     - 4.20928
     - -3.037
     - 71.9568
     - 16.1183

Every case runs at 224 Hz with VBAT 3.3 V. For comparison, the thesis's Equation (3.7) with the flip at the current zero gives 23.8 uW for the lossless case. Flipping at the true peak instead costs 2.1 uW, because the next half cycle starts while the source current still flows the old way. A detector lag wins part of that back. At the typical parameters the model gives 13.38 uW with no lag, 14.99 uW at 9.4% and 14.46 uW at 14.2% (the three-sigma lag of the ``peak`` row).

Limits of the model
-------------------

The model leaves out the time that each flip and convert phase takes (about 10 us of a 2.23 ms half period), and the charge that the source adds meanwhile. It holds ηF, ηC and ΔVE at their bench values at every level and frequency, although the flip loses more from a higher level, and each buck pulse takes a larger step from CP when Vin − VBAT is small. It holds the lag as a fixed fraction of the half period, which is what an offset-limited detector gives, while the comparator's own delay would take a larger fraction at higher frequencies. Rload stands for every DC path from the high terminal, and the typical file holds only the level detector's divider.
