v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 -560 0 0 {name=p2 lab=BAT}
C {devices/iopin.sym} 100 -520 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 100 -480 0 0 {name=p4 lab=HOLD}
C {devices/iopin.sym} 100 -440 0 0 {name=p5 lab=HOLD_N}
C {devices/iopin.sym} 100 -400 0 0 {name=p6 lab=SUPPLY_OK}
T {VDD sense: the stack conducts from about two thresholds, 1.26 V at tt} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -330 0 0 {name=lM1t lab=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lM1g lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 0 {name=lM1u lab=S1}
C {devices/lab_pin.sym} 320 -300 0 0 {name=lM1b lab=VSS}
T {Wide, so the stack outruns the latch pull-up a little above its threshold; 5 V drain because X swings to BAT} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M2
W=20 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=lM2t lab=S1}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lM2g lab=S1}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=lM2u lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=lM2b lab=VSS}
T {Diode adds the second threshold; 1.8 V device, it never sees more than one} 1040 -310 0 0 0.2 0.2 {}
T {Latch pull-up: holds X at BAT from VDD at 0 and gives the hysteresis} 300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=M3
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 0 {name=lM3t lab=Z}
C {devices/lab_pin.sym} 280 100 0 0 {name=lM3g lab=HOLD_N}
C {devices/lab_pin.sym} 320 130 0 0 {name=lM3u lab=X}
C {devices/lab_pin.sym} 320 100 0 0 {name=lM3b lab=BAT}
T {Two of the longest devices in series, so the stack beats the pull-up only above its threshold; no current once X is low} 340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 100 0 0 {name=M4
W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 70 0 0 {name=lM4t lab=BAT}
C {devices/lab_pin.sym} 980 100 0 0 {name=lM4g lab=HOLD_N}
C {devices/lab_pin.sym} 1020 130 0 0 {name=lM4u lab=Z}
C {devices/lab_pin.sym} 1020 100 0 0 {name=lM4b lab=BAT}
T {Second half of the series pull-up} 1040 90 0 0 0.2 0.2 {}
T {Re-arm: pulls X up again once VDD falls below BAT less two PMOS thresholds} 300 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=M5
W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 0 {name=lM5t lab=BAT}
C {devices/lab_pin.sym} 280 400 0 0 {name=lM5g lab=Y}
C {devices/lab_pin.sym} 320 430 0 0 {name=lM5u lab=Y}
C {devices/lab_pin.sym} 320 400 0 0 {name=lM5b lab=BAT}
T {Diode: the pair only conducts when BAT minus VDD exceeds two thresholds, so about 1 nA at fast with VDD good} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=M6
W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 0 {name=lM6t lab=Y}
C {devices/lab_pin.sym} 980 400 0 0 {name=lM6g lab=VDD}
C {devices/lab_pin.sym} 1020 430 0 0 {name=lM6u lab=X}
C {devices/lab_pin.sym} 1020 400 0 0 {name=lM6b lab=BAT}
T {Gate at VDD, body at BAT for a higher threshold} 1040 390 0 0 0.2 0.2 {}
T {BAT-domain buffers} 300 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 700 0 0 {name=M7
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
C {devices/lab_pin.sym} 320 670 0 0 {name=lM7t lab=BAT}
C {devices/lab_pin.sym} 280 700 0 0 {name=lM7g lab=X}
C {devices/lab_pin.sym} 320 730 0 0 {name=lM7u lab=HOLD_N}
C {devices/lab_pin.sym} 320 700 0 0 {name=lM7b lab=BAT}
T {Minimum 5 V logic size} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 700 0 0 {name=M8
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
C {devices/lab_pin.sym} 1020 670 0 0 {name=lM8t lab=HOLD_N}
C {devices/lab_pin.sym} 980 700 0 0 {name=lM8g lab=X}
C {devices/lab_pin.sym} 1020 730 0 0 {name=lM8u lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 0 {name=lM8b lab=VSS}
T {Minimum 5 V logic size} 1040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 900 0 0 {name=M9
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
C {devices/lab_pin.sym} 320 870 0 0 {name=lM9t lab=BAT}
C {devices/lab_pin.sym} 280 900 0 0 {name=lM9g lab=HOLD_N}
C {devices/lab_pin.sym} 320 930 0 0 {name=lM9u lab=HOLD}
C {devices/lab_pin.sym} 320 900 0 0 {name=lM9b lab=BAT}
T {Minimum 5 V logic size} 340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 900 0 0 {name=M10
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
C {devices/lab_pin.sym} 1020 870 0 0 {name=lM10t lab=HOLD}
C {devices/lab_pin.sym} 980 900 0 0 {name=lM10g lab=HOLD_N}
C {devices/lab_pin.sym} 1020 930 0 0 {name=lM10u lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 0 {name=lM10b lab=VSS}
T {Minimum 5 V logic size} 1040 890 0 0 0.2 0.2 {}
T {Level down to VDD for the controller clear} 300 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1200 0 0 {name=M11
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
C {devices/lab_pin.sym} 320 1170 0 0 {name=lM11t lab=VDD}
C {devices/lab_pin.sym} 280 1200 0 0 {name=lM11g lab=HOLD_N}
C {devices/lab_pin.sym} 320 1230 0 0 {name=lM11u lab=OKB}
C {devices/lab_pin.sym} 320 1200 0 0 {name=lM11b lab=VDD}
T {5 V gate: HOLD_N swings to BAT, which turns it off above VDD} 340 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1200 0 0 {name=M12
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
C {devices/lab_pin.sym} 1020 1170 0 0 {name=lM12t lab=OKB}
C {devices/lab_pin.sym} 980 1200 0 0 {name=lM12g lab=HOLD_N}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=lM12u lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=lM12b lab=VSS}
T {Minimum 5 V logic size} 1040 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M13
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
C {devices/lab_pin.sym} 320 1370 0 0 {name=lM13t lab=VDD}
C {devices/lab_pin.sym} 280 1400 0 0 {name=lM13g lab=OKB}
C {devices/lab_pin.sym} 320 1430 0 0 {name=lM13u lab=SUPPLY_OK}
C {devices/lab_pin.sym} 320 1400 0 0 {name=lM13b lab=VDD}
T {L 0.25 against hot leakage} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=M14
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
C {devices/lab_pin.sym} 1020 1370 0 0 {name=lM14t lab=SUPPLY_OK}
C {devices/lab_pin.sym} 980 1400 0 0 {name=lM14g lab=OKB}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=lM14u lab=VSS}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=lM14b lab=VSS}
T {Minimum logic size} 1040 1390 0 0 0.2 0.2 {}
