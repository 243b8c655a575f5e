v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Minimum logic size} 360 -320 0 0 0.3 0.3 {}
T {Minimum logic size} 1060 -320 0 0 0.3 0.3 {}
T {Small: MN1 must overcome it} 1760 -320 0 0 0.3 0.3 {}
T {3 mA pulls a 5 pF gate to CS in 7 ns} 2460 -320 0 0 0.3 0.3 {}
T {Ten times MP1 at 1.6 V gate drive} 360 -120 0 0 0.3 0.3 {}
T {Beats MP2 at CS 4.8 V with a 1.6 V gate} 1060 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 -600 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 100 -560 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 100 -520 0 0 {name=p3 lab=CS}
C {devices/iopin.sym} 100 -480 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 100 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M1
W=2 L=0.15 nf=1 mult=1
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
W=16 L=0.5 nf=2 mult=1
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
C {devices/lab_pin.sym} 980 -100 0 0 {name=l23 lab=IN}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l24 lab=VSS}
