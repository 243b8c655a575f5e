* SLIPH power stage

.subckt sliph_power P N LXF LXB BAT VDD VSS FN FPL FPN SHP SHN SLS SDMP CLAMP HOLD HOLD_N WATCH FREE

* ground pair, 5 ohm per side
xground P N VSS sliph_gnd_pair

* flip switch, 1.5 ohm NMOS in parallel with a 6.8 ohm PMOS pair
xflip LXF N GN GPL GPN CSF VSS sliph_sflip
xflip_n FN GN VDD BAT VSS HOLD HOLD_N sliph_lshift
xflip_pl FPL GPL CSF VDD VSS sliph_pdrv
xflip_pn FPN GPN CSF VDD VSS sliph_pdrv

* buck high side, 20 ohm pairs from either terminal
xhigh_p P LXB GHP CSHP sliph_pswitch
xhigh_p_drive SHP GHP CSHP VDD VSS sliph_pdrv
xhigh_n N LXB GHN CSHN sliph_pswitch
xhigh_n_drive SHN GHN CSHN VDD VSS sliph_pdrv

* buck low side, 9 ohm
xlow LXB GLS VSS sliph_sls
xlow_drive SLS GLS VDD BAT VSS HOLD HOLD_N sliph_lshift

* damping switch
xdamp LXB BAT GDMP CSDMP sliph_pswitch
xdamp_drive SDMP GDMP CSDMP VDD VSS sliph_pdrv

* flip inductor clamp, same 20 ohm pair
* Its driver senses the three SFLIP gates and closes only once all are off.
xclamp P LXF GCL CSCL sliph_pswitch
xclamp_drive CLAMP GCL CSCL VDD VSS GN GPL GPN CSF sliph_clamp_driver

* LXF release sense for the N-side half
xsense LXF CSF WATCH FREE VDD VSS sliph_lxf_sense

* LXF snubber
* LF rings with the LXF node after every P_FLIP tail, with a Q near 3,000, because
* nothing holds LXF in N_CHARGE. The snubber damps it within a few cycles.
xsnub LXF VSS sliph_snubber

* wire load estimates
cwire_lxb LXB VSS 50f
cwire_lxf LXF VSS 50f

.ends
