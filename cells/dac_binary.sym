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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=lsb0 dir=in}
L 4 -80 0 -60 0 {}
T {lsb0} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=lsb1 dir=in}
L 4 -80 20 -60 20 {}
T {lsb1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=lsb2 dir=in}
L 4 -80 40 -60 40 {}
T {lsb2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=lsb3 dir=in}
L 4 -80 60 -60 60 {}
T {lsb3} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=lsb4 dir=in}
L 4 -80 80 -60 80 {}
T {lsb4} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ib dir=in}
L 4 -80 100 -60 100 {}
T {ib} -55 94 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=cascode dir=inout}
L 4 60 0 80 0 {}
T {cascode} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=out dir=inout}
L 4 60 20 80 20 {}
T {out} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vdac dir=inout}
L 4 60 40 80 40 {}
T {vdac} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=idac dir=inout}
L 4 60 60 80 60 {}
T {idac} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
L 4 60 80 80 80 {}
T {vdd} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 4 60 100 80 100 {}
T {vss} 55 94 0 1 0.2 0.2 {}
T {dac_binary} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 125 0 0 0.2 0.2 {}
