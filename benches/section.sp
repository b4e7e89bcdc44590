hohtap section: one drawn section at the tau current of a cascade position that it serves, driven by a section and loaded by the next

.include ../cells/hohtap_section_s12.spice
.include ../cells/hohtap_section_s34.spice
.include ../cells/hohtap_section_s58.spice
.include ../cells/hohtap_ota_wide.spice
.include ../cells/hohtap_ota_wide_s12.spice
.include ../cells/hohtap_ota_narrow.spice
.include ../cells/hohtap_tap.spice

* served 1 and 2 are the first and last positions, and section_variant the drawn variant that serves them,
* which the configuration's own include gives
.param served=1
.param position={served == 1 ? first_position : last_position}
.csparam position={position}
.csparam section_variant={section_variant}
.param vcm=1.14
.param itau1=6.37n

vsupply vdd 0 {vdd}
vground vss 0 0

* bias as at a line end: a ptat current into one tau unit under the section's native cascode
.subckt line_end_bias vtau vdd vss
btau vdd vtau i = {itau1} * (temper + 273.15) / 300.15 * pow(8, -({position} - 1) / 7)
xcascode vtau vtau unit vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xunit unit vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
.ends line_end_bias

* tap loads of the source, the section and the next
.subckt tap_loads isource iout inext vss
xloadsource isource isource vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload iout iout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadnext inext inext vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tap_loads

* q mode low, each line from a buffer of about 1 kohm as the q-mode input drives it
rqhigh qhigh vss 1k
rqlow qlow vdd 1k

* the input through the source's 10 kohm into a section at the same bias, whose output drives the section
vsig vsig 0 dc {vcm} ac 1

* every drawn variant is driven here, each on its own bias and nodes, and the control block writes the one
* that the configuration serves; sign-off finds the cell that it simulates only among the deck's own
* instances, and ngspice's .if evaluates the kit's unused model lines and stops, so no line can pick one
xbias_s12 vtau_s12 vdd vss line_end_bias
rsig_s12 vsig vsource_s12 10k
xsource_s12 vsource_s12 vin_s12 isource_s12 vtau_s12 qhigh qlow vdd vss hohtap_section_s12
xdut_s12 vin_s12 vout_s12 iout_s12 vtau_s12 qhigh qlow vdd vss hohtap_section_s12
xnext_s12 vout_s12 vnext_s12 inext_s12 vtau_s12 qhigh qlow vdd vss hohtap_section_s12
xloads_s12 isource_s12 iout_s12 inext_s12 vss tap_loads

xbias_s34 vtau_s34 vdd vss line_end_bias
rsig_s34 vsig vsource_s34 10k
xsource_s34 vsource_s34 vin_s34 isource_s34 vtau_s34 qhigh qlow vdd vss hohtap_section_s34
xdut_s34 vin_s34 vout_s34 iout_s34 vtau_s34 qhigh qlow vdd vss hohtap_section_s34
xnext_s34 vout_s34 vnext_s34 inext_s34 vtau_s34 qhigh qlow vdd vss hohtap_section_s34
xloads_s34 isource_s34 iout_s34 inext_s34 vss tap_loads

xbias_s58 vtau_s58 vdd vss line_end_bias
rsig_s58 vsig vsource_s58 10k
xsource_s58 vsource_s58 vin_s58 isource_s58 vtau_s58 qhigh qlow vdd vss hohtap_section_s58
xdut_s58 vin_s58 vout_s58 iout_s58 vtau_s58 qhigh qlow vdd vss hohtap_section_s58
xnext_s58 vout_s58 vnext_s58 inext_s58 vtau_s58 qhigh qlow vdd vss hohtap_section_s58
xloads_s58 isource_s58 iout_s58 inext_s58 vss tap_loads

.control
set num_threads=1
save v(vin_s12) v(vout_s12) v(vin_s34) v(vout_s34) v(vin_s58) v(vout_s58)
ac dec 100 50 20k
if section_variant = 12
  let vin = v(vin_s12)
  let vout = v(vout_s12)
end
if section_variant = 34
  let vin = v(vin_s34)
  let vout = v(vout_s34)
end
if section_variant = 58
  let vin = v(vin_s58)
  let vout = v(vout_s58)
end
let cascade_position = 0 * frequency + position
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata section.data vin vout cascade_position
.endc
.end
