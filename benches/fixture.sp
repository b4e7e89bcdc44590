* hohtap interface: supply, reference, q mode, input drive and tap loads
* each bench defines vsig (the source behind the 10 kOhm, against vss), qlevel (the host's q-mode
* level as a fraction of vdd over the host's ground, 0 for q 2.8 and 1 for q 3.5) and vdd0 (the
* supply at t = 0); ramp, the supply's rise time, is 100 us, the host drives the qmode pin
* (qopen 0), and the host's ground sits on hohtap's vss, unless a row sets them

* interface settings, one value for every corner and sample
.param vcm=1.14
.param iref0=5n
.param iref_err=0

.param ramp=100u
.param qopen=0
.param ground_dc=0
.param ground_ripple=0

* supply and ground, ramped from vdd0 over ramp in a transient
vsupply vdd 0 dc {vdd} pwl(0 {vdd0} {ramp} {vdd})
vground vss 0 0

* ptat reference current from the host, drawn from vdd
* a host's source gives nothing while vdd is down and none once the pin comes within 0.2 v of vdd
bref vdd ibias i = {iref0} * (1 + {iref_err}) * (temper + 273.15) / 300.15 * (1 - exp(-max(v(vdd, ibias) - 0.2, 0) / 25m))

* the host's ground against hohtap's vss, a dc offset and a 1 mhz ripple
* it returns the input source and the q mode level; the host's reference current comes from vdd
* a transient takes a sin source's own offset and not its dc value, so the offset is given twice
vhost host 0 dc {ground_dc} sin({ground_dc} {ground_ripple / 2} 1meg)
vreturn source vsig dc {ground_dc} sin({ground_dc} {ground_ripple / 2} 1meg)

* q mode, a cmos level from the host's own 1.8 v logic through its 1 kohm driver
* qopen = 1 disconnects the driver and leaves 100 gohm of leakage from the pin to vdd
bqmode qdrive host v = {qlevel} * v(vdd)
rqmode qdrive qmode {qopen ? 1e16 : 1k}
rleak qmode vdd {qopen ? 100g : 1e16}

* ngspice reaches an open pin's operating point by ramping the sources, and on the way the pin floats
* high until the bias starts, then swaps every section's q switches at once, which fails to converge;
* this conductance holds the open pin low below 99% of the supply, and is zero at the full supply and
* after t = 0, where the pull-down alone sets the pin
bhold qmode vss i = {qopen} * (time > 0 ? 0 : 1) * 1u * v(qmode) * max(0, 0.99 - v(vdd) / {vdd})

* operating point
* on a few mismatch samples at ff_hot, gmin and source stepping both fail, and ngspice's fallback, a
* transient of 10 us, stops with the bias line half started (vtau1 0.49 v, vtau8 0.05 v); the bias
* block's loops settle in a few milliseconds, so the fallback runs 20 ms, which lands within a
* nanovolt of the point that 60 ms reaches; runs whose operating point converges never reach it
.control
optran 1 1 1 10u 20m 0
.endc

* input through the source's 10 kOhm
rsig source vin 10k

xdut vin qmode ibias vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 vtap8
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 vdd vss hohtap_cascade

* tap probes
cprobe1 vtap1 vss 10f
cprobe2 vtap2 vss 10f
cprobe3 vtap3 vss 10f
cprobe4 vtap4 vss 10f
cprobe5 vtap5 vss 10f
cprobe6 vtap6 vss 10f
cprobe7 vtap7 vss 10f
cprobe8 vtap8 vss 10f

* tap loads: the next stage's diode, each behind a 0 V ammeter
vamp1 iout1 load1 0
vamp2 iout2 load2 0
vamp3 iout3 load3 0
vamp4 iout4 load4 0
vamp5 iout5 load5 0
vamp6 iout6 load6 0
vamp7 iout7 load7 0
vamp8 iout8 load8 0
xload1 load1 load1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 load2 load2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 load3 load3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 load4 load4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload5 load5 load5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload6 load6 load6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload7 load7 load7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload8 load8 load8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
