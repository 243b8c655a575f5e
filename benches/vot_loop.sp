* SLIPH on-time generator loop gain

* supplies and bias
vbat bat 0 {vdd}
vlog vdd 0 {vlogic}
vbias_src bias_src 0 {vlogic}
ibias bias_src ibias 50n
xbias ibias 0 sliph_bias

* on-time bias: TON high, Vin - VBAT = 0.7 V
vp p 0 {vdd+0.7}
vn n 0 0
von ton 0 {vlogic}
rton ton ton_in 1k

* copy 1 opens the on-current loop, copy 2 the battery loop
x1 p n bat ton_in 0 0 done1 off1 flip1 ibias vdd 0 0 sliph_vot
x2 p n bat ton_in 0 0 done2 off2 flip2 ibias vdd 0 0 sliph_vot

* break each loop with a large L for DC and a large C for the AC injection
lbreak1 x1.x x1.fb1 1k
cbreak1 x1.fb1 inj1 1
vinj1 inj1 0 dc 0 ac 1
lbreak2 x2.y x2.fb2 1k
cbreak2 x2.fb2 inj2 1
vinj2 inj2 0 dc 0 ac 1

.control
* open the feedback links so that only the break carries the loop
alter @r.x1.xrfb1.rbody[resistance]=1e15
alter @r.x1.xrfb1.rhead[resistance]=1e15
alter @r.x2.xrfb2.rbody[resistance]=1e15
alter @r.x2.xrfb2.rhead[resistance]=1e15
op
let x_mv = v(x1.x)*1000
let a_mv = v(x1.a)*1000
let y_mv = v(x2.y)*1000
let b_mv = v(x2.b)*1000
print x_mv a_mv y_mv b_mv
ac dec 40 1k 10g
let loop1 = -v(x1.x)/v(x1.fb1)
let loop2 = -v(x2.y)/v(x2.fb2)
let mag1 = vdb(loop1)
let mag2 = vdb(loop2)
let ph1 = 180/pi*cph(loop1)
let ph2 = 180/pi*cph(loop2)
meas ac dc_gain1_db find mag1 at=1k
meas ac dc_gain2_db find mag2 at=1k
meas ac crossover1_hz when mag1=0 fall=1
meas ac crossover2_hz when mag2=0 fall=1
meas ac phase1_deg find ph1 when mag1=0 fall=1
meas ac phase2_deg find ph2 when mag2=0 fall=1
let margin1_deg = 180 + phase1_deg
let margin2_deg = 180 + phase2_deg
let phase_margin_deg = min(margin1_deg, margin2_deg)
let gain_crossover_hz = min(crossover1_hz, crossover2_hz)
print margin1_deg margin2_deg phase_margin_deg gain_crossover_hz

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
