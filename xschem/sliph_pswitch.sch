v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 ohm at 3.7 V: 20 ohm pair for about 15 pJ of gate energy} 360 -320 0 0 0.3 0.3 {}
T {Matches the A half} 1060 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 -600 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 100 -560 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 100 -520 0 0 {name=p3 lab=G}
C {devices/iopin.sym} 100 -480 0 0 {name=p4 lab=CS}
C {devices/iopin.sym} 100 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1
W=330 L=0.5 nf=33 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l2 lab=CS}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 lab=G}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l4 lab=CS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M2
W=330 L=0.5 nf=33 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l6 lab=CS}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l7 lab=G}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l8 lab=CS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CW model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=lCWt lab=CS}
C {devices/lab_pin.sym} 300 30 0 0 {name=lCWb lab=VSS}
T {About 1 pF: CS floats while the pair is off, and without it the LXB edge at the tail end lifted CSHP 0.7 V above P (reset bench, fast)} 340 -10 0 0 0.2 0.2 {}
