v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -600 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 60 -560 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 60 -520 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 60 -480 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MFAST
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -180 0 0 {name=lMFASTd lab=HOLD}
C {devices/lab_pin.sym} 280 -150 0 0 {name=lMFASTg lab=IN}
C {devices/lab_pin.sym} 320 -120 0 0 {name=lMFASTs lab=VSS}
C {devices/lab_pin.sym} 320 -150 0 0 {name=lMFASTb lab=VSS}
T {Discharges HOLD in about 1 ns, so OUT rises with IN} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MSLOW
W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -270 0 0 {name=lMSLOWd lab=HOLD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lMSLOWg lab=IN}
C {devices/lab_pin.sym} 320 -330 0 0 {name=lMSLOWs lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 0 {name=lMSLOWb lab=VDD}
T {Weak long device recharges HOLD about 50 ns after IN falls} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -220 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -250 0 0 {name=lc1 lab=HOLD}
C {devices/lab_pin.sym} 400 -190 0 0 {name=lc2 lab=VSS}
T {About 0.2 pF sets the hold time with MSLOW} 440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP1
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -370 0 0 {name=lMP1d lab=UPPER}
C {devices/lab_pin.sym} 580 -400 0 0 {name=lMP1g lab=HOLD}
C {devices/lab_pin.sym} 620 -430 0 0 {name=lMP1s lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 0 {name=lMP1b lab=VDD}
T {Hysteresis keeps the slow HOLD ramp from giving a slow clock edge} 640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP2
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -270 0 0 {name=lMP2d lab=TRIP}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lMP2g lab=HOLD}
C {devices/lab_pin.sym} 620 -330 0 0 {name=lMP2s lab=UPPER}
C {devices/lab_pin.sym} 620 -300 0 0 {name=lMP2b lab=VDD}
T {Stack half of the rising threshold} 640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=MP3
W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -320 0 0 {name=lMP3d lab=VSS}
C {devices/lab_pin.sym} 780 -350 0 0 {name=lMP3g lab=TRIP}
C {devices/lab_pin.sym} 820 -380 0 0 {name=lMP3s lab=UPPER}
C {devices/lab_pin.sym} 820 -350 0 0 {name=lMP3b lab=VDD}
T {Feedback sets the hysteresis} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN2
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
C {devices/lab_pin.sym} 620 -230 0 0 {name=lMN2d lab=TRIP}
C {devices/lab_pin.sym} 580 -200 0 0 {name=lMN2g lab=HOLD}
C {devices/lab_pin.sym} 620 -170 0 0 {name=lMN2s lab=LOWER}
C {devices/lab_pin.sym} 620 -200 0 0 {name=lMN2b lab=VSS}
T {Stack half of the falling threshold} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN1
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
C {devices/lab_pin.sym} 620 -130 0 0 {name=lMN1d lab=LOWER}
C {devices/lab_pin.sym} 580 -100 0 0 {name=lMN1g lab=HOLD}
C {devices/lab_pin.sym} 620 -70 0 0 {name=lMN1s lab=VSS}
C {devices/lab_pin.sym} 620 -100 0 0 {name=lMN1b lab=VSS}
T {Hysteresis keeps the slow HOLD ramp from giving a slow clock edge} 640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MN3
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
C {devices/lab_pin.sym} 820 -180 0 0 {name=lMN3d lab=VDD}
C {devices/lab_pin.sym} 780 -150 0 0 {name=lMN3g lab=TRIP}
C {devices/lab_pin.sym} 820 -120 0 0 {name=lMN3s lab=LOWER}
C {devices/lab_pin.sym} 820 -150 0 0 {name=lMN3b lab=VSS}
T {Feedback sets the hysteresis} 840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MB1P
W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=lMB1Pd lab=MIDDLE}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lMB1Pg lab=TRIP}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=lMB1Ps lab=VDD}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=lMB1Pb lab=VDD}
T {First buffer stage, light load on TRIP} 1040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MB1N
W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=lMB1Nd lab=MIDDLE}
C {devices/lab_pin.sym} 980 -150 0 0 {name=lMB1Ng lab=TRIP}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=lMB1Ns lab=VSS}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=lMB1Nb lab=VSS}
T {First buffer stage, light load on TRIP} 1040 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MB2P
W=2.5 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=lMB2Pd lab=OUT}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=lMB2Pg lab=MIDDLE}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=lMB2Ps lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=lMB2Pb lab=VDD}
T {Drives the three mode register clocks and wire; L 0.25 because it is off while idle and L 0.15 leaks 40 nA at fast} 1240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MB2N
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=lMB2Nd lab=OUT}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=lMB2Ng lab=MIDDLE}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=lMB2Ns lab=VSS}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=lMB2Nb lab=VSS}
T {Drives the three mode register clocks and wire} 1240 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -250 0 0 {name=C2 value=10f m=1}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=lc3 lab=OUT}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=lc4 lab=VSS}
T {Wire load estimate} 1440 -260 0 0 0.2 0.2 {}
