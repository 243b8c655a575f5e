* SLIPH on-time generator bench

* supplies and bias
vbat bat 0 {vdd}
vlog vdd 0 {vlogic}
vbias_src bias_src 0 {vlogic}
ibias bias_src ibias 50n
xbias ibias 0 sliph_bias
.param hi={vlogic}

* enables: on, off, on, off, then flip
von ton 0 pwl(0 0 0.2u 0 0.201u {hi} 1.7u {hi} 1.701u 0 1.75u 0 1.751u {hi} 3.25u {hi} 3.251u 0)
voff toff 0 pwl(0 0 1.705u 0 1.706u {hi} 1.745u {hi} 1.746u 0 3.255u 0 3.256u {hi} 3.4u {hi} 3.401u 0)
vflip tflip 0 pwl(0 0 3.5u 0 3.501u {hi} 8u {hi} 8.001u 0)
* Vin - VBAT = 0.35 V
vpa pa 0 {vdd+0.35}
vna na 0 0
rtona ton tona 1k
rtoffa toff toffa 1k
rflipa tflip tflipa 1k
xa pa na bat tona toffa tflipa ona offa flipa ibias vdd 0 0 sliph_vot
cona ona 0 5f
xonloada ona 0 0 vdd vdd ona_b sky130_fd_sc_hd__inv_1
coffa offa 0 5f
xoffloada offa 0 0 vdd vdd offa_b sky130_fd_sc_hd__inv_1
cflipa flipa 0 5f
xfliploada flipa 0 0 vdd vdd flipa_b sky130_fd_sc_hd__inv_1
* Vin - VBAT = 0.4 V
vpb pb 0 {vdd+0.4}
vnb nb 0 0
rtonb ton tonb 1k
rtoffb toff toffb 1k
rflipb tflip tflipb 1k
xb pb nb bat tonb toffb tflipb onb offb flipb ibias vdd 0 0 sliph_vot
conb onb 0 5f
xonloadb onb 0 0 vdd vdd onb_b sky130_fd_sc_hd__inv_1
coffb offb 0 5f
xoffloadb offb 0 0 vdd vdd offb_b sky130_fd_sc_hd__inv_1
cflipb flipb 0 5f
xfliploadb flipb 0 0 vdd vdd flipb_b sky130_fd_sc_hd__inv_1
* Vin - VBAT = 0.7 V
vpc pc 0 {vdd+0.7}
vnc nc 0 0
rtonc ton tonc 1k
rtoffc toff toffc 1k
rflipc tflip tflipc 1k
xc pc nc bat tonc toffc tflipc onc offc flipc ibias vdd 0 0 sliph_vot
conc onc 0 5f
xonloadc onc 0 0 vdd vdd onc_b sky130_fd_sc_hd__inv_1
coffc offc 0 5f
xoffloadc offc 0 0 vdd vdd offc_b sky130_fd_sc_hd__inv_1
cflipc flipc 0 5f
xfliploadc flipc 0 0 vdd vdd flipc_b sky130_fd_sc_hd__inv_1
* Vin - VBAT = 1.0 V
vpd pd 0 {vdd+1.0}
vnd nd 0 0
rtond ton tond 1k
rtoffd toff toffd 1k
rflipd tflip tflipd 1k
xd pd nd bat tond toffd tflipd ond offd flipd ibias vdd 0 0 sliph_vot
cond ond 0 5f
xonloadd ond 0 0 vdd vdd ond_b sky130_fd_sc_hd__inv_1
coffd offd 0 5f
xoffloadd offd 0 0 vdd vdd offd_b sky130_fd_sc_hd__inv_1
cflipd flipd 0 5f
xfliploadd flipd 0 0 vdd vdd flipd_b sky130_fd_sc_hd__inv_1
* Vin - VBAT = 1.2 V
vpe pe 0 {vdd+1.2}
vne ne 0 0
rtone ton tone 1k
rtoffe toff toffe 1k
rflipe tflip tflipe 1k
xe pe ne bat tone toffe tflipe one offe flipe ibias vdd 0 0 sliph_vot
cone one 0 5f
xonloade one 0 0 vdd vdd one_b sky130_fd_sc_hd__inv_1
coffe offe 0 5f
xoffloade offe 0 0 vdd vdd offe_b sky130_fd_sc_hd__inv_1
cflipe flipe 0 5f
xfliploade flipe 0 0 vdd vdd flipe_b sky130_fd_sc_hd__inv_1
* Vin - VBAT = -0.1 V
vpf pf 0 {vdd+-0.1}
vnf nf 0 0
rtonf ton tonf 1k
rtofff toff tofff 1k
rflipf tflip tflipf 1k
xf pf nf bat tonf tofff tflipf onf offf flipf ibias vdd 0 0 sliph_vot
conf onf 0 5f
xonloadf onf 0 0 vdd vdd onf_b sky130_fd_sc_hd__inv_1
cofff offf 0 5f
xoffloadf offf 0 0 vdd vdd offf_b sky130_fd_sc_hd__inv_1
cflipf flipf 0 5f
xfliploadf flipf 0 0 vdd vdd flipf_b sky130_fd_sc_hd__inv_1
.save v(bat) v(ton) v(toff) v(tflip) v(offb) v(flipb) v(onb) v(ona) i(vpa) i(vna) v(onb) i(vpb) i(vnb) v(onc) i(vpc) i(vnc) v(ond) i(vpd) i(vnd) v(one) i(vpe) i(vne) v(onf) i(vpf) i(vnf) i(vbat) i(vlog) i(ibias)
* A 2 ns step ceiling moves the off-time by 1.2% and the on-time by 0.2% against
* 1 ns, about as much as 1 ns moves them against 0.5 ns, for two thirds of the CPU.
.tran 1n 8.6u 0 2n

