hohtap supply: tap 8 dc level at both supply ends, and supply ripple at tap 8

.include ../cells/hohtap_cascade.spice
.include ../cells/hohtap_section_s12.spice
.include ../cells/hohtap_section_s34.spice
.include ../cells/hohtap_section_s58.spice
.include fixture.sp

.param qlevel=0
.param vdd0={vdd}

vsig vsig 0 dc {vcm} ac 0

.control
set num_threads=1
save v(vin) v(vtap8) v(vdd)

* small ripple on vdd at the corner's own supply, tap 8 over the band of the noise row
alter @vsupply[acmag] = 1
ac dec 20 100 10k
let ripple8 = abs(v(vtap8))
meas ac ripple8_max_vv max ripple8
meas ac ripple8_100hz_vv find ripple8 at=100

* dc level of tap 8 against the input at both ends of the supply range
alter @vsupply[acmag] = 0
alter vsupply dc = 1.62
op
let offset8_low_mv = 1000 * (v(vtap8) - v(vin))
print offset8_low_mv
alter vsupply dc = 1.98
op
let offset8_high_mv = 1000 * (v(vtap8) - v(vin))
let offset8_shift_mv = abs(offset8_high_mv - op1.offset8_low_mv)
print offset8_high_mv offset8_shift_mv
.endc
.end
