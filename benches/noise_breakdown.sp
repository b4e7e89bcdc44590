hohtap noise breakdown: each device's share of the output noise at the last tap

.include ../cells/hohtap_cascade.spice
.include ../cells/hohtap_section_s12.spice
.include ../cells/hohtap_section_s34.spice
.include ../cells/hohtap_section_s58.spice
.include fixture.sp

.param qlevel=0
.param vdd0={vdd}

vsig vsig 0 dc {vcm} ac 1

* klu breaks .noise, so the sparse solver is forced
.options sparse
.control
set num_threads=1
noise v(vtap8) vsig dec 50 100 10k 1



setplot noise2
print all > breakdown.txt
.endc
.end
