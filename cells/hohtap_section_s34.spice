* second-order section for cascade positions 3 and 4: a1 and a3 on one mirror, a2, two mim capacitors, tap copy
* capacitors and tau current between those of the first and the last variant
.subckt hohtap_section_s34 vin vout iout vtau qhigh qlow vdd vss

* amplifiers
xa1 vin v1 v1 m1 d1p d1n tail1 vdd vss hohtap_ota_wide
xa3 v1 vout d1p d1n tailq vss hohtap_ota_narrow
xa2 v1 vout vout m2 d2p d2n tail2 vdd vss hohtap_ota_wide

* bias group
* every device is one unstacked nfet_01v8_lvt of one length, in one model bin, each with its source on the
* section's own vss, so the ratio of the q current to the tau currents is geometry alone; the q units are
* within 6% of the tau1 units' width, because the kit's corner shift of vth falls with w
* tau2 = 3 tau1 needs gq/g1 = 1.13 for q 2.8
xtau1_1 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.18 l=10 ad=2.372 as=2.372 pd=16.94 ps=16.94 $ a1 tail, six units
xtau1_2 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.18 l=10 ad=2.372 as=2.372 pd=16.94 ps=16.94
xtau1_3 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.18 l=10 ad=2.372 as=2.372 pd=16.94 ps=16.94
xtau1_4 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.18 l=10 ad=2.372 as=2.372 pd=16.94 ps=16.94
xtau1_5 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.18 l=10 ad=2.372 as=2.372 pd=16.94 ps=16.94
xtau1_6 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.18 l=10 ad=2.372 as=2.372 pd=16.94 ps=16.94
xtau2_1 bias2 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.18 l=10 ad=2.372 as=2.372 pd=16.94 ps=16.94 $ a2 tail, two units, a third of a1
xtau2_2 bias2 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.18 l=10 ad=2.372 as=2.372 pd=16.94 ps=16.94
xqc_1 biasq vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.03 l=10 ad=2.329 as=2.329 pd=16.64 ps=16.64 $ q current in both modes, three equal units with xqa
xqc_2 biasq vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8.03 l=10 ad=2.329 as=2.329 pd=16.64 ps=16.64
xqa biasq vtau sourcea vss sky130_fd_pr__nfet_01v8_lvt w=8.03 l=10 ad=2.329 as=2.329 pd=16.64 ps=16.64 $ with xqc, q 2.75 at positions 3 and 4
xqb biasq vtau sourceb vss sky130_fd_pr__nfet_01v8_lvt w=9.18 l=10 ad=2.662 as=2.662 pd=18.94 ps=18.94 $ with xqc, q 3.5 from 4.8% more q current than xqa

* q mode
* qlow selects xqa and qhigh selects xqb, full-swing lines from the cascade's q-mode input; a pair of
* same-bin devices sets the step, because a switched device of 5% of the q current would fall below
* the bin's w of 7
xswitcha sourcea qlow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm, microvolts at 20 na
xswitchb sourceb qhigh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xswitcha

* cascodes
* one native unit on vtau over each bias unit, so the three bias drains sit at one level
* the narrow, long unit sets vgs far above a w10/l4 cascode's, which puts the bias drains near
* 100 mv at ss and 0 c; a1's tail then keeps 4 u_t in the troughs of a 300 mvpp input
xcas1_1 tail1 vtau bias1 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcas1_2 tail1 vtau bias1 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcas1_3 tail1 vtau bias1 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcas1_4 tail1 vtau bias1 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcas1_5 tail1 vtau bias1 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcas1_6 tail1 vtau bias1 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcas2_1 tail2 vtau bias2 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcas2_2 tail2 vtau bias2 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcasq_1 tailq vtau biasq vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one for each q unit on at a time
xcasq_2 tailq vtau biasq vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcasq_3 tailq vtau biasq vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78

* 6.82 pf each, and about 0.35 pf more from the wiring in the extraction
xc1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=58.4 l=58.4
xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=58.4 l=58.4

xtap m2 iout vdd hohtap_tap

.ends hohtap_section_s34
