v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.5 ohm at 3.3 V gate: the low half of the flip loop} 360 -320 0 0 0.3 0.3 {}
T {3.4 ohm at 4 V: high half, pair 6.8 ohm in parallel with the NMOS} 1060 -320 0 0 0.3 0.3 {}
T {Matches the LXF half} 1760 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 -600 0 0 {name=p1 lab=LXF}
C {devices/iopin.sym} 100 -560 0 0 {name=p2 lab=N}
C {devices/iopin.sym} 100 -520 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} 100 -480 0 0 {name=p4 lab=GPL}
C {devices/iopin.sym} 100 -440 0 0 {name=p5 lab=GPN}
C {devices/iopin.sym} 100 -400 0 0 {name=p6 lab=CSF}
C {devices/iopin.sym} 100 -360 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1
W=1400 L=0.5 nf=140 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 lab=LXF}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l2 lab=N}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 lab=GN}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M2
W=1600 L=0.5 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l5 lab=LXF}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l6 lab=CSF}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l7 lab=GPL}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l8 lab=CSF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -300 0 0 {name=M3
W=1600 L=0.5 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l9 lab=N}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l10 lab=CSF}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l11 lab=GPN}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l12 lab=CSF}
