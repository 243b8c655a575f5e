v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -600 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 60 -560 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 60 -520 0 0 {name=p3 lab=CS}
C {devices/iopin.sym} 60 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -440 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} 60 -400 0 0 {name=p6 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -230 0 0 {name=lM1d lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=lM1g lab=IN}
C {devices/lab_pin.sym} 320 -170 0 0 {name=lM1s lab=INB}
C {devices/lab_pin.sym} 320 -200 0 0 {name=lM1b lab=VDD}
T {L 0.25 against hot leakage while IN is high} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 1020 -230 0 0 {name=lM2d lab=INB}
C {devices/lab_pin.sym} 980 -200 0 0 {name=lM2g lab=IN}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=lM2s lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=lM2b lab=VSS}
T {Minimum logic size} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -200 0 0 {name=M3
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
C {devices/lab_pin.sym} 1720 -230 0 0 {name=lM3d lab=CS}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=lM3g lab=G}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=lM3s lab=X}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=lM3b lab=CS}
T {Small: M5 must overcome it} 1740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 50 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 20 0 0 {name=lM4d lab=CS}
C {devices/lab_pin.sym} 280 50 0 0 {name=lM4g lab=X}
C {devices/lab_pin.sym} 320 80 0 0 {name=lM4s lab=G}
C {devices/lab_pin.sym} 320 50 0 0 {name=lM4b lab=CS}
T {Pulls the pair gate to CS: off 1.6 to 2.2 ns after the command} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 50 0 0 {name=M5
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
C {devices/lab_pin.sym} 1020 20 0 0 {name=lM5d lab=X}
C {devices/lab_pin.sym} 980 50 0 0 {name=lM5g lab=INB}
C {devices/lab_pin.sym} 1020 80 0 0 {name=lM5s lab=VSS}
C {devices/lab_pin.sym} 1020 50 0 0 {name=lM5b lab=VSS}
T {Ten times M3 at 1.6 V gate drive} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 50 0 0 {name=M6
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
C {devices/lab_pin.sym} 1720 20 0 0 {name=lM6d lab=G}
C {devices/lab_pin.sym} 1680 50 0 0 {name=lM6g lab=ON}
C {devices/lab_pin.sym} 1720 80 0 0 {name=lM6s lab=VSS}
C {devices/lab_pin.sym} 1720 50 0 0 {name=lM6b lab=VSS}
T {Beats M4 at CS 4.8 V with a 1.6 V gate} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M7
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
C {devices/lab_pin.sym} 320 270 0 0 {name=lM7d lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=lM7g lab=INB}
C {devices/lab_pin.sym} 320 330 0 0 {name=lM7s lab=ON}
C {devices/lab_pin.sym} 320 300 0 0 {name=lM7b lab=VDD}
T {Drives the large pull-down gate in about 1.5 ns, L 0.25 against hot leakage} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M8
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
C {devices/lab_pin.sym} 1020 270 0 0 {name=lM8d lab=ON}
C {devices/lab_pin.sym} 980 300 0 0 {name=lM8g lab=INB}
C {devices/lab_pin.sym} 1020 330 0 0 {name=lM8s lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 0 {name=lM8b lab=VSS}
T {Opens the pull-down in about 1 ns} 1040 290 0 0 0.2 0.2 {}
T {No turn-on delay: the controller closes these switches only after the sensed tail end or after the mode clock hold} 300 -700 0 0 0.3 0.3 {}
T {Supply hold: with VDD low the inputs cannot set the latch, so the monitor forces the pair off} 300 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MH1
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
C {devices/lab_pin.sym} 320 570 0 0 {name=lMH1d lab=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=lMH1g lab=HOLD}
C {devices/lab_pin.sym} 320 630 0 0 {name=lMH1s lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=lMH1b lab=VSS}
T {Pulls X below CS against M3, so M4 ties the pair gate to CS} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MH2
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
C {devices/lab_pin.sym} 1020 570 0 0 {name=lMH2d lab=ON}
C {devices/lab_pin.sym} 980 600 0 0 {name=lMH2g lab=HOLD}
C {devices/lab_pin.sym} 1020 630 0 0 {name=lMH2s lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=lMH2b lab=VSS}
T {Holds ON below 0.1 V against its 1.8 V driver at VDD up to 1.6 V, ss and ff} 1040 590 0 0 0.2 0.2 {}
