* narrow-range feedback ota, drains on a wide ota's equalised pair drains
.subckt hohtap_ota_narrow inp inn drainp drainn tail vss

* input pair, kept small because its capacitance on the tail adds to the dc shift under large swings
xmp drainp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 um2, about 2.4 mv sigma
xmn drainn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xmp

* wire load estimate
.ends hohtap_ota_narrow
