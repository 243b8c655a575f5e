SLIPH capital path bench: the event-driven controller leaves reset

.include ../../build/ctrl/sliph_ctrl_event.spice
.include ../../benches/harness.spice

.options klu

* Charge mode on the P side, reset released at 1 us
.param source_phase = 90
.param reset_release = 1u
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = 2.0 v(n) = 0 v(lxf) = 2.0

.param zcd_start = 2.0
.include ../../benches/zcd_start.spice

.tran 10n 3u 0 0.1u
.save v(reset_n) v(xdut.armp) v(state0) v(state1) v(state2)

.control
run

* The controller arms the P-side peak detector once reset is released
meas tran release when v(reset_n)=0.9 rise=1
meas tran armed when v(xdut.armp)=0.9 rise=1
let arm_delay_ns = (armed - release) * 1e9
meas tran state_high max v(state0) from=2u to=3u
meas tran state_low min v(state0) from=2u to=3u
print arm_delay_ns state_high state_low
rusage time
.endc
.end
