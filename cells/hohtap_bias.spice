.subckt hohtap_bias ibias vtau1 vtau2 vtau3 vtau4 vtau5 vtau6 vtau7 vtau8 vdd vss

* line end 8, fed by ibias
* xend8 alone sets every tap current against ibias (i_tau8 = ibias x 8 um / w, i_tau1 = 8 i_tau8)
xend8 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.32 l=16 ad=3.86 as=3.86 pd=27.22 ps=27.22 $ unit tau device at 1/8 the tap-1 density, w >= 7 keeps it in the unit's model bin
xshift8 ibias ibias drain8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops ibias to a section-like drain near 0.45 v
xinvert8 sink ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high-vt so ibias sits near 0.9 v, about 3 na
xsinkdiode sink sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, inside the loop so matching is not needed
xsink1 vtau8 sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units sink the line current for 1/4 of it in xinvert8
xsink2 vtau8 sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink3 vtau8 sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink4 vtau8 sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1

* line end 8 compensation
* the sink drives the loaded line as a current source, so its loop needs a zero: xzero8 is an 11 mohm pseudo-resistor that tracks ibias / ut
xcomp8 ibias comp8 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf, dominant pole near 20 hz
xzero8 comp8 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmirror_ref at vds = 0, zero near 4.5 khz

* copy of line end 8 and mirror to line end 1, 1 to 8
xcopy copy vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=16 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same w as xend1, so the 8 mirror units give 8 times the density
xcopy_cascode mirror ibias copy vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ density of xshift8, holds copy at drain8
xmirror_ref mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 64 um2 for 2 percent ratio sigma
xmirror1 mirror_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror2 mirror_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror3 mirror_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror4 mirror_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror5 mirror_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror6 mirror_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror7 mirror_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror8 mirror_drain mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
xmirror_cascode sense1 cascode_bias mirror_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds mirror_drain within 50 mv of mirror

* cascode bias
* it is taken from vtau8 and not from ibias, because ibias rises to the supply while line end 8 starts and would cut the cascode off
xcascode_ref cascode_bias cascode_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ high-vt diode, bias near 1.05 v
xcascode_copy cascode_bias vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.27 na, accuracy not needed

* line end 1
xend1 sense1 vtau1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=16 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ unit tau device at the tap-1 density, smallest w in the unit's model bin
xfollow1 vdd sense1 vtau1 vss sky130_fd_pr__nfet_05v0_nvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, so sense1 sits 0.13 v over vtau1 like a section tail
xcomp1 sense1 comp1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, dominant pole
xzero1 comp1 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pseudo-resistor at vds = 0, 9 mohm tracking i_tau8 / ut

* start-up
* three diodes pass ibias to sense1 only while line end 1 is off, and leak under 10 pa at ff_hot
xstart1 ibias ibias start vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum w, high vt
xstart2 start start start2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xstart1
xstart3 start2 start2 sense1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xstart1

* tilt line
xline1 vtau1 vtau2 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ 917 kohm, seven give 6.4 mohm in 2300 um2 of body
xline2 vtau2 vtau3 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as xline1
xline3 vtau3 vtau4 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as xline1
xline4 vtau4 vtau5 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as xline1
xline5 vtau5 vtau6 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as xline1
xline6 vtau6 vtau7 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as xline1
xline7 vtau7 vtau8 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as xline1

* wire load estimate
cwsense1 sense1 vss 10f $ wire load estimate
cwdrain8 drain8 vss 5f $ wire load estimate
cwsink sink vss 5f $ wire load estimate
cwcopy copy vss 5f $ wire load estimate
cwmirror mirror vss 15f $ wire load estimate, gates of ten units
cwmirror_drain mirror_drain vss 10f $ wire load estimate
cwcascode_bias cascode_bias vss 5f $ wire load estimate
cwcomp1 comp1 vss 5f $ wire load estimate
cwcomp8 comp8 vss 5f $ wire load estimate
cwstart start vss 2f $ wire load estimate
cwstart2 start2 vss 2f $ wire load estimate
.ends hohtap_bias
