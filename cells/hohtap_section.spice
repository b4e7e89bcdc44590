* second-order section: a1 and a3 on one mirror, a2, two mim capacitors, tap copy
.subckt hohtap_section vin vout iout vtau vq vdd vss

xa1 vin v1 v1 m1 vtau vdd vss hohtap_ota_wide
xa3 v1 vout m1 v1 vtau vq vss hohtap_ota_narrow
xa2 v1 vout vout m2 vtau vdd vss hohtap_ota_wide

* 7 pf each, 4 khz takes 23.8 na of tau bias
xc1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=59 l=59

xtap m2 iout vdd hohtap_tap

* wire load estimate
cwv1 v1 vss 20f
cwvout vout vss 20f
cwm1 m1 vss 10f
.ends hohtap_section
