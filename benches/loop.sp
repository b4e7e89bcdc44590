hohtap loop: phase margin of the negative-feedback loops
.include ../cells/hohtap_ota_wide.spice
.include loop_lineend.spi

* wide ota as a unity follower at the tap 1 bias, with a1's tail
.param fol_vcm=1.14
.param fol_itau=6.37n

vfol_supply fol_vdd 0 {vdd}
vfol_in fol_inp 0 {fol_vcm}
ifol_bias fol_vdd fol_vtau {fol_itau}
xfol_replica_cascode fol_vtau fol_vtau fol_replica 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_replica fol_replica fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2

xfol_ota fol_inp fol_inn fol_out fol_mir fol_drainp fol_drainn fol_tail fol_vdd 0 hohtap_ota_wide
xfol_cascode1 fol_tail fol_vtau fol_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_cascode2 fol_tail fol_vtau fol_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_cascode3 fol_tail fol_vtau fol_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_cascode4 fol_tail fol_vtau fol_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_cascode5 fol_tail fol_vtau fol_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_cascode6 fol_tail fol_vtau fol_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_tail1 fol_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_tail2 fol_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_tail3 fol_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_tail4 fol_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_tail5 fol_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_tail6 fol_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_cap fol_out 0 sky130_fd_pr__cap_mim_m3_1 w=56.5 l=56.5

* next section input as the load
xfol_next fol_out fol_next_out fol_next_out fol_next_mir fol_next_drainp fol_next_drainn fol_next_tail fol_vdd 0 hohtap_ota_wide
xfol_next_cascode1 fol_next_tail fol_vtau fol_next_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_next_cascode2 fol_next_tail fol_vtau fol_next_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_next_cascode3 fol_next_tail fol_vtau fol_next_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_next_cascode4 fol_next_tail fol_vtau fol_next_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_next_cascode5 fol_next_tail fol_vtau fol_next_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_next_cascode6 fol_next_tail fol_vtau fol_next_bias 0 sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfol_next_tail1 fol_next_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_next_tail2 fol_next_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_next_tail3 fol_next_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_next_tail4 fol_next_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_next_tail5 fol_next_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_next_tail6 fol_next_bias fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xfol_next_cap fol_next_out 0 sky130_fd_pr__cap_mim_m3_1 w=56.5 l=56.5

* series injection into the gate side, dc path closed through the source
vfol_inject fol_inn fol_out dc 0 ac 1
ifol_inject 0 fol_inn dc 0 ac 0

* each loop is broken by a series voltage source and a shunt current source, and its
* return ratio is combined from both runs (middlebrook), since at the line ends the
* gate side is not small against the driving node
.control
set num_threads=1

* voltage injection
ac dec 50 10m 10meg
let fol_tv = -v(fol_out) / v(fol_inn)
let le1_tv = -v(le1_drive) / v(le1_gate)
let le8_tv = -v(le8_vtau8) / v(le8_gate)

* current injection
alter @vfol_inject[acmag]=0
alter @vle1_inject[acmag]=0
alter @vle8_inject[acmag]=0
alter @ifol_inject[acmag]=1
alter @ile1_inject[acmag]=1
alter @ile8_inject[acmag]=1
ac dec 50 10m 10meg
let fol_ti = i(vfol_inject) / (1 - i(vfol_inject))
let le1_ti = i(vle1_inject) / (1 - i(vle1_inject))
let le8_ti = i(vle8_inject) / (1 - i(vle8_inject))

* return ratios
let fol_loop = (ac1.fol_tv * fol_ti - 1) / (ac1.fol_tv + fol_ti + 2)
let le1_loop = (ac1.le1_tv * le1_ti - 1) / (ac1.le1_tv + le1_ti + 2)
let le8_loop = (ac1.le8_tv * le8_ti - 1) / (ac1.le8_tv + le8_ti + 2)

* follower
let fol_mag = abs(fol_loop)
let fol_phase = 180 / pi * cph(fol_loop)
meas ac fol_unity when fol_mag=1 fall=1
meas ac fol_cross find fol_phase at=fol_unity
let pm_deg = 180 + fol_cross
print pm_deg

* line end 1
let le1_mag = abs(le1_loop)
let le1_phase = 180 / pi * cph(le1_loop)
meas ac le1_unity when le1_mag=1 fall=1
meas ac le1_cross find le1_phase at=le1_unity
meas ac le1_gain find le1_mag at=10m
let pm_deg = 180 + le1_cross
print pm_deg

* line end 8
let le8_mag = abs(le8_loop)
let le8_phase = 180 / pi * cph(le8_loop)
meas ac le8_unity when le8_mag=1 fall=1
meas ac le8_cross find le8_phase at=le8_unity
meas ac le8_gain find le8_mag at=10m
let pm_deg = 180 + le8_cross
print pm_deg
.endc
.end
