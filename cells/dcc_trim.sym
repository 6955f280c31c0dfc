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
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim0 dir=in}
L 4 -80 20 -60 20 {}
T {trim0} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim1 dir=in}
L 4 -80 40 -60 40 {}
T {trim1} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=trim2 dir=in}
L 4 -80 60 -60 60 {}
T {trim2} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=trim3 dir=in}
L 4 -80 80 -60 80 {}
T {trim3} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=trim4 dir=in}
L 4 -80 100 -60 100 {}
T {trim4} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=pd dir=in}
L 4 -80 120 -60 120 {}
T {pd} -55 114 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 60 20 80 20 {}
T {vdd} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
T {dcc_trim} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 145 0 0 0.2 0.2 {}
