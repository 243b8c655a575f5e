v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L 0.25 against hot leakage while IN is high} 360 -320 0 0 0.3 0.3 {}
T {Minimum logic size} 1060 -320 0 0 0.3 0.3 {}
T {Small: MN1 must overcome it} 1760 -320 0 0 0.3 0.3 {}
T {Pulls the pair's gate to CS: the pair is off 1.6 to 2.2 ns after the command (deadtime bench)} 2460 -320 0 0 0.3 0.3 {}
T {Ten times MP1 at 1.6 V gate drive} 360 -120 0 0 0.3 0.3 {}
T {Beats MP2 at CS 4.8 V with a 1.6 V gate} 1060 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 -600 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 100 -560 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 100 -520 0 0 {name=p3 lab=CS}
C {devices/iopin.sym} 100 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 100 -440 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} 100 -400 0 0 {name=p6 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l2 lab=INB}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M2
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
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l5 lab=INB}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -300 0 0 {name=M3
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
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l10 lab=CS}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l11 lab=G}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l12 lab=CS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -300 0 0 {name=M4
W=32 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l13 lab=G}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l14 lab=CS}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l15 lab=X}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l16 lab=CS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=M5
W=20 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l17 lab=X}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l19 lab=INB}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=M6
W=160 L=0.5 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l21 lab=G}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l23 lab=ON}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l24 lab=VSS}
T {Turn-on delay of 3.1 to 13.0 ns over the corners, so a switch never closes before the one that it must not overlap has opened} 300 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MD1
W=0.42 L=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 0 {name=lMD1d lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=lMD1g lab=INB}
C {devices/lab_pin.sym} 320 330 0 0 {name=lMD1s lab=DL}
C {devices/lab_pin.sym} 320 300 0 0 {name=lMD1b lab=VDD}
T {Weak pull-up sets the turn-on delay} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MD2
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
C {devices/lab_pin.sym} 1020 270 0 0 {name=lMD2d lab=DL}
C {devices/lab_pin.sym} 980 300 0 0 {name=lMD2g lab=INB}
C {devices/lab_pin.sym} 1020 330 0 0 {name=lMD2s lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=lMD2b lab=VSS}
T {Resets the delay at once} 1040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 0 {name=lCDt lab=DL}
C {devices/lab_pin.sym} 1700 330 0 0 {name=lCDb lab=VSS}
T {About 60 fF with MD1 gives the delay} 1740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MD3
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
C {devices/lab_pin.sym} 320 470 0 0 {name=lMD3d lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=lMD3g lab=DL}
C {devices/lab_pin.sym} 320 530 0 0 {name=lMD3s lab=DLB}
C {devices/lab_pin.sym} 320 500 0 0 {name=lMD3b lab=VDD}
T {L 0.25: a 0.15 um PMOS leaks about 28 nA/um when off at the fast corner} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MD4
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
C {devices/lab_pin.sym} 1020 470 0 0 {name=lMD4d lab=DLB}
C {devices/lab_pin.sym} 980 500 0 0 {name=lMD4g lab=DL}
C {devices/lab_pin.sym} 1020 530 0 0 {name=lMD4s lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 0 {name=lMD4b lab=VSS}
T {Minimum logic size} 1040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MD5
W=4 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 670 0 0 {name=lMD5d lab=VDD}
C {devices/lab_pin.sym} 280 700 0 0 {name=lMD5g lab=DLB}
C {devices/lab_pin.sym} 320 730 0 0 {name=lMD5s lab=ON}
C {devices/lab_pin.sym} 320 700 0 0 {name=lMD5b lab=VDD}
T {Drives the large pull-down gate in about 1.5 ns, with L 0.25 against hot leakage} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MD6
W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 670 0 0 {name=lMD6d lab=ON}
C {devices/lab_pin.sym} 980 700 0 0 {name=lMD6g lab=DLB}
C {devices/lab_pin.sym} 1020 730 0 0 {name=lMD6s lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 0 {name=lMD6b lab=VSS}
T {Opens the pull-down in about 1 ns} 1040 690 0 0 0.2 0.2 {}
T {Supply hold: with VDD low the inputs cannot set the latch, so the monitor forces the pair off} 300 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1000 0 0 {name=MH1
W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 970 0 0 {name=lMH1d lab=X}
C {devices/lab_pin.sym} 280 1000 0 0 {name=lMH1g lab=HOLD}
C {devices/lab_pin.sym} 320 1030 0 0 {name=lMH1s lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=lMH1b lab=VSS}
T {Pulls X below CS against M3, so M4 ties the pair gate to CS} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MH2
W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 970 0 0 {name=lMH2d lab=ON}
C {devices/lab_pin.sym} 980 1000 0 0 {name=lMH2g lab=HOLD}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=lMH2s lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=lMH2b lab=VSS}
T {Holds ON below 0.1 V against its 1.8 V driver at VDD up to 1.6 V, ss and ff} 1040 990 0 0 0.2 0.2 {}
