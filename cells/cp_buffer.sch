v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {opin.sym} -500 -270 0 0 {name=p2 lab=out}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=pd}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=ib}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=vss}
T {BIAS} -40 -560 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 300 0 0 {name=Nbias_diode model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {4 fins: 10 uA from bias} -40 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 300 0 0 {name=Nbias_leg model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=bias_p}
C {lab_pin.sym} 320 330 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
T {10 uA to the p diode} 260 342 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 -400 0 0 {name=Nbias_p_diode model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 320 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l10 lab=bias_p}
C {lab_pin.sym} 280 -400 0 0 {name=l11 lab=bias_p}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=vdd}
T {half of Ntail_p} 260 -358 0 0 0.15 0.15 {}
T {N INPUT HALF} 560 -560 0 0 0.3 0.3 {}
C {devices/nfet.sym} 600 300 0 0 {name=Ntail_n model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 270 0 1 {name=l13 lab=tail_n}
C {lab_pin.sym} 620 330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 620 300 0 1 {name=l16 lab=vss}
T {20 uA tail} 560 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 100 0 0 {name=Ninput_n_plus model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 620 70 0 1 {name=l17 lab=mirror_p}
C {lab_pin.sym} 620 130 0 1 {name=l18 lab=tail_n}
C {lab_pin.sym} 580 100 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=vss}
T {slvt 32 fins: works from 0.28 V} 560 142 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 100 0 0 {name=Ninput_n_minus model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 920 70 0 1 {name=l21 lab=out}
C {lab_pin.sym} 920 130 0 1 {name=l22 lab=tail_n}
C {lab_pin.sym} 880 100 0 0 {name=l23 lab=out}
C {lab_pin.sym} 920 100 0 1 {name=l24 lab=vss}
T {matches Ninput_n_plus} 860 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 -400 0 0 {name=Nload_p_diode model=pmos_slvt l=40n nfin=64}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l26 lab=mirror_p}
C {lab_pin.sym} 580 -400 0 0 {name=l27 lab=mirror_p}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=vdd}
T {slvt 64 fins: low Vsg} 560 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 -400 0 0 {name=Nload_p_out model=pmos_slvt l=40n nfin=64}
C {lab_pin.sym} 920 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l30 lab=out}
C {lab_pin.sym} 880 -400 0 0 {name=l31 lab=mirror_p}
C {lab_pin.sym} 920 -400 0 1 {name=l32 lab=vdd}
T {follows out to 0.55 V} 860 -358 0 0 0.15 0.15 {}
T {P INPUT HALF} 1160 -560 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1200 -400 0 0 {name=Ntail_p model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l34 lab=tail_p}
C {lab_pin.sym} 1180 -400 0 0 {name=l35 lab=bias_p}
C {lab_pin.sym} 1220 -400 0 1 {name=l36 lab=vdd}
T {20 uA tail} 1160 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1200 -150 0 0 {name=Ninput_p_plus model=pmos_slvt l=40n nfin=32}
C {lab_pin.sym} 1220 -180 0 1 {name=l37 lab=tail_p}
C {lab_pin.sym} 1220 -120 0 1 {name=l38 lab=mirror_n}
C {lab_pin.sym} 1180 -150 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 1220 -150 0 1 {name=l40 lab=vdd}
T {slvt 32 fins: works up to 0.42 V} 1160 -108 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1500 -150 0 0 {name=Ninput_p_minus model=pmos_slvt l=40n nfin=32}
C {lab_pin.sym} 1520 -180 0 1 {name=l41 lab=tail_p}
C {lab_pin.sym} 1520 -120 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1480 -150 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1520 -150 0 1 {name=l44 lab=vdd}
T {matches Ninput_p_plus} 1460 -108 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1200 300 0 0 {name=Nload_n_diode model=nmos_slvt l=40n nfin=64}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=mirror_n}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=mirror_n}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vss}
T {slvt 64 fins: low Vgs} 1160 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1500 300 0 0 {name=Nload_n_out model=nmos_slvt l=40n nfin=64}
C {lab_pin.sym} 1520 270 0 1 {name=l49 lab=out}
C {lab_pin.sym} 1520 330 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l51 lab=mirror_n}
C {lab_pin.sym} 1520 300 0 1 {name=l52 lab=vss}
T {follows out to 0.15 V} 1460 342 0 0 0.15 0.15 {}
T {POWER DOWN} -40 460 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 600 0 0 {name=Nshutoff_bias model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=ib}
C {lab_pin.sym} 20 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l55 lab=pd}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=vss}
T {1 fin: stops both tails} -40 642 0 0 0.15 0.15 {}
