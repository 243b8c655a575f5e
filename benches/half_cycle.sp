SLIPH half-cycle bench: one P_CHARGE, P_CONVERT and P_FLIP from a flip landing

.include ../build/ctrl/sliph_ctrl_event.spice
.include harness.spice

* The controller runs event-driven, so the matrix is solved by KLU
.options klu

* Start where a flip of the steady state lands
* V(P) starts near VBAT while the source current still flows the old way for about
* 60 us. The peak comes near 2.05 ms, well after the 0.7 ms blanking, so the run
* holds a whole charge phase, the convert phase at its peak and the P_FLIP from the
* level where that phase ends.
.param start_ratio = 0.98
.param source_phase = -5
.param reset_release = 1u
.param phase_code = 8
.param trim_p = 8
.param trim_n = 8
.ic v(p) = {start_ratio * vdd} v(n) = 0 v(lxf) = {start_ratio * vdd}

.param zcd_start = {start_ratio * vdd}
.include zcd_start.spice

.tran 1u 2.5m 0 1u
.save v(p) v(n) v(lxb) v(bat_cell) i(vbat) i(vvdd) i(vcp) i(vlb) @ip[current] @rp[i]
+ v(state0) v(state1) v(state2) v(xdut.above) v(xdut.xpower.cshp) v(xdut.xpower.ghp) v(xdut.xpower.gls)
+ i(vlf) v(xdut.zcp_slow) v(xdut.zcn_slow)

.control
run
* Transducer and battery
let sine = @ip[sin]
let source_ua = sine[1] * 1e6
let frequency_hz = sine[2]
let capacitance = @cp[capacitance]
let resistance = @rp[resistance]
let cp_nf = capacitance * 1e9
let rp_kohm = resistance * 1e-3
meas tran vbat_v avg v(bat_cell)
print source_ua frequency_hz cp_nf rp_kohm vbat_v

* Mode edges
let cp_v = v(p) - v(n)
meas tran t_convert when v(state0)=0.8 rise=1
meas tran t_flip when v(state1)=0.8 rise=1
meas tran t_landing when v(state2)=0.8 rise=1
meas tran detect_v find cp_v when v(state0)=0.8 rise=1
meas tran end_v find cp_v when v(state1)=0.8 rise=1
let t_after = t_landing + 1e-6
let cp_reversed = v(n) - v(p)
meas tran landing_v find cp_reversed at=$&t_after
let flip_efficiency = landing_v / end_v
print detect_v end_v landing_v flip_efficiency

* Peak detector lag behind the true CP peak
meas tran t_peak when i(vcp)=0 fall=1 from=0.3m
let lag_pct = 100 * (t_convert - t_peak) * 2 * frequency_hz
print lag_pct

* Level detector trip with P rising in charge mode
meas tran trip_v find cp_v when v(xdut.above)=0.8 rise=1
let level_ratio = trip_v / vbat_v
let end_drop_v = trip_v - end_v
print level_ratio end_drop_v

* DC load on P in charge mode, from the charge balance on CP
* The source charge less what RP and CP took is what the macro and LF drew.
let load_from = 10e-6
let load_to = t_convert - 1e-6
let i_source = @ip[current]
let i_rp = @rp[i]
meas tran q_source integ i_source from=$&load_from to=$&load_to
meas tran q_rp integ i_rp from=$&load_from to=$&load_to
meas tran v_from find cp_v at=$&load_from
meas tran v_to find cp_v at=$&load_to
meas tran v_mean avg cp_v from=$&load_from to=$&load_to
let load_na = 1e9 * (q_source - q_rp - capacitance * (v_to - v_from)) / (load_to - load_from)
let rload_mohm = 1e3 * v_mean / load_na
print v_mean load_na rload_mohm

* Supply power outside the convert window, charged to the battery
* The convert window is the one that convert_post.tcl integrates, so the
* supply energy inside it is counted in the conversion efficiency.
let window_from = t_convert - 1e-7
let window_to = t_flip
let supply_to = t_landing + 10e-6
let drawn = -v(bat_cell) * (i(vbat) + i(vvdd))
meas tran e_all integ drawn from=$&load_from to=$&supply_to
meas tran e_window integ drawn from=$&window_from to=$&window_to
let quiescent_uw = 1e6 * (e_all - e_window) / (supply_to - load_from - (window_to - window_from))
print quiescent_uw

* Table for the conversion efficiency
echo "convert_window $&window_from $&window_to" > convert_window.txt
let vsg_high = v(xdut.xpower.cshp) - v(xdut.xpower.ghp)
let vgs_low = v(xdut.xpower.gls)
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(p) v(n) v(bat_cell) i(vbat) i(vvdd) i(vcp) i(vlb) vsg_high vgs_low

* Table for the ZCD edge against the LF current zero
wrdata flip_edge.dat v(state0) v(state1) v(state2) i(vlf) v(xdut.zcp_slow) v(xdut.zcn_slow)
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
