v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rownext dir=in}
L 4 -80 0 -60 0 {}
T {rownext} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=row dir=in}
L 4 -80 20 -60 20 {}
T {row} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=col dir=in}
L 4 -80 40 -60 40 {}
T {col} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bias dir=in}
L 4 -80 60 -60 60 {}
T {bias} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=cascode dir=in}
L 4 -80 80 -60 80 {}
T {cascode} -55 74 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 60 20 80 20 {}
T {vdd} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
T {dac_unary} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 105 0 0 0.2 0.2 {}
