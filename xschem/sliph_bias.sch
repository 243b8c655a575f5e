v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit device of every mirror: long channel for matching at 50 nA} 340 -360 0 0 0.3 0.3 {}
T {Wire load estimate: the VBN line runs to every block} 340 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 -300 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} 100 -260 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l4 lab=VSS}
C {devices/capa.sym} 300 -160 0 0 {name=C1 value=50f m=1}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l6 lab=VSS}
