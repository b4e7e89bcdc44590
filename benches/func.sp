hohtap func: selectivity of the tap currents at 1.41 kHz

.include ../cells/hohtap_cascade.spice
.include ../cells/hohtap_section_s12.spice
.include ../cells/hohtap_section_s34.spice
.include ../cells/hohtap_section_s58.spice
.include fixture.sp

.param qlevel=0
.param vdd0={vdd}
.param ftone=1.41k

* 20 mVpp tone
vsig vsig 0 dc {vcm} sin({vcm} 10m {ftone})

.include selectivity.sp
.end
