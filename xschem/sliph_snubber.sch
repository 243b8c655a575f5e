v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Near the estimated 4 kohm impedance of LF with the LXF node capacitance, so the ring after each P_FLIP dies within a few cycles} 40 -410 0 0 0.2 0.2 {}
T {About twice the estimated LXF node capacitance; C times V squared is about 90 pJ a flip} 540 -410 0 0 0.2 0.2 {}
C {devices/iopin.sym} 100 -600 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 100 -560 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1
W=2.85
L=38
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=MID}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l4 lab=MID}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l5 lab=VSS}
