* narrow-range feedback ota, drains on a wide ota's equalised pair drains
.subckt hohtap_ota_narrow inp inn drainp drainn tail vss

* input pair, l=2 because w5/l1 added a quarter more dc shift under large swings
xmp drainp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 um2, about 1.2 mv sigma
xmn drainn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmp

.ends hohtap_ota_narrow
