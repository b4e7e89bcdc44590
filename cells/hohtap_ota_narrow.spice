* narrow-range feedback ota, drains on a wide ota's mirror
.subckt hohtap_ota_narrow inp inn mir out vtau vq vss

* input pair, kept small because its capacitance on src adds to the dc shift under large swings
xmp mir inp src vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 um2, about 2.4 mv sigma
xmn out inn src vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xmp

* q bias, two tau-length devices with sources on vq
* a small pair keeps vq near 4 mv, where the source law's drift with corner
* and current density (its slope is 1/(m u_t), m 1.15 to 1.22) moves q least
xqa src_q vtau vq vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=16 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ 15% over a half unit, for the current lost to the lower drain
xqb src_q vtau vq vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=16 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ as xqa

* native cascode on vtau holds src_q near 0.27 v at every corner, so the q
* current no longer follows the pair's common mode (17%/v at l=16)
xqc src vtau src_q vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ vgs near 0.07 v at 10 na

* wire load estimate
cwsrc src vss 5f
cwsrc_q src_q vss 2f
.ends hohtap_ota_narrow
