SLIPH flip pair bench: a P_FLIP and an N_FLIP, ended by the ZCD or by the timeout

.include ../build/ctrl/sliph_ctrl_event.spice
.include harness.spice

* The controller runs event-driven, so the matrix is solved by KLU
.options klu

* Start as the flip bench does
* V(P) peaks near 1.1 ms at about the starting level plus 0.8 V and the P_FLIP
* follows. The source then charges N, which peaks near 3.3 ms, and the N_FLIP
* follows. Both levels lie below VR, so no convert phase comes between.
.param vflip = 3.7
.param zcd_enabled = 0
.param source_phase = 90
.param reset_release = 1u
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = {vflip - 0.8} v(n) = 0 v(lxf) = {vflip - 0.8}

.param zcd_start = {vflip - 0.8}
.include zcd_start.spice

* Disable both ZCDs
* A ZCD that never fires is modelled by holding its comparator output at ground,
* so each flip ends on the 3 us timeout.
rzcp_off xdut.zcp_slow 0 {zcd_enabled > 0.5 ? 1e12 : 100}
rzcn_off xdut.zcn_slow 0 {zcd_enabled > 0.5 ? 1e12 : 100}

.tran 1u 3.6m 0 1u
.save v(p) v(n) v(lxf) v(state0) v(state1) v(state2) i(vlf)
+ v(xdut.xpower.csf) v(xdut.xpower.cscl) v(xdut.xpower.gcl)

.control
run

* Flip edges from the mode outputs
meas tran p_start when v(state1)=0.9 rise=1
meas tran p_end when v(state2)=0.9 rise=1
meas tran n_start when v(state1)=0.9 rise=2
meas tran n_end when v(state2)=0.9 fall=1
meas tran p_level find v(p) at=p_start
meas tran n_level find v(n) at=n_start
meas tran lf_at_end find i(vlf) at=n_end
let p_flip_us = (p_end - p_start) * 1e6
let n_flip_us = (n_end - n_start) * 1e6
let lf_at_end_ma = lf_at_end * 1e3
print p_level p_flip_us n_level n_flip_us lf_at_end_ma

* LF clamp after the N_FLIP end
* SCL conducts once its source-gate voltage passes 1 V. From 5 us after the end,
* which leaves a timed-out flip's diode tail about 2 us to end, it must hold LXF at P.
let scl_vsg = v(xdut.xpower.cscl) - v(xdut.xpower.gcl)
let lxf_offset = abs(v(lxf) - v(p))
let settle = n_end + 5e-6
let window = n_end + 20e-6
meas tran clamp_on when scl_vsg=1 rise=last
let clamp_delay_us = (clamp_on - n_end) * 1e6
meas tran scl_vsg_v min scl_vsg from=$&settle to=$&window
meas tran scl_gate_v max v(xdut.xpower.gcl) from=$&settle to=$&window
meas tran clamp_offset max lxf_offset from=$&settle to=$&window
meas tran lxf_after_max max v(lxf) from=$&n_end to=$&window
meas tran lxf_after_min min v(lxf) from=$&n_end to=$&window
let clamp_offset_mv = clamp_offset * 1e3
print clamp_delay_us scl_vsg_v scl_gate_v clamp_offset_mv lxf_after_max lxf_after_min

* Node range over the whole run
let nodes_high = vecmax(v(p))
let nodes_low = vecmin(v(p))
foreach node n lxf xdut.xpower.csf xdut.xpower.cscl
  let top = vecmax(v($node))
  let bottom = vecmin(v($node))
  if top > nodes_high
    let nodes_high = top
  end
  if bottom < nodes_low
    let nodes_low = bottom
  end
end
let node_max_v = nodes_high
let node_min_v = nodes_low
print node_max_v node_min_v
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
