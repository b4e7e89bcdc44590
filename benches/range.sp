hohtap range: linear ranges of the wide and narrow ota
.include ../cells/hohtap_ota_wide.spice
.include ../cells/hohtap_ota_narrow.spice

.param vcm=1.14
.param ibench=10n

vsupply vdd 0 {vdd}
vground vss 0 0
vcommon cm 0 {vcm}
vq vq 0 0

* tau bias from a replica of the tau device
ibias vdd vtau {ibench}
xreplica vtau vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* differential input on both positive inputs
vdiff inp cm 0

* wide ota, output held at the common mode
xwide inp cm wide_out wide_mir vtau vdd vss hohtap_ota_wide
vwide wide_out cm 0

* narrow ota on the mirror of a wide ota whose tail is off
xhost cm cm narrow_out narrow_mir vss vdd vss hohtap_ota_wide
xnarrow inp cm narrow_mir narrow_out vtau vq vss hohtap_ota_narrow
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
