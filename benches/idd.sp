hohtap idd: idle supply current from the operating point

.include ../cells/hohtap_cascade.spice
.include ../cells/hohtap_section_s12.spice
.include ../cells/hohtap_section_s34.spice
.include ../cells/hohtap_section_s58.spice
.include fixture.sp

.param qlevel=0
.param vdd0={vdd}

vsig vsig 0 dc {vcm}

* a failed operating point silently falls back to a transient one, which can leave the bias block
* part way through its start-up, so the drift between the two halves of the record is printed too
.options klu
.tran 10u 2m 0 20u
.save i(vsupply)
.meas tran idd_early_na avg par('-1e9*i(vsupply)') from=0 to=1m
.meas tran idd_na avg par('-1e9*i(vsupply)') from=1m to=2m
.meas tran idd_drift_na param='abs(idd_na - idd_early_na)'
.end
