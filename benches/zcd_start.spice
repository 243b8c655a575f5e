* SLIPH ZCD divider start

* Start each ZCD's M node near its divider level
* The kit's xhigh_po model turns its resistance negative beyond a few hundred kV,
* and M sits on three xhigh_po legs, to P (45 mm), N (41 mm) and ground
* (6.6 mm), so the operating point can otherwise settle with M tens of kV off
* (82 kV in one flip run at tt, -6e14 V in the reset bench at fast). The bench
* sets zcd_start to its starting V(P), with N at ground.
.nodeset v(xdut.xzcdp.m) = {0.1129 * zcd_start} v(xdut.xzcdn.m) = {0.1236 * zcd_start}
