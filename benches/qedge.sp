hohtap qedge: the taps after a slow edge on the qmode pin

.include ../cells/hohtap_cascade.spice
.include ../cells/hohtap_section_s12.spice
.include ../cells/hohtap_section_s34.spice
.include ../cells/hohtap_section_s58.spice
.include fixture.sp

* qstart is the host's level before the edge (0 low, 1 high); the edge goes to the other level
.param qstart=0
.param qrise=10m
.param vdd0={vdd}

* the fixture's driver is left open and this edge drives the pin in its place, through the same 1 kohm
.param qlevel=0
.param qopen=1
bedge qedge host v = v(vdd) * ({qstart} + (1 - 2 * {qstart}) * min(time / {qrise}, 1))
redge qedge qmode 1k

vsig vsig 0 dc {vcm}

* from the operating point at the start level; the window is 20 to 25 ms after the edge's end
.save v(vtap1) v(vtap2) v(vtap3) v(vtap4) v(vtap5) v(vtap6) v(vtap7) v(vtap8)
.options klu
.tran 5u {qrise + 25m} 0 5u
.meas tran tap1 pp v(vtap1) from={qrise + 20m} to={qrise + 25m}
.meas tran tap2 pp v(vtap2) from={qrise + 20m} to={qrise + 25m}
.meas tran tap3 pp v(vtap3) from={qrise + 20m} to={qrise + 25m}
.meas tran tap4 pp v(vtap4) from={qrise + 20m} to={qrise + 25m}
.meas tran tap5 pp v(vtap5) from={qrise + 20m} to={qrise + 25m}
.meas tran tap6 pp v(vtap6) from={qrise + 20m} to={qrise + 25m}
.meas tran tap7 pp v(vtap7) from={qrise + 20m} to={qrise + 25m}
.meas tran tap8 pp v(vtap8) from={qrise + 20m} to={qrise + 25m}
.meas tran ripple_mvpp param='1e3 * max(max(max(tap1, tap2), max(tap3, tap4)), max(max(tap5, tap6), max(tap7, tap8)))'
.end
