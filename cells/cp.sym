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
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
L 4 -100 0 -80 0 {}
T {up} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=upb dir=in}
L 4 -100 20 -80 20 {}
T {upb} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dn dir=in}
L 4 -100 40 -80 40 {}
T {dn} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dnb dir=in}
L 4 -100 60 -80 60 {}
T {dnb} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=icp0 dir=in}
L 4 -100 80 -80 80 {}
T {icp0} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=icp1 dir=in}
L 4 -100 100 -80 100 {}
T {icp1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=pd dir=in}
L 4 -100 120 -80 120 {}
T {pd} -75 114 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib dir=inout}
L 4 80 0 100 0 {}
T {ib} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vf dir=inout}
L 4 80 20 100 20 {}
T {vf} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=dump dir=inout}
L 4 80 40 100 40 {}
T {dump} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 4 80 60 100 60 {}
T {vdd} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 80 80 100 80 {}
T {vss} 75 74 0 1 0.2 0.2 {}
T {cp} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 145 0 0 0.2 0.2 {}
