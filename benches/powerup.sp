SLIPH power-up bench: reset released while V(P) falls from a discharged CP

.include ../build/ctrl/sliph_ctrl_event.spice
.include harness.spice

* The controller runs event-driven, so the matrix is solved by KLU
.options klu method=gear

* Start from a discharged CP
* The source current is at its crest at t = 0, so V(P) rises to about 1.2 V at
* 1.1 ms and falls back through 0.5 V at 1.92 ms, where reset is released. The
* ZCD filters hold whatever the first half period left in them. The first flips
* come at the next P peak near 5.6 ms and the N peak after it.
.param source_phase = 90
.param reset_release = 1.92m
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = 0 v(n) = 0 v(lxf) = 0

.tran 1u 8.6m 0 5u
.save v(p) v(n) v(lxf) v(state0) v(state1) v(state2)

.control
run
meas tran p_release find v(p) at=1.92m

* The first two flips must each end within the 3 us timeout
meas tran first_flip when v(state1)=0.9 rise=1
meas tran first_end when v(state1)=0.9 fall=1
meas tran second_flip when v(state1)=0.9 rise=2
meas tran second_end when v(state1)=0.9 fall=2
let first_flip_us = (first_end - first_flip) * 1e6
let second_flip_us = (second_end - second_flip) * 1e6
let longest_flip_us = first_flip_us
if second_flip_us > longest_flip_us
  let longest_flip_us = second_flip_us
end
print p_release first_flip_us second_flip_us longest_flip_us
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
