v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -20 {}
B 5 97.5 -2.5 102.5 2.5 {name=iref dir=inout}
L 4 80 0 100 0 {}
T {iref} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sleep dir=in}
L 4 -100 -20 -80 -20 {}
T {sleep} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 4 -100 0 -80 0 {}
T {pd} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ib_cp dir=out}
L 4 80 20 100 20 {}
T {ib_cp} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ib_buf dir=out}
L 4 80 40 100 40 {}
T {ib_buf} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ib_cmp1 dir=out}
L 4 80 60 100 60 {}
T {ib_cmp1} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=ib_cmp2 dir=out}
L 4 80 80 100 80 {}
T {ib_cmp2} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=ib_dac dir=out}
L 4 80 100 100 100 {}
T {ib_dac} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=ib_vco dir=out}
L 4 80 120 100 120 {}
T {ib_vco} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=ib_cml dir=out}
L 4 80 140 100 140 {}
T {ib_cml} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vdd dir=inout}
L 4 80 160 100 160 {}
T {vdd} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=vss dir=inout}
L 4 80 180 100 180 {}
T {vss} 75 174 0 1 0.2 0.2 {}
T {bias} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 205 0 0 0.2 0.2 {}
