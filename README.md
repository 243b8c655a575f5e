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
                 sliph_ctrl (six modes, 57 sky130_fd_sc_hd cells)
```

The controller runs six modes per vibration period: P_CHARGE, P_CONVERT, P_FLIP, N_CHARGE, N_CONVERT and N_FLIP. Each mode ends on one detector edge. A peak detector is blanked for 0.7 ms after each flip, a zero-crossing detector (ZCD) ends each flip at the LF current zero, a level detector decides whether to convert, and the on-time generator times each buck pulse and the 3 us flip timeout.

## Results

The figures below come from one clean-clone run of `.ci/run` (`make test`, so `signoff run signoff/sliph.toml`) on the tree before the last commit, which took 70 minutes of wall time on 8 cores and ended SIGNOFF FAIL for one reason only: the `zcd_dc_recovery` row lacked the written reason that a row on a bench without the battery supply needs, which the last commit adds. That run was not repeated, so CI has not yet passed on this tree. The ZCD's own configuration (`signoff/zcd.toml`) ends SIGNOFF PASS in a separate run. The sign-off report is in `build/signoff/sliph/spec`, and the figures that the row table does not hold are read from that run's logs under the same folder. The whole-circuit benches run the controller's mapped netlist event-driven (d_cosim with Icarus and the kit's functional cell models) and every analog block as transistors. The quiescent, level latch and supply-ramp benches run the controller as the kit's transistor cells. The ZCD is simulated as extracted from its layout (capacitance only) in every bench, and every other block as its schematic. Benches that flip first run the tester's trim at 27 C on the corner's process. Corners: tt (3.3 V battery, 1.8 V logic, 27 C), slow (ss, 3.0 V, 1.6 V, -20 C) and fast (ff, 3.6 V, 1.95 V, 70 C).

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Power into the battery, last two of four periods | 14.2 uW | 14.9 uW | 11.2 uW | `system` |
| Flips and convert phases in the measured window | 4 and 4 | 4 and 4 | 4 and 4 | `system` |
| CPU time of the four-period run | 54.2 min | 43.6 min | 67.4 min | `system` |
| PHASE code from the tester's trim | 7 | 4 | 14 | `system` |
| Highest and lowest node (P, N, LXF, LXB, switch common sources) | -0.73 to 4.73 V | -0.80 to 4.79 V | -0.64 to 4.89 V | `system` |
| Flip efficiency from 2.0 V | 0.921 | 0.908 | 0.924 | `flip`, vflip 2.0 |
| Flip efficiency from 3.3 V | 0.896 | 0.880 | 0.909 | `flip`, vflip 3.3 |
| Conversion efficiency of one convert phase | 90.0% | 91.7% | 84.1% | `convert` |
| Pulses in that phase | 22 | 14 | 38 | `convert` |
| Largest LB current as a pulse starts, and the last pulse's peak | 0.39 and 2.62 mA | 0.34 and 3.10 mA | 0.43 and 2.16 mA | `convert` |
| Least dead time between SLS and the high side | 6.3 ns | 13.5 ns | 3.8 ns | `convert` |
| Lowest node in the convert bench | -0.31 V | -0.36 V | -0.25 V | `convert` |
| Quiescent power in charge mode | 0.339 uW | | | `quiescent` |
| Peak-detection lag, 3 sigma of 20 mismatch samples | 14.2% of the half period | | | `peak` |
| ZCD error after trim, extracted, 3 sigma of 20 samples | 5.15% of the half resonance period | | | `trim` |
| ZCD error at PHASE 6 and mid TRIM, extracted, 3 sigma of 20 samples | 6.05% | | | `trim` |
| ZCD error left 3 ms after 0.9 V of wrong charge (row judged in a separate run of this bench) | 6.7 mV | 22.5 mV | 3.4 mV | `zcd` |
| ZCD comparator delay, 3.3 V ring, mid codes | 48.6 ns | 50.3 ns | 23.1 ns | `zcd_ring` (`signoff/zcd.toml`) |
| ZCD cell area, each of two | 187,930 um2 | | | `signoff/zcd.toml` |
| On-time loop phase margin | 65.8 deg | 65.2 deg | 66.9 deg | `vot_loop` |
| Flip timeout | 3.19 us | 3.51 us | 2.90 us | `vot` |
| Longest of the first two flips after power-up | 2.37 us | 2.27 us | 2.21 us | `powerup` |
| Lowest node with both flips ended by the timeout, from 1.5 and 3.7 V | -0.67 and -0.74 V | -0.77 and -0.92 V | -0.55 and -0.63 V | `flip_pair` |
| LXF minus P with the clamp on, after an N_FLIP ended by the ZCD | 1.8 mV | 1.8 mV | 1.9 mV | `flip_pair` |
| Node range with reset at the peak flip current | -0.52 to 4.00 V | -0.57 to 3.92 V | -0.48 to 4.30 V | `reset`, case 0 |
| Node range with reset inside the first on-time | -0.30 to 4.83 V | -0.36 to 4.53 V | no figure (does not start) | `reset`, case 1 |
| Largest LB current while VDD ramps to 1.4 V, latches started on | 1.06 mA | 0.18 mA | 0.94 mA | `ramp` |
| Level latch runs with an unclean decision, of 8 | 0 | 1 | 2 | `level_latch` |
| Controller bench failures and unknown outputs after reset | 0 and 0 | | | `logic` (RTL and mapped netlist) |

The controller maps onto 57 sky130_fd_sc_hd cells. Rows of the project's own (node ranges, clamp, reset, supply ramp, level latch, pulse start current, dead time, power-up, flip timeout, ZCD recovery) are in `signoff/sliph.toml`, the specification's rows in `signoff/sliph.limits.toml`, copied from the locked file. Every row that fails stands in `signoff/pending` with its reason and best figure, and `make test` prints that list. The crossings of the operating ranges (fast and hot at low supply, slow transistors with fast passives and the reverse) were run outside CI and are recorded in `doc/corners.rst`.

## Tools

You need the machine's EDA tools: ngspice (with its XSPICE d_cosim code model and the Icarus shim), xschem, Magic, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, and the SKY130 PDK under `PDK_ROOT`. Sign-off uses the project's `signoff` command, which judges every bench against the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make system` | builds the netlists and runs the whole-circuit bench at typical, printing power, the flips and convert phases in the measured window, the node range, the most negative LB current and the CPU time |
| `make test` | builds everything from source, runs the Tcl tests, then `signoff run` on every configuration in `signoff/`, and prints the open items |
| `make logic` | runs the controller's self-checking bench on the RTL and on the mapped netlist |
| `make layout` | draws the ZCD with Magic into `build/layout/sliph_zcd.gds` |
| `make picture` | renders that layout to `doc/zcd_layout.png` with KLayout |
| `make crossings` | runs the block benches at the crossings of the operating ranges (outside CI, see `doc/corners.rst`) |
| `signoff sim signoff/sliph.toml BENCH --corner tt` | runs one bench at one corner |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics, one block a file |
| `layout/` | the Magic script that draws the ZCD |
| `spice/` | the power stage and the top, hand-written SPICE above the leaves |
| `rtl/`, `synth/`, `tb/` | the controller in SystemVerilog, its Yosys script and its testbench |
| `scripts/` | the controller netlist writer, the writer of its event-driven view, the waveform and energy integration, the trim procedure |
| `benches/` | ngspice benches |
| `tests/` | tcltest cases, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the macro and the drawn ZCD), the copied specification limits and the open items |
| `doc/` | the design review table, the design notes and the crossings of the operating ranges |
