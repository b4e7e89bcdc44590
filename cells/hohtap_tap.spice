* tap current copy from the mirror of a2
.subckt hohtap_tap mir iout vdd

* a quarter of the mirror width, 3.9 na at tap 1 and about 14 na over eight taps
xcopy iout mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends hohtap_tap
