SLIPH level latch bench: the level falls at swept times around one off-time

.include ../build/ctrl/sliph_ctrl_cells.spice
.include ../spice/sliph_power.spice

* Integration accuracy for the controller's transistor cells
* With a 5 ns step ceiling a pulse register flip-flop changed state with no
* clock edge in some runs at fast, so the step is held to 0.5 ns.
.options klu trtol=1 chgtol=1e-16

* Supplies, bias and a stiff input at 1.22 VBAT
* N is grounded and LF is left out, so the flip that ends the convert phase
* moves no charge.
vbat bat_cell 0 {vdd}
rbat bat_cell bat 0.1
vvdd vdd 0 {vlogic}
ibias vdd ibias 50n
xbias ibias 0 sliph_bias
vp p_cell 0 {1.22 * vdd}
rp p_cell p 0.5
vn n 0 0
lb lxb lb_mid 47u
rb lb_mid lb_sense 1
vlb lb_sense bat 0

* Buck path as in the macro
* The supply monitor starts out holding, as it does while VDD comes up, and
* clears the controller until it releases.
xmonitor vdd bat 0 hold hold_n supply_ok sliph_supply_monitor
.ic v(xmonitor.x) = {vdd}
xpower p n lxf lxb bat vdd 0 flip_on flip_on fpn shp shn sls sdmp clamp lxb_clamp lxb_high
+ hold hold_n lxf_watch lxf_free lxf_clamp sliph_power
xvot p n bat ton sls tflip ton_done toff_done tflip_done ibias vdd 0 hold sliph_vot
xhold mode_trigger mode_clock vdd 0 sliph_clock_hold
xpulse_hold pulse_trigger pulse_clock vdd 0 sliph_pulse_hold
xctrl reset_n pkp pkn zcp zcn above ton_done toff_done tflip_done mode_clock lxb_high pulse_clock
+ supply_ok lxf_free mode_trigger flip_on fpn shp shn sls sdmp clamp armp armn enzp enzn fast ton tflip
+ pulse_trigger lxb_clamp lxf_watch lxf_clamp state0 state1 state2 vdd 0 sliph_ctrl_view

* Wire loads as in the macro
cw1 above 0 20f
cw2 lxb_high 0 30f
cw3 shp 0 30f
cw4 sls 0 30f
cw5 sdmp 0 30f
cw6 lxb_clamp 0 30f
cw7 pulse_trigger 0 20f
cw8 pulse_clock 0 20f
cw9 mode_trigger 0 20f
cw10 mode_clock 0 20f
cw11 lxf_clamp 0 30f

* Tester drives
* Reset is released at 20 ns and pkp starts P_CONVERT at 60 ns. The level
* detector is replaced by a drive whose output falls in 2 ns at t_cross.
.param t_cross = 10u
vreset reset_drive 0 pwl(0 0 20n 0 22n {vlogic})
rreset reset_drive reset_n 1k
vpkp pkp_drive 0 pwl(0 0 60n 0 62n {vlogic} 120n {vlogic} 122n 0)
rpkp pkp_drive pkp 1k
vzero quiet 0 0
rpkn quiet pkn 1k
rzcp quiet zcp 1k
rzcn quiet zcn 1k
vabove above_drive 0 pwl(0 {vlogic} {t_cross} {vlogic} {t_cross + 2n} 0)
rabove above_drive above 1k

.save v(above) v(shp) v(sls) v(sdmp) v(state0) v(state1) v(state2) v(pulse_clock) v(lxb_high)
+ v(xctrl.xcells.n_level_open)

.control
set wr_singlescale
set wr_vecnames

* Find the first off-time with the level high throughout
* Its start is taken where the level latch closes, a gate or two ahead of the
* SLS command (2.6 ns at slow), since that is the instant the decision depends on.
echo "level_latch: reference run"
tran 1n 1.0u 0 0.5n
meas tran on_start when v(shp)=0.9 rise=1
meas tran off_start when v(xctrl.xcells.n_level_open)=0.9 fall=1 td=$&on_start
meas tran off_end when v(sls)=0.9 fall=1
echo "reference $&off_start $&off_end" > level_latch_reference.txt

* Keep the reference times as text, because each run makes a new plot in which
* the vectors of the reference run no longer exist
set start = "$&off_start"
set finish = "$&off_end"

* Move the level fall across the start of that off-time (ns from it)
* The file names carry no extension, because ngspice would read one as part of
* the variable name.
foreach offset -30 -2 0 2 15
  let crossing = $start + $offset * 1e-9 - 1e-9
  alterparam t_cross = $&crossing
  reset
  echo "level_latch: level falls $offset ns from the off-time start"
  tran 1n 1.3u 0 0.5n
  wrdata level_latch_start_$offset v(above) v(shp) v(sls) v(sdmp) v(state0) v(state1)
end

* And across its end, where the decision used to sample the level
foreach offset -1 0 1
  let crossing = $finish + $offset * 1e-9 - 1e-9
  alterparam t_cross = $&crossing
  reset
  echo "level_latch: level falls $offset ns from the off-time end"
  tran 1n 1.3u 0 0.5n
  wrdata level_latch_end_$offset v(above) v(shp) v(sls) v(sdmp) v(state0) v(state1)
end
rusage time

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
