v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -600 0 0 {name=p1 lab=LXB}
C {devices/iopin.sym} 60 -560 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} 60 -520 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 -200 0 0 {name=MC
W=100 L=0.9 nf=10 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 0 {name=lMCd lab=LXB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=lMCg lab=VSS}
C {devices/lab_pin.sym} 320 -170 0 0 {name=lMCs lab=MID}
C {devices/lab_pin.sym} 320 -200 0 0 {name=lMCb lab=VSS}
T {Native with its gate grounded: 6 mA at about -0.4 V at every corner, where the SLS body diode needs -0.8 to -0.9 V. Five copies because the model bins stop at W = 100} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=ME
W=40 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=lMEd lab=MID}
C {devices/lab_pin.sym} 980 -200 0 0 {name=lMEg lab=EN}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=lMEs lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=lMEb lab=VSS}
T {Enable: about 10 ohm on; off, it stops the native leakage of tens of uA while SHP is on and while idle} 1040 -210 0 0 0.2 0.2 {}
