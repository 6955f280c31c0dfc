v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 0 100 0 120 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 40 100 40 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=az_en dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=pd dir=in}
B 5 37.5 117.5 42.5 122.5 {name=ib dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {inp} -75 -87 0 0 0.2 0.2 {}
T {inn} -75 -47 0 0 0.2 0.2 {}
T {clk} -75 -7 0 0 0.2 0.2 {}
T {az_en} -75 33 0 0 0.2 0.2 {}
T {pd} -75 73 0 0 0.2 0.2 {}
T {ib} 35 80 0 0 0.2 0.2 {}
T {q} 65 -7 0 0 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -15 80 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
