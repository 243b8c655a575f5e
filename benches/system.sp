SLIPH system bench: four vibration periods into the battery

.include ../build/ctrl/sliph_ctrl_event.spice
.include harness.spice

* Integration
* The controller runs event-driven, so the matrix is solved by KLU. Gear damps the
* point-to-point ringing that trapezoidal integration leaves on the coils after every
* switch event. A relative tolerance of 2e-3 halves the run time and moves the power
* figure by less than the spread from one convert phase to the next.
* The XSPICE devices would force the truncation tolerance to 1. It is set to 3, which
* cuts the time points of a convert phase by a third, now that the peak detector's
* blanking timer can no longer be lifted over its threshold by a large step. A
* tolerance of 5 or more lengthens the on-times, and a charge floor (chgtol) of 1e-13
* widens their scatter, so both change the pulse count of a convert phase.
.options klu method=gear reltol=2e-3 xtrtol=3

* Start at the end of an N_FLIP
* P sits at 0.85 VR = 0.952 VBAT, and the source current still flows the old way for about 0.3 ms.
.param source_phase = -15
.param reset_release = 1u
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = {0.952 * vdd} v(n) = 0 v(lxf) = {0.952 * vdd}

.param zcd_start = {0.952 * vdd}
.include zcd_start.spice

.tran 1u 17.857m 0 5u
.save v(p) v(n) v(lxf) v(lxb) v(bat_cell) i(vbat) i(vvdd) i(vlb) i(vlf) v(state0) v(state1) v(state2)
+ v(xdut.xpower.csf) v(xdut.xpower.cshp) v(xdut.xpower.cshn) v(xdut.xpower.csdmp) v(xdut.xpower.cscl)
+ v(xdut.zcp_slow) v(xdut.zcn_slow)

.control
run
* Power over the last two periods
meas tran vbat_avg avg v(bat_cell) from=8.929m to=17.857m
meas tran ibat_avg avg i(vbat) from=8.929m to=17.857m
meas tran ivdd_avg avg i(vvdd) from=8.929m to=17.857m
let power_uw = vbat_avg * (ibat_avg + ivdd_avg) * 1e6
print power_uw

* Count flips and convert phases in the window
let points = length(time)
let late = time[1,points-1] ge 8.929m
let flipping = v(state1) gt 0.9
let converting = (v(state0) gt 0.9) * (v(state1) lt 0.9)
let flip_starts = ((flipping[1,points-1] - flipping[0,points-2]) gt 0.5) * late
let convert_starts = ((converting[1,points-1] - converting[0,points-2]) gt 0.5) * late
let flips = mean(flip_starts) * length(flip_starts)
let converts = mean(convert_starts) * length(convert_starts)
print flips converts

* Mean CP levels at the mode edges in the window, for the energy model
* A convert phase starts at the detected level, a flip at the end level, and
* CP sits at the landing level as the flip ends.
let cp_level = abs(v(p) - v(n))
let cp_late = cp_level[1,points-1]
let flip_ends = ((flipping[0,points-2] - flipping[1,points-1]) gt 0.5) * late
let landings = mean(flip_ends) * length(flip_ends)
if converts > 0
  let detect_v = mean(cp_late * convert_starts) * length(convert_starts) / converts
  print detect_v
end
if flips > 0
  let end_v = mean(cp_late * flip_starts) * length(flip_starts) / flips
  print end_v
end
if landings > 0
  let landing_v = mean(cp_late * flip_ends) * length(flip_ends) / landings
  print landing_v
end

* Node range and reverse coil current
let nodes_high = vecmax(v(p))
let nodes_low = vecmin(v(p))
foreach node n lxf lxb xdut.xpower.csf xdut.xpower.cshp xdut.xpower.cshn xdut.xpower.csdmp xdut.xpower.cscl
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
meas tran lb_min min i(vlb)
let lb_min_ma = lb_min * 1e3
print lb_min_ma

* Table for the ZCD edge against the LF current zero
set wr_singlescale
set wr_vecnames
wrdata flip_edge.dat v(state0) v(state1) v(state2) i(vlf) v(xdut.zcp_slow) v(xdut.zcn_slow)
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
