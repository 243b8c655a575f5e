SLIPH dead-time bench: driver break-before-make in the power stage

.include ../spice/sliph_power.spice

* Supplies and a charged CP
vbat bat_cell 0 {vdd}
rbat bat_cell bat 0.1
vvdd vdd 0 {vlogic}
vp p_cell 0 4.2
rp p_cell p 1
lb lxb lb_mid 47u
rlb lb_mid bat 1
lf p lf_mid 47u
rlf lf_mid lxf 1

* Commands in the controller's order
* SDMP opens, and SHP closes after the mode clock hold of about 90 ns. SHP opens
* as SLS closes, which is the one dead time that a driver makes. SLS opens, and
* SDMP closes once the tail has ended.
vdmp dmp_drive 0 pwl(0 {vlogic} 1u {vlogic} 1.0003u 0 1.6u 0 1.6003u {vlogic})
vhp hp_drive 0 pwl(0 0 1.09u 0 1.0903u {vlogic} 1.5u {vlogic} 1.5003u 0)
vls ls_drive 0 pwl(0 0 1.5u 0 1.5003u {vlogic} 1.55u {vlogic} 1.5503u 0)
vcatch catch_drive 0 pwl(0 0 1.5u 0 1.5003u {vlogic} 1.6u {vlogic} 1.6003u 0)
rdmp dmp_drive dmp 1k
rhp hp_drive hp 1k
rls ls_drive ls 1k
rcatch catch_drive catch 1k
xpower p 0 lxf lxb bat vdd 0 0 0 0 hp 0 ls dmp 0 catch lxb_high 0 bat 0 free 0 sliph_power

.options klu
.tran 0.1n 1.7u 0 0.1n

.control
run
* A pair conducts once its source-gate voltage passes 1 V
let vsg_high = v(xpower.cshp) - v(xpower.ghp)
let vsg_damp = v(xpower.csdmp) - v(xpower.gdmp)
meas tran damp_off when vsg_damp=1 fall=1
meas tran high_on when vsg_high=1 rise=1
meas tran high_off when vsg_high=1 fall=1
meas tran low_on when v(xpower.gls)=1 rise=1
meas tran low_off when v(xpower.gls)=1 fall=1
meas tran damp_on when vsg_damp=1 rise=1
let dead_damp_high_ns = (high_on - damp_off) * 1e9
let dead_high_low_ns = (low_on - high_off) * 1e9
let dead_low_damp_ns = (damp_on - low_off) * 1e9
let high_off_ns = (high_off - 1.5e-6) * 1e9
let damp_off_ns = (damp_off - 1e-6) * 1e9
let high_on_ns = (high_on - 1.09e-6) * 1e9
let damp_on_ns = (damp_on - 1.6e-6) * 1e9
print dead_damp_high_ns dead_high_low_ns dead_low_damp_ns high_off_ns damp_off_ns high_on_ns damp_on_ns

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
