* hohtap_bias in the form Magic extracts it, cut down to the loop devices and their neighbours
.subckt hohtap_bias ibias vtau1 vtau2 vtau3 vtau4 vtau5 vtau6 vtau7 vtau8 vdd vss
X0 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.2214 pd=15.9 as=2.2214 ps=15.9 w=7.66 l=10
X1 vss vtau8 drain8 vss sky130_fd_pr__nfet_01v8_lvt ad=2.2214 pd=15.9 as=2.2214 ps=15.9 w=7.66 l=10
X2 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.2214 pd=15.9 as=2.2214 ps=15.9 w=7.66 l=10
X3 vss vtau8 drain8 vss sky130_fd_pr__nfet_01v8_lvt ad=2.2214 pd=15.9 as=2.2214 ps=15.9 w=7.66 l=10
X4 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.2214 pd=15.9 as=2.2214 ps=15.9 w=7.66 l=10
X5 drain8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.2214 pd=15.9 as=2.2214 ps=15.9 w=7.66 l=10
X6 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=12
X7 drain8 vtau8 ibias vss sky130_fd_pr__nfet_05v0_nvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=12
X8 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=12
X9 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=12
X10 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt ad=0.174 pd=1.78 as=0.174 ps=1.78
+ w=0.6 l=12
X11 ibias vtau8 drain8 vss sky130_fd_pr__nfet_05v0_nvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=12
X12 copy vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.1199 pd=15.2 as=2.1199 ps=15.2 w=7.31 l=10
X13 mirror vtau8 copy vss sky130_fd_pr__nfet_05v0_nvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=12
X14 vtau1 sense1 vdd vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X15 comp1 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=16
X16 vtau8 sink vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X17 sense1 vtau1 end1 vss sky130_fd_pr__nfet_05v0_nvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=12
X18 end1 vtau1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.1199 pd=15.2 as=2.1199 ps=15.2 w=7.31 l=10
X19 sense1 comp1 sky130_fd_pr__cap_mim_m3_1 l=44 w=44
X20 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.2214 pd=15.9 as=0 ps=0 w=7.66 l=4
X21 vtau7 vtau8 vss sky130_fd_pr__res_high_po_0p35 l=57.5
C0 vtau8 sense1 1.44622e-15
C1 vtau8 vss 2.1e-14
.ends hohtap_bias
