# SLIPH

SLIPH is a storage-less piezoelectric harvester macro on SKY130. It charges a 3.0 to 3.6 V battery from a cantilever transducer with the transducer capacitance CP as the only input storage. One switch network grounds whichever CP terminal is negative, flips CP through an off-chip inductor LF (SSHI), and forms a DCM buck through a second inductor LB whose on-time is inversely proportional to Vin minus VBAT. The buck converts only while CP exceeds 1.12 times the battery voltage. Every node stays between ground and 5 V, so the power devices are g5v0d10v5 and all gates swing between ground and a rail of 5 V at most.

```
                 LF 47 uH                      LB 47 uH
          +------/\/\/\------+ LXF     LXB +----/\/\/\----+ BAT (3.0 to 3.6 V)
          |                  |             |              |
   P o----+----+---------+   |             |              |
          |    |  SHP    |   |             |              |
  CP 12nF |    +--|>|----+---------+-------+-- SDMP -----+
  (trans- |    | ground  | SFLIP   |  SLS  |
  ducer)  |    | pair    |         |  to   |
   N o----+----+---------+---------+  VSS  +
               |  SHN
   peak x2   ZCD x2   level   on-time gen   clock hold + Schmitt triggers
      \________\_________\_________/____________/
                 sliph_ctrl (six modes, 48 sky130_fd_sc_hd cells)
```

The controller runs six modes per vibration period: P_CHARGE, P_CONVERT, P_FLIP, N_CHARGE, N_CONVERT and N_FLIP. Each mode ends on one detector edge. A peak detector is blanked for 0.7 ms after each flip, a zero-crossing detector (ZCD) ends each flip at the LF current zero, a level detector decides whether to convert, and the on-time generator times each buck pulse and the 3 us flip timeout.

## Results

Every figure below comes from schematic netlists (no block is drawn yet) at the typical corner (tt, 3.3 V battery, 1.8 V logic, 27 C) unless a corner is named. The sign-off figures come from the clean-clone `make test` runs of 2026-12-20 (`signoff run signoff/sliph.toml`, folder `build/signoff/sliph/spec`). The block figures come from `signoff sim signoff/sliph.toml BENCH --corner CORNER` runs of the same day.

| Figure | Value | Run |
|---|---|---|
| Power into the battery | -0.29 uW: the cycle stops after the first N-side peak (see Status) | `system` deck run by ngspice alone to its end (74 min), outside the sign-off's 30-minute bound |
| Highest node in that run | LXB at 6.57 V during the first P_CONVERT, with 2.59 mA of reverse LB current | same run |
| Flip efficiency, whole macro, from 3.19 V | 0.898 (slow, from 3.20 V: 0.855) | `make test`, bench `flip`, vflip 3.3 |
| Flip efficiency, whole macro, from 2.0 V and at fast | no flip completed within the run | `make test`, bench `flip` |
| Highest LXF during and after a P_FLIP | 3.85 V | `make test`, bench `flip`, vflip 3.3 |
| Conversion efficiency of one convert phase | 89.6% (slow 88.5%, fast 84.2%) | `make test`, bench `convert` |
| Energy taken from CP in that phase | 30.9 nJ, from 4.28 V to 3.63 V in 1.82 us | `make test`, bench `convert` |
| Most negative and highest LB current in that phase | -0.01 mA and 6.6 mA | `make test`, bench `convert` |
| Quiescent power in charge mode | 0.357 uW | `make test`, bench `quiescent` |
| Peak-detection lag, 3 sigma of 20 mismatch samples | 14.2% of the half period (mean 11.4%, worst sample 13.2%) | `make test`, bench `peak` |
| ZCD error after trim, 3 sigma of 20 mismatch samples | 4.78% of the half resonance period (PHASE 8, TRIM codes 8 to 13) | `signoff sim signoff/sliph.toml trim --corner tt --samples 20` |
| ZCD error at mid codes, 3 sigma of 20 samples | 4.73% | same run |
| On-time generator loop phase margin | 77.9 deg (slow 84.0, fast 75.6) | `make test`, bench `vot_loop` |
| Flip efficiency, power stage alone, timed flip from 3.3 V | 0.897, with 74 pJ of gate energy a buck pulse and 3.7 nA off-state leakage at 4.8 V | `signoff sim signoff/sliph.toml power --corner tt` |
| Controller bench failures, RTL and mapped netlist | 0 of 7,611 and 0 of 7,679 checks | `make logic` |

## Tools

You need the machine's EDA tools: ngspice, xschem, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, and the SKY130 PDK under `PDK_ROOT`. Sign-off uses the project's `signoff` command, which judges every bench against the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make system` | builds the netlists and runs the whole-circuit bench at typical, printing power, the highest node voltage and the most negative LB current |
| `make test` | builds everything from source, runs the Tcl tests, then `signoff run` on every configuration in `signoff/`, and prints the open items |
| `make logic` | runs the controller's self-checking bench on the RTL and on the mapped netlist |
| `signoff sim signoff/sliph.toml BENCH --corner tt` | runs one bench at one corner |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics, one block a file |
| `spice/` | the power stage and the top, hand-written SPICE above the leaves |
| `rtl/`, `synth/`, `tb/` | the controller in SystemVerilog, its Yosys script and its testbench |
| `scripts/` | the controller netlist writer, the waveform and energy integration, the trim procedure |
| `benches/` | ngspice benches |
| `tests/` | tcltest cases, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copied specification limits and the open items |
| `doc/` | the design review table and the design notes |
