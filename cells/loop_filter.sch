v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vf}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=vss}
C {res.sym} 0 0 0 0 {name=Rzero value=\{5.4k*res_scale\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vf}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=zero}
T {zero at 0.82 MHz} 20 40 0 0 0.15 0.15 {}
C {capa.sym} 0 200 0 0 {name=Cintegral value=\{36p*cap_scale\}}
C {lab_pin.sym} 0 170 0 1 {name=l3 lab=zero}
C {lab_pin.sym} 0 230 0 1 {name=l4 lab=vss}
T {integrating capacitor} 20 240 0 0 0.15 0.15 {}
C {capa.sym} 300 100 0 0 {name=Cripple value=\{0.37p*cap_scale\}}
C {lab_pin.sym} 300 70 0 1 {name=l5 lab=vf}
C {lab_pin.sym} 300 130 0 1 {name=l6 lab=vss}
T {R times C2 near 2 ns} 320 140 0 0 0.15 0.15 {}
