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
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP1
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
C {devices/lab_pin.sym} 320 -370 0 0 {name=lMP1d lab=UPPER}
C {devices/lab_pin.sym} 280 -400 0 0 {name=lMP1g lab=IN}
C {devices/lab_pin.sym} 320 -430 0 0 {name=lMP1s lab=VDD}
C {devices/lab_pin.sym} 320 -400 0 0 {name=lMP1b lab=VDD}
T {Long channel keeps leakage low at the hot corner} 340 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2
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
C {devices/lab_pin.sym} 320 -270 0 0 {name=lMP2d lab=TRIP}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lMP2g lab=IN}
C {devices/lab_pin.sym} 320 -330 0 0 {name=lMP2s lab=UPPER}
C {devices/lab_pin.sym} 320 -300 0 0 {name=lMP2b lab=VDD}
T {Stack half of the rising threshold} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -350 0 0 {name=MP3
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
C {devices/lab_pin.sym} 520 -320 0 0 {name=lMP3d lab=VSS}
C {devices/lab_pin.sym} 480 -350 0 0 {name=lMP3g lab=TRIP}
C {devices/lab_pin.sym} 520 -380 0 0 {name=lMP3s lab=UPPER}
C {devices/lab_pin.sym} 520 -350 0 0 {name=lMP3b lab=VDD}
T {Feedback sets the hysteresis, about 0.3 V} 540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN2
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
C {devices/lab_pin.sym} 320 -230 0 0 {name=lMN2d lab=TRIP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=lMN2g lab=IN}
C {devices/lab_pin.sym} 320 -170 0 0 {name=lMN2s lab=LOWER}
C {devices/lab_pin.sym} 320 -200 0 0 {name=lMN2b lab=VSS}
T {Stack half of the falling threshold} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN1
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
C {devices/lab_pin.sym} 320 -130 0 0 {name=lMN1d lab=LOWER}
C {devices/lab_pin.sym} 280 -100 0 0 {name=lMN1g lab=IN}
C {devices/lab_pin.sym} 320 -70 0 0 {name=lMN1s lab=VSS}
C {devices/lab_pin.sym} 320 -100 0 0 {name=lMN1b lab=VSS}
T {Long channel keeps leakage low at the hot corner} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MN3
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
C {devices/lab_pin.sym} 520 -180 0 0 {name=lMN3d lab=VDD}
C {devices/lab_pin.sym} 480 -150 0 0 {name=lMN3g lab=TRIP}
C {devices/lab_pin.sym} 520 -120 0 0 {name=lMN3s lab=LOWER}
C {devices/lab_pin.sym} 520 -150 0 0 {name=lMN3b lab=VSS}
T {Feedback sets the hysteresis, about 0.3 V} 540 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP4
W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -270 0 0 {name=lMP4d lab=OUT}
C {devices/lab_pin.sym} 680 -300 0 0 {name=lMP4g lab=TRIP}
C {devices/lab_pin.sym} 720 -330 0 0 {name=lMP4s lab=VDD}
C {devices/lab_pin.sym} 720 -300 0 0 {name=lMP4b lab=VDD}
T {Drives the controller gates and wire in a few ns} 740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MN4
W=0.65 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -180 0 0 {name=lMN4d lab=OUT}
C {devices/lab_pin.sym} 680 -150 0 0 {name=lMN4g lab=TRIP}
C {devices/lab_pin.sym} 720 -120 0 0 {name=lMN4s lab=VSS}
C {devices/lab_pin.sym} 720 -150 0 0 {name=lMN4b lab=VSS}
T {Drives the controller gates and wire in a few ns} 740 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -250 0 0 {name=C1 value=5f m=1}
C {devices/lab_pin.sym} 900 -280 0 0 {name=lc1 lab=TRIP}
C {devices/lab_pin.sym} 900 -220 0 0 {name=lc2 lab=VSS}
T {Wire load estimate} 940 -260 0 0 0.2 0.2 {}
