v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=clk dir=in}
L 4 -80 -10 -60 -10 {}
T {clk} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=rst dir=in}
L 4 -80 10 -60 10 {}
T {rst} -55 4 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out dir=out}
L 4 60 -10 80 -10 {}
T {out} 55 -16 0 1 0.2 0.2 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 -50 0 -30 {}
T {vdd} 5 -28 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 30 0 50 {}
T {vss} 5 16 0 0 0.2 0.2 {}
T {@symname} -55 34 0 0 0.2 0.2 {}
T {@name} 25 34 0 0 0.2 0.2 {}
