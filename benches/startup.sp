hohtap startup: selectivity of the tap currents after power-up from a dead supply

.include ../cells/hohtap_cascade.spice
.include ../cells/hohtap_section_s12.spice
.include ../cells/hohtap_section_s34.spice
.include ../cells/hohtap_section_s58.spice
.include fixture.sp

.param qlevel=0
.param vdd0=0
.param ftone=1.41k

* 20 mVpp tone from the start, supply from 0 v over ramp
vsig vsig 0 dc {vcm} sin({vcm} 10m {ftone})

.include selectivity.sp
.end
