Level detector trip ratios, delay and current

* Supplies and bias
vbattery batsource 0 {vdd}
rbattery batsource bat 0.1
vdd vdd 0 {vlogic}
vbias vbias 0 {vlogic}
ibias vbias ibias 50n
xbias ibias 0 sliph_bias

* Terminal drive: P swept slowly across VR with N at 0, then N with P at 0,
* then P held at 4 V, then a 100 mV step down through VR with FAST high
.param vr = {1.12*vdd}
vp psource 0 pwl(0 {vr-0.2} 0.2m {vr-0.2} 2.2m {vr+0.2} 2.4m 0 4.6m 0 4.7m 4 5.0m 4 5.1m {vr+0.05}
+ 5.3m {vr+0.05} 5.30001m {vr-0.05} 5.4m {vr-0.05})
rp psource p 1k
vn nsource 0 pwl(0 0 2.4m 0 2.6m {vr-0.2} 4.4m {vr+0.2} 4.6m 0 5.4m 0)
rn nsource n 1k
vfast fastsource 0 pwl(0 0 5.15m 0 5.150001m {vlogic})
rfast fastsource fast 1k

* Detector with its next stage
xlevel p n bat fast above ibias vdd 0 sliph_level
xnext above 0 0 vdd vdd aboveb sky130_fd_sc_hd__inv_1

.save v(p) v(n) v(bat) v(above) i(vdd) i(vbattery) i(vp) v(xlevel.d) v(xlevel.e) v(xlevel.o2)
.tran 100n 5.4m

.control
run

* Trip points from the slow sweeps
meas tran vtrip_p find v(p) when v(above)=0.9 rise=1
meas tran vtrip_n find v(n) when v(above)=0.9 rise=2
meas tran vbat find v(bat) at=1m
let trip_ratio_p = vtrip_p / vbat
let trip_ratio_n = vtrip_n / vbat

* Delay after the step with FAST high
meas tran fall_s when v(above)=0.9 fall=1 td=5.29m
let delay_fast_ns = (fall_s - 5.300005m) * 1e9

* Idle currents with FAST low, settled below and above the trip
meas tran i_vdd_below avg i(vdd) from=0.5m to=1.0m
meas tran i_bat_below avg i(vbattery) from=0.5m to=1.0m
meas tran i_vdd_above avg i(vdd) from=1.7m to=2.2m
meas tran i_bat_above avg i(vbattery) from=1.7m to=2.2m
let idle_na = -(i_vdd_below + i_bat_below) * 1e9
let idle_above_na = -(i_vdd_above + i_bat_above) * 1e9

* Charge that the rising trip draws beyond the idle currents
meas tran trip_time when v(above)=0.9 rise=1
meas tran q_vdd integ i(vdd) from=1.0m to=1.5m
meas tran q_bat integ i(vbattery) from=1.0m to=1.5m
let q_idle = 1e-9 * (idle_na * (trip_time - 1.0m) + idle_above_na * (1.5m - trip_time))
let trip_charge_pc = (-(q_vdd + q_bat) - q_idle) * 1e12

* Divider load on P at 4 V
meas tran i_p avg i(vp) from=4.9m to=5.0m
let i_div_p_na = -i_p * 1e9

* Node range check against a false operating point
meas tran d_max max v(xlevel.d)
meas tran e_max max v(xlevel.e)
meas tran e_min min v(xlevel.e)
print trip_ratio_p trip_ratio_n delay_fast_ns idle_na idle_above_na trip_charge_pc i_div_p_na d_max e_max e_min

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
