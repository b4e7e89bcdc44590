.subckt hohtap_bias ibias vtau1 vtau2 vtau3 vtau4 vtau5 vtau6 vtau7 vtau8 vdd vss

* every replica of the tau device sits under the section's native cascode with its gate on its own
* vtau, so its drain follows a section tail's drain over the corners

* line end 8, fed by ibias
* xend8 alone sets every tap current against ibias: a tau unit (7.31/20) carries ibias / 6.29 at vtau8
xend8_1 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.66 l=10 ad=2.22 as=2.22 pd=15.91 ps=15.91 $ six at 1.05 units carry ibias at the tap-8 density
xend8_2 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.66 l=10 ad=2.22 as=2.22 pd=15.91 ps=15.91
xend8_3 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.66 l=10 ad=2.22 as=2.22 pd=15.91 ps=15.91
xend8_4 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.66 l=10 ad=2.22 as=2.22 pd=15.91 ps=15.91
xend8_5 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.66 l=10 ad=2.22 as=2.22 pd=15.91 ps=15.91
xend8_6 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.66 l=10 ad=2.22 as=2.22 pd=15.91 ps=15.91
xend8_cascode_1 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ the section's cascode unit, one for each unit below
xend8_cascode_2 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xend8_cascode_3 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xend8_cascode_4 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xend8_cascode_5 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xend8_cascode_6 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinvert8 sink ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high-vt so ibias sits 0.8 to 0.9 v under vdd, inside the host's compliance
xsinkdiode sink sink vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit inside the loop, small so its pole sits far above the crossover
xsink1 vtau8 sink vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units sink the line current for 1/4 of it in xinvert8
xsink2 vtau8 sink vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsink1
xsink3 vtau8 sink vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsink1
xsink4 vtau8 sink vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsink1

* line end 8 compensation
* the sink drives the loaded line as a current source, so its loop needs a zero: xzero8 is a pseudo-resistor that tracks i_tau8 / u_t
* the network returns to vdd and not to vss, because ibias held to vss would put all of the supply's
* ripple on xinvert8's vsg above a few hundred hertz
xcomp8 comp8 ibias sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf, dominant pole, with its bottom plate on ibias because the plate's parasitic on comp8 would shunt xzero8
xzero8 comp8 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=16 ad=1.65 as=1.65 pd=11.98 ps=11.98 $ 1.4 mirror units at vds = 0, about 17 mohm, zero near 3 khz

* copy of line end 8
xcopy copy vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2 $ one tau unit, the geometry of line end 1
xcopy_cascode mirror vtau8 copy vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ the section's cascode unit

* mirror 1 to 8
* each side is a self-cascode, so the long devices of both sides sit at the same vds at every corner
xmirror_ref mirror_x mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 64 um2 for 2 percent ratio sigma, high-vt keeps vsd above 4 u_t at ff_hot
xmirror_refc mirror mirror mirror_x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 times denser, so mirror_x sits a few u_t under vdd
xmirror1 mirror_y mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror2 mirror_y mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror3 mirror_y mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror4 mirror_y mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror5 mirror_y mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror6 mirror_y mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror7 mirror_y mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror8 mirror_y mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror1c sense1 mirror mirror_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror_refc, one for each unit
xmirror2c sense1 mirror mirror_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1c
xmirror3c sense1 mirror mirror_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1c
xmirror4c sense1 mirror mirror_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1c
xmirror5c sense1 mirror mirror_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1c
xmirror6c sense1 mirror mirror_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1c
xmirror7c sense1 mirror mirror_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1c
xmirror8c sense1 mirror mirror_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1c

* line end 1
xend1 end1 vtau1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2 $ one tau unit, 6.4 na at the tap-1 density
xend1_cascode sense1 vtau1 end1 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ the section's cascode unit
xfollow1 vdd sense1 vtau1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and not native, so sense1 sits a vgs over vtau1 and xend1_cascode stays saturated at ff_hot
xcomp1 sense1 comp1 sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pf, dominant pole
xzero1 comp1 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pseudo-resistor at vds = 0, 9 mohm tracking i_tau8 / u_t

* start-up
* kick is held low by xstart_hold while vdd rises and pulled low by xstart_reset's leakage while the
* block is down, so xstart feeds sense1 from vdd; once the mirror runs, xstart_sense lifts kick to vdd
xstart_sense kick mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 1 na against picoamperes of leakage
xstart_hold kick vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, far above the coupling of kick to vdd
xstart_reset kick vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off, leaks a few picoamperes at ff_hot
xstart sense1 kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ high-vt, minimum w, off at vsg = 0 with under 1 fa at ff_hot

* tilt line
xline1 vtau1 vtau2 vss sky130_fd_pr__res_high_po w=0.35 l=1840 $ 1.83 mohm, seven give 12.8 mohm and about 6 na in 4500 um2 of body
xline2 vtau2 vtau3 vss sky130_fd_pr__res_high_po w=0.35 l=1840 $ as xline1
xline3 vtau3 vtau4 vss sky130_fd_pr__res_high_po w=0.35 l=1840 $ as xline1
xline4 vtau4 vtau5 vss sky130_fd_pr__res_high_po w=0.35 l=1840 $ as xline1
xline5 vtau5 vtau6 vss sky130_fd_pr__res_high_po w=0.35 l=1840 $ as xline1
xline6 vtau6 vtau7 vss sky130_fd_pr__res_high_po w=0.35 l=1840 $ as xline1
xline7 vtau7 vtau8 vss sky130_fd_pr__res_high_po w=0.35 l=1840 $ as xline1
xline_dummy1 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=1840 $ dummy at the vtau1 end, so the end segments see a neighbour
xline_dummy2 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=1840 $ as xline_dummy1, at the vtau8 end
.ends hohtap_bias
