* wide-range forward ota of the first positions' section, one source diode per side of three fifths of the pair's width
.subckt hohtap_ota_wide_s12 inp inn out mir drainp drainn tail vdd vss

* input pair, w/l of 10 keeps the window floor 40 mv lower than w/l 5, 40 um2 for 0.9 mv sigma
xmp drainp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn drainn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source diodes
* with diodes of the pair's width, section 1 at the first positions' smaller capacitors and currents built
* up 1.8 mV of dc shift under a burst at tt, against 1.2 mV in a section of 1.5 times the capacitance, and
* its release rang tap 8; three fifths of the width bring it to 1.0 mV
xdp srcp srcp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn srcn srcn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* drain equalisers
* both pair drains sit one native vgs under the output, so they are equal at balance and
* neither follows vdd; this removes the supply term of the offset and most of the dc shift
* under large swings, and lifts the dc gain of a follower from 0.976 to about 0.997
xep mir out drainp vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xen out out drainn vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up clamp
* with the output low, xep starves the mirror and the output stays low, a second stable
* state at power-up; xstart lifts the output once it lies about 0.6 v under the input and
* is off by over 0.3 v at the largest swing of a burst
xstart vdd inp out vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* mirror, lvt for 0.46 v of vsg at ss and 0 c
* w5 keeps the gate capacitance small, because the mirror's pole adds phase that raises q most
* at ff_hot and at the high tap currents; l16 keeps its output conductance, and so the dc shift
* under large swings, low; each side is a self-cascode, because a plain mirror's gain follows vdd - vsg - vout
xmd mir_x mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdc mir mir mir_x vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 32 times denser, so mir_x sits a few u_t under vdd; l=2 for output resistance
xmo out_x mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmoc out mir out_x vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmdc

.ends hohtap_ota_wide_s12
