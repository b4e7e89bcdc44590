hohtap noise: output noise at the last tap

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
noise v(vtap8) vsig dec 50 100 10k

* output noise density at tap 8, in V/sqrt(Hz)
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.data onoise_spectrum

setplot noise2
let vn_uv = 1e6 * onoise_total
print vn_uv
.endc
.end
