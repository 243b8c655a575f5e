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

Every figure below comes from a schematic netlist (no block is drawn yet) and names the run that made it. The typical corner is tt, 3.3 V battery, 1.8 V logic, 27 C.

| Figure | Value at typical | Run |
|---|---|---|
| Power into the battery | not measured: the whole-circuit run does not complete a cycle (see Status) | `make system` |
| Flip efficiency, power stage alone, 3.3 V | 0.897 | `signoff sim signoff/sliph.toml power --corner tt` |
| Flip efficiency, whole macro | not measured (see Status) | `signoff sim signoff/sliph.toml flip --corner tt` |
| Conversion efficiency | not measured (see Status) | `signoff sim signoff/sliph.toml convert --corner tt` |
| Quiescent power in charge mode | QUIESCENT_UW uW | `signoff sim signoff/sliph.toml quiescent --corner tt` |
| Peak-detection lag, 3 sigma of 20 samples | 14.20% of the half period | `signoff sim signoff/sliph.toml peak --corner tt --samples 20` |
| ZCD error after trim, 3 sigma of 3 samples | 4.75% of the half resonance period | `signoff sim signoff/sliph.toml trim --corner tt --samples 3` |
| ZCD error at mid codes, 3 sigma of 3 samples | 4.15% | same run |
| On-time generator loop phase margin | 77.9 deg | `signoff sim signoff/sliph.toml vot_loop --corner tt` |
| Highest node voltage in a flip (LXF, power stage alone) | 3.96 V | `signoff sim signoff/sliph.toml power --corner tt` |
| Controller bench failures, RTL and mapped netlist | 0 | `make logic` |

## Status

The blocks work on their own benches at typical. The whole circuit does not yet run through a vibration cycle in ngspice. In long runs the kit's flip-flops in the controller miss clock edges, or change state with no clock edge, when ngspice takes large steps through the quiet part of the cycle. Three attempts are recorded in `doc/design_notes.rst`, each with what it changed and what was seen. Until a run completes, the power, flip, convert and model rows stand in `signoff/pending` with their reasons, and so does every part of the specification that is not built yet.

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