.control
set num_threads=1
run
let vbat_v = v(bat)[0]
meas tran ton_first_a trig v(ton) val=0.9 rise=1 targ v(ona) val=0.9 rise=1
meas tran ton_a trig v(ton) val=0.9 rise=2 targ v(ona) val=0.9 rise=2
let err_a = 100*abs(ton_a*0.35/0.188e-6 - 1)
let err_first_a = 100*abs(ton_first_a*0.35/0.188e-6 - 1)
meas tran ton_first_b trig v(ton) val=0.9 rise=1 targ v(onb) val=0.9 rise=1
meas tran ton_b trig v(ton) val=0.9 rise=2 targ v(onb) val=0.9 rise=2
let err_b = 100*abs(ton_b*0.4/0.188e-6 - 1)
let err_first_b = 100*abs(ton_first_b*0.4/0.188e-6 - 1)
meas tran ton_first_c trig v(ton) val=0.9 rise=1 targ v(onc) val=0.9 rise=1
meas tran ton_c trig v(ton) val=0.9 rise=2 targ v(onc) val=0.9 rise=2
let err_c = 100*abs(ton_c*0.7/0.188e-6 - 1)
let err_first_c = 100*abs(ton_first_c*0.7/0.188e-6 - 1)
meas tran ton_first_d trig v(ton) val=0.9 rise=1 targ v(ond) val=0.9 rise=1
meas tran ton_d trig v(ton) val=0.9 rise=2 targ v(ond) val=0.9 rise=2
let err_d = 100*abs(ton_d*1.0/0.188e-6 - 1)
let err_first_d = 100*abs(ton_first_d*1.0/0.188e-6 - 1)
meas tran ton_first_e trig v(ton) val=0.9 rise=1 targ v(one) val=0.9 rise=1
meas tran ton_e trig v(ton) val=0.9 rise=2 targ v(one) val=0.9 rise=2
let err_e = 100*abs(ton_e*1.2/0.188e-6 - 1)
let err_first_e = 100*abs(ton_first_e*1.2/0.188e-6 - 1)
let ton_ns_04 = ton_b*1e9
let ton_ns_10 = ton_d*1e9
let ton_first_ns_04 = ton_first_b*1e9
* signed error at each Vin - VBAT, later and first on-time
let ton_err_pct_035 = 100*(ton_a*0.35/0.188e-6 - 1)
let ton_err_pct_040 = 100*(ton_b*0.4/0.188e-6 - 1)
let ton_err_pct_070 = 100*(ton_c*0.7/0.188e-6 - 1)
let ton_err_pct_100 = 100*(ton_d*1.0/0.188e-6 - 1)
let ton_err_pct_120 = 100*(ton_e*1.2/0.188e-6 - 1)
let ton_first_err_pct_035 = 100*(ton_first_a*0.35/0.188e-6 - 1)
let ton_first_err_pct_040 = 100*(ton_first_b*0.4/0.188e-6 - 1)
let ton_first_err_pct_070 = 100*(ton_first_c*0.7/0.188e-6 - 1)
let ton_first_err_pct_100 = 100*(ton_first_d*1.0/0.188e-6 - 1)
let ton_first_err_pct_120 = 100*(ton_first_e*1.2/0.188e-6 - 1)
let ton_err_pct = max(max(max(err_a, err_b), max(err_c, err_d)), err_e)
let ton_first_err_pct = max(max(max(err_first_a, err_first_b), max(err_first_c, err_first_d)), err_first_e)
meas tran ton_floor trig v(ton) val=0.9 rise=1 targ v(onf) val=0.9 rise=1
let ton_floor_us = ton_floor*1e6
meas tran off_time trig v(toff) val=0.9 rise=2 targ v(offb) val=0.9 rise=2
let toff_ns = off_time*1e9
let toff_target_ns = 0.6*188/vbat_v - 10
let toff_err_pct = 100*(toff_ns/toff_target_ns - 1)
meas tran flip_time trig v(tflip) val=0.9 rise=1 targ v(flipb) val=0.9 rise=1
let tflip_us = flip_time*1e6
meas tran on_fall trig v(ton) val=0.9 fall=2 targ v(onb) val=0.9 fall=2
let ton_done_fall_ns = on_fall*1e9
meas tran off_fall trig v(toff) val=0.9 fall=2 targ v(offb) val=0.9 fall=2
let toff_done_fall_ns = off_fall*1e9
meas tran flip_fall trig v(tflip) val=0.9 fall=1 targ v(flipb) val=0.9 fall=1
let tflip_done_fall_ns = flip_fall*1e9
* idle currents after every enable has fallen
meas tran idle_p avg i(vpd) from=8.3u to=8.6u
meas tran idle_bat avg i(vbat) from=8.3u to=8.6u
meas tran idle_vdd avg i(vlog) from=8.3u to=8.6u
let idle_p_na = -idle_p*1e9
let idle_bat_na = -idle_bat*1e9/6
let idle_vdd_na = -idle_vdd*1e9/6
print ton_ns_04 ton_ns_10 ton_first_ns_04 ton_err_pct ton_first_err_pct ton_floor_us toff_ns toff_target_ns toff_err_pct tflip_us
print ton_err_pct_035 ton_err_pct_040 ton_err_pct_070 ton_err_pct_100 ton_err_pct_120
print ton_first_err_pct_035 ton_first_err_pct_040 ton_first_err_pct_070 ton_first_err_pct_100 ton_first_err_pct_120
print ton_done_fall_ns toff_done_fall_ns tflip_done_fall_ns idle_p_na idle_bat_na idle_vdd_na

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
