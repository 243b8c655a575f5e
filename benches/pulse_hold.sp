SLIPH pulse former bench

* Supply and a trigger with a short and a long pulse
vdd vdd 0 {vlogic}
vin in_src 0 pwl(0 0 10n 0 11n {vlogic} 13n {vlogic} 14n 0 200n 0 201n {vlogic} 400n {vlogic} 401n 0)
rin in_src in 1k
* Former loaded as the pulse register clock
x1 in out vdd 0 sliph_pulse_hold
cl out 0 10f
.tran 0.1n 700n

.control
run
* Rising delay, hold after each pulse, clock fall time and idle current
meas tran rise_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran hold_short trig v(in) val=0.9 fall=1 targ v(out) val=0.9 fall=1
meas tran hold_long trig v(in) val=0.9 fall=2 targ v(out) val=0.9 fall=2
meas tran edge_fall trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
meas tran idle avg i(vdd) from=600n to=700n

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
