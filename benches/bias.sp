hohtap bias: tilt of the bias block's line ends, each loaded by the section at its position

.include ../cells/hohtap_bias.spice
.include ../cells/hohtap_qmode.spice
.include ../cells/hohtap_section_s12.spice
.include ../cells/hohtap_section_s34.spice
.include ../cells/hohtap_section_s58.spice
.include ../cells/hohtap_ota_wide.spice
.include ../cells/hohtap_ota_wide_s12.spice
.include ../cells/hohtap_ota_narrow.spice
.include ../cells/hohtap_tap.spice

.param vcm=1.14

vsupply vdd 0 {vdd}
vground vss 0 0

* ptat reference from a host's source, which gives nothing once the pin comes within 0.2 v of vdd
bref vdd ibias i = 5n * (temper + 273.15) / 300.15 * (1 - exp(-max(v(vdd, ibias) - 0.2, 0) / 25m))

xbias ibias vtau1 vtau2 vtau3 vtau4 vtau5 vtau6 vtau7 vtau8 vdd vss hohtap_bias

* q-mode input on vtau1, its pin held low by the host's driver
xqmode qmode vtau1 qhigh qlow vdd vss hohtap_qmode
rqmode qmode vss 1k

* the sections on their line ends, in the cascade's order of variants
vsig vsig 0 {vcm}
rsig vsig vin 10k
xs1 vin vtap1 iout1 vtau1 qhigh qlow vdd vss hohtap_section_s12
xs2 vtap1 vtap2 iout2 vtau2 qhigh qlow vdd vss hohtap_section_s12
xs3 vtap2 vtap3 iout3 vtau3 qhigh qlow vdd vss hohtap_section_s34
xs4 vtap3 vtap4 iout4 vtau4 qhigh qlow vdd vss hohtap_section_s34
xs5 vtap4 vtap5 iout5 vtau5 qhigh qlow vdd vss hohtap_section_s58
xs6 vtap5 vtap6 iout6 vtau6 qhigh qlow vdd vss hohtap_section_s58
xs7 vtap6 vtap7 iout7 vtau7 qhigh qlow vdd vss hohtap_section_s58
xs8 vtap7 vtap8 iout8 vtau8 qhigh qlow vdd vss hohtap_section_s58
xload1 iout1 iout1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 iout2 iout2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 iout3 iout3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 iout4 iout4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload5 iout5 iout5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload6 iout6 iout6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload7 iout7 iout7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload8 iout8 iout8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one tau unit under the section's native cascode unit on each line end, its drain near a tail's level
vtail tail vss 0.5
vprobe1 tail probe1 0
xprobe1_cascode probe1 vtau1 unit1 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xprobe1 unit1 vtau1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2
vprobe8 tail probe8 0
xprobe8_cascode probe8 vtau8 unit8 vss sky130_fd_pr__nfet_05v0_nvt w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xprobe8 unit8 vtau8 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.31 l=10 ad=2.12 as=2.12 pd=15.2 ps=15.2

* the block's loops settle in a few milliseconds, so a failed operating point falls back to 20 ms of transient
.control
set num_threads=1
optran 1 1 1 10u 20m 0
op
let itau1_na = 1e9 * i(vprobe1)
let itau8_na = 1e9 * i(vprobe8)
let tilt = i(vprobe1) / i(vprobe8)
print itau1_na itau8_na tilt
.endc
.end
