hohtap range: linear ranges of the wide and narrow ota
.include ../cells/hohtap_ota_wide.spice
.include ../cells/hohtap_ota_narrow.spice

.param vcm=1.14
.param ibench=10n

vsupply vdd 0 {vdd}
vground vss 0 0
vcommon cm 0 {vcm}

* tau bias from a unit replica under its native cascode, as in the bias block
ibias vdd vtau {ibench}
xreplica_cascode vtau vtau replica vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica replica vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* differential input on both positive inputs
vdiff inp cm 0

* wide ota with a1's tail, output held at the common mode
xwide inp cm wide_out wide_mir wide_drainp wide_drainn wide_tail vdd vss hohtap_ota_wide
xwide_cascode wide_tail vtau wide_bias vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwide_taila wide_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.07 l=20 ad=2.05 as=2.05 pd=14.72 ps=14.72
xwide_tailb wide_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.07 l=20 ad=2.05 as=2.05 pd=14.72 ps=14.72
vwide wide_out cm 0

* narrow ota with the q stack, on the drains of a wide ota whose tail is off
xhost cm cm narrow_out host_mir narrow_drainp narrow_drainn host_tail vdd vss hohtap_ota_wide
xhost_off host_tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7.07 l=20 ad=2.05 as=2.05 pd=14.72 ps=14.72
xnarrow inp cm narrow_drainp narrow_drainn narrow_tail vss hohtap_ota_narrow
xnarrow_cascode narrow_tail vtau narrow_bias vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnarrow_qa narrow_bias vtau narrow_stack vss sky130_fd_pr__nfet_01v8_lvt w=7.88 l=10 ad=2.29 as=2.29 pd=16.36 ps=16.36
xnarrow_qb narrow_stack vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.88 l=10 ad=2.29 as=2.29 pd=16.36 ps=16.36
vnarrow narrow_out cm 0

.control
set num_threads=1
save i(vwide) i(vnarrow)
dc vdiff -0.4 0.4 1m

* saturation current over slope at zero input
let iwide = i(vwide)
let inarrow = i(vnarrow)
let gwide = deriv(iwide)
let gnarrow = deriv(inarrow)
meas dc gm_wide find gwide at=0
meas dc gm_narrow find gnarrow at=0
let isat_wide = (maximum(iwide) - minimum(iwide)) / 2
let isat_narrow = (maximum(inarrow) - minimum(inarrow)) / 2
let range_wide_mv = 1000 * isat_wide / gm_wide
let range_narrow_mv = 1000 * isat_narrow / gm_narrow
let ratio = range_wide_mv / range_narrow_mv
print range_wide_mv range_narrow_mv ratio
.endc
.end
