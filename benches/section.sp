hohtap section: one drawn section at the tau current of a cascade position that it serves, driven by a section and loaded by the next

.include ../cells/hohtap_section.spice

* served 1 and 2 are the first and last positions, which the configuration's own include gives
.param served=1
.param position={served == 1 ? first_position : last_position}
.csparam position={position}
.param vcm=1.14
.param itau1=6.37n

vsupply vdd 0 {vdd}
vground vss 0 0

* bias as at a line end: a ptat current into one tau unit under the section's native cascode
btau vdd vtau i = {itau1} * (temper + 273.15) / 300.15 * pow(8, -({position} - 1) / 7)
xcascode vtau vtau unit vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xunit unit vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2

* q mode low, each line from a buffer of about 1 kohm as the q-mode input drives it
rqhigh qhigh vss 1k
rqlow qlow vdd 1k

* the input through the source's 10 kohm into a section at the same bias, whose output drives the section
vsig vsig 0 dc {vcm} ac 1
rsig vsig vsource 10k
xsource vsource vin isource vtau qhigh qlow vdd vss hohtap_section
xdut vin vout iout vtau qhigh qlow vdd vss hohtap_section
xnext vout vnext inext vtau qhigh qlow vdd vss hohtap_section

* tap loads
xloadsource isource isource vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload iout iout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadnext inext inext vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vin) v(vout)
ac dec 100 50 20k
let cascade_position = 0 * frequency + position
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata section.data v(vin) v(vout) cascade_position
.endc
.end
