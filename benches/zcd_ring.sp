* ZCD ring delay bench

* supplies and bias
VVDD vdd 0 {vlogic}
IBIAS vdd vbn 50n
XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable and mid codes (PHASE 8, TRIM 8)
VENABLE enable_source 0 PWL(0 0 100n 0 101n {vlogic})
RENABLE enable_source en 1k
VHIGH code_high 0 {vlogic}
RCODEHIGH code_high high 1k
RCODELOW 0 low 1k

* ring at 3.3 V, closed at 100 ns by an ideal tester switch
VCLOSE close 0 PWL(0 0 100n 0 102n 1.8)
.model tester sw vt=0.9 vh=0.1 ron=0.01 roff=1e10
CP p n 12n
LF p lf 47u
RLOOP lf probe 6
VPROBE probe lxf 0
SFLIP lxf n close 0 tester

* ground pair, as in sliph_gnd_pair, holding the lower of P and N at ground
XGROUNDP p n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=400 L=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XGROUNDN n p 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=400 L=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XZCP p n en zc vbn vdd 0 low low low high low low low high sliph_zcd

* load ZC as the Schmitt trigger input it drives
CLOAD zc 0 5f
XLOADN zc_load zc 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLOADP zc_load zc vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ic v(p)=3.3 v(n)=0

.control
set num_threads=1
save i(vprobe) v(zc) v(xzcp.s) v(xzcp.m) v(vdd)
tran 5n 2.9u
let half = pi*sqrt(47u*12n)
let difference = v(xzcp.s) - v(xzcp.m)
let trip = v(vdd)/2
meas tran zero when i(vprobe)=0 fall=1
meas tran edge when v(zc)=trip rise=1
meas tran cross when difference=0 fall=1
let delay = 1e9*(edge - cross)
let early = 100*(zero - edge)/half
echo "delay_ns = $&delay"
echo "edge_early_pct = $&early"

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
