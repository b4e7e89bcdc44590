* hohtap cascade: bias and eight sections
.subckt hohtap_cascade vin qmode ibias vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 vtap8
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 vdd vss

* bias and tilt line
xbias ibias vtau1 vtau2 vtau3 vtau4 vtau5 vtau6 vtau7 vtau8 vdd vss hohtap_bias

* q-mode input, shared by every section
* biased from vtau1, whose current density is eight times vtau8's, so its sinks put an eighth of the
* gate area on the line that vtau8 would; line end 8's settling after power-up depends on its load
xqmode qmode vtau1 qhigh qlow vdd vss hohtap_qmode

* sections, 4 kHz down to 500 Hz, in three drawn variants whose capacitance rises along the cascade
* (noise power at tap 8 falls as each section's c, and a section's current rises as c fn)
xs1 vin vtap1 iout1 vtau1 qhigh qlow vdd vss hohtap_section_s12
xs2 vtap1 vtap2 iout2 vtau2 qhigh qlow vdd vss hohtap_section_s12
xs3 vtap2 vtap3 iout3 vtau3 qhigh qlow vdd vss hohtap_section_s34
xs4 vtap3 vtap4 iout4 vtau4 qhigh qlow vdd vss hohtap_section_s34
xs5 vtap4 vtap5 iout5 vtau5 qhigh qlow vdd vss hohtap_section_s58
xs6 vtap5 vtap6 iout6 vtau6 qhigh qlow vdd vss hohtap_section_s58
xs7 vtap6 vtap7 iout7 vtau7 qhigh qlow vdd vss hohtap_section_s58
xs8 vtap7 vtap8 iout8 vtau8 qhigh qlow vdd vss hohtap_section_s58
.ends hohtap_cascade
