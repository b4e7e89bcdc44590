v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {hohtap_cascade.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -160 -40 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -160 0 0 0 {name=l2 sig_type=std_logic lab=qmode}
C {devices/lab_pin.sym} -160 40 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 160 -170 0 1 {name=l4 sig_type=std_logic lab=vtap1}
C {devices/lab_pin.sym} 160 30 0 1 {name=l5 sig_type=std_logic lab=iout1}
C {devices/lab_pin.sym} 160 -150 0 1 {name=l6 sig_type=std_logic lab=vtap2}
C {devices/lab_pin.sym} 160 50 0 1 {name=l7 sig_type=std_logic lab=iout2}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l8 sig_type=std_logic lab=vtap3}
C {devices/lab_pin.sym} 160 70 0 1 {name=l9 sig_type=std_logic lab=iout3}
C {devices/lab_pin.sym} 160 -110 0 1 {name=l10 sig_type=std_logic lab=vtap4}
C {devices/lab_pin.sym} 160 90 0 1 {name=l11 sig_type=std_logic lab=iout4}
C {devices/lab_pin.sym} 160 -90 0 1 {name=l12 sig_type=std_logic lab=vtap5}
C {devices/lab_pin.sym} 160 110 0 1 {name=l13 sig_type=std_logic lab=iout5}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l14 sig_type=std_logic lab=vtap6}
C {devices/lab_pin.sym} 160 130 0 1 {name=l15 sig_type=std_logic lab=iout6}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l16 sig_type=std_logic lab=vtap7}
C {devices/lab_pin.sym} 160 150 0 1 {name=l17 sig_type=std_logic lab=iout7}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l18 sig_type=std_logic lab=vtap8}
C {devices/lab_pin.sym} 160 170 0 1 {name=l19 sig_type=std_logic lab=iout8}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 220 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -700 -300 0 0 {name=vsupply value=1.8}
C {devices/lab_pin.sym} -700 -330 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -700 -270 0 0 {name=l23 lab=0}
C {devices/vsource.sym} -560 -300 0 0 {name=vground value=0}
C {devices/lab_pin.sym} -560 -330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/gnd.sym} -560 -270 0 0 {name=l25 lab=0}
C {devices/bsource.sym} -700 -100 0 0 {name=bref VAR=I FUNC="'5n*(temper+273.15)/300.15*(1-exp(-max(v(vdd,ref)-0.2,0)/25m))'"}
C {devices/lab_pin.sym} -700 -130 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -70 0 0 {name=l27 sig_type=std_logic lab=ref}
C {devices/ammeter.sym} -700 20 0 0 {name=vref savecurrent=false}
C {devices/lab_pin.sym} -700 -10 0 0 {name=l28 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -700 50 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} -560 160 0 0 {name=vsig value="dc 1.14 ac 1"}
C {devices/lab_pin.sym} -560 130 0 0 {name=l30 sig_type=std_logic lab=source}
C {devices/gnd.sym} -560 190 0 0 {name=l31 lab=0}
C {devices/res.sym} -440 160 0 0 {name=rsig value=10k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -440 130 0 0 {name=l32 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -440 190 0 0 {name=l33 sig_type=std_logic lab=vin}
C {devices/res.sym} -320 160 0 0 {name=rqmode value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -320 130 0 0 {name=l34 sig_type=std_logic lab=qmode}
C {devices/lab_pin.sym} -320 190 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/ammeter.sym} 400 -140 0 0 {name=vamp1 savecurrent=false}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l36 sig_type=std_logic lab=iout1}
C {devices/lab_pin.sym} 400 -110 0 0 {name=l37 sig_type=std_logic lab=load1}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=load1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l38 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 360 0 0 0 {name=l39 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 0 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/ammeter.sym} 540 -140 0 0 {name=vamp2 savecurrent=false}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l42 sig_type=std_logic lab=iout2}
C {devices/lab_pin.sym} 540 -110 0 0 {name=l43 sig_type=std_logic lab=load2}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=load2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l44 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l45 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 540 30 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/ammeter.sym} 680 -140 0 0 {name=vamp3 savecurrent=false}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l48 sig_type=std_logic lab=iout3}
C {devices/lab_pin.sym} 680 -110 0 0 {name=l49 sig_type=std_logic lab=load3}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=load3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l50 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 640 0 0 0 {name=l51 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 680 30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/ammeter.sym} 820 -140 0 0 {name=vamp4 savecurrent=false}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l54 sig_type=std_logic lab=iout4}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l55 sig_type=std_logic lab=load4}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=load4 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l56 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 780 0 0 0 {name=l57 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 820 30 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/ammeter.sym} 960 -140 0 0 {name=vamp5 savecurrent=false}
C {devices/lab_pin.sym} 960 -170 0 0 {name=l60 sig_type=std_logic lab=iout5}
C {devices/lab_pin.sym} 960 -110 0 0 {name=l61 sig_type=std_logic lab=load5}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=load5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l62 sig_type=std_logic lab=load5}
C {devices/lab_pin.sym} 920 0 0 0 {name=l63 sig_type=std_logic lab=load5}
C {devices/lab_pin.sym} 960 30 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/ammeter.sym} 1100 -140 0 0 {name=vamp6 savecurrent=false}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l66 sig_type=std_logic lab=iout6}
C {devices/lab_pin.sym} 1100 -110 0 0 {name=l67 sig_type=std_logic lab=load6}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=load6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l68 sig_type=std_logic lab=load6}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l69 sig_type=std_logic lab=load6}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/ammeter.sym} 1240 -140 0 0 {name=vamp7 savecurrent=false}
C {devices/lab_pin.sym} 1240 -170 0 0 {name=l72 sig_type=std_logic lab=iout7}
C {devices/lab_pin.sym} 1240 -110 0 0 {name=l73 sig_type=std_logic lab=load7}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=load7 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l74 sig_type=std_logic lab=load7}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l75 sig_type=std_logic lab=load7}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/ammeter.sym} 1380 -140 0 0 {name=vamp8 savecurrent=false}
C {devices/lab_pin.sym} 1380 -170 0 0 {name=l78 sig_type=std_logic lab=iout8}
C {devices/lab_pin.sym} 1380 -110 0 0 {name=l79 sig_type=std_logic lab=load8}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=load8 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l80 sig_type=std_logic lab=load8}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l81 sig_type=std_logic lab=load8}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -720 300 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value=".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_cascade.spice
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_bias.spice
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_qmode.spice
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_section_s12.spice
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_section_s34.spice
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_section_s58.spice
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_ota_wide_s12.spice
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_ota_wide.spice
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_ota_narrow.spice
.include [file normalize [xschem get current_dirname]/../cells]/hohtap_tap.spice
"}
C {devices/code_shown.sym} 0 300 0 0 {name=control only_toplevel=true
value="
.control
set num_threads=1
* the bias loops settle in milliseconds, so a fallback transient for the operating point runs 20 ms
optran 1 1 1 10u 20m 0
op
let ibias_drop = v(vdd) - v(ibias)
let ibias_current = i(vref)
let supply_current = -i(vsupply)
print ibias_drop ibias_current supply_current
print v(vtap1) v(vtap2) v(vtap3) v(vtap4) v(vtap5) v(vtap6) v(vtap7) v(vtap8)
print i(vamp1) i(vamp2) i(vamp3) i(vamp4) i(vamp5) i(vamp6) i(vamp7) i(vamp8)
ac lin 8 500 4k
meas ac tap1_500 find vm(vtap1) at=500
meas ac tap8_500 find vm(vtap8) at=500
meas ac tap1_4k find vm(vtap1) at=4k
meas ac tap8_4k find vm(vtap8) at=4k
.endc
"}
