SLIPH quiescent bench: charge mode, every supply charged to the battery

.include ../build/ctrl/sliph_ctrl_cells.spice
.include harness.spice

* Integration accuracy for the controller's transistor cells
* With ngspice's default truncation tolerances the kit's flip-flops missed clock
* edges, or changed state with no clock, after long quiet stretches taken in large
* steps. trtol = 1 and a tighter charge tolerance make the step control follow the
* cells' inner nodes.
.options klu trtol=1 chgtol=1e-16

* Hold the macro in P_CHARGE
* The source phase puts the peak near 1.2 ms, so V(P) rises through the whole
* run and no peak comes. The average is taken after the 0.7 ms blanking, with
* the peak detector, level detector and bias all active.
.param source_phase = 60
.param reset_release = 1u
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = {0.952 * vdd} v(n) = 0 v(lxf) = {0.952 * vdd}

.tran 1u 1.0m 0 1u
.save v(p) v(bat_cell) i(vbat) i(vvdd) v(state0) v(state1) v(state2)

.control
run
meas tran vbat_avg avg v(bat_cell) from=0.8m to=1.0m
meas tran ibat_avg avg i(vbat) from=0.8m to=1.0m
meas tran ivdd_avg avg i(vvdd) from=0.8m to=1.0m
meas tran state_max max v(state0) from=0.8m to=1.0m
let power_uw = -vbat_avg * (ibat_avg + ivdd_avg) * 1e6
let ibat_na = -ibat_avg * 1e9
let ivdd_na = -ivdd_avg * 1e9
print power_uw ibat_na ivdd_na state_max
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
