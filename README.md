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

Every figure in the first table comes from schematic netlists, run before the ZCD was drawn. The whole-circuit benches run the controller's mapped netlist event-driven (d_cosim with Icarus and the kit's functional cell models), and every analog block as transistors. The quiescent bench runs the controller as the kit's transistor cells. Figures are at the typical corner (tt, 3.3 V battery, 1.8 V logic, 27 C) with slow (ss, 3.0 V, -20 C) and fast (ff, 3.6 V, 70 C) beside them where the row is judged there. The figures come from one clean-clone run of `.ci/run` (`make test`, so `signoff run signoff/sliph.toml`, report in `build/signoff/sliph/spec`) on this tree, which took 13 minutes of wall time on 8 cores; the figures that the row table does not hold are read from that run's logs under the same folder, and the dead times from `signoff sim signoff/sliph.toml deadtime --corner CORNER`.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Power into the battery, last two of four periods | 14.1 uW | 15.8 uW | 8.9 uW | `system` |
| Flips and convert phases in the measured window | 4 and 4 | 4 and 4 | 4 and 4 | `system` |
| CPU time of the four-period run | 10.6 min | 12.2 min | 9.1 min | `system` |
| CPU time of the other whole-circuit benches at tt: flip (each level), convert, powerup, quiescent | 0.66 and 0.61, 5.3, 1.7, 0.81 min | | | `signoff sim signoff/sliph.toml BENCH --corner tt` |
| Highest node (P, N, LXF, LXB, switch common sources) | 4.49 V | 4.50 V | 4.81 V | `system` |
| Lowest node, before the LXB catch clamp (LXB in the buck dead time) | -0.97 V | -1.01 V | -0.88 V | `system` |
| Most negative LB current | -0.008 mA | -0.11 mA | -0.007 mA | `system` |
| Flip efficiency from 2.0 V | 0.924 | 0.892 | 0.915 | `flip`, vflip 2.0 |
| Flip efficiency from 3.3 V (P at 3.19 V when pkp fires) | 0.898 | 0.883 | 0.898 | `flip`, vflip 3.3 |
| Node range in the flip bench from 3.3 V (P, N, LXF, common sources) | -0.50 to 3.85 V | -0.56 to 3.25 V | -0.43 to 3.92 V | `flip`, vflip 3.3 |
| Conversion efficiency of one convert phase | 90.2% | 91.8% | 84.3% | `convert` |
| Energy taken from CP in that phase at tt | 33.8 nJ, 4.28 to 3.56 V in 7.19 us, 21 pulses | | | `convert` |
| Highest and most negative LB current in that phase at tt | 3.80 and -0.40 mA | | | `convert` |
| LB current as a pulse starts, largest of the phase | -0.39 mA | -0.35 mA | -0.43 mA | `convert` |
| Peak of the last pulse | 2.51 mA | 2.94 mA | 2.14 mA | `convert` |
| Node range in the convert bench (P, N, LXB, common sources) | -0.31 to 4.65 V | -0.35 to 4.65 V | -0.25 to 4.85 V | `convert` |
| Quiescent power in charge mode | 0.338 uW | | | `quiescent` (controller as transistor cells) |
| Peak-detection lag, 3 sigma of 20 mismatch samples | 14.2% of the half period | | | `peak` |
| ZCD error after trim, 3 sigma of 20 mismatch samples | 4.77% of the half resonance period | | | `trim` |
| ZCD error at mid codes, 3 sigma of 20 samples | 4.74% | | | `trim` |
| On-time generator loop phase margin | 65.8 deg | 65.2 deg | 66.9 deg | `vot_loop` |
| Longest of the first two flips after power-up | 2.37 us | 2.47 us | 2.25 us | `powerup` |
| Least dead time between SLS and the high side, from the convert pulses | 6.3 ns | 13.5 ns | 3.8 ns | `convert` |
| Level latch runs with an unclean decision | 0 of 8 | 0 of 8 | 0 of 8 | `level_latch` |
| Controller bench failures and unknown outputs after reset | 0 and 0 | | | `logic` (RTL and mapped netlist) |

