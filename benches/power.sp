* SLIPH power stage bench
.include ../spice/sliph_power.spice

* supplies
vbat bat_src 0 {vdd}
rbat bat_src bat 0.1
vlog vdd 0 {vlogic}

* logic inputs through 1 kohm
.param hi={vlogic}
.subckt drive pin ctl
rsrc ctl pin 1k
.ends

* (a) flip from 3.3 V: N grounded, SFLIP on for 96% of the 2.36 us half period
ipa pa na sin(0 20u 224 0 0 0)
rpa pa na 600k
cpa pa na 12n
lfa pa lfa_m 47u
rlfa lfa_m lxfa 1
lba lxba lba_m 47u
rlba lba_m bat 1
vfa fa 0 pwl(0 0 0.3u 0 0.301u {hi} 2.566u {hi} 2.567u 0)
vpna fpna 0 pwl(0 0 0.3u 0 0.301u {hi})
vdmpa dmpa 0 {hi}
xa pa na lxfa lxba bat vdd 0 fa_in fpla_in fpna_in 0 0 0 dmpa_in 0 0 lxbha 0 bat 0 freea 0 sliph_power
xfa fa_in fa drive
xfpla fpla_in fa drive
xfpna fpna_in fpna drive
xdmpa dmpa_in dmpa drive
.ic v(pa)=3.3 v(na)=0

* (b) off state with P held at 4.8 V
vpb pb 0 4.8
lfb pb lfb_m 47u
rlfb lfb_m lxfb 1
lbb lxbb lbb_m 47u
rlbb lbb_m bat 1
xb pb nb lxfb lxbb bat vdd 0 0 0 0 0 0 0 0 0 0 lxbhb 0 bat 0 freeb 0 sliph_power

* (c) one buck pulse from 3.7 V
ipc pc nc sin(0 20u 224 0 0 0)
rpc pc nc 600k
cpc pc nc 12n
lfc pc lfc_m 47u
rlfc lfc_m lxfc 1
lbc lxbc lbc_m 47u
rlbc lbc_m batc 1
vbatc bat batc 0
vdmp dmp 0 pwl(0 {hi} 1u {hi} 1.001u 0 1.486u 0 1.487u {hi})
vhp hp 0 pwl(0 0 1.02u 0 1.021u {hi} 1.42u {hi} 1.421u 0)
vls ls 0 pwl(0 0 1.425u 0 1.426u {hi} 1.465u {hi} 1.466u 0)
xc pc nc lxfc lxbc bat vdd 0 0 0 0 hpc_in 0 lsc_in dmpc_in 0 0 lxbhc 0 bat 0 freec 0 sliph_power
xhpc hpc_in hp drive
xlsc lsc_in ls drive
xdmpc dmpc_in dmp drive
.ic v(pc)=3.7 v(nc)=0

* (c) the same pulse without LB, for gate and driver energy
vpd pd 0 3.7
vbatd bat batd 0
vlogd vddd 0 {vlogic}
lfd pd lfd_m 47u
rlfd lfd_m lxfd 1
xd pd nd lxfd lxbd batd vddd 0 0 0 0 hpd_in 0 lsd_in dmpd_in 0 0 lxbhd 0 batd 0 freed 0 sliph_power
xhpd hpd_in hp drive
xlsd lsd_in ls drive
xdmpd dmpd_in dmp drive

.save v(dmp) v(hp) v(xd.gdmp) v(xd.ghp) v(pa) v(na) v(lxfa) v(pb) i(vpb) i(lbc) v(pc) v(lxbc) i(vpd) i(vbatd) i(vlogd) v(pd) v(batd) v(vddd)
.tran 1n 6u

.control
run
meas tran vcp_before find v(pa) at=0.25u
let vcp = v(na)-v(pa)
meas tran vcp_after find vcp at=5.9u
let flip_ratio = vcp_after/vcp_before
print flip_ratio
meas tran lxf_max max v(lxfa)
meas tran lxf_min min v(lxfa)
meas tran leak_avg avg i(vpb) from=5u to=6u
let leak_na = -leak_avg*1e9
print leak_na
let ilb_ma = i(lbc)*1000
meas tran ipk_ma max ilb_ma from=1u to=2u
let p_from_p = -v(pd)*i(vpd)
let p_from_bat = v(batd)*i(vbatd)
let p_from_vdd = -v(vddd)*i(vlogd)
meas tran e_p integ p_from_p from=0.99u to=1.7u
meas tran e_bat integ p_from_bat from=0.99u to=1.7u
meas tran e_vdd integ p_from_vdd from=0.99u to=1.7u
let gate_energy_pj = (e_p+e_bat+e_vdd)*1e12
print gate_energy_pj
let gdmp_rel = v(xd.gdmp)/v(batd)
let ghp_rel = v(xd.ghp)/v(pd)
meas tran t_damp_off trig v(dmp) val=0.9 fall=1 targ gdmp_rel val=0.5 rise=1
meas tran t_damp_on trig v(dmp) val=0.9 rise=1 targ gdmp_rel val=0.5 fall=1
meas tran t_high_on trig v(hp) val=0.9 rise=1 targ ghp_rel val=0.5 fall=1
meas tran t_high_off trig v(hp) val=0.9 fall=1 targ ghp_rel val=0.5 rise=1
let damp_on_ns = t_damp_on*1e9
let damp_off_ns = t_damp_off*1e9
let high_on_ns = t_high_on*1e9
let high_off_ns = t_high_off*1e9
print damp_on_ns damp_off_ns high_on_ns high_off_ns

* Simulator CPU time for make cost
shell sh $ROOT/scripts/cpu_time.sh
.endc
.end
