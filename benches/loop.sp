hohtap loop: phase margin of the negative-feedback loops
.include ../cells/hohtap_ota_wide.spice

* wide ota as a unity follower at the tap 1 bias
.param fol_vcm=1.14
.param fol_itau=23.8n

vfol_supply fol_vdd 0 {vdd}
vfol_in fol_inp 0 {fol_vcm}
ifol_bias fol_vdd fol_vtau {fol_itau}
xfol_replica fol_vtau fol_vtau 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

xfol_ota fol_inp fol_inn fol_out fol_mir fol_vtau fol_vdd 0 hohtap_ota_wide
xfol_cap fol_out 0 sky130_fd_pr__cap_mim_m3_1 w=59 l=59

* next section input as the load
xfol_next fol_out fol_next_out fol_next_out fol_next_mir fol_vtau fol_vdd 0 hohtap_ota_wide
xfol_next_cap fol_next_out 0 sky130_fd_pr__cap_mim_m3_1 w=59 l=59

* series injection into the gate side, dc path closed through the source
vfol_inject fol_inn fol_out dc 0 ac 1

.control
set num_threads=1
save v(fol_inn) v(fol_out)
ac dec 50 1 10meg
let fol_loop = -v(fol_out) / v(fol_inn)
let fol_mag = abs(fol_loop)
let fol_phase = 180 / pi * cph(fol_loop)
meas ac fol_crossover_hz when fol_mag=1 fall=1
meas ac fol_phase_deg find fol_phase at=$&fol_crossover_hz
let pm_deg = 180 + fol_phase_deg
print pm_deg
.endc
.end
