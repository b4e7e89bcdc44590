hohtap ac35: tap responses at the q 3.5 setting

.include ../cells/hohtap_cascade.spice
.include ../cells/hohtap_section_s12.spice
.include ../cells/hohtap_section_s34.spice
.include ../cells/hohtap_section_s58.spice
.include fixture.sp

.param qlevel=1
.param vdd0={vdd}

vsig vsig 0 dc {vcm} ac 1

.control
save v(vin) v(vtap1) v(vtap2) v(vtap3) v(vtap4) v(vtap5) v(vtap6) v(vtap7) v(vtap8)
ac dec 100 50 20k
set wr_singlescale
set wr_vecnames
wrdata ac.data v(vin) v(vtap1) v(vtap2) v(vtap3) v(vtap4) v(vtap5) v(vtap6) v(vtap7) v(vtap8)
.endc
.end
