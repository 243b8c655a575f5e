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

The model starts from θ = 0 and VI = ηF VE and stops when VI and θ change by less than 1e-11 (in V and rad) from one half cycle to the next. It gives up after 1000 half cycles, and at the typical parameters it settles in 7. Each half cycle converts once, so the energy taken from CP in a vibration cycle is twice Equation (3.6), and the net energy and power follow Equation (3.7)::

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
     - 4.35495
   * - ``peak_v``
     - true CP peak (V)
     - 4.42351
   * - ``end_v``
     - CP voltage as the flip starts, VE or VD (V)
     - 3.56935
   * - ``start_v``
     - CP voltage after the flip, VI (V)
     - 3.18517
   * - ``flip_phase_deg``
     - source phase where the flip lands, θ, as the ``source_phase`` of a bench (deg)
     - -2.06979
   * - ``converts``
     - 1 when CP converts in the steady state
     - 1
   * - ``from_cp_nj``
     - energy taken from CP per cycle, ECP (nJ)
     - 74.7043
   * - ``energy_nj``
     - net energy into the battery per cycle, E (nJ)
     - 64.9998
   * - ``power_uw``
     - net power into the battery, P (uW)
     - 14.5599

The typical column comes from ``make model``. At 224 Hz the ``system`` bench delivered 14.62 uW at tt in the clean-clone run of 066dc0e, which is 65.26 nJ a cycle, so the model reads 0.4% low. In the same run the ``system`` bench solved the model on the parameters of its own half cycle at each corner and read 0.39, 0.07 and 1.80% from the four-period run at tt, slow and fast (row ``model_agreement``).

Running the model
-----------------

``make model`` builds the model, runs its self-check and then the typical parameters. ``make model-sweep`` prints the sweep below. To run your own parameter file after ``make model``:

.. code-block:: sh

   vvp -n build/model/sliph_model.vvp +params=FILE

Energy against conversion level and frequency
---------------------------------------------

``make model-sweep`` solves the typical parameters at conversion levels from 1.00 to 1.40 of VBAT and frequencies from 100 to 400 Hz, and prints the three tables below. A dash after a value would mark a point where CP never converts, and a star marks one where CP converts in some half cycles only. There is no dash in this range, and the stars lie at 400 Hz from 1.35 VBAT.

.. code-block:: text

   Net energy into the battery per vibration cycle (nJ)
   level / Hz      100      150      200      250      300      350      400
   1.00        180.26   114.18    79.78    58.87    44.88    34.89    27.41
   1.05        179.94   113.95    79.58    58.68    44.69    34.70    27.22
   1.10        176.48   111.41    77.37    56.60    42.67    32.69    25.20
   1.15        172.54   108.45    74.80    54.20    40.34    30.40    22.92
   1.20        168.12   105.07    71.85    51.46    37.70    27.82    20.38
   1.25        163.20   101.27    68.54    48.38    34.76    24.96    17.56
   1.30        157.79    97.05    64.85    44.97    31.51    21.81    14.48
   1.35        151.89    92.41    60.79    41.23    27.96    18.37     9.74*
   1.40        145.50    87.34    56.35    37.14    24.09    14.65     6.50*

   Net power into the battery (uW)
   level / Hz      100      150      200      250      300      350      400
   1.00         18.03    17.13    15.96    14.72    13.46    12.21    10.96
   1.05         17.99    17.09    15.92    14.67    13.41    12.15    10.89
   1.10         17.65    16.71    15.47    14.15    12.80    11.44    10.08
   1.15         17.25    16.27    14.96    13.55    12.10    10.64     9.17
   1.20         16.81    15.76    14.37    12.86    11.31     9.74     8.15
   1.25         16.32    15.19    13.71    12.10    10.43     8.73     7.03
   1.30         15.78    14.56    12.97    11.24     9.45     7.63     5.79
   1.35         15.19    13.86    12.16    10.31     8.39     6.43     3.90*
   1.40         14.55    13.10    11.27     9.29     7.23     5.13     2.60*

   CP voltage when the peak is detected (V)
   level / Hz      100      150      200      250      300      350      400
   1.00          5.30     4.67     4.30     4.07     3.90     3.77     3.68
   1.05          5.31     4.68     4.31     4.08     3.91     3.79     3.69
   1.10          5.38     4.77     4.42     4.19     4.03     3.91     3.82
   1.15          5.45     4.86     4.52     4.30     4.15     4.03     3.94
   1.20          5.53     4.96     4.63     4.41     4.26     4.15     4.07
   1.25          5.60     5.05     4.73     4.53     4.38     4.27     4.19
   1.30          5.68     5.14     4.84     4.64     4.50     4.39     4.31
   1.35          5.75     5.24     4.94     4.75     4.61     4.51     4.53*
   1.40          5.83     5.33     5.04     4.86     4.73     4.63     4.63*

Energy per cycle falls with frequency, because the open-circuit swing VP falls as ω R CP grows (5.05 V at 100 Hz, 2.35 V at 224 Hz and 1.32 V at 400 Hz). It falls with the conversion level too, since the optimum level of Equation (3.8) is 2.1 to 2.4 V over the sweep, below the battery. Note that the model does not know the buck's headroom. Below about 1.1 VBAT a pulse cannot reach its planned 4 mA peak, so the circuit would not keep the convert bench's efficiency there.

The detected level passes 5 V, the voltage rating of every node, at every level at 100 Hz, from 1.25 VBAT at 150 Hz and at 1.40 VBAT at 200 Hz. The true peak lies another 0.07 V or so above it. At the specification's 224 Hz and the design level of 1.12 VBAT it is 4.35 V.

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
