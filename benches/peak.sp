Peak detector after a flip

* Supplies and bias
vdd vdd 0 {vlogic}
vload vload 0 {vlogic}
vbias vbias 0 {vlogic}
ibias vbias ibias 50n
xbias ibias 0 sliph_bias

* Transducer with N grounded by the pair and the level detector divider on P
* (77 Mohm). Start where a flip lands: V(P) at 0.85 of VR = 1.12 VBAT, source phase
* -8.6 deg, so the source current still flows the old way (-3 uA). V(P)
* then dips about 0.1 V over 0.3 ms and peaks about 2.1 ms after the flip
ip n p sin(0 20u 224 0 0 -8.6)
rp p n 600k
vcp p cpp 0
cp cpp n 12n
xgnd p n 0 sliph_gnd_pair
rlevel p 0 77meg

* Start where the flip lands
.param vflip = {0.85*1.12*vdd}
.ic v(p)={vflip} v(cpp)={vflip} v(n)=0

* Arm at t = 0
varm armsource 0 pwl(0 0 1n {vlogic})
rarm armsource arm 1k

* Detector with its next stage
xpk p arm pk ibias vdd 0 sliph_peak
cpk pk 0 5f
xnext pk 0 0 vload vload pkb sky130_fd_sc_hd__inv_1

.save v(p) v(pk) v(xpk.blank) i(vdd) i(vcp)
* Gear integration and a truncation tolerance of 1
* While the blanking latch was fed from VDD, the timer node jumped over its threshold
* with trapezoidal steps of 5 us in two of twenty mismatch samples, and with Gear at
* the default tolerance of 7 in one sample with slow transistors and fast passives.
* Fed from the timer current, it blanks alike at a tolerance of 1 and 7.
.option method=gear trtol=1
.tran 1u 2.5m 0 5u

.control
run

* Find the true peak where the CP current reverses
meas tran peak_s when i(vcp)=0 fall=1 from=0.4m
meas tran first_pk_s when v(pk)=0.9 rise=1
meas tran blank_s when v(xpk.blank)=0.9 fall=1
meas tran i_active avg i(vdd) from=0 to=2.23m
meas tran vp_peak max v(p)
meas tran vp_dip min v(p) from=0 to=0.8m

* Report in ms and nA
let peak_ms = peak_s * 1e3
let first_pk_ms = first_pk_s * 1e3
let blank_ms = blank_s * 1e3
let lag_pct = 100 * (first_pk_s - peak_s) / 2.23m
if first_pk_s < blank_s
  let lag_pct = -100
end
let i_active_na = -i_active * 1e9
print peak_ms first_pk_ms blank_ms lag_pct i_active_na vp_peak vp_dip

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
