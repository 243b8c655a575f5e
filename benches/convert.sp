SLIPH convert bench: one P_CONVERT from the steady-state peak

.include ../build/ctrl/sliph_ctrl_event.spice
.include harness.spice

* The controller runs event-driven, so the matrix is solved by KLU
.options klu

* Reach the steady-state peak just after the 0.7 ms blanking
* V(P) starts at 1.13 VBAT and peaks near 0.85 ms at about 1.31 VBAT, the
* steady-state peak VF of the model.
.param source_phase = 90
.param reset_release = 1u
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = {1.13 * vdd} v(n) = 0 v(lxf) = {1.13 * vdd}

.param zcd_start = {1.13 * vdd}
.include zcd_start.spice

* The step ceiling serves the charge phase only, since every pulse of the convert
* phase holds its own steps far below it.
.tran 1u 1.1m 0 1u
.save v(p) v(n) v(lxb) v(bat_cell) i(vbat) i(vvdd) i(vcp) i(vlb) v(state0) v(state1) v(state2) v(xdut.xpower.cshp) v(xdut.xpower.csdmp)
+ v(xdut.xpower.ghp) v(xdut.xpower.gls)

.control
run
* Convert window from the mode outputs
meas tran t_convert when v(state0)=0.8 rise=1
meas tran t_flip when v(state1)=0.8 rise=1
meas tran v_start find v(p) when v(state0)=0.8 rise=1
meas tran v_end find v(p) when v(state1)=0.8 rise=1
let convert_us = (t_flip - t_convert) * 1e6
print convert_us v_start v_end

* Reverse coil current and node range in the window
meas tran lb_min min i(vlb) from=$&t_convert to=$&t_flip
meas tran lb_max max i(vlb) from=$&t_convert to=$&t_flip
meas tran lxb_max max v(lxb) from=$&t_convert to=$&t_flip
meas tran lxb_min min v(lxb) from=$&t_convert to=$&t_flip
let lb_min_ma = lb_min * 1e3
let lb_max_ma = lb_max * 1e3
print lb_min_ma lb_max_ma lxb_max lxb_min

* Node range over the whole run
let nodes_high = vecmax(v(p))
let nodes_low = vecmin(v(p))
foreach node n lxb xdut.xpower.cshp xdut.xpower.csdmp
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

* Table for the energy integration and the pulse figures
* The window closes as P_FLIP starts, because the flip moves CP's energy into LF.
* The high-side pair conducts once its source-gate voltage passes 1 V, SLS once
* its gate does.
let window_from = t_convert - 1e-7
let window_to = t_flip
echo "convert_window $&window_from $&window_to" > convert_window.txt
let vsg_high = v(xdut.xpower.cshp) - v(xdut.xpower.ghp)
let vgs_low = v(xdut.xpower.gls)
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(p) v(n) v(bat_cell) i(vbat) i(vvdd) i(vcp) i(vlb) vsg_high vgs_low
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
