SLIPH power-up bench: reset released while V(P) falls from a discharged CP

.include harness.spice

* Start from a discharged CP
* The source current is at its crest at t = 0, so V(P) rises for about 1.5 ms and
* then falls. Reset is released at 2.2 ms while V(P) falls, and the blanking ends
* with the held peak above V(P), so pkp fires at once and starts a flip from a low
* level with the ZCD filters in an arbitrary state.
.param source_phase = 90
.param reset_release = 2.2m
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = 0 v(n) = 0 v(lxf) = 0

.tran 1u 4.5m 0 1u
.save v(p) v(n) v(state0) v(state1) v(state2)

.control
run
* Every flip that starts must end within the 3 us timeout
meas tran first_flip when v(state1)=0.8 rise=1
meas tran first_end when v(state1)=0.8 fall=1
let flip_us = (first_end - first_flip) * 1e6
meas tran p_release find v(p) at=2.2m
print flip_us p_release
.endc
.end
