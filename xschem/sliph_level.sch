v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -3010 0 0 {name=p1 lab=P}
C {devices/iopin.sym} 100 -2970 0 0 {name=p2 lab=N}
C {devices/iopin.sym} 100 -2930 0 0 {name=p3 lab=BAT}
C {devices/iopin.sym} 100 -2890 0 0 {name=p4 lab=FAST}
C {devices/iopin.sym} 100 -2850 0 0 {name=p5 lab=ABOVE}
C {devices/iopin.sym} 100 -2810 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} 100 -2770 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 100 -2730 0 0 {name=p8 lab=VSS}
T {Unit 12 Mohm: five on P} 240 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -300 0 0 {name=RP1 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l2 lab=PDIV1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 lab=VSS}
T {Unit 12 Mohm: five on P} 560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 620 -300 0 0 {name=RP2 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l4 lab=PDIV1}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l5 lab=PDIV2}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l6 lab=VSS}
T {Unit 12 Mohm: five on P} 880 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 940 -300 0 0 {name=RP3 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 940 -330 0 0 {name=l7 lab=PDIV2}
C {devices/lab_pin.sym} 940 -270 0 0 {name=l8 lab=PDIV3}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l9 lab=VSS}
T {Unit 12 Mohm: five on P} 1200 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 -300 0 0 {name=RP4 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 1260 -330 0 0 {name=l10 lab=PDIV3}
C {devices/lab_pin.sym} 1260 -270 0 0 {name=l11 lab=PDIV4}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l12 lab=VSS}
T {Unit 12 Mohm: five on P} 1520 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1580 -300 0 0 {name=RP5 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 1580 -330 0 0 {name=l13 lab=PDIV4}
C {devices/lab_pin.sym} 1580 -270 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 1560 -300 0 0 {name=l15 lab=VSS}
T {Unit 12 Mohm: five on N} 1840 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1900 -300 0 0 {name=RN1 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l16 lab=N}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l17 lab=NDIV1}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l18 lab=VSS}
T {Unit 12 Mohm: five on N} 2160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2220 -300 0 0 {name=RN2 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l19 lab=NDIV1}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l20 lab=NDIV2}
C {devices/lab_pin.sym} 2200 -300 0 0 {name=l21 lab=VSS}
T {Unit 12 Mohm: five on N} 2480 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2540 -300 0 0 {name=RN3 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 2540 -330 0 0 {name=l22 lab=NDIV2}
C {devices/lab_pin.sym} 2540 -270 0 0 {name=l23 lab=NDIV3}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l24 lab=VSS}
T {Unit 12 Mohm: five on N} 240 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -550 0 0 {name=RN4 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 300 -580 0 0 {name=l25 lab=NDIV3}
C {devices/lab_pin.sym} 300 -520 0 0 {name=l26 lab=NDIV4}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l27 lab=VSS}
T {Unit 12 Mohm: five on N} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 620 -550 0 0 {name=RN5 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l28 lab=NDIV4}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l29 lab=D}
C {devices/lab_pin.sym} 600 -550 0 0 {name=l30 lab=VSS}
T {Unit 12 Mohm: two to ground give 2/9 from the high terminal} 880 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 940 -550 0 0 {name=RG1 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 940 -580 0 0 {name=l31 lab=D}
C {devices/lab_pin.sym} 940 -520 0 0 {name=l32 lab=GDIV}
C {devices/lab_pin.sym} 920 -550 0 0 {name=l33 lab=VSS}
T {Unit 12 Mohm: two to ground give 2/9 from the high terminal} 1200 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 -550 0 0 {name=RG2 W=0.35 L=1600 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 1260 -580 0 0 {name=l34 lab=GDIV}
C {devices/lab_pin.sym} 1260 -520 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1240 -550 0 0 {name=l36 lab=VSS}
T {Compensation: 2 units across 5 resistor units} 1520 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -550 0 0 {name=CP1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -580 0 0 {name=l37 lab=P}
C {devices/lab_pin.sym} 1580 -520 0 0 {name=l38 lab=D}
T {Compensation: 2 units across 5 resistor units} 1840 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -550 0 0 {name=CP2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -580 0 0 {name=l39 lab=P}
C {devices/lab_pin.sym} 1900 -520 0 0 {name=l40 lab=D}
T {Compensation: 2 units across 5 resistor units} 2160 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -550 0 0 {name=CN1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -580 0 0 {name=l41 lab=N}
C {devices/lab_pin.sym} 2220 -520 0 0 {name=l42 lab=D}
T {Compensation: 2 units across 5 resistor units} 2480 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -550 0 0 {name=CN2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -580 0 0 {name=l43 lab=N}
C {devices/lab_pin.sym} 2540 -520 0 0 {name=l44 lab=D}
T {Compensation: 5 units across 2 resistor units} 240 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -800 0 0 {name=CG1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 300 -830 0 0 {name=l45 lab=D}
C {devices/lab_pin.sym} 300 -770 0 0 {name=l46 lab=VSS}
T {Compensation: 5 units across 2 resistor units} 560 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -800 0 0 {name=CG2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l47 lab=D}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l48 lab=VSS}
T {Compensation: 5 units across 2 resistor units} 880 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -800 0 0 {name=CG3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 940 -830 0 0 {name=l49 lab=D}
C {devices/lab_pin.sym} 940 -770 0 0 {name=l50 lab=VSS}
T {Compensation: 5 units across 2 resistor units} 1200 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -800 0 0 {name=CG4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -830 0 0 {name=l51 lab=D}
C {devices/lab_pin.sym} 1260 -770 0 0 {name=l52 lab=VSS}
T {Compensation: 5 units across 2 resistor units} 1520 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -800 0 0 {name=CG5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -830 0 0 {name=l53 lab=D}
C {devices/lab_pin.sym} 1580 -770 0 0 {name=l54 lab=VSS}
T {Trim: 3.6 percent of a unit moves the trip from 1.125 to 1.12} 1840 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1900 -800 0 0 {name=RBTRIM W=0.35 L=290 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 1900 -830 0 0 {name=l55 lab=BAT}
C {devices/lab_pin.sym} 1900 -770 0 0 {name=l56 lab=BDIV0}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l57 lab=VSS}
T {Unit 59 Mohm: 6 over 2 give 1/4 of BAT at 7 nA} 2160 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2220 -800 0 0 {name=RB1 W=0.35 L=8000 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 2220 -830 0 0 {name=l58 lab=BDIV0}
C {devices/lab_pin.sym} 2220 -770 0 0 {name=l59 lab=BDIV1}
C {devices/lab_pin.sym} 2200 -800 0 0 {name=l60 lab=VSS}
T {Unit 59 Mohm: 6 over 2 give 1/4 of BAT at 7 nA} 2480 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2540 -800 0 0 {name=RB2 W=0.35 L=8000 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 2540 -830 0 0 {name=l61 lab=BDIV1}
C {devices/lab_pin.sym} 2540 -770 0 0 {name=l62 lab=BDIV2}
C {devices/lab_pin.sym} 2520 -800 0 0 {name=l63 lab=VSS}
T {Unit 59 Mohm: 6 over 2 give 1/4 of BAT at 7 nA} 240 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -1050 0 0 {name=RB3 W=0.35 L=8000 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 300 -1080 0 0 {name=l64 lab=BDIV2}
C {devices/lab_pin.sym} 300 -1020 0 0 {name=l65 lab=BDIV3}
C {devices/lab_pin.sym} 280 -1050 0 0 {name=l66 lab=VSS}
T {Unit 59 Mohm: 6 over 2 give 1/4 of BAT at 7 nA} 560 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 620 -1050 0 0 {name=RB4 W=0.35 L=8000 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 620 -1080 0 0 {name=l67 lab=BDIV3}
C {devices/lab_pin.sym} 620 -1020 0 0 {name=l68 lab=BDIV4}
C {devices/lab_pin.sym} 600 -1050 0 0 {name=l69 lab=VSS}
T {Unit 59 Mohm: 6 over 2 give 1/4 of BAT at 7 nA} 880 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 940 -1050 0 0 {name=RB5 W=0.35 L=8000 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 940 -1080 0 0 {name=l70 lab=BDIV4}
C {devices/lab_pin.sym} 940 -1020 0 0 {name=l71 lab=BDIV5}
C {devices/lab_pin.sym} 920 -1050 0 0 {name=l72 lab=VSS}
T {Unit 59 Mohm: 6 over 2 give 1/4 of BAT at 7 nA} 1200 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 -1050 0 0 {name=RB6 W=0.35 L=8000 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 1260 -1080 0 0 {name=l73 lab=BDIV5}
C {devices/lab_pin.sym} 1260 -1020 0 0 {name=l74 lab=E}
C {devices/lab_pin.sym} 1240 -1050 0 0 {name=l75 lab=VSS}
T {Unit 59 Mohm: 6 over 2 give 1/4 of BAT at 7 nA} 1520 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1580 -1050 0 0 {name=RB7 W=0.35 L=8000 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 1580 -1080 0 0 {name=l76 lab=E}
C {devices/lab_pin.sym} 1580 -1020 0 0 {name=l77 lab=BDIV7}
C {devices/lab_pin.sym} 1560 -1050 0 0 {name=l78 lab=VSS}
T {Unit 59 Mohm: 6 over 2 give 1/4 of BAT at 7 nA} 1840 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1900 -1050 0 0 {name=RB8 W=0.35 L=8000 model=res_xhigh_po spiceprefix=X mult=1
}
C {devices/lab_pin.sym} 1900 -1080 0 0 {name=l79 lab=BDIV7}
C {devices/lab_pin.sym} 1900 -1020 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1880 -1050 0 0 {name=l81 lab=VSS}
T {Compensation: 1 unit across 6 resistor units} 2160 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -1050 0 0 {name=CB1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -1080 0 0 {name=l82 lab=BAT}
C {devices/lab_pin.sym} 2220 -1020 0 0 {name=l83 lab=E}
T {Compensation: 3 units across 2 resistor units} 2480 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -1050 0 0 {name=CB2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -1080 0 0 {name=l84 lab=E}
C {devices/lab_pin.sym} 2540 -1020 0 0 {name=l85 lab=VSS}
T {Compensation: 3 units across 2 resistor units} 240 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1300 0 0 {name=CB3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 300 -1330 0 0 {name=l86 lab=E}
C {devices/lab_pin.sym} 300 -1270 0 0 {name=l87 lab=VSS}
T {Compensation: 3 units across 2 resistor units} 560 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -1300 0 0 {name=CB4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1330 0 0 {name=l88 lab=E}
C {devices/lab_pin.sym} 620 -1270 0 0 {name=l89 lab=VSS}
T {Input pair: low Vt for headroom at 0.75 V} 880 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -1300 0 0 {name=MINPUTD
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -1330 0 0 {name=l90 lab=O1}
C {devices/lab_pin.sym} 920 -1300 0 0 {name=l91 lab=D}
C {devices/lab_pin.sym} 960 -1270 0 0 {name=l92 lab=TAIL}
C {devices/lab_pin.sym} 960 -1300 0 0 {name=l93 lab=VSS}
T {Input pair: low Vt for headroom at 0.75 V} 1200 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -1300 0 0 {name=MINPUTE
W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -1330 0 0 {name=l94 lab=MIRROR}
C {devices/lab_pin.sym} 1240 -1300 0 0 {name=l95 lab=E}
C {devices/lab_pin.sym} 1280 -1270 0 0 {name=l96 lab=TAIL}
C {devices/lab_pin.sym} 1280 -1300 0 0 {name=l97 lab=VSS}
T {Mirror load: carries 1 uA when fast} 1520 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -1300 0 0 {name=MLOADD
W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -1270 0 0 {name=l98 lab=MIRROR}
C {devices/lab_pin.sym} 1560 -1300 0 0 {name=l99 lab=MIRROR}
C {devices/lab_pin.sym} 1600 -1330 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1600 -1300 0 0 {name=l101 lab=VDD}
T {Mirror load: carries 1 uA when fast} 1840 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1300 0 0 {name=MLOADM
W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -1270 0 0 {name=l102 lab=O1}
C {devices/lab_pin.sym} 1880 -1300 0 0 {name=l103 lab=MIRROR}
C {devices/lab_pin.sym} 1920 -1330 0 0 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1920 -1300 0 0 {name=l105 lab=VDD}
T {Unit mirror: ten in series give 5 nA when slow} 2160 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -1300 0 0 {name=MTAILSLOW1
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -1330 0 0 {name=l106 lab=TAIL}
C {devices/lab_pin.sym} 2200 -1300 0 0 {name=l107 lab=VBN}
C {devices/lab_pin.sym} 2240 -1270 0 0 {name=l108 lab=TAILSTACK1}
C {devices/lab_pin.sym} 2240 -1300 0 0 {name=l109 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 2480 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -1300 0 0 {name=MTAILSLOW2
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -1330 0 0 {name=l110 lab=TAILSTACK1}
C {devices/lab_pin.sym} 2520 -1300 0 0 {name=l111 lab=VBN}
C {devices/lab_pin.sym} 2560 -1270 0 0 {name=l112 lab=TAILSTACK2}
C {devices/lab_pin.sym} 2560 -1300 0 0 {name=l113 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 240 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1550 0 0 {name=MTAILSLOW3
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1580 0 0 {name=l114 lab=TAILSTACK2}
C {devices/lab_pin.sym} 280 -1550 0 0 {name=l115 lab=VBN}
C {devices/lab_pin.sym} 320 -1520 0 0 {name=l116 lab=TAILSTACK3}
C {devices/lab_pin.sym} 320 -1550 0 0 {name=l117 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 560 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1550 0 0 {name=MTAILSLOW4
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -1580 0 0 {name=l118 lab=TAILSTACK3}
C {devices/lab_pin.sym} 600 -1550 0 0 {name=l119 lab=VBN}
C {devices/lab_pin.sym} 640 -1520 0 0 {name=l120 lab=TAILSTACK4}
C {devices/lab_pin.sym} 640 -1550 0 0 {name=l121 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 880 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -1550 0 0 {name=MTAILSLOW5
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -1580 0 0 {name=l122 lab=TAILSTACK4}
C {devices/lab_pin.sym} 920 -1550 0 0 {name=l123 lab=VBN}
C {devices/lab_pin.sym} 960 -1520 0 0 {name=l124 lab=TAILSTACK5}
C {devices/lab_pin.sym} 960 -1550 0 0 {name=l125 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 1200 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1550 0 0 {name=MTAILSLOW6
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -1580 0 0 {name=l126 lab=TAILSTACK5}
C {devices/lab_pin.sym} 1240 -1550 0 0 {name=l127 lab=VBN}
C {devices/lab_pin.sym} 1280 -1520 0 0 {name=l128 lab=TAILSTACK6}
C {devices/lab_pin.sym} 1280 -1550 0 0 {name=l129 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 1520 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -1550 0 0 {name=MTAILSLOW7
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -1580 0 0 {name=l130 lab=TAILSTACK6}
C {devices/lab_pin.sym} 1560 -1550 0 0 {name=l131 lab=VBN}
C {devices/lab_pin.sym} 1600 -1520 0 0 {name=l132 lab=TAILSTACK7}
C {devices/lab_pin.sym} 1600 -1550 0 0 {name=l133 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 1840 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1550 0 0 {name=MTAILSLOW8
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -1580 0 0 {name=l134 lab=TAILSTACK7}
C {devices/lab_pin.sym} 1880 -1550 0 0 {name=l135 lab=VBN}
C {devices/lab_pin.sym} 1920 -1520 0 0 {name=l136 lab=TAILSTACK8}
C {devices/lab_pin.sym} 1920 -1550 0 0 {name=l137 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 2160 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -1550 0 0 {name=MTAILSLOW9
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -1580 0 0 {name=l138 lab=TAILSTACK8}
C {devices/lab_pin.sym} 2200 -1550 0 0 {name=l139 lab=VBN}
C {devices/lab_pin.sym} 2240 -1520 0 0 {name=l140 lab=TAILSTACK9}
C {devices/lab_pin.sym} 2240 -1550 0 0 {name=l141 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 2480 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -1550 0 0 {name=MTAILSLOW10
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -1580 0 0 {name=l142 lab=TAILSTACK9}
C {devices/lab_pin.sym} 2520 -1550 0 0 {name=l143 lab=VBN}
C {devices/lab_pin.sym} 2560 -1520 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 2560 -1550 0 0 {name=l145 lab=VSS}
T {Forty units in parallel: 2 uA when fast} 240 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1800 0 0 {name=MTAILFAST
W=1 L=4 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1830 0 0 {name=l146 lab=TAILFAST}
C {devices/lab_pin.sym} 280 -1800 0 0 {name=l147 lab=VBN}
C {devices/lab_pin.sym} 320 -1770 0 0 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 320 -1800 0 0 {name=l149 lab=VSS}
T {Fast tail switch} 560 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1800 0 0 {name=MTAILSWITCH
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -1830 0 0 {name=l150 lab=TAIL}
C {devices/lab_pin.sym} 600 -1800 0 0 {name=l151 lab=FAST}
C {devices/lab_pin.sym} 640 -1770 0 0 {name=l152 lab=TAILFAST}
C {devices/lab_pin.sym} 640 -1800 0 0 {name=l153 lab=VSS}
T {Matches the mirror load} 880 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -1800 0 0 {name=MSECOND
W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -1770 0 0 {name=l154 lab=O2}
C {devices/lab_pin.sym} 920 -1800 0 0 {name=l155 lab=O1}
C {devices/lab_pin.sym} 960 -1830 0 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 960 -1800 0 0 {name=l157 lab=VDD}
T {Unit mirror: ten in series give 5 nA when slow} 1200 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1800 0 0 {name=MLOADSLOW1
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -1830 0 0 {name=l158 lab=O2}
C {devices/lab_pin.sym} 1240 -1800 0 0 {name=l159 lab=VBN}
C {devices/lab_pin.sym} 1280 -1770 0 0 {name=l160 lab=LOADSTACK1}
C {devices/lab_pin.sym} 1280 -1800 0 0 {name=l161 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 1520 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -1800 0 0 {name=MLOADSLOW2
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -1830 0 0 {name=l162 lab=LOADSTACK1}
C {devices/lab_pin.sym} 1560 -1800 0 0 {name=l163 lab=VBN}
C {devices/lab_pin.sym} 1600 -1770 0 0 {name=l164 lab=LOADSTACK2}
C {devices/lab_pin.sym} 1600 -1800 0 0 {name=l165 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 1840 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1800 0 0 {name=MLOADSLOW3
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -1830 0 0 {name=l166 lab=LOADSTACK2}
C {devices/lab_pin.sym} 1880 -1800 0 0 {name=l167 lab=VBN}
C {devices/lab_pin.sym} 1920 -1770 0 0 {name=l168 lab=LOADSTACK3}
C {devices/lab_pin.sym} 1920 -1800 0 0 {name=l169 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 2160 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -1800 0 0 {name=MLOADSLOW4
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -1830 0 0 {name=l170 lab=LOADSTACK3}
C {devices/lab_pin.sym} 2200 -1800 0 0 {name=l171 lab=VBN}
C {devices/lab_pin.sym} 2240 -1770 0 0 {name=l172 lab=LOADSTACK4}
C {devices/lab_pin.sym} 2240 -1800 0 0 {name=l173 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 2480 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -1800 0 0 {name=MLOADSLOW5
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -1830 0 0 {name=l174 lab=LOADSTACK4}
C {devices/lab_pin.sym} 2520 -1800 0 0 {name=l175 lab=VBN}
C {devices/lab_pin.sym} 2560 -1770 0 0 {name=l176 lab=LOADSTACK5}
C {devices/lab_pin.sym} 2560 -1800 0 0 {name=l177 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 240 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -2050 0 0 {name=MLOADSLOW6
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -2080 0 0 {name=l178 lab=LOADSTACK5}
C {devices/lab_pin.sym} 280 -2050 0 0 {name=l179 lab=VBN}
C {devices/lab_pin.sym} 320 -2020 0 0 {name=l180 lab=LOADSTACK6}
C {devices/lab_pin.sym} 320 -2050 0 0 {name=l181 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 560 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -2050 0 0 {name=MLOADSLOW7
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -2080 0 0 {name=l182 lab=LOADSTACK6}
C {devices/lab_pin.sym} 600 -2050 0 0 {name=l183 lab=VBN}
C {devices/lab_pin.sym} 640 -2020 0 0 {name=l184 lab=LOADSTACK7}
C {devices/lab_pin.sym} 640 -2050 0 0 {name=l185 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 880 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -2050 0 0 {name=MLOADSLOW8
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -2080 0 0 {name=l186 lab=LOADSTACK7}
C {devices/lab_pin.sym} 920 -2050 0 0 {name=l187 lab=VBN}
C {devices/lab_pin.sym} 960 -2020 0 0 {name=l188 lab=LOADSTACK8}
C {devices/lab_pin.sym} 960 -2050 0 0 {name=l189 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 1200 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -2050 0 0 {name=MLOADSLOW9
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -2080 0 0 {name=l190 lab=LOADSTACK8}
C {devices/lab_pin.sym} 1240 -2050 0 0 {name=l191 lab=VBN}
C {devices/lab_pin.sym} 1280 -2020 0 0 {name=l192 lab=LOADSTACK9}
C {devices/lab_pin.sym} 1280 -2050 0 0 {name=l193 lab=VSS}
T {Unit mirror: ten in series give 5 nA when slow} 1520 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -2050 0 0 {name=MLOADSLOW10
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -2080 0 0 {name=l194 lab=LOADSTACK9}
C {devices/lab_pin.sym} 1560 -2050 0 0 {name=l195 lab=VBN}
C {devices/lab_pin.sym} 1600 -2020 0 0 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 1600 -2050 0 0 {name=l197 lab=VSS}
T {Twenty units in parallel: 1 uA when fast} 1840 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -2050 0 0 {name=MLOADFAST
W=1 L=4 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -2080 0 0 {name=l198 lab=LOADFAST}
C {devices/lab_pin.sym} 1880 -2050 0 0 {name=l199 lab=VBN}
C {devices/lab_pin.sym} 1920 -2020 0 0 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 1920 -2050 0 0 {name=l201 lab=VSS}
T {Fast load switch} 2160 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -2050 0 0 {name=MLOADSWITCH
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -2080 0 0 {name=l202 lab=O2}
C {devices/lab_pin.sym} 2200 -2050 0 0 {name=l203 lab=FAST}
C {devices/lab_pin.sym} 2240 -2020 0 0 {name=l204 lab=LOADFAST}
C {devices/lab_pin.sym} 2240 -2050 0 0 {name=l205 lab=VSS}
T {Long against hot leakage} 2480 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -2050 0 0 {name=MBUFFER1P
W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -2020 0 0 {name=l206 lab=O2B}
C {devices/lab_pin.sym} 2520 -2050 0 0 {name=l207 lab=O2}
C {devices/lab_pin.sym} 2560 -2080 0 0 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 2560 -2050 0 0 {name=l209 lab=VDD}
T {Long against hot leakage} 240 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -2300 0 0 {name=MBUFFER1N
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -2330 0 0 {name=l210 lab=O2B}
C {devices/lab_pin.sym} 280 -2300 0 0 {name=l211 lab=O2}
C {devices/lab_pin.sym} 320 -2270 0 0 {name=l212 lab=BUFFERFOOT}
C {devices/lab_pin.sym} 320 -2300 0 0 {name=l213 lab=VSS}
T {Long against hot leakage} 560 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -2300 0 0 {name=MBUFFER2P
W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -2270 0 0 {name=l214 lab=ABOVE}
C {devices/lab_pin.sym} 600 -2300 0 0 {name=l215 lab=O2B}
C {devices/lab_pin.sym} 640 -2330 0 0 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 640 -2300 0 0 {name=l217 lab=VDD}
T {Long against hot leakage} 880 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -2300 0 0 {name=MBUFFER2N
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -2330 0 0 {name=l218 lab=ABOVE}
C {devices/lab_pin.sym} 920 -2300 0 0 {name=l219 lab=O2B}
C {devices/lab_pin.sym} 960 -2270 0 0 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 960 -2300 0 0 {name=l221 lab=VSS}
T {Wire load estimate: output route} 1200 -2370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 -2300 0 0 {name=CWIREABOVE value=10f m=1
}
C {devices/lab_pin.sym} 1260 -2330 0 0 {name=l222 lab=ABOVE}
C {devices/lab_pin.sym} 1260 -2270 0 0 {name=l223 lab=VSS}
T {Wire load estimate: summing node} 1520 -2370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1580 -2300 0 0 {name=CWIRED value=5f m=1
}
C {devices/lab_pin.sym} 1580 -2330 0 0 {name=l224 lab=D}
C {devices/lab_pin.sym} 1580 -2270 0 0 {name=l225 lab=VSS}
T {One VBN unit: limits the crowbar while O2 crosses slowly at a slow-mode trip} 1840 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -2300 0 0 {name=MBUFFERLIMIT
W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -2330 0 0 {name=l226 lab=BUFFERFOOT}
C {devices/lab_pin.sym} 1880 -2300 0 0 {name=l227 lab=VBN}
C {devices/lab_pin.sym} 1920 -2270 0 0 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 1920 -2300 0 0 {name=l229 lab=VSS}
T {Bypasses the limit when fast} 2160 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -2300 0 0 {name=MBUFFERFAST
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -2330 0 0 {name=l230 lab=BUFFERFOOT}
C {devices/lab_pin.sym} 2200 -2300 0 0 {name=l231 lab=FAST}
C {devices/lab_pin.sym} 2240 -2270 0 0 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 2240 -2300 0 0 {name=l233 lab=VSS}
