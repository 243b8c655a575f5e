SLIPH system bench: four vibration periods into the battery

.include harness.spice

* Start at the end of an N_FLIP
* P sits at 0.85 VR = 0.952 VBAT, and the source current still flows the old way for about 0.3 ms.
.param source_phase = -15
.param reset_release = 1u
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = {0.952 * vdd} v(n) = 0 v(lxf) = {0.952 * vdd}

.tran 1u 17.857m 0 1u
.save v(p) v(n) v(lxf) v(lxb) v(bat_cell) i(vbat) i(vvdd) i(vlb) i(vlf) v(state0) v(state1) v(state2)

.control
run
* Power over the last two periods
meas tran vbat_avg avg v(bat_cell) from=8.929m to=17.857m
meas tran ibat_avg avg i(vbat) from=8.929m to=17.857m
meas tran ivdd_avg avg i(vvdd) from=8.929m to=17.857m
let power_uw = vbat_avg * (ibat_avg + ivdd_avg) * 1e6
print power_uw

* Highest node and reverse coil current
meas tran p_max max v(p)
meas tran n_max max v(n)
meas tran lxf_max max v(lxf)
meas tran lxb_max max v(lxb)
let node_max_v = p_max
if n_max > node_max_v
  let node_max_v = n_max
end
if lxf_max > node_max_v
  let node_max_v = lxf_max
end
if lxb_max > node_max_v
  let node_max_v = lxb_max
end
print node_max_v
meas tran lb_min min i(vlb)
let lb_min_ma = lb_min * 1e3
print lb_min_ma
rusage time
.endc
.end
