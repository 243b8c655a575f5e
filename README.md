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

The figures below come from one run of `.ci/run` (`make test`, so `signoff run` on both configurations in `signoff/`) on a clean clone of commit 066dc0e, with an empty HOME and the shared folder beside it. It took 40 minutes of wall time on 8 cores and 220 CPU minutes, and ended SIGNOFF PASS for the macro and SIGNOFF PASS for the drawn ZCD, with every row met. The commits after it change documents, plots and the model's typical parameter file (`model/typical.par`, written from that run's half cycle at tt), with which `make model` and `make logic` were run again and passed. A clean-clone run of ede4050, which holds those commits and a refactor of the edge measurement, passed the same way in 34 minutes on 8 cores with 207 CPU minutes, and `make rows` gives the same table from it. The sign-off report is in `build/signoff/sliph/spec`, and the figures that the row table does not hold are read from that run's logs under the same folder. The whole-circuit benches run the controller's mapped netlist event-driven (d_cosim with Icarus and the kit's functional cell models) and every analog block as transistors. The quiescent, level latch and supply-ramp benches run the controller as the kit's transistor cells. The ZCD is simulated as extracted from its layout (capacitance only) in every bench, and every other block as its schematic. Benches that flip first run the tester's trim at 27 C on the corner's process, with VDD at the corner's logic supply. Corners: tt (3.3 V battery, 1.8 V logic, 27 C), slow (ss, 3.0 V, 1.6 V, -20 C) and fast (ff, 3.6 V, 1.95 V, 70 C).

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Power into the battery, last two of four periods | 14.6 uW | 15.8 uW | 11.4 uW | `system` |
| Flips and convert phases in the measured window | 4 and 4 | 4 and 4 | 4 and 4 | `system` |
| CPU time of the four-period run | 24.3 min | 17.9 min | 31.0 min | `system` |
| PHASE code from the tester's trim | 5 | 3 | 12 | `system` |
| Lowest and highest node (P, N, LXF, LXB, switch common sources) | -0.31 to 4.44 V | -0.37 to 4.16 V | -0.26 to 4.67 V | `system` |
| ZCD edge before the current zero, worst flip after a convert phase, nominal die and with the mismatch spread | 4.12 and 5.21% | 5.84 and 6.93% | 3.96 and 5.06% | `system` |
| Model error on energy per cycle | 0.39% | 0.07% | 1.80% | `system` |
| Flip efficiency from 2.0 V | 0.922 | 0.910 | 0.922 | `flip`, vflip 2.0 |
| Flip efficiency from 3.3 V | 0.897 | 0.881 | 0.907 | `flip`, vflip 3.3 |
| Conversion efficiency of one convert phase | 89.6% | 91.8% | 84.4% | `convert` |
| Pulses in that phase | 24 | 14 | 36 | `convert` |
| Largest LB current as a pulse starts, and the last pulse's peak | 0.41 and 2.53 mA | 0.38 and 3.07 mA | 0.44 and 1.95 mA | `convert` |
| Least dead time between SLS and the high side | 6.3 ns | 13.5 ns | 3.8 ns | `convert` |
| Lowest node in the convert bench | -0.31 V | -0.36 V | -0.26 V | `convert` |
| Quiescent power in charge mode | 0.393 uW | | | `quiescent` |
| On-time loop phase margin | 65.8 deg | 65.2 deg | 66.9 deg | `vot_loop` |
| Longest of the first two flips after power-up | 2.31 us | 2.30 us | 2.21 us | `powerup` |
| Lowest node with both flips ended by the timeout, from 1.5 and 3.7 V | -0.25 and -0.33 V | -0.28 and -0.52 V | -0.16 and -0.24 V | `flip_pair` |
| LXF minus P with the clamp on, after an N_FLIP ended by the ZCD | 1.6 mV | 1.4 mV | 2.1 mV | `flip_pair` |
| Node range with reset at the peak flip current | -0.50 to 3.87 V | -0.56 to 3.92 V | -0.45 to 3.82 V | `reset`, case 0 |
| Node range with reset inside the first on-time | -0.31 to 4.28 V | -0.36 to 3.98 V | -0.25 to 4.58 V | `reset`, case 1 |
| Largest LB current while VDD ramps, latches and pairs started on | 0.20 mA | 0.06 mA | 0.23 mA | `ramp` |
| Largest LF current in the same run | 0.60 mA | 0.86 mA | 0.53 mA | `ramp` |
| Level latch runs with an unclean decision, of 8 | 0 | 0 | 0 | `level_latch` |

The controller maps onto 61 sky130_fd_sc_hd cells. Rows of the project's own (node ranges, clamp, reset, supply ramp, level latch, pulse start current, dead time, power-up, flip timeout, ZCD recovery) are in `signoff/sliph.toml`, the specification's rows in `signoff/sliph.limits.toml`, copied from the locked file. Every row that fails stands in `signoff/pending` with its reason and best figure, and `make test` prints that list. The crossings of the operating ranges (fast and hot at low supply, slow transistors with fast passives and the reverse) were run outside CI and are recorded in `doc/corners.rst`.

### Run cost

The clean-clone run of 066dc0e on eight cores, with no other work on the machine, took 40 minutes of wall time and 220 CPU minutes (user and system), 218.9 of them in ngspice by `make cost`: system 90.3 (29.5, 22.9 and 37.8 at tt, slow and fast, each with its trim and half cycle), flip_pair 31.5, level_latch 21.0, ramp 16.9, reset 12.6, convert 12.6, trim 11.9, flip 8.4, powerup 7.1 and the rest 6.6. Two cores would need at least 110 minutes for that work, over the 100-minute target, so `ci_two_cores` stays open. No two-core run of this tree was made.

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

The table below lists every row of `signoff/sliph.toml` at each corner and operating point, with the worst value of a mismatch row's samples as signoff judges it. It was written by `make rows` (`scripts/row_table.tcl`) from the `values.csv` of the clean-clone run of 066dc0e on eight cores (see Results). "Netlist" is signoff's own label, which reads schematic for every row, although the run's netlists of the system, flip, convert, flip_pair, reset, powerup, quiescent, ramp, trim and zcd benches hold the ZCD as extracted by Magic (their `cells.spice` says so), so for those rows the ZCD is extracted and every other block is a schematic. This stands in the open items as `netlist_label`.

| Row | At | Limit | tt | slow | fast | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| power |  | at least 4 | 14.62 | 15.75 | 11.41 | uW | schematic |
| power_typical |  | at least 4 | 14.62 |  |  | uW | schematic |
| power_stretch |  | at least 10 | 14.62 |  |  | uW | schematic |
| flip_efficiency | vflip=2.0 | at least 0.70 | 0.9217 | 0.9098 | 0.9219 |  | schematic |
| flip_efficiency | vflip=3.3 | at least 0.70 | 0.897 | 0.8812 | 0.9073 |  | schematic |
| convert_efficiency |  | at least 70 | 89.59 | 91.83 | 84.37 | % | schematic |
| zcd_error | 3sigma of 20 samples | at most 10 | 5.398 |  |  | % of half resonance period | schematic |
| zcd_untrimmed | 3sigma of 20 samples | at most 10 | 5.889 |  |  | % of half resonance period | schematic |
| peak_lag | 3sigma of 20 samples | at most 15 | 14.2 |  |  | % of half vibration period | schematic |
| quiescent |  | at most 1 | 0.3932 |  |  | uW | schematic |
| model_agreement |  | at most 10 | 0.392 | 0.069 | 1.803 | % | schematic |
| vot_stability |  | at least 45 | 65.82 | 65.17 | 66.95 | deg | schematic |
| logic_bench |  | at most 0 | 0 |  |  |  | configured |
| logic_reset |  | at most 0 | 0 |  |  |  | configured |
| flow_violations |  | at most 0 | 0 |  |  |  | configured |
| flow_slack_slow |  | at least 0 | 0.9074 |  |  | ns | configured |
| flow_slack_fast |  | at least 0 | 0.3012 |  |  | ns | configured |
| flow_derate |  | at least 5 | 5 |  |  | % | configured |
| node_high_system |  | at most 5.0 | 4.435 | 4.165 | 4.673 | V | schematic |
| node_low_system |  | at least -0.7 | -0.3146 | -0.366 | -0.2645 | V | schematic |
| node_high_flip | vflip=2.0 | at most 5.0 | 2.892 | 2.938 | 2.804 | V | schematic |
| node_high_flip | vflip=3.3 | at most 5.0 | 3.871 | 3.92 | 3.815 | V | schematic |
| node_low_flip | vflip=2.0 | at least -0.7 | -0.1789 | -0.2019 | -0.1621 | V | schematic |
| node_low_flip | vflip=3.3 | at least -0.7 | -0.185 | -0.2049 | -0.1678 | V | schematic |
| node_high_convert |  | at most 5.0 | 4.335 | 4.036 | 4.629 | V | schematic |
| node_low_convert |  | at least -0.7 | -0.309 | -0.36 | -0.2576 | V | schematic |
| lb_start_convert |  | at most 1.0 | 0.4101 | 0.3778 | 0.4443 | mA | schematic |
| dead_time_convert |  | at least 1.0 | 6.286 | 13.48 | 3.795 | ns | schematic |
| level_latch_clean |  | at most 0 | 0 | 0 | 0 |  | schematic |
| node_high_timeout | vflip=1.5 zcd_enabled=0 | at most 5.0 | 3.087 | 2.919 | 3.143 | V | schematic |
| node_high_timeout | vflip=3.7 zcd_enabled=0 | at most 5.0 | 4.258 | 3.603 | 4.375 | V | schematic |
| node_low_timeout | vflip=1.5 zcd_enabled=0 | at least -0.7 | -0.2452 | -0.2803 | -0.1605 | V | schematic |
| node_low_timeout | vflip=3.7 zcd_enabled=0 | at least -0.7 | -0.3331 | -0.5241 | -0.2443 | V | schematic |
| lf_clamp_gate | vflip=3.3 zcd_enabled=1 | at most 0.3 | 1.963e-07 | 1.676e-08 | 4.304e-07 | V | schematic |
| lf_clamp_offset | vflip=3.3 zcd_enabled=1 | at most 300 | 1.64 | 1.423 | 2.097 | mV | schematic |
| lf_clamp_gate_timeout | vflip=1.5 zcd_enabled=0 | at most 0.3 | 4.104e-06 | 1.891e-06 | 3.084e-06 | V | schematic |
| lf_clamp_gate_timeout | vflip=3.7 zcd_enabled=0 | at most 0.3 | 3.632e-05 | 2.966e-05 | 9.51e-06 | V | schematic |
| lf_clamp_offset_timeout | vflip=1.5 zcd_enabled=0 | at most 300 | 0.03048 | 0.007807 | 0.1401 | mV | schematic |
| lf_clamp_offset_timeout | vflip=3.7 zcd_enabled=0 | at most 300 | 0.007866 | 0.006305 | 0.01459 | mV | schematic |
| node_high_reset | reset_case=0 | at most 5.0 | 3.869 | 3.92 | 3.816 | V | schematic |
| node_high_reset | reset_case=1 | at most 5.0 | 4.282 | 3.984 | 4.578 | V | schematic |
| node_low_reset | reset_case=0 | at least -0.7 | -0.496 | -0.5595 | -0.4534 | V | schematic |
| node_low_reset | reset_case=1 | at least -0.7 | -0.3054 | -0.3561 | -0.2471 | V | schematic |
| ramp_lb_current |  | at most 1 | 0.1965 | 0.06134 | 0.2257 | mA | schematic |
| ramp_lf_current |  | at most 1 | 0.6027 | 0.862 | 0.5287 | mA | schematic |
| ramp_sls_gate |  | at most 0.5 | 0.01103 | 0.002841 | 0.01403 | V | schematic |
| ramp_flip_gate |  | at most 0.5 | 0.002417 | 6.304e-05 | 0.002739 | V | schematic |
| powerup_flip |  | at most 3 | 2.308 | 2.303 | 2.21 | us | schematic |
| flip_timeout_min |  | at least 2.4 | 3.187 | 3.506 | 2.904 | us | schematic |
| zcd_after_convert |  | at most 10 | 5.21 | 6.929 | 5.057 | % of half resonance period | schematic |
| zcd_dc_recovery |  | at most 30 | 13.81 | 15.14 | 14.03 | mV | schematic |

The drawn ZCD's own configuration (`signoff/zcd.toml`) judges its DRC, LVS and extraction, its planted layout fault and one row:

| Row | At | Limit | tt | slow | fast | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| zcd_delay |  | at most 60 | 39.39 | 46.78 | 25.9 | ns | layout |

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
