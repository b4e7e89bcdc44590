* second-order section: a1 and a3 on one mirror, a2, two mim capacitors, tap copy
.subckt hohtap_section vin vout iout vtau vq vdd vss

* amplifiers
xa1 vin v1 v1 m1 d1p d1n tail1 vdd vss hohtap_ota_wide
xa3 v1 vout d1p d1n tailq vss hohtap_ota_narrow
xa2 v1 vout vout m2 d2p d2n tail2 vdd vss hohtap_ota_wide

* bias group
* every bias device is nfet_01v8_lvt at w >= 7 and l 10 to 20 (one model bin), each under the same
* native cascode, so the ratio of the q current to the tau currents is set by geometry alone
* tau2 = 2 tau1 needs gq/g1 = 1.25 for q 2.8, against 1.64 with equal time constants, which lowers the noise
xtau1a bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.07 l=20 ad=2.05 as=2.05 pd=14.72 ps=14.72 $ a1 tail, two units at sqrt(2) times the unit density
xtau1b bias1 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.07 l=20 ad=2.05 as=2.05 pd=14.72 ps=14.72 $ as xtau1a
xtau2a bias2 vtau stack2 vss sky130_fd_pr__nfet_01v8_lvt w=7.07 l=10 ad=2.05 as=2.05 pd=14.72 ps=14.72 $ a2 tail, two in series for half of a1
xtau2b stack2 vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.07 l=10 ad=2.05 as=2.05 pd=14.72 ps=14.72 $ as xtau2a
xqa biasq vtau stackq vss sky130_fd_pr__nfet_01v8_lvt w=7.88 l=10 ad=2.29 as=2.29 pd=16.36 ps=16.36 $ q current 0.56 of a1, sets q 2.8 with vq at vss
xqb stackq vtau vq vss sky130_fd_pr__nfet_01v8_lvt w=7.88 l=10 ad=2.29 as=2.29 pd=16.36 ps=16.36 $ as xqa, source on vq for the trim

* cascodes
* a native on vtau holds each bias drain near 0.27 v whatever the pair's common mode
xcas1 tail1 vtau bias1 vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas2 tail2 vtau bias2 vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasq tailq vtau biasq vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 6.6 pf each, and about 0.35 pf more from the wiring in the extraction
xc1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=57.6 l=57.6
xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=57.6 l=57.6

xtap m2 iout vdd hohtap_tap

.ends hohtap_section
