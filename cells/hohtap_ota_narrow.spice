* narrow-range feedback ota, drains on a wide ota's mirror
.subckt hohtap_ota_narrow inp inn mir out vtau vq vss

* input pair, 20 um2 each for about 1.2 mv sigma
xmp mir inp src vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn out inn src vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* q bias, sources on vq, together 1.25 tau units at the tau length
* the pair's w sets most of alpha, so vq stays near 12 mV, where the source law's
* slope change over corners (1.15 to 1.22 u_t) moves q least
xqa src vtau vq vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqb src vtau vq vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire load estimate
cwsrc src vss 5f
.ends hohtap_ota_narrow
