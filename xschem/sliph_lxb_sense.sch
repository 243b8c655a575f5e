v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -600 0 0 {name=p1 lab=LXB}
C {devices/iopin.sym} 60 -560 0 0 {name=p2 lab=HIGH}
C {devices/iopin.sym} 60 -520 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 60 -480 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 -200 0 0 {name=MN
W=3 L=0.9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 0 {name=lMNd lab=LOW}
C {devices/lab_pin.sym} 280 -200 0 0 {name=lMNg lab=LXB}
C {devices/lab_pin.sym} 320 -170 0 0 {name=lMNs lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 0 {name=lMNb lab=VSS}
T {Native 5 V gate takes LXB from -0.9 to 5 V and trips a few hundred mV above ground} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MP
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=lMPd lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=lMPg lab=LXB}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=lMPs lab=LOW}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=lMPb lab=VDD}
T {Weak load, so MN sets the trip point; off with no current once LXB passes VDD} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MP2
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
C {devices/lab_pin.sym} 1720 -230 0 0 {name=lMP2d lab=VDD}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=lMP2g lab=LOW}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=lMP2s lab=HIGH}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=lMP2b lab=VDD}
T {L 0.25 against hot leakage} 1740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=MN2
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
C {devices/lab_pin.sym} 320 20 0 0 {name=lMN2d lab=HIGH}
C {devices/lab_pin.sym} 280 50 0 0 {name=lMN2g lab=LOW}
C {devices/lab_pin.sym} 320 80 0 0 {name=lMN2s lab=VSS}
C {devices/lab_pin.sym} 320 50 0 0 {name=lMN2b lab=VSS}
T {Minimum logic size} 340 40 0 0 0.2 0.2 {}
