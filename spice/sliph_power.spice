* SLIPH power stage

.subckt sliph_power P N LXF LXB BAT VDD VSS FN FPL FPN SHP SHN SLS SDMP CLAMP LXB_CLAMP LXB_HIGH
+ HOLD HOLD_N WATCH FREE LXF_CLAMP

* ground pair, 5 ohm per side
xground P N VSS sliph_gnd_pair

* flip switch, 1.5 ohm NMOS in parallel with a 6.8 ohm PMOS pair
xflip LXF N GN GPL GPN CSF VSS sliph_sflip
xflip_n FN GN VDD BAT VSS HOLD HOLD_N sliph_lshift
xflip_pl FPL GPL CSF VDD VSS HOLD sliph_pdrv
xflip_pn FPN GPN CSF VDD VSS HOLD sliph_pdrv

* buck high side, 20 ohm pairs from either terminal
* The controller closes the high side only after the mode clock hold or the sensed
* tail end, so these drivers have no turn-on delay.
xhigh_p P LXB GHP CSHP VSS sliph_pswitch
xhigh_p_drive SHP GHP CSHP VDD VSS HOLD sliph_pdrv_fast
xhigh_n N LXB GHN CSHN VSS sliph_pswitch
xhigh_n_drive SHN GHN CSHN VDD VSS HOLD sliph_pdrv_fast

* buck low side, 9 ohm
xlow LXB GLS VSS sliph_sls
xlow_drive SLS GLS VDD BAT VSS HOLD HOLD_N sliph_lshift

* LXB catch clamp and tail sense
* The clamp carries the buck current in the dead time before SLS closes and the
* tail after it opens, at about -0.4 V, where the SLS body diode alone takes LXB
* to -0.9 V. The sense tells the controller that the tail has ended.
xcatch LXB LXB_CLAMP VSS sliph_lxb_clamp
xsense LXB LXB_HIGH VDD VSS sliph_lxb_sense

* damping switch
xdamp LXB BAT GDMP CSDMP VSS sliph_pswitch
xdamp_drive SDMP GDMP CSDMP VDD VSS HOLD sliph_pdrv_fast

* flip inductor clamp, same 20 ohm pair
* Its driver senses the three SFLIP gates and closes only once all are off.
xclamp P LXF GCL CSCL VSS sliph_pswitch
xclamp_drive CLAMP GCL CSCL VDD VSS GN GPL GPN CSF HOLD sliph_clamp_driver

* LXF catch clamp, four LXB clamp cells
* The LF current left at an N_FLIP end, the reversed current after a P_FLIP
* timeout and the ring after a P_FLIP tail pull LXF below ground, where the SFLIP
* drain junction alone reaches -0.7 to -0.9 V. Four cells carry 40 mA at about
* -0.5 V at slow. The controller keeps them off during every flip and, after the
* mode clock hold, in P_CHARGE and P_CONVERT, where LXF follows P.
xcatch_f1 LXF LXF_CLAMP VSS sliph_lxb_clamp
xcatch_f2 LXF LXF_CLAMP VSS sliph_lxb_clamp
xcatch_f3 LXF LXF_CLAMP VSS sliph_lxb_clamp
xcatch_f4 LXF LXF_CLAMP VSS sliph_lxb_clamp

* LXF release sense for the N-side half
xrelease LXF CSF WATCH FREE VDD VSS sliph_lxf_sense

* LXF snubber
* LF rings with the LXF node after every P_FLIP tail, with a Q near 3,000, because
* nothing holds LXF in N_CHARGE. The snubber damps it within a few cycles.
xsnub LXF VSS sliph_snubber

* wire load estimates
cwire_lxb LXB VSS 50f
cwire_lxf LXF VSS 50f

.ends
