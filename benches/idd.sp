hohtap idd: idle supply current after power-up

.include ../cells/hohtap_cascade.spice
.include ../cells/hohtap_section.spice
.include fixture.sp

.param qlevel=0
.param vdd0=0

vsig vsig 0 dc {vcm}

* start from a dead supply: it ramps in 100 us, and the mean is taken after 40 ms
.tran 20u 60m 0 50u
.meas tran idd_na avg par('-1e9*i(vsupply)') from=40m to=60m
.end
