v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {About 5 ohm at 3.3 V gate: 20 mV at the 4 mA buck peak} 360 -320 0 0 0.3 0.3 {}
T {Mirror of the P side} 1060 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 -600 0 0 {name=p1 lab=P}
C {devices/iopin.sym} 100 -560 0 0 {name=p2 lab=N}
C {devices/iopin.sym} 100 -520 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1
W=400 L=0.5 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 lab=N}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M2
W=400 L=0.5 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l5 lab=N}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l7 lab=P}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l8 lab=VSS}
