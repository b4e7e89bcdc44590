v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -200 140 -200 {}
L 4 140 -200 140 200 {}
L 4 140 200 -140 200 {}
L 4 -140 200 -140 -200 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -240 0 0 0.2 0.2 {hcenter=true}
B 5 -162.5 -42.5 -157.5 -37.5 {name=vin dir=in sim_pinnumber=1}
L 4 -160 -40 -140 -40 {}
T {vin} -135 -44 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=qmode dir=in sim_pinnumber=2}
L 4 -160 0 -140 0 {}
T {qmode} -135 -4 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=ibias dir=in sim_pinnumber=3}
L 4 -160 40 -140 40 {}
T {ibias} -135 36 0 0 0.2 0.2 {}
B 5 157.5 -172.5 162.5 -167.5 {name=vtap1 dir=out sim_pinnumber=4}
L 4 140 -170 160 -170 {}
T {vtap1} 135 -174 0 1 0.2 0.2 {}
B 5 157.5 -152.5 162.5 -147.5 {name=vtap2 dir=out sim_pinnumber=5}
L 4 140 -150 160 -150 {}
T {vtap2} 135 -154 0 1 0.2 0.2 {}
B 5 157.5 -132.5 162.5 -127.5 {name=vtap3 dir=out sim_pinnumber=6}
L 4 140 -130 160 -130 {}
T {vtap3} 135 -134 0 1 0.2 0.2 {}
B 5 157.5 -112.5 162.5 -107.5 {name=vtap4 dir=out sim_pinnumber=7}
L 4 140 -110 160 -110 {}
T {vtap4} 135 -114 0 1 0.2 0.2 {}
B 5 157.5 -92.5 162.5 -87.5 {name=vtap5 dir=out sim_pinnumber=8}
L 4 140 -90 160 -90 {}
T {vtap5} 135 -94 0 1 0.2 0.2 {}
B 5 157.5 -72.5 162.5 -67.5 {name=vtap6 dir=out sim_pinnumber=9}
L 4 140 -70 160 -70 {}
T {vtap6} 135 -74 0 1 0.2 0.2 {}
B 5 157.5 -52.5 162.5 -47.5 {name=vtap7 dir=out sim_pinnumber=10}
L 4 140 -50 160 -50 {}
T {vtap7} 135 -54 0 1 0.2 0.2 {}
B 5 157.5 -32.5 162.5 -27.5 {name=vtap8 dir=out sim_pinnumber=11}
L 4 140 -30 160 -30 {}
T {vtap8} 135 -34 0 1 0.2 0.2 {}
B 5 157.5 27.5 162.5 32.5 {name=iout1 dir=out sim_pinnumber=12}
L 4 140 30 160 30 {}
T {iout1} 135 26 0 1 0.2 0.2 {}
B 5 157.5 47.5 162.5 52.5 {name=iout2 dir=out sim_pinnumber=13}
L 4 140 50 160 50 {}
T {iout2} 135 46 0 1 0.2 0.2 {}
B 5 157.5 67.5 162.5 72.5 {name=iout3 dir=out sim_pinnumber=14}
L 4 140 70 160 70 {}
T {iout3} 135 66 0 1 0.2 0.2 {}
B 5 157.5 87.5 162.5 92.5 {name=iout4 dir=out sim_pinnumber=15}
L 4 140 90 160 90 {}
T {iout4} 135 86 0 1 0.2 0.2 {}
B 5 157.5 107.5 162.5 112.5 {name=iout5 dir=out sim_pinnumber=16}
L 4 140 110 160 110 {}
T {iout5} 135 106 0 1 0.2 0.2 {}
B 5 157.5 127.5 162.5 132.5 {name=iout6 dir=out sim_pinnumber=17}
L 4 140 130 160 130 {}
T {iout6} 135 126 0 1 0.2 0.2 {}
B 5 157.5 147.5 162.5 152.5 {name=iout7 dir=out sim_pinnumber=18}
L 4 140 150 160 150 {}
T {iout7} 135 146 0 1 0.2 0.2 {}
B 5 157.5 167.5 162.5 172.5 {name=iout8 dir=out sim_pinnumber=19}
L 4 140 170 160 170 {}
T {iout8} 135 166 0 1 0.2 0.2 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout sim_pinnumber=20}
L 7 0 -220 0 -200 {}
T {vdd} 5 -198 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout sim_pinnumber=21}
L 7 0 200 0 220 {}
T {vss} 5 182 0 0 0.2 0.2 {}
