* wide-range forward ota, one source diode per side
.subckt hohtap_ota_wide inp inn out mir vtau vdd vss

* input pair, w/l of 10 keeps the window floor 40 mv lower than w/l 5, 40 um2 for 0.9 mv sigma
xmp mir inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn out inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source diodes, same geometry as the pair
xdp srcp srcp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdn srcn srcn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tau bias, the unit geometry shared with every bias device (128 um2)
xtail tail vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror, lvt for 0.46 v of vsg at ss and 0 c, 160 um2 each for matching
* each side is a self-cascode, because a plain mirror's gain follows vdd - vsg - vout
* (about 6%/v) and that error turns a large swing into a dc shift of the output
xmd mir_x mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdc mir mir mir_x vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l=0.5 runs about 180 times denser, so mir_x sits a few u_t under vdd
xmo out_x mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmoc out mir out_x vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmdc, costs about 60 mv at the top of the window

* wire load estimate
cwmir mir vss 10f
cwout out vss 10f
cwtail tail vss 5f
cwsrcp srcp vss 2f
cwsrcn srcn vss 2f
cwmir_x mir_x vss 2f
cwout_x out_x vss 2f
.ends hohtap_ota_wide