The ZCD is now drawn, and every bench simulates its extracted netlist (capacitance only). These figures come from single runs on this tree, not from a clean clone.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| ZCD cell area (each of the two detectors) | 187,930 um2 | | | `signoff run signoff/zcd.toml` |
| Comparator delay from the S minus M crossing, 3.3 V ring, mid codes | 50.9 ns | 52.8 ns | 26.2 ns | `signoff run signoff/zcd.toml` (row `zcd_delay`) |
| ZC edge at mid codes in that ring (positive is before the current zero) | -6.5% | -12.0% | 0.5% | same run |
| ZCD error after trim, 3 sigma of 20 mismatch samples | 5.30% of the half resonance period (PHASE code 1 in every sample) | | | `signoff sim signoff/sliph.toml trim --corner tt --samples 20 --out build/signoff/trim_ext` |
| ZCD error at mid codes, 20 samples | 100% (every edge late) | | | same run |
| Flip efficiency from 3.3 V, mid codes | 0.895 | | | `signoff sim signoff/sliph.toml flip --corner tt --at vflip=3.3 --out build/signoff/flip_ext` |
| Node range in that flip | -0.50 to 3.92 V | | | same run |

The open items, with their reasons, are in `signoff/pending`, which `make test` prints. The rows of the project's own (node range, power-up) are in `signoff/sliph.toml`; the specification's rows are in `signoff/sliph.limits.toml`, copied from the locked file.

### Mode changes

A timed-out N_FLIP keeps the SFLIP N-side half on until a sense reports that the diode tail has ended, and only then does SCL close, through its own driver interlocked with the three SFLIP gates. Reset lets a flip end on its crossing or timeout and a pulse through its off-time, then holds P_CHARGE with SDMP and SCL closed. A BAT-domain supply monitor holds both level shifters and the on-time generator's input-switch latch off, and clears the controller, until VDD is good. The figures below come from `signoff sim signoff/sliph.toml BENCH --corner CORNER --at NAME=VALUE` runs on this tree, one run each. `flip_pair` holds both ZCD outputs low for the timeout rows (`zcd_enabled=0`).

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Node range with both flips timed out, from 1.5 V | -0.57 to 3.16 V | -0.73 to 3.04 V | -0.65 to 3.16 V | `flip_pair`, vflip 1.5 |
| Node range with both flips timed out, from 3.7 V | -0.62 to 4.34 V | -0.88 to 3.60 V | -0.44 to 4.43 V | `flip_pair`, vflip 3.7 |
| N_FLIP timeout and LF current at its end, from 3.7 V | 2.71 us, 18.5 mA | 2.62 us, 8.8 mA | 2.52 us, 8.9 mA | `flip_pair`, vflip 3.7 |
| SCL closed after a timed-out N_FLIP, from 3.7 V | 1.43 us | 0.89 us | 1.93 us | `flip_pair`, vflip 3.7 |
| SCL closed after an N_FLIP ended by the ZCD, from 3.3 V | 6 ns | 14 ns | 3 ns | `flip_pair`, vflip 3.3, zcd_enabled 1 |
| Node range, reset at the peak flip current (49 mA) | -0.50 to 4.00 V | -0.69 to 3.62 V | -0.48 to 4.29 V | `reset`, reset_case 0 |
| Node range, reset inside the first on-time | -0.84 to 4.92 V | -0.94 to 4.49 V | -0.76 to 5.34 V | `reset`, reset_case 1 |
| VDD at which the monitor releases | 1.27 V | 1.47 V | 1.09 V | `ramp` |
| SLS and SFLIP NMOS latches let go after the start | 1.1 and 4.5 ns | 1.1 and 4.3 ns | 1.2 and 4.8 ns | `ramp` |
| Largest LB and LF current and SLS gate while VDD is below 1.4 V (LB from 1 us) | 1.07 mA, 0.40 mA, 10 mV | 0.06 mA, 0.30 mA, 6 mV | 0.93 mA, 0.34 mA, 9 mV | `ramp` |
| Quiescent power in charge mode | 0.338 uW | | | `quiescent` |
| Flip efficiency from 2.0 and 3.3 V | 0.924 and 0.897 | | | `flip` |

## Tools

You need the machine's EDA tools: ngspice (with its XSPICE d_cosim code model and the Icarus shim), xschem, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, and the SKY130 PDK under `PDK_ROOT`. Sign-off uses the project's `signoff` command, which judges every bench against the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make system` | builds the netlists and runs the whole-circuit bench at typical, printing power, the flips and convert phases in the measured window, the node range, the most negative LB current and the CPU time |
| `make test` | builds everything from source, runs the Tcl tests, then `signoff run` on every configuration in `signoff/`, and prints the open items |
| `make logic` | runs the controller's self-checking bench on the RTL and on the mapped netlist |
| `make layout` | draws the ZCD with Magic into `build/layout/sliph_zcd.gds` |
| `make picture` | renders that layout to `doc/zcd_layout.png` with KLayout |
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
| `doc/` | the design review table and the design notes |
