v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=hold}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vdac}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vf}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {devices/pfet.sym} 0 -200 0 0 {name=Ninvert_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -230 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=hold}
C {lab_pin.sym} 20 -170 2 0 {name=l8 lab=release}
C {lab_pin.sym} 20 -200 2 0 {name=l9 lab=vdd}
T {1 fin: static control} 75 -210 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -80 0 0 {name=Ninvert_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -110 2 0 {name=l10 lab=release}
C {lab_pin.sym} -20 -80 0 0 {name=l11 lab=hold}
C {lab_pin.sym} 20 -50 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 -80 2 0 {name=l13 lab=vss}
T {1 fin: static control} 75 -90 0 0 0.15 0.15 {}
C {devices/nfet.sym} 400 -80 0 0 {name=Npass_n model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 420 -110 2 0 {name=l14 lab=vf}
C {lab_pin.sym} 380 -80 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 420 -50 2 0 {name=l16 lab=vdac}
C {lab_pin.sym} 420 -80 2 0 {name=l17 lab=vss}
T {rvt 40n: low leakage open} 475 -90 0 0 0.15 0.15 {}
C {devices/pfet.sym} 400 -200 0 0 {name=Npass_p model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 420 -230 2 0 {name=l18 lab=vdac}
C {lab_pin.sym} 380 -200 0 0 {name=l19 lab=release}
C {lab_pin.sym} 420 -170 2 0 {name=l20 lab=vf}
C {lab_pin.sym} 420 -200 2 0 {name=l21 lab=vdd}
T {rvt 40n: low leakage open} 475 -210 0 0 0.15 0.15 {}
