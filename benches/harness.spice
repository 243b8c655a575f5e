* SLIPH harness

* Macro
.include ../spice/sliph_power.spice
.include ../spice/sliph.spice
xdut p n lxf lxb bat vdd 0 ibias reset_n ph0 ph1 ph2 ph3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3
+ state0 state1 state2 sliph

* Transducer
* The current source pushes its current into P while its sine is positive.
ip n p dc 0 sin(0 20u 224 0 0 {source_phase})
rp p n 600k
cp p cp_sense 12n
vcp cp_sense n 0

* Coils
lf p lf_mid 47u
rf lf_mid lf_sense 1
vlf lf_sense lxf 0
lb lxb lb_mid 47u
rb lb_mid lb_sense 1
vlb lb_sense bat 0

* Battery, logic supply and bias
* The bias current is drawn from the logic supply, so i(vvdd) counts it.
vbat bat_cell 0 {vdd}
rbat bat bat_cell 0.1
vvdd vdd_cell 0 {vlogic}
rvdd vdd_cell vdd 0.5
ibias vdd ibias 50n

* Start just after power-up
* The supply monitor starts out holding, as it does while VDD comes up, so its
* clear sets the controller's state before the run begins.
.ic v(xdut.xmonitor.x) = {vdd}

* Reset through a driver impedance
vreset reset_drive 0 pwl(0 0 {reset_release} 0 {reset_release + 2n} {vlogic})
rreset reset_drive reset_n 1k

* Trim codes
vph0 ph0_drive 0 {vlogic * (phase_code - 2 * floor(phase_code / 2))}
vph1 ph1_drive 0 {vlogic * (floor(phase_code / 2) - 2 * floor(phase_code / 4))}
vph2 ph2_drive 0 {vlogic * (floor(phase_code / 4) - 2 * floor(phase_code / 8))}
vph3 ph3_drive 0 {vlogic * floor(phase_code / 8)}
rph0 ph0_drive ph0 1k
rph1 ph1_drive ph1 1k
rph2 ph2_drive ph2 1k
rph3 ph3_drive ph3 1k
vtp0 tp0_drive 0 {vlogic * (trim_p - 2 * floor(trim_p / 2))}
vtp1 tp1_drive 0 {vlogic * (floor(trim_p / 2) - 2 * floor(trim_p / 4))}
vtp2 tp2_drive 0 {vlogic * (floor(trim_p / 4) - 2 * floor(trim_p / 8))}
vtp3 tp3_drive 0 {vlogic * floor(trim_p / 8)}
rtp0 tp0_drive tp0 1k
rtp1 tp1_drive tp1 1k
rtp2 tp2_drive tp2 1k
rtp3 tp3_drive tp3 1k
vtn0 tn0_drive 0 {vlogic * (trim_n - 2 * floor(trim_n / 2))}
vtn1 tn1_drive 0 {vlogic * (floor(trim_n / 2) - 2 * floor(trim_n / 4))}
vtn2 tn2_drive 0 {vlogic * (floor(trim_n / 4) - 2 * floor(trim_n / 8))}
vtn3 tn3_drive 0 {vlogic * floor(trim_n / 8)}
rtn0 tn0_drive tn0 1k
rtn1 tn1_drive tn1 1k
rtn2 tn2_drive tn2 1k
rtn3 tn3_drive tn3 1k

* State outputs into a tester input
cst0 state0 0 5f
cst1 state1 0 5f
cst2 state2 0 5f
