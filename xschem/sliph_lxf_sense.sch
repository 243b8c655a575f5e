v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -600 0 0 {name=p1 lab=LXF}
C {devices/iopin.sym} 100 -560 0 0 {name=p2 lab=CSF}
C {devices/iopin.sym} 100 -520 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 100 -480 0 0 {name=p4 lab=FREE}
C {devices/iopin.sym} 100 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 100 -400 0 0 {name=p6 lab=VSS}
T {LXF is free when it sits a PMOS threshold below the SFLIP common source, or when the common source is too low for the N-side half to carry current} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 0 {name=lM1t lab=CSF}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lM1g lab=LXF}
C {devices/lab_pin.sym} 320 -270 0 0 {name=lM1u lab=BELOW}
C {devices/lab_pin.sym} 320 -300 0 0 {name=lM1b lab=CSF}
T {Gate on LXF: on once LXF falls a threshold below the common source} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M2
W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=lM2t lab=BELOW}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lM2g lab=EN}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=lM2u lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=lM2b lab=VSS}
T {Weak pull-down, on only while the controller watches} 1040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -300 0 0 {name=M3
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=lM3t lab=CSF}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=lM3g lab=VSS}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=lM3u lab=CARRY}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=lM3b lab=CSF}
T {Replica of the N-side half with its gate at ground: 1/1600 of its current} 1740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -300 0 0 {name=M4
W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=lM4t lab=CARRY}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=lM4g lab=EN}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=lM4u lab=SINK}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=lM4b lab=VSS}
T {Cascode: keeps the common-source swing off the 1.8 V sink} 2440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -300 0 0 {name=M5
W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -330 0 0 {name=lM5t lab=SINK}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=lM5g lab=EN}
C {devices/lab_pin.sym} 3120 -270 0 0 {name=lM5u lab=VSS}
C {devices/lab_pin.sym} 3120 -300 0 0 {name=lM5b lab=VSS}
T {Sinks well under a microamp, so CARRY falls once the half carries little current} 3140 -310 0 0 0.2 0.2 {}
T {Combine in VDD: free = EN and (BELOW or not CARRY)} 300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=M6
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 0 {name=lM6t lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=lM6g lab=CARRY}
C {devices/lab_pin.sym} 320 130 0 0 {name=lM6u lab=IDLE}
C {devices/lab_pin.sym} 320 100 0 0 {name=lM6b lab=VDD}
T {5 V gates: CARRY follows the common source} 340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=M7
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 70 0 0 {name=lM7t lab=IDLE}
C {devices/lab_pin.sym} 980 100 0 0 {name=lM7g lab=CARRY}
C {devices/lab_pin.sym} 1020 130 0 0 {name=lM7u lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=lM7b lab=VSS}
T {Minimum 5 V logic size} 1040 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M8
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
C {devices/lab_pin.sym} 320 270 0 0 {name=lM8t lab=FREEB}
C {devices/lab_pin.sym} 280 300 0 0 {name=lM8g lab=EN}
C {devices/lab_pin.sym} 320 330 0 0 {name=lM8u lab=MID}
C {devices/lab_pin.sym} 320 300 0 0 {name=lM8b lab=VSS}
T {Minimum logic size} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=M9
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 0 {name=lM9t lab=MID}
C {devices/lab_pin.sym} 980 300 0 0 {name=lM9g lab=BELOW}
C {devices/lab_pin.sym} 1020 330 0 0 {name=lM9u lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=lM9b lab=VSS}
T {5 V gate: BELOW follows the common source} 1040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M10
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
C {devices/lab_pin.sym} 1720 270 0 0 {name=lM10t lab=MID}
C {devices/lab_pin.sym} 1680 300 0 0 {name=lM10g lab=IDLE}
C {devices/lab_pin.sym} 1720 330 0 0 {name=lM10u lab=VSS}
C {devices/lab_pin.sym} 1720 300 0 0 {name=lM10b lab=VSS}
T {Minimum logic size} 1740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M11
W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 0 {name=lM11t lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=lM11g lab=EN}
C {devices/lab_pin.sym} 320 530 0 0 {name=lM11u lab=FREEB}
C {devices/lab_pin.sym} 320 500 0 0 {name=lM11b lab=VDD}
T {L 0.25 against hot leakage} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 500 0 0 {name=M12
W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 470 0 0 {name=lM12t lab=UP}
C {devices/lab_pin.sym} 980 500 0 0 {name=lM12g lab=BELOW}
C {devices/lab_pin.sym} 1020 530 0 0 {name=lM12u lab=FREEB}
C {devices/lab_pin.sym} 1020 500 0 0 {name=lM12b lab=VDD}
T {5 V gate; wide for the series pair} 1040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=M13
W=2 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 470 0 0 {name=lM13t lab=VDD}
C {devices/lab_pin.sym} 1680 500 0 0 {name=lM13g lab=IDLE}
C {devices/lab_pin.sym} 1720 530 0 0 {name=lM13u lab=UP}
C {devices/lab_pin.sym} 1720 500 0 0 {name=lM13b lab=VDD}
T {L 0.25 against hot leakage} 1740 490 0 0 0.2 0.2 {}
T {Confirm for 23 to 80 ns over the corners, release at once} 300 680 0 0 0.3 0.3 {}
T {The diode takes over within a few ns of the SFLIP gates opening, and this delay hides that step from the controller} 300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=M14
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
C {devices/lab_pin.sym} 320 820 0 0 {name=lM14t lab=VDD}
C {devices/lab_pin.sym} 280 850 0 0 {name=lM14g lab=FREEB}
C {devices/lab_pin.sym} 320 880 0 0 {name=lM14u lab=DL}
C {devices/lab_pin.sym} 320 850 0 0 {name=lM14b lab=VDD}
T {Weak pull-up sets the delay} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=M15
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
C {devices/lab_pin.sym} 1020 820 0 0 {name=lM15t lab=DL}
C {devices/lab_pin.sym} 980 850 0 0 {name=lM15g lab=FREEB}
C {devices/lab_pin.sym} 1020 880 0 0 {name=lM15u lab=VSS}
C {devices/lab_pin.sym} 1020 850 0 0 {name=lM15b lab=VSS}
T {Resets the delay at once} 1040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 850 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 820 0 0 {name=lC1t lab=DL}
C {devices/lab_pin.sym} 1700 880 0 0 {name=lC1b lab=VSS}
T {About 140 fF with M14 gives the delay} 1740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=M16
W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1020 0 0 {name=lM16t lab=VDD}
C {devices/lab_pin.sym} 280 1050 0 0 {name=lM16g lab=DL}
C {devices/lab_pin.sym} 320 1080 0 0 {name=lM16u lab=DLB}
C {devices/lab_pin.sym} 320 1050 0 0 {name=lM16b lab=VDD}
T {L 0.25 against hot leakage} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1050 0 0 {name=M17
W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=lM17t lab=DLB}
C {devices/lab_pin.sym} 980 1050 0 0 {name=lM17g lab=DL}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=lM17u lab=VSS}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=lM17b lab=VSS}
T {Minimum logic size} 1040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=M18
W=1 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1220 0 0 {name=lM18t lab=VDD}
C {devices/lab_pin.sym} 280 1250 0 0 {name=lM18g lab=DLB}
C {devices/lab_pin.sym} 320 1280 0 0 {name=lM18u lab=FREE}
C {devices/lab_pin.sym} 320 1250 0 0 {name=lM18b lab=VDD}
T {L 0.25 against hot leakage} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=M19
W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=lM19t lab=FREE}
C {devices/lab_pin.sym} 980 1250 0 0 {name=lM19g lab=DLB}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=lM19u lab=VSS}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=lM19b lab=VSS}
T {Minimum logic size} 1040 1240 0 0 0.2 0.2 {}
