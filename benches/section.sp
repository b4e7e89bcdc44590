hohtap section: one drawn section at the bias of cascade section {section}, loaded by the next one

.include ../cells/hohtap_section.spice

.param section=1
.param vcm=1.14
.param itau1=23.8n

vsupply vdd 0 {vdd}
vground vss 0 0

* bias as at a line end: a ptat current into a unit tau device under a native cascode on vtau
btau vdd vtau i = {itau1} * (temper + 273.15) / 300.15 * pow(8, -({section} - 1) / 7)
xcascode vtau vtau unit vss sky130_fd_pr__nfet_05v0_nvt w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit unit vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* q mode low, from the host's 1 kohm driver
rqmode qmode vss 1k

* input through the source's 10 kohm
vsig vsig 0 dc {vcm} ac 1
rsig vsig vin 10k

xdut vin vout iout vtau qmode vdd vss hohtap_section
xnext vout vnext inext vtau qmode vdd vss hohtap_section

* tap loads
xload iout iout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadnext inext inext vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vin) v(vout)
ac dec 100 50 20k
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata section.data v(vin) v(vout)
.endc
.end
