* SLIPH top

.subckt sliph P N LXF LXB BAT VDD VSS IBIAS RESET_N PHASE0 PHASE1 PHASE2 PHASE3
+ TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMN0 TRIMN1 TRIMN2 TRIMN3 STATE0 STATE1 STATE2

* Bias, supply monitor and power stage
xbias IBIAS VSS sliph_bias
xmonitor VDD BAT VSS hold hold_n supply_ok sliph_supply_monitor
* The SFLIP NMOS and its LXF-side PMOS half share one drive
xpower P N LXF LXB BAT VDD VSS flip_on flip_on fpn shp shn sls sdmp clamp lxb_clamp lxb_high
+ hold hold_n lxf_watch lxf_free lxf_clamp sliph_power

* Detectors
* zcn is the zcp cell with its terminals swapped
xpeakp P armp pkp_slow IBIAS VDD VSS sliph_peak
xpeakn N armn pkn_slow IBIAS VDD VSS sliph_peak
xzcdp P N enzp zcp_slow IBIAS VDD VSS PHASE0 PHASE1 PHASE2 PHASE3 TRIMP0 TRIMP1 TRIMP2 TRIMP3 sliph_zcd
xzcdn N P enzn zcn_slow IBIAS VDD VSS PHASE0 PHASE1 PHASE2 PHASE3 TRIMN0 TRIMN1 TRIMN2 TRIMN3 sliph_zcd

* Sharpen the trigger edges
* The mode register is clocked by these edges. A comparator output that rises over
* microseconds left every register bit uncaptured, so each trigger passes a Schmitt
* trigger first.
xsharp_pkp pkp_slow pkp VDD VSS sliph_schmitt
xsharp_pkn pkn_slow pkn VDD VSS sliph_schmitt
xsharp_zcp zcp_slow zcp VDD VSS sliph_schmitt
xsharp_zcn zcn_slow zcn VDD VSS sliph_schmitt
xlevel P N BAT fast above IBIAS VDD VSS sliph_level

* Timing
* The off-time timer runs while the low side is on
xvot P N BAT ton sls tflip ton_done toff_done tflip_done IBIAS VDD VSS hold sliph_vot

* Controller
* Mode register clock hold
* Keeps the mode clock high for about 90 ns after the mode change cuts the trigger.
xhold mode_trigger mode_clock VDD VSS sliph_clock_hold
* Pulse register clock former, the same circuit with a hold of a few ns
xpulse_hold pulse_trigger pulse_clock VDD VSS sliph_pulse_hold

xctrl RESET_N pkp pkn zcp zcn above ton_done toff_done tflip_done mode_clock lxb_high pulse_clock
+ supply_ok lxf_free mode_trigger flip_on fpn shp shn sls sdmp clamp armp armn enzp enzn fast ton tflip
+ pulse_trigger lxb_clamp lxf_watch lxf_clamp STATE0 STATE1 STATE2 VDD VSS sliph_ctrl_view

* Wire loads between blocks
* Estimated at 0.2 fF/um over the block-to-block distances of a 300 um macro.
cw1 pkp VSS 20f
cw2 pkn VSS 20f
cw3 zcp VSS 20f
cw4 zcn VSS 20f
cw5 above VSS 20f
cw6 ton_done VSS 20f
cw7 toff_done VSS 20f
cw8 tflip_done VSS 20f
cw9 flip_on VSS 60f
cw11 fpn VSS 30f
cw12 shp VSS 30f
cw13 shn VSS 30f
cw14 sls VSS 30f
cw15 sdmp VSS 30f
cw16 clamp VSS 30f
cw17 armp VSS 20f
cw18 armn VSS 20f
cw19 enzp VSS 20f
cw20 enzn VSS 20f
cw21 fast VSS 20f
cw22 ton VSS 20f
cw24 tflip VSS 20f
cw25 mode_trigger VSS 20f
cw26 mode_clock VSS 20f
cw27 lxb_high VSS 30f
cw28 lxb_clamp VSS 30f
cw29 pulse_trigger VSS 20f
cw30 pulse_clock VSS 20f
cw31 supply_ok VSS 20f
cw32 lxf_free VSS 20f
cw33 lxf_watch VSS 20f
cw34 hold VSS 60f
cw35 hold_n VSS 40f
cw36 lxf_clamp VSS 30f
.ends sliph
