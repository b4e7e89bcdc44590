* narrow-range feedback ota, drains on a wide ota's equalised pair drains
.subckt hohtap_ota_narrow inp inn drainp drainn tail vss

* input pair, kept small because its capacitance on the tail adds to the dc shift under large swings
xmp drainp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 um2, about 2.4 mv sigma
xmn drainn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmp

* wire load estimate
cwtail tail vss 3f
.ends hohtap_ota_narrow
