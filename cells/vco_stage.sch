v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=tail_bias}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=load_bias}
C {opin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
T {TAIL} 200 -680 0 0 0.3 0.3 {}
C {devices/pfet.sym} 240 -560 0 0 {name=Ntail model=pmos_lvt l=60n nfin=96}
C {lab_pin.sym} 260 -530 2 0 {name=l1 lab=tail}
C {lab_pin.sym} 220 -560 0 0 {name=l2 lab=tail_bias}
C {lab_pin.sym} 260 -590 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 260 -560 2 0 {name=l4 lab=vdd}
T {8 times the sum diode, 60n} 315 -570 0 0 0.15 0.15 {}
T {DIFFERENTIAL PAIR} 0 -440 0 0 0.3 0.3 {}
C {devices/pfet.sym} 40 -340 0 0 {name=Ninput_p model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 60 -310 2 0 {name=l5 lab=outn}
C {lab_pin.sym} 20 -340 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 60 -370 2 0 {name=l7 lab=tail}
C {lab_pin.sym} 60 -340 2 0 {name=l8 lab=vdd}
T {slvt: full switch at 0.665 V} 115 -350 0 0 0.15 0.15 {}
C {devices/pfet.sym} 440 -340 0 0 {name=Ninput_n model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 460 -310 2 0 {name=l9 lab=outp}
C {lab_pin.sym} 420 -340 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 460 -370 2 0 {name=l11 lab=tail}
C {lab_pin.sym} 460 -340 2 0 {name=l12 lab=vdd}
T {matches Ninput_p} 515 -350 0 0 0.15 0.15 {}
T {SYMMETRIC LOADS} 0 -220 0 0 0.3 0.3 {}
C {devices/nfet.sym} 40 -120 0 0 {name=Nclamp_n model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 60 -150 2 0 {name=l13 lab=outn}
C {lab_pin.sym} 20 -120 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 60 -90 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 60 -120 2 0 {name=l16 lab=vss}
T {diode clamps the top level} 115 -130 0 0 0.15 0.15 {}
C {devices/nfet.sym} 340 -120 0 0 {name=Nload_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 360 -150 2 0 {name=l17 lab=outn}
C {lab_pin.sym} 320 -120 0 0 {name=l18 lab=load_bias}
C {lab_pin.sym} 360 -90 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 360 -120 2 0 {name=l20 lab=vss}
T {replica sets its gate} 415 -130 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 -120 0 0 {name=Nload_p model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 660 -150 2 0 {name=l21 lab=outp}
C {lab_pin.sym} 620 -120 0 0 {name=l22 lab=load_bias}
C {lab_pin.sym} 660 -90 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 660 -120 2 0 {name=l24 lab=vss}
T {replica sets its gate} 715 -130 0 0 0.15 0.15 {}
C {devices/nfet.sym} 940 -120 0 0 {name=Nclamp_p model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 960 -150 2 0 {name=l25 lab=outp}
C {lab_pin.sym} 920 -120 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 960 -90 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 960 -120 2 0 {name=l28 lab=vss}
T {diode clamps the top level} 1015 -130 0 0 0.15 0.15 {}
T {TIMING CAPACITORS} 1240 -220 0 0 0.3 0.3 {}
C {capa.sym} 1260 -120 0 0 {name=Cdelay_n value=\{23f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1260 -150 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1260 -90 0 0 {name=l30 lab=vss}
T {23 fF sets the frequency scale} 1290 -130 0 0 0.15 0.15 {}
C {capa.sym} 1560 -120 0 0 {name=Cdelay_p value=\{23f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1560 -150 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1560 -90 0 0 {name=l32 lab=vss}
T {matches Cdelay_n} 1590 -130 0 0 0.15 0.15 {}
