* narrow-range feedback ota, drains on a wide ota's mirror
.subckt hohtap_ota_narrow inp inn mir out vtau vq vss

* input pair, 20 um2 each for about 1.2 mv sigma
xmp mir inp src vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn out inn src vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* q bias, two half tau units with sources on vq, one unit in all
* a small pair keeps vq near 4 mv, where the source law's drift with corner
* and current density (its slope is 1/(m u_t), m 1.15 to 1.22) moves q least
xqa src vtau vq vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb src vtau vq vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimate
cwsrc src vss 5f
.ends hohtap_ota_narrow
