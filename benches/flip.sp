SLIPH flip bench: one P_FLIP from a real peak

.include ../build/ctrl/sliph_ctrl_event.spice
.include harness.spice

* The controller runs event-driven, so the matrix is solved by KLU
.options klu

* Reach the peak just after the 0.7 ms blanking
* The source current is at its crest at t = 0, so V(P) peaks near 0.85 ms at about
* the starting level plus 0.8 V. Both flip levels lie below VR, so pkp goes
* straight to P_FLIP.
.param vflip = 3.3
.param source_phase = 90
.param reset_release = 1u
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = {vflip - 0.8} v(n) = 0 v(lxf) = {vflip - 0.8}

.param zcd_start = {vflip - 0.8}
.include zcd_start.spice

.tran 1u 1.8m 0 1u
.save v(p) v(n) v(lxf) v(state0) v(state1) v(state2) i(vlf) v(xdut.xpower.csf) v(xdut.xpower.cscl)

.control
run
* Flip start and end from the mode outputs
meas tran t_start when v(state1)=0.8 rise=1
meas tran t_end when v(state2)=0.8 rise=1
meas tran v_before find v(p) when v(state1)=0.8 rise=1
let t_after = t_end + 1e-6
meas tran v_after find v(n) at=$&t_after
meas tran p_after find v(p) at=$&t_after
let efficiency = (v_after - p_after) / v_before
let flip_ns = (t_end - t_start) * 1e9
print efficiency flip_ns v_before

* LXF range over the flip and its tail
let t_tail = t_end + 20e-6
meas tran lxf_max max v(lxf) from=$&t_start to=$&t_tail
meas tran lxf_min min v(lxf) from=$&t_start to=$&t_tail
print lxf_max lxf_min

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

* Waveform for the datasheet's flip curve
set wr_singlescale
set wr_vecnames
wrdata flip.dat v(p) v(n) v(lxf) i(vlf)
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
