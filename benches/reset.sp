SLIPH reset bench: RESET_N asserted at the peak flip current or inside a buck pulse

.include ../build/ctrl/sliph_ctrl_event.spice
.include harness.spice

* The controller runs event-driven, so the matrix is solved by KLU
.options klu

* Case 0 flips from 3.3 V as the flip bench does, case 1 converts from the
* steady-state peak as the convert bench does
.param reset_case = 0
.param source_phase = 90
.param reset_release = 1u
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.param vstart = {reset_case > 0.5 ? 1.13 * vdd : 2.5}
.param reset_delay = {reset_case > 0.5 ? 0.05u : 1.18u}
.param tstop = {reset_case > 0.5 ? 1.2m : 1.3m}
.param tmax = {reset_case > 0.5 ? 0.2u : 1u}
.ic v(p) = {vstart} v(n) = 0 v(lxf) = {vstart}

.param zcd_start = {vstart}
.include zcd_start.spice

* Assert reset from the mode outputs
* The flip's current peaks about 1.18 us after P_FLIP begins. The first on-time
* starts only after the mode clock hold, 56 ns into P_CONVERT at fast and 95 ns
* at tt, and lasts 0.16 to 0.2 us, so case 1 counts from the controller's SHP
* command instead of the mode output. An RC delay sets a latch, which pulls
* RESET_N down for about 25 us.
bmode mode_source 0 v = {reset_case} > 0.5 ? v(state0) : v(state1)
btrigger trigger_source 0 v = {reset_case} > 0.5 ? v(xdut.shp) : v(state1)
rdelay trigger_source trigger 1k
cdelay trigger 0 {reset_delay / (1k * ln(2))}
.model trigger_switch sw vt = {vlogic / 2} vh = 0.01 ron = 1 roff = 1e12
vlatch_source latch_source 0 1
slatch latch_source latch trigger 0 trigger_switch
clatch latch 0 1n
rlate latch late 20k
clate late 0 1n
rlate_rest late 0 1e9
bhold hold 0 v = u(v(latch) - 0.5) * u(0.5 - v(late))
.model hold_switch sw vt = 0.5 vh = 0.01 ron = 10 roff = 1e12
shold reset_n 0 hold 0 hold_switch

.tran 1u {tstop} 0 {tmax}
.save v(p) v(n) v(lxf) v(lxb) v(reset_n) v(mode_source) v(state0) v(state1) v(state2) i(vlf) i(vlb)
+ v(xdut.xpower.csf) v(xdut.xpower.cshp) v(xdut.xpower.cshn) v(xdut.xpower.csdmp) v(xdut.xpower.cscl)
+ v(xdut.xpower.gcl) v(xdut.xpower.gdmp) v(xdut.xpower.gn) v(xdut.xpower.gls) v(xdut.xpower.ghp)

.control
run

* Reset edges and the coil currents at assertion
meas tran reset_on when v(reset_n)=0.9 fall=1
meas tran reset_off when v(reset_n)=0.9 rise=2
meas tran lf_at_reset find i(vlf) at=reset_on
meas tran lb_at_reset find i(vlb) at=reset_on
let lf_at_reset_ma = lf_at_reset * 1e3
let lb_at_reset_ma = lb_at_reset * 1e3
let reset_us = (reset_off - reset_on) * 1e6
print lf_at_reset_ma lb_at_reset_ma reset_us

* Switches while reset is held
* The flip or pulse in progress ends on its own path, then the controller rests
* in P_CHARGE with SDMP and SCL closed and every other switch open. SCL's gate is
* printed too, because its source-gate voltage is small while P is near ground.
let settled = reset_on + 8e-6
meas tran state_held max v(state0) from=$&settled to=$&reset_off
meas tran flip_held max v(state1) from=$&settled to=$&reset_off
meas tran side_held max v(state2) from=$&settled to=$&reset_off
let scl_vsg = v(xdut.xpower.cscl) - v(xdut.xpower.gcl)
let sdmp_vsg = v(xdut.xpower.csdmp) - v(xdut.xpower.gdmp)
let high_vsg = v(xdut.xpower.cshp) - v(xdut.xpower.ghp)
meas tran scl_vsg_v min scl_vsg from=$&settled to=$&reset_off
meas tran scl_gate_v max v(xdut.xpower.gcl) from=$&settled to=$&reset_off
meas tran sdmp_vsg_v min sdmp_vsg from=$&settled to=$&reset_off
meas tran high_vsg_v max high_vsg from=$&settled to=$&reset_off
meas tran flip_gate_v max v(xdut.xpower.gn) from=$&settled to=$&reset_off
meas tran low_gate_v max v(xdut.xpower.gls) from=$&settled to=$&reset_off
print state_held flip_held side_held scl_gate_v scl_vsg_v sdmp_vsg_v high_vsg_v flip_gate_v low_gate_v

* Node range from the start of the flip or convert to the end of the run
meas tran mode_start when v(mode_source)=0.9 rise=1
let run_end = time[length(time) - 1]
let nodes_high = -10
let nodes_low = 10
foreach node p n lxf lxb xdut.xpower.csf xdut.xpower.cshp xdut.xpower.cshn xdut.xpower.csdmp xdut.xpower.cscl
  meas tran top max v($node) from=$&mode_start to=$&run_end
  meas tran bottom min v($node) from=$&mode_start to=$&run_end
  if top > nodes_high
    let nodes_high = top
  end
  if bottom < nodes_low
    let nodes_low = bottom
  end
end
let node_max_v = nodes_high
let node_min_v = nodes_low
meas tran lxb_max max v(lxb) from=$&reset_on to=$&run_end
meas tran lxf_max max v(lxf) from=$&reset_on to=$&run_end
meas tran lxf_min min v(lxf) from=$&reset_on to=$&run_end
print node_max_v node_min_v lxb_max lxf_max lxf_min
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
