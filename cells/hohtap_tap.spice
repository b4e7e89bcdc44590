* tap current copy from the mirror of a2
.subckt hohtap_tap mir iout vdd

* a quarter of the mirror width at the mirror length, 2.1 na at tap 1 and about 7.5 na over eight taps
xcopy iout mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends hohtap_tap
