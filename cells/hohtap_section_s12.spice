* second-order section for cascade positions 1 and 2: a1 and a3 on one mirror, a2, two mim capacitors, tap copy
* the smallest capacitors of the three variants, because the noise that the first sections add reaches tap 8
* only below fn8, where no section peaks; their tau current is the smallest for their fn
.subckt hohtap_section_s12 vin vout iout vtau qhigh qlow vdd vss

* amplifiers
xa1 vin v1 v1 m1 d1p d1n tail1 vdd vss hohtap_ota_wide_s12
xa3 v1 vout d1p d1n tailq vss hohtap_ota_narrow
xa2 v1 vout vout m2 d2p d2n tail2 vdd vss hohtap_ota_wide_s12

* bias group
* every device is one unstacked nfet_01v8_lvt of one length, in one model bin, each with its source on the
* section's own vss, so the ratio of the q current to the tau currents is geometry alone; the q units are
* within 6% of the tau1 units' width, because the kit's corner shift of vth falls with w
* tau2 = 3 tau1 needs gq/g1 = 1.13 for q 2.8
* l 20 at twice the width, because four l 10 units left sigma(q)/q at 0.11 in section 2 over 40 samples
xtau1_1 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=13.72 l=20 ad=3.979 as=3.979 pd=28.02 ps=28.02 $ a1 tail, four units
xtau1_2 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=13.72 l=20 ad=3.979 as=3.979 pd=28.02 ps=28.02
xtau1_3 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=13.72 l=20 ad=3.979 as=3.979 pd=28.02 ps=28.02
xtau1_4 bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=13.72 l=20 ad=3.979 as=3.979 pd=28.02 ps=28.02
xtau2_1 bias2 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=18.3 l=20 ad=5.307 as=5.307 pd=37.18 ps=37.18 $ a2 tail, one device of four thirds of a unit, a third of a1
xqc_1 biasq vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=12.76 l=20 ad=3.7 as=3.7 pd=26.1 ps=26.1 $ q current in both modes
xqa biasq vtau sourcea vss sky130_fd_pr__nfet_01v8_lvt w=12.76 l=20 ad=3.7 as=3.7 pd=26.1 ps=26.1 $ with xqc, q 2.8 at positions 1 and 2
xqb biasq vtau sourceb vss sky130_fd_pr__nfet_01v8_lvt w=13.99 l=20 ad=4.057 as=4.057 pd=28.56 ps=28.56 $ with xqc, q 3.5 from 4.8% more q current than xqa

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
xcas2_1 tail2 vtau bias2 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcasq_1 tailq vtau biasq vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one for each q unit on at a time
xcasq_2 tailq vtau biasq vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78

* 4.00 pf each, and about 0.23 pf more from the wiring in the extraction
xc1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

xtap m2 iout vdd hohtap_tap

.ends hohtap_section_s12
