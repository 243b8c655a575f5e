v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -3430 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 100 -3390 0 0 {name=p2 lab=ARM}
C {devices/iopin.sym} 100 -3350 0 0 {name=p3 lab=PK}
C {devices/iopin.sym} 100 -3310 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} 100 -3270 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 100 -3230 0 0 {name=p6 lab=VSS}
T {ARM inverter: long against hot leakage} 240 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MARMP
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l1 lab=ARMB}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=ARM}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l4 lab=VDD}
T {ARM inverter: long against hot leakage} 560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MARMN
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l5 lab=ARMB}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l6 lab=ARM}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l8 lab=VSS}
T {PMOS reference diode: half the tails, so the reference costs 5 nA} 880 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=MREF
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -270 0 0 {name=l9 lab=PBIAS}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l10 lab=PBIAS}
C {devices/lab_pin.sym} 960 -330 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l12 lab=VDD}
T {Pulls PBIAS to VDD while disarmed: no bias current} 1200 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MREFOFF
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
C {devices/lab_pin.sym} 1280 -270 0 0 {name=l13 lab=PBIAS}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l14 lab=ARM}
C {devices/lab_pin.sym} 1280 -330 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l16 lab=VDD}
T {Unit mirror device: ten in series give about 5 nA} 1520 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -300 0 0 {name=MUNIT1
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
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l17 lab=PBIAS}
C {devices/lab_pin.sym} 1560 -300 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l19 lab=STACK1}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l20 lab=VSS}
T {Unit mirror device: ten in series give about 5 nA} 1840 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=MUNIT2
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
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l21 lab=STACK1}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l23 lab=STACK2}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l24 lab=VSS}
T {Unit mirror device: ten in series give about 5 nA} 2160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -300 0 0 {name=MUNIT3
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
C {devices/lab_pin.sym} 2240 -330 0 0 {name=l25 lab=STACK2}
C {devices/lab_pin.sym} 2200 -300 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 2240 -270 0 0 {name=l27 lab=STACK3}
C {devices/lab_pin.sym} 2240 -300 0 0 {name=l28 lab=VSS}
T {Unit mirror device: ten in series give about 5 nA} 2480 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -300 0 0 {name=MUNIT4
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
C {devices/lab_pin.sym} 2560 -330 0 0 {name=l29 lab=STACK3}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l30 lab=VBN}
C {devices/lab_pin.sym} 2560 -270 0 0 {name=l31 lab=STACK4}
C {devices/lab_pin.sym} 2560 -300 0 0 {name=l32 lab=VSS}
T {Unit mirror device: ten in series give about 5 nA} 240 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -550 0 0 {name=MUNIT5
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
C {devices/lab_pin.sym} 320 -580 0 0 {name=l33 lab=STACK4}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l35 lab=STACK5}
C {devices/lab_pin.sym} 320 -550 0 0 {name=l36 lab=VSS}
T {Unit mirror device: ten in series give about 5 nA} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -550 0 0 {name=MUNIT6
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
C {devices/lab_pin.sym} 640 -580 0 0 {name=l37 lab=STACK5}
C {devices/lab_pin.sym} 600 -550 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 640 -520 0 0 {name=l39 lab=STACK6}
C {devices/lab_pin.sym} 640 -550 0 0 {name=l40 lab=VSS}
T {Unit mirror device: ten in series give about 5 nA} 880 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -550 0 0 {name=MUNIT7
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
C {devices/lab_pin.sym} 960 -580 0 0 {name=l41 lab=STACK6}
C {devices/lab_pin.sym} 920 -550 0 0 {name=l42 lab=VBN}
C {devices/lab_pin.sym} 960 -520 0 0 {name=l43 lab=STACK7}
C {devices/lab_pin.sym} 960 -550 0 0 {name=l44 lab=VSS}
T {Unit mirror device: ten in series give about 5 nA} 1200 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -550 0 0 {name=MUNIT8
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
C {devices/lab_pin.sym} 1280 -580 0 0 {name=l45 lab=STACK7}
C {devices/lab_pin.sym} 1240 -550 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l47 lab=STACK8}
C {devices/lab_pin.sym} 1280 -550 0 0 {name=l48 lab=VSS}
T {Unit mirror device: ten in series give about 5 nA} 1520 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -550 0 0 {name=MUNIT9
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
C {devices/lab_pin.sym} 1600 -580 0 0 {name=l49 lab=STACK8}
C {devices/lab_pin.sym} 1560 -550 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 1600 -520 0 0 {name=l51 lab=STACK9}
C {devices/lab_pin.sym} 1600 -550 0 0 {name=l52 lab=VSS}
T {Unit mirror device: ten in series give about 5 nA} 1840 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -550 0 0 {name=MUNIT10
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
C {devices/lab_pin.sym} 1920 -580 0 0 {name=l53 lab=STACK9}
C {devices/lab_pin.sym} 1880 -550 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 1920 -520 0 0 {name=l55 lab=STACK10}
C {devices/lab_pin.sym} 1920 -550 0 0 {name=l56 lab=VSS}
T {Bias enable: off while disarmed} 2160 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -550 0 0 {name=MENABLE
W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -580 0 0 {name=l57 lab=STACK10}
C {devices/lab_pin.sym} 2200 -550 0 0 {name=l58 lab=ARM}
C {devices/lab_pin.sym} 2240 -520 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2240 -550 0 0 {name=l60 lab=VSS}
T {Attenuator top: 1 unit of 1.8 pF} 2480 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -550 0 0 {name=CTOP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -580 0 0 {name=l61 lab=IN}
C {devices/lab_pin.sym} 2540 -520 0 0 {name=l62 lab=A}
T {Attenuator bottom: 3 units} 240 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -800 0 0 {name=CBOT1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 300 -830 0 0 {name=l63 lab=A}
C {devices/lab_pin.sym} 300 -770 0 0 {name=l64 lab=VSS}
T {Attenuator bottom: 3 units} 560 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -800 0 0 {name=CBOT2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l65 lab=A}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l66 lab=VSS}
T {Attenuator bottom: 3 units} 880 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -800 0 0 {name=CBOT3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 940 -830 0 0 {name=l67 lab=A}
C {devices/lab_pin.sym} 940 -770 0 0 {name=l68 lab=VSS}
T {Attenuator reset: long for low leakage} 1200 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -800 0 0 {name=MARESET
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -830 0 0 {name=l69 lab=A}
C {devices/lab_pin.sym} 1240 -800 0 0 {name=l70 lab=ARMB}
C {devices/lab_pin.sym} 1280 -770 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l72 lab=VSS}
T {Tail 10 nA: twice the reference} 1520 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -800 0 0 {name=MTRACKTAIL
W=2 L=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -770 0 0 {name=l73 lab=TAILT}
C {devices/lab_pin.sym} 1560 -800 0 0 {name=l74 lab=PBIAS}
C {devices/lab_pin.sym} 1600 -830 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1600 -800 0 0 {name=l76 lab=VDD}
T {Tracking pair: 64 um2 for 1 mV sigma} 1840 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -800 0 0 {name=MTRACKA
W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -770 0 0 {name=l77 lab=TRACKD}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l78 lab=A}
C {devices/lab_pin.sym} 1920 -830 0 0 {name=l79 lab=TAILT}
C {devices/lab_pin.sym} 1920 -800 0 0 {name=l80 lab=VDD}
T {Tracking pair: 64 um2 for 1 mV sigma} 2160 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -800 0 0 {name=MTRACKH
W=8 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -770 0 0 {name=l81 lab=Y}
C {devices/lab_pin.sym} 2200 -800 0 0 {name=l82 lab=H}
C {devices/lab_pin.sym} 2240 -830 0 0 {name=l83 lab=TAILT}
C {devices/lab_pin.sym} 2240 -800 0 0 {name=l84 lab=VDD}
T {Mirror load: 32 um2 for matching} 2480 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -800 0 0 {name=MTRACKLD
W=4 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -830 0 0 {name=l85 lab=TRACKD}
C {devices/lab_pin.sym} 2520 -800 0 0 {name=l86 lab=TRACKD}
C {devices/lab_pin.sym} 2560 -770 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2560 -800 0 0 {name=l88 lab=VSS}
T {Mirror load: 32 um2 for matching} 240 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1050 0 0 {name=MTRACKLM
W=4 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1080 0 0 {name=l89 lab=Y}
C {devices/lab_pin.sym} 280 -1050 0 0 {name=l90 lab=TRACKD}
C {devices/lab_pin.sym} 320 -1020 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 320 -1050 0 0 {name=l92 lab=VSS}
T {One-way charge path into the hold: long for low reverse leakage} 560 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1050 0 0 {name=MDIODE
W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -1080 0 0 {name=l93 lab=Y}
C {devices/lab_pin.sym} 600 -1050 0 0 {name=l94 lab=Y}
C {devices/lab_pin.sym} 640 -1020 0 0 {name=l95 lab=H}
C {devices/lab_pin.sym} 640 -1050 0 0 {name=l96 lab=VSS}
T {Holds Y low while blanked} 880 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -1050 0 0 {name=MYCLAMP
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
C {devices/lab_pin.sym} 960 -1080 0 0 {name=l97 lab=Y}
C {devices/lab_pin.sym} 920 -1050 0 0 {name=l98 lab=BLANK}
C {devices/lab_pin.sym} 960 -1020 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 960 -1050 0 0 {name=l100 lab=VSS}
T {Hold follows A while blanked} 1200 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1050 0 0 {name=MFOLLOW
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
C {devices/lab_pin.sym} 1280 -1080 0 0 {name=l101 lab=A}
C {devices/lab_pin.sym} 1240 -1050 0 0 {name=l102 lab=BLANK}
C {devices/lab_pin.sym} 1280 -1020 0 0 {name=l103 lab=H}
C {devices/lab_pin.sym} 1280 -1050 0 0 {name=l104 lab=VSS}
T {Hold capacitor 0.5 pF: the comparator gates add about as much} 1520 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -1050 0 0 {name=CHOLD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -1080 0 0 {name=l105 lab=H}
C {devices/lab_pin.sym} 1580 -1020 0 0 {name=l106 lab=VSS}
T {Tail 10 nA: twice the reference} 1840 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1050 0 0 {name=MCMPTAIL
W=2 L=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -1020 0 0 {name=l107 lab=TAILC}
C {devices/lab_pin.sym} 1880 -1050 0 0 {name=l108 lab=PBIAS}
C {devices/lab_pin.sym} 1920 -1080 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1920 -1050 0 0 {name=l110 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 2160 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -1050 0 0 {name=MCMPA1
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -1020 0 0 {name=l111 lab=XA}
C {devices/lab_pin.sym} 2200 -1050 0 0 {name=l112 lab=A}
C {devices/lab_pin.sym} 2240 -1080 0 0 {name=l113 lab=TAILC}
C {devices/lab_pin.sym} 2240 -1050 0 0 {name=l114 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 2480 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -1050 0 0 {name=MCMPA2
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -1020 0 0 {name=l115 lab=XA}
C {devices/lab_pin.sym} 2520 -1050 0 0 {name=l116 lab=A}
C {devices/lab_pin.sym} 2560 -1080 0 0 {name=l117 lab=TAILC}
C {devices/lab_pin.sym} 2560 -1050 0 0 {name=l118 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 240 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1300 0 0 {name=MCMPA3
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1270 0 0 {name=l119 lab=XA}
C {devices/lab_pin.sym} 280 -1300 0 0 {name=l120 lab=A}
C {devices/lab_pin.sym} 320 -1330 0 0 {name=l121 lab=TAILC}
C {devices/lab_pin.sym} 320 -1300 0 0 {name=l122 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 560 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1300 0 0 {name=MCMPA4
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -1270 0 0 {name=l123 lab=XA}
C {devices/lab_pin.sym} 600 -1300 0 0 {name=l124 lab=A}
C {devices/lab_pin.sym} 640 -1330 0 0 {name=l125 lab=TAILC}
C {devices/lab_pin.sym} 640 -1300 0 0 {name=l126 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 880 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -1300 0 0 {name=MCMPA5
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -1270 0 0 {name=l127 lab=XA}
C {devices/lab_pin.sym} 920 -1300 0 0 {name=l128 lab=A}
C {devices/lab_pin.sym} 960 -1330 0 0 {name=l129 lab=TAILC}
C {devices/lab_pin.sym} 960 -1300 0 0 {name=l130 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 1200 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1300 0 0 {name=MCMPA6
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -1270 0 0 {name=l131 lab=XA}
C {devices/lab_pin.sym} 1240 -1300 0 0 {name=l132 lab=A}
C {devices/lab_pin.sym} 1280 -1330 0 0 {name=l133 lab=TAILC}
C {devices/lab_pin.sym} 1280 -1300 0 0 {name=l134 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 1520 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -1300 0 0 {name=MCMPA7
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -1270 0 0 {name=l135 lab=XA}
C {devices/lab_pin.sym} 1560 -1300 0 0 {name=l136 lab=A}
C {devices/lab_pin.sym} 1600 -1330 0 0 {name=l137 lab=TAILC}
C {devices/lab_pin.sym} 1600 -1300 0 0 {name=l138 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 1840 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1300 0 0 {name=MCMPA8
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -1270 0 0 {name=l139 lab=XA}
C {devices/lab_pin.sym} 1880 -1300 0 0 {name=l140 lab=A}
C {devices/lab_pin.sym} 1920 -1330 0 0 {name=l141 lab=TAILC}
C {devices/lab_pin.sym} 1920 -1300 0 0 {name=l142 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 2160 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -1300 0 0 {name=MCMPA9
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -1270 0 0 {name=l143 lab=XA}
C {devices/lab_pin.sym} 2200 -1300 0 0 {name=l144 lab=A}
C {devices/lab_pin.sym} 2240 -1330 0 0 {name=l145 lab=TAILC}
C {devices/lab_pin.sym} 2240 -1300 0 0 {name=l146 lab=VDD}
T {Input unit: ten on A against eleven on H set a 5 mV built-in offset} 2480 -1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -1300 0 0 {name=MCMPA10
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -1270 0 0 {name=l147 lab=XA}
C {devices/lab_pin.sym} 2520 -1300 0 0 {name=l148 lab=A}
C {devices/lab_pin.sym} 2560 -1330 0 0 {name=l149 lab=TAILC}
C {devices/lab_pin.sym} 2560 -1300 0 0 {name=l150 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 240 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1550 0 0 {name=MCMPH1
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1520 0 0 {name=l151 lab=XH}
C {devices/lab_pin.sym} 280 -1550 0 0 {name=l152 lab=H}
C {devices/lab_pin.sym} 320 -1580 0 0 {name=l153 lab=TAILC}
C {devices/lab_pin.sym} 320 -1550 0 0 {name=l154 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 560 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1550 0 0 {name=MCMPH2
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -1520 0 0 {name=l155 lab=XH}
C {devices/lab_pin.sym} 600 -1550 0 0 {name=l156 lab=H}
C {devices/lab_pin.sym} 640 -1580 0 0 {name=l157 lab=TAILC}
C {devices/lab_pin.sym} 640 -1550 0 0 {name=l158 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 880 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -1550 0 0 {name=MCMPH3
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -1520 0 0 {name=l159 lab=XH}
C {devices/lab_pin.sym} 920 -1550 0 0 {name=l160 lab=H}
C {devices/lab_pin.sym} 960 -1580 0 0 {name=l161 lab=TAILC}
C {devices/lab_pin.sym} 960 -1550 0 0 {name=l162 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 1200 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1550 0 0 {name=MCMPH4
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -1520 0 0 {name=l163 lab=XH}
C {devices/lab_pin.sym} 1240 -1550 0 0 {name=l164 lab=H}
C {devices/lab_pin.sym} 1280 -1580 0 0 {name=l165 lab=TAILC}
C {devices/lab_pin.sym} 1280 -1550 0 0 {name=l166 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 1520 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -1550 0 0 {name=MCMPH5
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -1520 0 0 {name=l167 lab=XH}
C {devices/lab_pin.sym} 1560 -1550 0 0 {name=l168 lab=H}
C {devices/lab_pin.sym} 1600 -1580 0 0 {name=l169 lab=TAILC}
C {devices/lab_pin.sym} 1600 -1550 0 0 {name=l170 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 1840 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1550 0 0 {name=MCMPH6
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -1520 0 0 {name=l171 lab=XH}
C {devices/lab_pin.sym} 1880 -1550 0 0 {name=l172 lab=H}
C {devices/lab_pin.sym} 1920 -1580 0 0 {name=l173 lab=TAILC}
C {devices/lab_pin.sym} 1920 -1550 0 0 {name=l174 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 2160 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -1550 0 0 {name=MCMPH7
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -1520 0 0 {name=l175 lab=XH}
C {devices/lab_pin.sym} 2200 -1550 0 0 {name=l176 lab=H}
C {devices/lab_pin.sym} 2240 -1580 0 0 {name=l177 lab=TAILC}
C {devices/lab_pin.sym} 2240 -1550 0 0 {name=l178 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 2480 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -1550 0 0 {name=MCMPH8
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -1520 0 0 {name=l179 lab=XH}
C {devices/lab_pin.sym} 2520 -1550 0 0 {name=l180 lab=H}
C {devices/lab_pin.sym} 2560 -1580 0 0 {name=l181 lab=TAILC}
C {devices/lab_pin.sym} 2560 -1550 0 0 {name=l182 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 240 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1800 0 0 {name=MCMPH9
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1770 0 0 {name=l183 lab=XH}
C {devices/lab_pin.sym} 280 -1800 0 0 {name=l184 lab=H}
C {devices/lab_pin.sym} 320 -1830 0 0 {name=l185 lab=TAILC}
C {devices/lab_pin.sym} 320 -1800 0 0 {name=l186 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 560 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1800 0 0 {name=MCMPH10
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -1770 0 0 {name=l187 lab=XH}
C {devices/lab_pin.sym} 600 -1800 0 0 {name=l188 lab=H}
C {devices/lab_pin.sym} 640 -1830 0 0 {name=l189 lab=TAILC}
C {devices/lab_pin.sym} 640 -1800 0 0 {name=l190 lab=VDD}
T {Input unit: eleven on H against ten on A set a 5 mV built-in offset} 880 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -1800 0 0 {name=MCMPH11
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -1770 0 0 {name=l191 lab=XH}
C {devices/lab_pin.sym} 920 -1800 0 0 {name=l192 lab=H}
C {devices/lab_pin.sym} 960 -1830 0 0 {name=l193 lab=TAILC}
C {devices/lab_pin.sym} 960 -1800 0 0 {name=l194 lab=VDD}
T {Diode load: clamps the swing of XA} 1200 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1800 0 0 {name=MLOADA
W=4 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -1830 0 0 {name=l195 lab=XA}
C {devices/lab_pin.sym} 1240 -1800 0 0 {name=l196 lab=XA}
C {devices/lab_pin.sym} 1280 -1770 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1280 -1800 0 0 {name=l198 lab=VSS}
T {Diode load: clamps the swing of XH} 1520 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -1800 0 0 {name=MLOADH
W=4 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -1830 0 0 {name=l199 lab=XH}
C {devices/lab_pin.sym} 1560 -1800 0 0 {name=l200 lab=XH}
C {devices/lab_pin.sym} 1600 -1770 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1600 -1800 0 0 {name=l202 lab=VSS}
T {Cross-coupled load at 0.75 of the diode: gain without hysteresis} 1840 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1800 0 0 {name=MCROSSA
W=3 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -1830 0 0 {name=l203 lab=XA}
C {devices/lab_pin.sym} 1880 -1800 0 0 {name=l204 lab=XH}
C {devices/lab_pin.sym} 1920 -1770 0 0 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1920 -1800 0 0 {name=l206 lab=VSS}
T {Cross-coupled load at 0.75 of the diode: gain without hysteresis} 2160 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -1800 0 0 {name=MCROSSH
W=3 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -1830 0 0 {name=l207 lab=XH}
C {devices/lab_pin.sym} 2200 -1800 0 0 {name=l208 lab=XA}
C {devices/lab_pin.sym} 2240 -1770 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 2240 -1800 0 0 {name=l210 lab=VSS}
T {Half of the diode load current} 2480 -1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -1800 0 0 {name=MSECONDA
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -1830 0 0 {name=l211 lab=Z}
C {devices/lab_pin.sym} 2520 -1800 0 0 {name=l212 lab=XA}
C {devices/lab_pin.sym} 2560 -1770 0 0 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 2560 -1800 0 0 {name=l214 lab=VSS}
T {Half of the diode load current} 240 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -2050 0 0 {name=MSECONDH
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -2080 0 0 {name=l215 lab=YH}
C {devices/lab_pin.sym} 280 -2050 0 0 {name=l216 lab=XH}
C {devices/lab_pin.sym} 320 -2020 0 0 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 320 -2050 0 0 {name=l218 lab=VSS}
T {PMOS mirror diode} 560 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -2050 0 0 {name=MSECONDD
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -2020 0 0 {name=l219 lab=YH}
C {devices/lab_pin.sym} 600 -2050 0 0 {name=l220 lab=YH}
C {devices/lab_pin.sym} 640 -2080 0 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 640 -2050 0 0 {name=l222 lab=VDD}
T {PMOS mirror output} 880 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -2050 0 0 {name=MSECONDM
W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -2020 0 0 {name=l223 lab=Z}
C {devices/lab_pin.sym} 920 -2050 0 0 {name=l224 lab=YH}
C {devices/lab_pin.sym} 960 -2080 0 0 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 960 -2050 0 0 {name=l226 lab=VDD}
T {Defines Z while disarmed} 1200 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -2050 0 0 {name=MZOFF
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
C {devices/lab_pin.sym} 1280 -2020 0 0 {name=l227 lab=Z}
C {devices/lab_pin.sym} 1240 -2050 0 0 {name=l228 lab=ARM}
C {devices/lab_pin.sym} 1280 -2080 0 0 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 1280 -2050 0 0 {name=l230 lab=VDD}
T {Long: limits crossbar current while Z slews} 1520 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -2050 0 0 {name=MZINVP
W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -2020 0 0 {name=l231 lab=ZB}
C {devices/lab_pin.sym} 1560 -2050 0 0 {name=l232 lab=Z}
C {devices/lab_pin.sym} 1600 -2080 0 0 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 1600 -2050 0 0 {name=l234 lab=VDD}
T {Long: limits crossbar current while Z slews} 1840 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -2050 0 0 {name=MZINVN
W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -2080 0 0 {name=l235 lab=ZB}
C {devices/lab_pin.sym} 1880 -2050 0 0 {name=l236 lab=Z}
C {devices/lab_pin.sym} 1920 -2020 0 0 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 1920 -2050 0 0 {name=l238 lab=VSS}
T {Sharpens the Z edge} 2160 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -2050 0 0 {name=MZBUFP
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -2020 0 0 {name=l239 lab=ZS}
C {devices/lab_pin.sym} 2200 -2050 0 0 {name=l240 lab=ZB}
C {devices/lab_pin.sym} 2240 -2080 0 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 2240 -2050 0 0 {name=l242 lab=VDD}
T {Sharpens the Z edge} 2480 -2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -2050 0 0 {name=MZBUFN
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -2080 0 0 {name=l243 lab=ZS}
C {devices/lab_pin.sym} 2520 -2050 0 0 {name=l244 lab=ZB}
C {devices/lab_pin.sym} 2560 -2020 0 0 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 2560 -2050 0 0 {name=l246 lab=VSS}
T {NOR pull-up: long against hot leakage} 240 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -2300 0 0 {name=MNORP1
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -2270 0 0 {name=l247 lab=NORMID}
C {devices/lab_pin.sym} 280 -2300 0 0 {name=l248 lab=ZS}
C {devices/lab_pin.sym} 320 -2330 0 0 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 320 -2300 0 0 {name=l250 lab=VDD}
T {NOR pull-up: long against hot leakage} 560 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -2300 0 0 {name=MNORP2
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -2270 0 0 {name=l251 lab=PK}
C {devices/lab_pin.sym} 600 -2300 0 0 {name=l252 lab=BLANK}
C {devices/lab_pin.sym} 640 -2330 0 0 {name=l253 lab=NORMID}
C {devices/lab_pin.sym} 640 -2300 0 0 {name=l254 lab=VDD}
T {NOR pull-down: long against hot leakage} 880 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -2300 0 0 {name=MNORN1
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -2330 0 0 {name=l255 lab=PK}
C {devices/lab_pin.sym} 920 -2300 0 0 {name=l256 lab=ZS}
C {devices/lab_pin.sym} 960 -2270 0 0 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 960 -2300 0 0 {name=l258 lab=VSS}
T {NOR pull-down: long against hot leakage} 1200 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -2300 0 0 {name=MNORN2
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -2330 0 0 {name=l259 lab=PK}
C {devices/lab_pin.sym} 1240 -2300 0 0 {name=l260 lab=BLANK}
C {devices/lab_pin.sym} 1280 -2270 0 0 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 1280 -2300 0 0 {name=l262 lab=VSS}
T {Timer current 10 nA: twice the reference} 1520 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -2300 0 0 {name=MTIMERTAIL
W=2 L=8 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -2270 0 0 {name=l263 lab=TIMERS}
C {devices/lab_pin.sym} 1560 -2300 0 0 {name=l264 lab=PBIAS}
C {devices/lab_pin.sym} 1600 -2330 0 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 1600 -2300 0 0 {name=l266 lab=VDD}
T {Timer current path until done; the latch takes it over} 1840 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -2300 0 0 {name=MTIMERSTOP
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
C {devices/lab_pin.sym} 1920 -2270 0 0 {name=l267 lab=T}
C {devices/lab_pin.sym} 1880 -2300 0 0 {name=l268 lab=DONE}
C {devices/lab_pin.sym} 1920 -2330 0 0 {name=l269 lab=TIMERS}
C {devices/lab_pin.sym} 1920 -2300 0 0 {name=l270 lab=VDD}
T {Timer capacitor: sets 0.7 ms with 10 nA} 2160 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -2300 0 0 {name=CTIMER model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -2330 0 0 {name=l271 lab=T}
C {devices/lab_pin.sym} 2220 -2270 0 0 {name=l272 lab=VSS}
T {Timer reset while disarmed} 2480 -2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -2300 0 0 {name=MTIMERRESET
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
C {devices/lab_pin.sym} 2560 -2330 0 0 {name=l273 lab=T}
C {devices/lab_pin.sym} 2520 -2300 0 0 {name=l274 lab=ARMB}
C {devices/lab_pin.sym} 2560 -2270 0 0 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 2560 -2300 0 0 {name=l276 lab=VSS}
T {Long: limits crossbar current on the slow ramp} 240 -2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -2550 0 0 {name=MTINVP
W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -2520 0 0 {name=l277 lab=TB}
C {devices/lab_pin.sym} 280 -2550 0 0 {name=l278 lab=T}
C {devices/lab_pin.sym} 320 -2580 0 0 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 320 -2550 0 0 {name=l280 lab=VDD}
T {Long: limits crossbar current on the slow ramp} 560 -2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -2550 0 0 {name=MTINVN
W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -2580 0 0 {name=l281 lab=TB}
C {devices/lab_pin.sym} 600 -2550 0 0 {name=l282 lab=T}
C {devices/lab_pin.sym} 640 -2520 0 0 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 640 -2550 0 0 {name=l284 lab=VSS}
T {Latch fed from the timer current, not VDD, so that no time step can lift T over its threshold} 880 -2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -2550 0 0 {name=MTLATCH
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -2520 0 0 {name=l285 lab=T}
C {devices/lab_pin.sym} 920 -2550 0 0 {name=l286 lab=TB}
C {devices/lab_pin.sym} 960 -2580 0 0 {name=l287 lab=TIMERS}
C {devices/lab_pin.sym} 960 -2550 0 0 {name=l288 lab=VDD}
T {Done inverter} 1200 -2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -2550 0 0 {name=MDONEP
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -2520 0 0 {name=l289 lab=DONE}
C {devices/lab_pin.sym} 1240 -2550 0 0 {name=l290 lab=TB}
C {devices/lab_pin.sym} 1280 -2580 0 0 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 1280 -2550 0 0 {name=l292 lab=VDD}
T {Done inverter} 1520 -2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -2550 0 0 {name=MDONEN
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -2580 0 0 {name=l293 lab=DONE}
C {devices/lab_pin.sym} 1560 -2550 0 0 {name=l294 lab=TB}
C {devices/lab_pin.sym} 1600 -2520 0 0 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 1600 -2550 0 0 {name=l296 lab=VSS}
T {Blank inverter: long against hot leakage} 1840 -2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -2550 0 0 {name=MBLANKP
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -2520 0 0 {name=l297 lab=BLANK}
C {devices/lab_pin.sym} 1880 -2550 0 0 {name=l298 lab=DONE}
C {devices/lab_pin.sym} 1920 -2580 0 0 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 1920 -2550 0 0 {name=l300 lab=VDD}
T {Blank inverter: long against hot leakage} 2160 -2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -2550 0 0 {name=MBLANKN
W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -2580 0 0 {name=l301 lab=BLANK}
C {devices/lab_pin.sym} 2200 -2550 0 0 {name=l302 lab=DONE}
C {devices/lab_pin.sym} 2240 -2520 0 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 2240 -2550 0 0 {name=l304 lab=VSS}
T {Wire load estimate: output route} 2480 -2620 0 0 0.2 0.2 {}
C {devices/capa.sym} 2540 -2550 0 0 {name=CWIREPK value=10f m=1
}
C {devices/lab_pin.sym} 2540 -2580 0 0 {name=l305 lab=PK}
C {devices/lab_pin.sym} 2540 -2520 0 0 {name=l306 lab=VSS}
T {Wire load estimate: attenuator node} 240 -2870 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -2800 0 0 {name=CWIREA value=10f m=1
}
C {devices/lab_pin.sym} 300 -2830 0 0 {name=l307 lab=A}
C {devices/lab_pin.sym} 300 -2770 0 0 {name=l308 lab=VSS}
