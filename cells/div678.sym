v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=clk dir=in}
L 4 -80 -30 -60 -30 {}
T {clk} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rst dir=in}
L 4 -80 -10 -60 -10 {}
T {rst} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=sel0 dir=in}
L 4 -80 10 -60 10 {}
T {sel0} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=sel1 dir=in}
L 4 -80 30 -60 30 {}
T {sel1} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=out}
L 4 60 -30 80 -30 {}
T {out} 55 -36 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 5 -48 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 5 36 0 0 0.2 0.2 {}
T {@symname} -55 54 0 0 0.2 0.2 {}
T {@name} 25 54 0 0 0.2 0.2 {}
