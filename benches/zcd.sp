* ZCD flip ring bench

* supplies and bias
VVDD vdd 0 {vlogic}
IBIAS vdd vbn 50n
XBIAS vbn 0 sliph_bias

* enable and codes (PHASE 6, TRIM 8)
VENABLE enable_source 0 PWL(0 0 100n 0 101n {vlogic})
RENABLE enable_source en 1k
VHIGH code_high 0 {vlogic}
RCODEHIGH code_high high 1k
RCODELOW 0 low 1k

* tester flip switch closes at 100 ns. It is an ideal switch in the bench, outside the IP,
* standing in for SFLIP so that the ring has exactly 6 ohm.
VCLOSE close 0 PWL(0 0 100n 0 102n 1.8)
.model tester sw vt=0.9 vh=0.1 ron=0.01 roff=1e10

* ring at 2.0 V
CP2 p2 n2 12n
LF2 p2 lf2 47u
RLOOP2 lf2 probe2 6
VPROBE2 probe2 lxf2 0
SFLIP2 lxf2 n2 close 0 tester
XGROUND2 p2 n2 0 sliph_gnd_pair
XZCP2 p2 n2 en zc2 vbn vdd 0 low high high low low low low high sliph_zcd
CLOAD2 zc2 0 5f
XINV2 zc2 0 0 vdd vdd inv_out2 sky130_fd_sc_hd__inv_1

* ring at 3.3 V
CP3 p3 n3 12n
LF3 p3 lf3 47u
RLOOP3 lf3 probe3 6
VPROBE3 probe3 lxf3 0
SFLIP3 lxf3 n3 close 0 tester
XGROUND3 p3 n3 0 sliph_gnd_pair
XZCP3 p3 n3 en zc3 vbn vdd 0 low high high low low low low high sliph_zcd
CLOAD3 zc3 0 5f
XINV3 zc3 0 0 vdd vdd inv_out3 sky130_fd_sc_hd__inv_1

* disabled detector whose sense nodes start with wrong charge
VVDDOFF vdd_off 0 {vlogic}
VHOLDP hold_source 0 3.3
RHOLDP hold_source hold_p 1k
XRECOVER hold_p 0 0 zc_recover vbn vdd_off 0 low high high low low low low high sliph_zcd
CLOADRECOVER zc_recover 0 5f

* CP preset, filters settled by the operating point (V(S) - V(N') = VCP/3)
.ic v(p2)=2.0 v(n2)=0 v(p3)=3.3 v(n3)=0
.ic v(xrecover.pscaled)=0.2 v(xrecover.nscaled)=0.5 v(xrecover.s)=0.3 v(xrecover.m)=0.9

.control
save i(vprobe2) i(vprobe3) v(zc2) v(zc3) v(xzcp2.s) v(xzcp2.m) v(xzcp3.s) v(xzcp3.m)

* flip rings
tran 5n 3u
let half = pi*sqrt(47u*12n)
let difference2 = v(xzcp2.s) - v(xzcp2.m)
let difference3 = v(xzcp3.s) - v(xzcp3.m)
meas tran zero2 when i(vprobe2)=0 fall=1
meas tran edge2 when v(zc2)=0.9 rise=1
meas tran cross2 when difference2=0 fall=1
meas tran zero3 when i(vprobe3)=0 fall=1
meas tran edge3 when v(zc3)=0.9 rise=1
meas tran cross3 when difference3=0 fall=1
let early2 = 100*(zero2 - edge2)/half
let early3 = 100*(zero3 - edge3)/half
let delay2 = 1e9*(edge2 - cross2)
let delay3 = 1e9*(edge3 - cross3)
let late = (early2 lt 0) + (early3 lt 0)
echo "edge_early_pct_2v0 = $&early2"
echo "edge_early_pct_3v3 = $&early3"
echo "delay_ns_2v0 = $&delay2"
echo "delay_ns_3v3 = $&delay3"
echo "late_edges = $&late"

* recovery from wrong charge, and current of the disabled detector
save v(hold_p) v(xrecover.pscaled) v(xrecover.nscaled) v(xrecover.s) v(xrecover.m) i(vvddoff)
* The recovery is a slow decay, so a 20 us step ceiling serves and moves the
* error left by less than 0.1% against 1 us.
tran 1u 3m 0 20u
let scaled_error = abs(v(xrecover.pscaled) - v(hold_p)/3)
let negative_error = abs(v(xrecover.nscaled))
let shifted_error = abs(v(xrecover.s) - v(xrecover.pscaled))
let middle_error = abs(v(xrecover.m) - 0.35*v(xrecover.pscaled) - 0.65*v(xrecover.nscaled))
meas tran start_error find scaled_error at=1u
meas tran scaled_end find scaled_error at=3m
meas tran negative_end find negative_error at=3m
meas tran shifted_end find shifted_error at=3m
meas tran middle_end find middle_error at=3m
meas tran idle_current avg i(vvddoff) from=2m to=3m
let recovery = 1000*max(max(scaled_end, negative_end), max(shifted_end, middle_end))
let idle = -1e9*idle_current
let start = 1000*start_error
echo "recovery_start_error_mv = $&start"
echo "recovery_error_mv = $&recovery"
echo "idle_na = $&idle"

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
