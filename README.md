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
                 sliph_ctrl (six modes, 61 sky130_fd_sc_hd cells)
```

The controller runs six modes per vibration period: P_CHARGE, P_CONVERT, P_FLIP, N_CHARGE, N_CONVERT and N_FLIP. Each mode ends on one detector edge. A peak detector is blanked for 0.7 ms after each flip, a zero-crossing detector (ZCD) ends each flip at the LF current zero, a level detector decides whether to convert, and the on-time generator times each buck pulse and the 3 us flip timeout.

## Results

The figures below come from one run of `.ci/run` (`make test`, so `signoff run` on both configurations in `signoff/`) on a clean clone of commit e6a89f4, with an empty HOME and the shared folder beside it. It took 48 minutes of wall time on 8 cores and ended SIGNOFF OPEN for the macro, where only the model and flow rows failed (both not built yet and on the open list), and SIGNOFF PASS for the drawn ZCD. The commits after it change documents, the open list, the row table script, one bench refactor that moves the ZCD divider start of five benches into `benches/zcd_start.spice`, and the run cost (see Run cost below): the tester's trim search and deck, the step ceilings of the `vot`, `zcd` and `convert` benches, a line at the end of every deck that prints its CPU time, and the image link of the bench runner. A clean-clone run of 13ae870 (the present tree but for documents, the open list and the tester's trim search, whose new search a replay of that run's tester rings shows to choose the same codes) on six cores ended SIGNOFF OPEN for the macro with the same open rows and SIGNOFF PASS for the ZCD, and the row table under Every row comes from it. Its system, flip and flip pair figures are those of the table below, and the convert bench's moved by the noise that the design notes give (89.73, 91.79 and 84.64%, 23, 14 and 34 pulses). The commits after 6c5f12d add the energy model and the system bench that runs it on its own half-cycle block run, the controller bench around the model, the controller's stock flow, the planted logic and quiescent power faults, the cheaper trim search and the datasheet. They were run bench by bench through `signoff sim` and their own tests (model error 2.14, 3.75 and 0.19% at tt, slow and fast, flow slack 0.907 and 0.301 ns at the slow and fast Liberty corners with no route violation, design notes), and no clean-clone run of them had ended when this was written. The sign-off report is in `build/signoff/sliph/spec`, and the figures that the row table does not hold are read from that run's logs under the same folder. The whole-circuit benches run the controller's mapped netlist event-driven (d_cosim with Icarus and the kit's functional cell models) and every analog block as transistors. The quiescent, level latch and supply-ramp benches run the controller as the kit's transistor cells. The ZCD is simulated as extracted from its layout (capacitance only) in every bench, and every other block as its schematic. Benches that flip first run the tester's trim at 27 C on the corner's process. Corners: tt (3.3 V battery, 1.8 V logic, 27 C), slow (ss, 3.0 V, 1.6 V, -20 C) and fast (ff, 3.6 V, 1.95 V, 70 C).

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Power into the battery, last two of four periods | 14.2 uW | 14.7 uW | 11.3 uW | `system` |
| Flips and convert phases in the measured window | 4 and 4 | 4 and 4 | 4 and 4 | `system` |
| CPU time of the four-period run | 30.5 min | 24.1 min | 41.4 min | `system` |
| PHASE code from the tester's trim | 7 | 4 | 14 | `system` |
| Lowest and highest node (P, N, LXF, LXB, switch common sources) | -0.31 to 4.43 V | -0.68 to 4.17 V | -0.26 to 4.67 V | `system` |
| Flip efficiency from 2.0 V | 0.921 | 0.908 | 0.923 | `flip`, vflip 2.0 |
| Flip efficiency from 3.3 V | 0.897 | 0.880 | 0.908 | `flip`, vflip 3.3 |
| Conversion efficiency of one convert phase | 89.9% | 91.7% | 84.7% | `convert` |
| Pulses in that phase | 23 | 14 | 35 | `convert` |
| Largest LB current as a pulse starts, and the last pulse's peak | 0.41 and 2.52 mA | 0.38 and 3.13 mA | 0.44 and 2.11 mA | `convert` |
| Least dead time between SLS and the high side | 6.3 ns | 13.5 ns | 3.8 ns | `convert` |
| Lowest node in the convert bench | -0.31 V | -0.35 V | -0.26 V | `convert` |
| Quiescent power in charge mode | 0.393 uW | | | `quiescent` |
| On-time loop phase margin | 65.8 deg | 65.2 deg | 66.9 deg | `vot_loop` |
| Longest of the first two flips after power-up | 2.37 us | 2.27 us | 2.21 us | `powerup` |
| Lowest node with both flips ended by the timeout, from 1.5 and 3.7 V | -0.22 and -0.34 V | -0.24 and -0.53 V | -0.16 and -0.23 V | `flip_pair` |
| LXF minus P with the clamp on, after an N_FLIP ended by the ZCD | 2.6 mV | 1.6 mV | 1.6 mV | `flip_pair` |
| Node range with reset at the peak flip current | -0.50 to 3.88 V | -0.56 to 3.92 V | -0.45 to 3.78 V | `reset`, case 0 |
| Node range with reset inside the first on-time | -0.31 to 4.28 V | -0.36 to 3.98 V | -0.26 to 4.58 V | `reset`, case 1 |
| Largest LB current while VDD ramps, latches and pairs started on | 0.20 mA | 0.06 mA | 0.23 mA | `ramp` |
| Largest LF current in the same run | 0.60 mA | 0.86 mA | 0.53 mA | `ramp` |
| Level latch runs with an unclean decision, of 8 | 0 | 0 | 0 | `level_latch` |
| ZCD error left 3 ms after 0.9 V of wrong charge | 6.7 mV | 22.5 mV | 3.4 mV | `zcd` |
| Controller bench failures and unknown outputs after reset | 0 and 0 | | | `logic` (RTL and mapped netlist) |

The controller maps onto 61 sky130_fd_sc_hd cells. Rows of the project's own (node ranges, clamp, reset, supply ramp, level latch, pulse start current, dead time, power-up, flip timeout, ZCD recovery) are in `signoff/sliph.toml`, the specification's rows in `signoff/sliph.limits.toml`, copied from the locked file. Every row that fails stands in `signoff/pending` with its reason and best figure, and `make test` prints that list. The crossings of the operating ranges (fast and hot at low supply, slow transistors with fast passives and the reverse) were run outside CI and are recorded in `doc/corners.rst`.

### Run cost

A clean-clone run of 20820e6 took 56 minutes of wall time on 8 cores and 394 CPU minutes, about 129 of them in the four-period system run and about 124 in the tester's trim, which every flipping bench runs first. The trim now loads its circuit once for each tester run and steps each code along its bank from the bank's known slope until two measured codes bracket the target. Replayed on the 47 trims of the run of 13ae870, it takes 249 tester runs against 351 with the same codes and figures (design notes, Tester trim cost). The on-time generator, ZCD recovery and convert benches take larger steps where no event needs small ones. The four-period run is unchanged, because its time goes to the edges of each buck pulse (open item `system_cpu`). `make cost` prints the CPU minutes of every bench at each corner at the end of `make test`.

The clean-clone run of 6c5f12d restricted to two cores (`taskset -c 0,1 bash .ci/run` with an empty HOME, so `nproc` read 2) passed in 3 hours 58 minutes of wall time with 474 CPU minutes (user and system), over CI's 120-minute limit, so a two-core machine cannot land the sign-off yet (open item `ci_two_cores`). It ran before the new trim search, the energy model in the system bench and the controller flow were merged, and it shared the machine with one to four single-thread simulations on the other cores, and for its last 45 minutes with a six-core clean-clone run. By `make cost` it spent 471 minutes in ngspice:

| Bench | CPU minutes (tt, slow, fast) |
|---|---|
| system | 139 (46.7, 37.3, 55.2) |
| flip_pair | 84 |
| level_latch | 51 |
| trim (20 samples) | 48 |
| reset | 35 |
| ramp | 32 |
| convert | 24 |
| flip | 22 |
| powerup | 21 |
| flip timer fault, vot, zcd, quiescent, peak, ZCD ring | 15 |

The same tester deck took 14.8 s of CPU alone on one core, 17.4 s beside a second simulation and up to 28 s with one on each of the eight cores (design notes, Machine load), so these figures are above what a quiet two-core machine would give. The four-period runs alone take more than half of a two-core machine's 200 core-minutes in 100 minutes, so the two-core target waits for `system_cpu`. The clean-clone run of 13ae870 on six cores (cores 2 to 7, beside the first two-core attempt) took 1 hour 44 minutes and 607 CPU minutes.

### Every row

The table below lists every row of `signoff/sliph.toml` at each corner and operating point, with the worst value of a mismatch row's samples as signoff judges it. It was written by `make rows` (`scripts/row_table.tcl`) from the `values.csv` of a clean-clone run of 13ae870 on six cores (see Run cost). "Netlist" is signoff's own label, which reads schematic for every row, although the run's netlists of the system, flip, convert, flip_pair, reset, powerup, quiescent, ramp, trim and zcd benches hold the ZCD as extracted by Magic (their `cells.spice` says so), so for those rows the ZCD is extracted and every other block is a schematic. This stands in the open items as `netlist_label`.

| Row | At | Limit | tt | slow | fast | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| power |  | at least 4 | 14.25 | 14.74 | 11.28 | uW | schematic |
| power_typical |  | at least 4 | 14.25 |  |  | uW | schematic |
| power_stretch |  | at least 10 | 14.25 |  |  | uW | schematic |
| flip_efficiency | vflip=2.0 | at least 0.70 | 0.9213 | 0.9082 | 0.9233 |  | schematic |
| flip_efficiency | vflip=3.3 | at least 0.70 | 0.8968 | 0.8804 | 0.9081 |  | schematic |
| convert_efficiency |  | at least 70 | 89.73 | 91.79 | 84.64 | % | schematic |
| zcd_error | 3sigma of 20 samples | at most 10 | 5.105 |  |  | % of half resonance period | schematic |
| zcd_untrimmed | 3sigma of 20 samples | at most 10 | 6.051 |  |  | % of half resonance period | schematic |
| peak_lag | 3sigma of 20 samples | at most 15 | 14.2 |  |  | % of half vibration period | schematic |
| quiescent |  | at most 1 | 0.3933 |  |  | uW | schematic |
| vot_stability |  | at least 45 | 65.82 | 65.17 | 66.95 | deg | schematic |
| logic_bench |  | at most 0 | 0 |  |  |  | configured |
| logic_reset |  | at most 0 | 0 |  |  |  | configured |
| node_high_system |  | at most 5.0 | 4.431 | 4.168 | 4.674 | V | schematic |
| node_low_system |  | at least -0.7 | -0.3111 | -0.6812 | -0.2641 | V | schematic |
| node_high_flip | vflip=2.0 | at most 5.0 | 2.897 | 2.959 | 2.784 | V | schematic |
| node_high_flip | vflip=3.3 | at most 5.0 | 3.878 | 3.916 | 3.785 | V | schematic |
| node_low_flip | vflip=2.0 | at least -0.7 | -0.1854 | -0.2082 | -0.1651 | V | schematic |
| node_low_flip | vflip=3.3 | at least -0.7 | -0.1883 | -0.212 | -0.1701 | V | schematic |
| node_high_convert |  | at most 5.0 | 4.335 | 4.035 | 4.629 | V | schematic |
| node_low_convert |  | at least -0.7 | -0.3104 | -0.3612 | -0.2531 | V | schematic |
| lb_start_convert |  | at most 1.0 | 0.4103 | 0.3779 | 0.4443 | mA | schematic |
| dead_time_convert |  | at least 1.0 | 6.286 | 13.47 | 3.795 | ns | schematic |
| level_latch_clean |  | at most 0 | 0 | 0 | 0 |  | schematic |
| node_high_timeout | vflip=1.5 zcd_enabled=0 | at most 5.0 | 3.129 | 2.883 | 3.151 | V | schematic |
| node_high_timeout | vflip=3.7 zcd_enabled=0 | at most 5.0 | 4.288 | 3.603 | 4.39 | V | schematic |
| node_low_timeout | vflip=1.5 zcd_enabled=0 | at least -0.7 | -0.2172 | -0.237 | -0.1621 | V | schematic |
| node_low_timeout | vflip=3.7 zcd_enabled=0 | at least -0.7 | -0.3443 | -0.5257 | -0.2251 | V | schematic |
| lf_clamp_gate | vflip=3.3 zcd_enabled=1 | at most 0.3 | 1.101e-07 | 3.294e-08 | 4.098e-07 | V | schematic |
| lf_clamp_offset | vflip=3.3 zcd_enabled=1 | at most 300 | 2.615 | 1.579 | 1.605 | mV | schematic |
| lf_clamp_gate_timeout | vflip=1.5 zcd_enabled=0 | at most 0.3 | 1.583e-06 | 3.92e-06 | 4.456e-06 | V | schematic |
| lf_clamp_gate_timeout | vflip=3.7 zcd_enabled=0 | at most 0.3 | 2.198e-05 | 2.817e-06 | 8.324e-06 | V | schematic |
| lf_clamp_offset_timeout | vflip=1.5 zcd_enabled=0 | at most 300 | 0.03149 | 0.08467 | 0.1447 | mV | schematic |
| lf_clamp_offset_timeout | vflip=3.7 zcd_enabled=0 | at most 300 | 0.0003206 | 0.001049 | 0.003197 | mV | schematic |
| node_high_reset | reset_case=0 | at most 5.0 | 3.878 | 3.916 | 3.785 | V | schematic |
| node_high_reset | reset_case=1 | at most 5.0 | 4.281 | 3.983 | 4.577 | V | schematic |
| node_low_reset | reset_case=0 | at least -0.7 | -0.4969 | -0.5605 | -0.446 | V | schematic |
| node_low_reset | reset_case=1 | at least -0.7 | -0.307 | -0.3616 | -0.2588 | V | schematic |
| ramp_lb_current |  | at most 1 | 0.1968 | 0.06133 | 0.2257 | mA | schematic |
| ramp_lf_current |  | at most 1 | 0.6027 | 0.8621 | 0.5288 | mA | schematic |
| ramp_sls_gate |  | at most 0.5 | 0.01104 | 0.002841 | 0.01405 | V | schematic |
| ramp_flip_gate |  | at most 0.5 | 0.002426 | 6.302e-05 | 0.002737 | V | schematic |
| powerup_flip |  | at most 3 | 2.369 | 2.272 | 2.207 | us | schematic |
| flip_timeout_min |  | at least 2.4 | 3.187 | 3.506 | 2.904 | us | schematic |
| zcd_dc_recovery |  | at most 30 | 6.731 | 22.49 | 3.414 | mV | schematic |

The drawn ZCD's own configuration (`signoff/zcd.toml`) judges its DRC, LVS and extraction, its planted layout fault and one row:

| Row | At | Limit | tt | slow | fast | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| zcd_delay |  | at most 60 | 48.59 | 50.33 | 23.07 | ns | layout |

## Tools

You need the machine's EDA tools: ngspice (with its XSPICE d_cosim code model and the Icarus shim), xschem, Magic, Yosys with read_slang, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, tclsh with tcllib, and the SKY130 PDK under `PDK_ROOT`. `make plots` also installs matplotlib from PyPI into `build/plot/venv`. Sign-off uses the project's `signoff` command, which judges every bench against the specification's limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make system` | builds the netlists and runs the whole-circuit bench at typical: the tester's trim, one half cycle that gives the energy model its parameters, the model, and the four-period run, printing power, the flips and convert phases in the measured window, the node range, the most negative LB current, the CPU time and the model's error on energy per cycle |
| `make test` | builds everything from source, runs the Tcl tests, `make model` and `make capital_path`, then `signoff run` on every configuration in `signoff/`, prints the open items and ends with `make cost` |
| `make logic` | runs the controller's two self-checking benches, the one with behavioural detectors and the one around the energy model, on the RTL and on the mapped netlist |
| `make flow` | takes the controller's mapped netlist through the kit's stock OpenROAD flow (`flow/flow.sh`, slow and fast Liberty corners, 5% derate) and prints the route violations, the worst slack at each corner and the derate |
| `make model` | runs the energy model's self-check in Icarus, then the model at the typical parameters (`doc/model.rst`) |
| `make model-sweep` | prints the model's energy per cycle against conversion level (1.0 to 1.4 VBAT) and vibration frequency (100 to 400 Hz) at the typical parameters |
| `make capital_path` | copies the built tree under a folder with capitals and runs a 3 us whole-circuit bench there, as a deck and through `scripts/trimmed.tcl`, failing if the event-driven controller does not leave reset (part of `make test`) |
| `make layout` | draws the ZCD with Magic into `build/layout/sliph_zcd.gds` |
| `make picture` | renders that layout to `doc/zcd_layout.png` with KLayout |
| `make plots` | draws the datasheet's curves (`doc/datasheet_*.png`) from the model's sweep and a sign-off run (`RUN=build/signoff/sliph` by default), with matplotlib installed into `build/plot/venv` |
| `make cost` | prints the simulator CPU minutes of every bench of the last sign-off run at each corner, and their sum, from the line that each deck and tester run writes at its end |
| `make rows` | prints every row of the last sign-off run at each corner as a Markdown table |
| `make crossings` | runs the block benches at the crossings of the operating ranges (outside CI, see `doc/corners.rst`) |
| `signoff sim signoff/sliph.toml BENCH --corner tt` | runs one bench at one corner |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics, one block a file |
| `layout/` | the Magic script that draws the ZCD |
| `spice/` | the power stage and the top, hand-written SPICE above the leaves |
| `rtl/`, `synth/`, `tb/` | the controller in SystemVerilog, its Yosys script and its testbenches, one of them driven by a time-domain harvester view on the energy model |
| `flow/` | the controller's stock-flow configuration, constraints (every trigger a clock) and the script that runs it and times each corner |
| `model/` | the real-number energy model in SystemVerilog, its self-check, its sweep and the typical parameter file |
| `scripts/` | the controller netlist writer, the writer of its event-driven view, the waveform and energy integration, the trim procedure, the system bench's runner |
| `benches/` | ngspice benches |
| `tests/` | tcltest cases, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the macro and the drawn ZCD), the copied specification limits and the open items |
| `doc/` | the datasheet and its curves, the design review table, the design notes, the crossings of the operating ranges and the energy model |
