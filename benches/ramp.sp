SLIPH supply-ramp bench: battery present, VDD ramped from 0, latches started on

.include ../build/ctrl/sliph_ctrl_cells.spice
.include ../spice/sliph_power.spice
.include ../spice/sliph.spice

* Integration accuracy for the controller's transistor cells, as in the quiescent bench
.options klu trtol=1 chgtol=1e-16

* Macro
xdut p n lxf lxb bat vdd 0 ibias reset_n 0 0 0 ph3 0 0 0 tp3 0 0 0 tn3
+ state0 state1 state2 sliph

* Transducer with CP charged and coils
ip n p dc 0 sin(0 20u 224 0 0 60)
rp p n 600k
cp p n 12n
lf p lf_mid 47u
rf lf_mid lf_sense 1
vlf lf_sense lxf 0
lb lxb lb_mid 47u
rb lb_mid lb_sense 1
vlb lb_sense bat 0

* Battery present from the start, VDD ramped from 0 over 20 us
vbat bat_cell 0 {vdd}
rbat bat bat_cell 0.1
vvdd vdd_cell 0 pwl(0 0 2u 0 22u {vlogic})
rvdd vdd_cell vdd 0.5

* Bias and inputs follow VDD
* Reset is held low until 30 us, and the mid trim codes tie bit 3 to VDD.
bbias vdd ibias i = 50n * min(max(v(vdd) / {vlogic}, 0), 1)
vreset reset_drive 0 pwl(0 0 30u 0 30.002u {vlogic})
rreset reset_drive reset_n 1k
rph3 vdd ph3 1k
rtp3 vdd tp3 1k
rtn3 vdd tn3 1k
cst0 state0 0 5f
cst1 state1 0 5f
cst2 state2 0 5f

* Start every BAT-domain latch in its unsafe state
* SFLIP NMOS and SLS gates at BAT, the on-time generator's input switches on,
* and the gate of every PMOS pair (SHP, SHN, SDMP, SCL, both SFLIP halves) at
* ground, since their drivers latch from the pair's common source.
* LXB and LXF are held at the far ends of their coils in the operating point,
* because a point solved with a switch held on otherwise starts LB or LF with
* its DC short-circuit current instead of none.
.ic v(p) = 2.0 v(n) = 0 v(lxf) = 2.0 v(lxb) = {vdd}
.ic v(xdut.xpower.gn) = {vdd} v(xdut.xpower.xflip_n.outb) = 0
.ic v(xdut.xpower.gls) = {vdd} v(xdut.xpower.xlow_drive.outb) = 0
.ic v(xdut.xvot.shift) = {vdd} v(xdut.xvot.shiftb) = 0
.ic v(xdut.xpower.ghp) = 0 v(xdut.xpower.ghn) = 0 v(xdut.xpower.gdmp) = 0 v(xdut.xpower.gcl) = 0
.ic v(xdut.xpower.gpl) = 0 v(xdut.xpower.gpn) = 0

.tran 0.1u 40u 0 0.5u
.save v(vdd) v(bat_cell) i(vbat) i(vlb) i(vlf) v(p) v(n) v(lxf) v(lxb) v(reset_n) v(state0) v(state1) v(state2)
+ v(xdut.hold) v(xdut.supply_ok) v(xdut.xpower.gn) v(xdut.xpower.gls) v(xdut.xvot.conv_bat)

.control
run

* Monitor thresholds
meas tran vdd_good find v(vdd) when v(xdut.hold)=1.5 fall=1
meas tran vdd_clear find v(vdd) when v(xdut.supply_ok)=0.7 rise=1
meas tran t_low when v(vdd)=1.4 rise=1
print vdd_good vdd_clear

* Latches let go of their unsafe state
meas tran sls_off when v(xdut.xpower.gls)=0.5 fall=1
meas tran flip_off when v(xdut.xpower.gn)=0.5 fall=1
let sls_off_ns = sls_off * 1e9
let flip_off_ns = flip_off * 1e9
print sls_off_ns flip_off_ns

* No switch conducts while VDD is below 1.4 V
* The first microsecond is printed apart: SLS pulls LXB off its starting value
* before the latch lets go, which sets LB ringing with the LXB capacitance.
let lb_abs = abs(i(vlb))
let lf_abs = abs(i(vlf))
meas tran lb_start_peak max lb_abs from=0 to=1u
meas tran lb_peak max lb_abs from=1u to=$&t_low
meas tran lf_peak max lf_abs from=0 to=$&t_low
let lb_start_peak_ma = lb_start_peak * 1e3
print lb_start_peak_ma
meas tran sls_gate_v max v(xdut.xpower.gls) from=1u to=$&t_low
meas tran flip_gate_v max v(xdut.xpower.gn) from=1u to=$&t_low
meas tran input_switch_v max v(xdut.xvot.conv_bat) from=1u to=$&t_low
let lb_peak_ma = lb_peak * 1e3
let lf_peak_ma = lf_peak * 1e3
print lb_peak_ma lf_peak_ma sls_gate_v flip_gate_v input_switch_v

* State after reset is released, and the battery current with VDD at 0
meas tran state_after max v(state0) from=31u to=40u
meas tran sls_after_v max v(xdut.xpower.gls) from=$&t_low to=40u
meas tran ibat_zero avg i(vbat) from=1u to=2u
let ibat_zero_na = -ibat_zero * 1e9
print state_after sls_after_v ibat_zero_na
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
