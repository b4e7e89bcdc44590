hohtap range: linear ranges of the wide and narrow ota
.include ../cells/hohtap_ota_wide.spice
.include ../cells/hohtap_ota_wide_s12.spice
.include ../cells/hohtap_ota_narrow.spice

.param vcm=1.14
.param ibench=4.4n

vsupply vdd 0 {vdd}
vground vss 0 0
vcommon cm 0 {vcm}

* tau bias from a unit replica under its native cascode, as in the bias block
ibias vdd vtau {ibench}
xreplica_cascode vtau vtau replica vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xreplica replica vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2

* differential input on both positive inputs
vdiff inp cm 0

* wide ota with a1's tail, output held at the common mode
xwide inp cm wide_out wide_mir wide_drainp wide_drainn wide_tail vdd vss hohtap_ota_wide
xwide_cascode1 wide_tail vtau wide_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwide_cascode2 wide_tail vtau wide_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwide_cascode3 wide_tail vtau wide_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwide_cascode4 wide_tail vtau wide_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwide_cascode5 wide_tail vtau wide_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwide_cascode6 wide_tail vtau wide_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwide_tail1 wide_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwide_tail2 wide_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwide_tail3 wide_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwide_tail4 wide_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwide_tail5 wide_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwide_tail6 wide_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
vwide wide_out cm 0

* the first positions' wide ota, with its narrower source diodes, on the same tail
xwides12 inp cm wides12_out wides12_mir wides12_drainp wides12_drainn wides12_tail vdd vss hohtap_ota_wide_s12
xwides12_cascode1 wides12_tail vtau wides12_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwides12_cascode2 wides12_tail vtau wides12_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwides12_cascode3 wides12_tail vtau wides12_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwides12_cascode4 wides12_tail vtau wides12_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwides12_cascode5 wides12_tail vtau wides12_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwides12_cascode6 wides12_tail vtau wides12_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xwides12_tail1 wides12_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwides12_tail2 wides12_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwides12_tail3 wides12_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwides12_tail4 wides12_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwides12_tail5 wides12_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xwides12_tail6 wides12_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
vwides12 wides12_out cm 0

* narrow ota with the q 2.8 stack, on the drains of a wide ota whose tail is off
xhost cm cm narrow_out host_mir narrow_drainp narrow_drainn host_tail vdd vss hohtap_ota_wide
xhost_off1 host_tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xhost_off2 host_tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xhost_off3 host_tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xhost_off4 host_tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xhost_off5 host_tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xhost_off6 host_tail vss vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
xnarrow inp cm narrow_drainp narrow_drainn narrow_tail vss hohtap_ota_narrow
xnarrow_cascode1 narrow_tail vtau narrow_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnarrow_cascode2 narrow_tail vtau narrow_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnarrow_cascode3 narrow_tail vtau narrow_bias vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnarrow_qc1 narrow_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.1 l=10 ad=2.06 as=2.06 pd=14.78 ps=14.78
xnarrow_qc2 narrow_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.1 l=10 ad=2.06 as=2.06 pd=14.78 ps=14.78
xnarrow_qa narrow_bias vtau vss vss sky130_fd_pr__nfet_01v8_lvt w=7.17 l=10 ad=2.08 as=2.08 pd=14.92 ps=14.92
vnarrow narrow_out cm 0

.control
set num_threads=1
save i(vwide) i(vwides12) i(vnarrow)
dc vdiff -0.4 0.4 1m

* saturation current over slope at zero input
let iwide = i(vwide)
let iwides12 = i(vwides12)
let inarrow = i(vnarrow)
let gwide = deriv(iwide)
let gwides12 = deriv(iwides12)
let gnarrow = deriv(inarrow)
meas dc gm_wide find gwide at=0
meas dc gm_wide_s12 find gwides12 at=0
meas dc gm_narrow find gnarrow at=0
let isat_wide = (maximum(iwide) - minimum(iwide)) / 2
let isat_wide_s12 = (maximum(iwides12) - minimum(iwides12)) / 2
let isat_narrow = (maximum(inarrow) - minimum(inarrow)) / 2
let range_wide_mv = 1000 * isat_wide / gm_wide
let range_wide_s12_mv = 1000 * isat_wide_s12 / gm_wide_s12
let range_narrow_mv = 1000 * isat_narrow / gm_narrow
* the smaller of the two wide amplifiers' ratios
let ratio = range_wide_mv / range_narrow_mv
if range_wide_s12_mv < range_wide_mv
  let ratio = range_wide_s12_mv / range_narrow_mv
end
print range_wide_mv range_wide_s12_mv range_narrow_mv ratio
.endc
.end
