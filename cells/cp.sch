v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=up}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=upb}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=dn}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=dnb}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=icp0}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=icp1}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=pd}
C {iopin.sym} -500 -90 0 0 {name=p8 lab=ib}
C {iopin.sym} -500 -60 0 0 {name=p9 lab=vf}
C {iopin.sym} -500 -30 0 0 {name=p10 lab=dump}
C {iopin.sym} -500 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -500 30 0 0 {name=p12 lab=vss}
T {CURRENT SELECT} -40 -560 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 300 0 0 {name=Nbias_diode model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {16 fins: 10 uA from bias} -40 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 300 0 0 {name=Nleg_base model=nmos_lvt l=40n nfin=9}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=source_gate}
C {lab_pin.sym} 320 330 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
T {9 fins: 6.25 uA with DIBL} 260 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 300 0 0 {name=Nleg_icp0 model=nmos_lvt l=40n nfin=9}
C {lab_pin.sym} 620 270 0 1 {name=l9 lab=select_icp0}
C {lab_pin.sym} 620 330 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 620 300 0 1 {name=l12 lab=vss}
T {9 fins: 6.25 uA with DIBL} 560 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 300 0 0 {name=Nleg_icp1 model=nmos_lvt l=40n nfin=18}
C {lab_pin.sym} 920 270 0 1 {name=l13 lab=select_icp1}
C {lab_pin.sym} 920 330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 920 300 0 1 {name=l16 lab=vss}
T {18 fins: 12.5 uA with DIBL} 860 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 100 0 0 {name=Nselect_icp0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 70 0 1 {name=l17 lab=source_gate}
C {lab_pin.sym} 620 130 0 1 {name=l18 lab=select_icp0}
C {lab_pin.sym} 580 100 0 0 {name=l19 lab=icp0}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=vss}
T {drain switch, no degeneration} 560 142 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 100 0 0 {name=Nselect_icp1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 70 0 1 {name=l21 lab=source_gate}
C {lab_pin.sym} 920 130 0 1 {name=l22 lab=select_icp1}
C {lab_pin.sym} 880 100 0 0 {name=l23 lab=icp1}
C {lab_pin.sym} 920 100 0 1 {name=l24 lab=vss}
T {drain switch, no degeneration} 860 142 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1200 -400 0 0 {name=Nsource_diode model=pmos_lvt l=40n nfin=128}
C {lab_pin.sym} 1220 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l26 lab=diode_drain}
C {lab_pin.sym} 1180 -400 0 0 {name=l27 lab=source_gate}
C {lab_pin.sym} 1220 -400 0 1 {name=l28 lab=vdd}
T {Icp/2 reference} 1160 -358 0 0 0.15 0.15 {}
C {res.sym} 1220 -200 0 0 {name=Rsource_diode value=\{2k*res_scale\}}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 lab=diode_drain}
C {lab_pin.sym} 1220 -170 0 1 {name=l30 lab=source_gate}
T {diode at mid-range Vsd} 1240 -160 0 0 0.15 0.15 {}
T {PUMP} 1460 -560 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1500 -400 0 0 {name=Nup_source model=pmos_lvt l=40n nfin=256}
C {lab_pin.sym} 1520 -430 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1520 -370 0 1 {name=l32 lab=up_drain}
C {lab_pin.sym} 1480 -400 0 0 {name=l33 lab=source_gate}
C {lab_pin.sym} 1520 -400 0 1 {name=l34 lab=vdd}
T {256 fins: matching, compliance} 1460 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1500 -150 0 0 {name=Nup_to_vf model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1520 -180 0 1 {name=l35 lab=up_drain}
C {lab_pin.sym} 1520 -120 0 1 {name=l36 lab=vf}
C {lab_pin.sym} 1480 -150 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 1520 -150 0 1 {name=l38 lab=vdd}
T {32 fins: 25 mV at 50 uA} 1460 -108 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1800 -150 0 0 {name=Nup_to_dump model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1820 -180 0 1 {name=l39 lab=up_drain}
C {lab_pin.sym} 1820 -120 0 1 {name=l40 lab=dump}
C {lab_pin.sym} 1780 -150 0 0 {name=l41 lab=up}
C {lab_pin.sym} 1820 -150 0 1 {name=l42 lab=vdd}
T {matches Nup_to_vf} 1760 -108 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1500 100 0 0 {name=Ndown_from_vf model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 70 0 1 {name=l43 lab=vf}
C {lab_pin.sym} 1520 130 0 1 {name=l44 lab=down_drain}
C {lab_pin.sym} 1480 100 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 1520 100 0 1 {name=l46 lab=vss}
T {16 fins: saturates near 0.42 V} 1460 142 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1800 100 0 0 {name=Ndown_from_dump model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1820 70 0 1 {name=l47 lab=dump}
C {lab_pin.sym} 1820 130 0 1 {name=l48 lab=down_drain}
C {lab_pin.sym} 1780 100 0 0 {name=l49 lab=dnb}
C {lab_pin.sym} 1820 100 0 1 {name=l50 lab=vss}
T {matches Ndown_from_vf} 1760 142 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1500 300 0 0 {name=Ndown_sink model=nmos_lvt l=40n nfin=256}
C {lab_pin.sym} 1520 270 0 1 {name=l51 lab=down_drain}
C {lab_pin.sym} 1520 330 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=sink_gate}
C {lab_pin.sym} 1520 300 0 1 {name=l54 lab=vss}
T {256 fins: matching, compliance} 1460 342 0 0 0.15 0.15 {}
C {capa.sym} 2000 150 0 0 {name=Cdump value=\{10f*cap_scale\}}
C {lab_pin.sym} 2000 120 0 1 {name=l55 lab=dump}
C {lab_pin.sym} 2000 180 0 1 {name=l56 lab=vss}
T {absorbs one-sided pulses} 2020 190 0 0 0.15 0.15 {}
T {REPLICA} 2160 -560 0 0 0.3 0.3 {}
C {devices/pfet.sym} 2200 -400 0 0 {name=Nreplica_source model=pmos_lvt l=40n nfin=256}
C {lab_pin.sym} 2220 -430 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2220 -370 0 1 {name=l58 lab=replica_up}
C {lab_pin.sym} 2180 -400 0 0 {name=l59 lab=source_gate}
C {lab_pin.sym} 2220 -400 0 1 {name=l60 lab=vdd}
T {same as Nup_source} 2160 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2200 -150 0 0 {name=Nreplica_up_switch model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2220 -180 0 1 {name=l61 lab=replica_up}
C {lab_pin.sym} 2220 -120 0 1 {name=l62 lab=replica}
C {lab_pin.sym} 2180 -150 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2220 -150 0 1 {name=l64 lab=vdd}
T {same as Nup_to_vf} 2160 -108 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2200 100 0 0 {name=Nreplica_down_switch model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2220 70 0 1 {name=l65 lab=replica}
C {lab_pin.sym} 2220 130 0 1 {name=l66 lab=replica_down}
C {lab_pin.sym} 2180 100 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2220 100 0 1 {name=l68 lab=vss}
T {same as Ndown_from_vf} 2160 142 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2200 300 0 0 {name=Nreplica_sink model=nmos_lvt l=40n nfin=256}
C {lab_pin.sym} 2220 270 0 1 {name=l69 lab=replica_down}
C {lab_pin.sym} 2220 330 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2180 300 0 0 {name=l71 lab=sink_gate}
C {lab_pin.sym} 2220 300 0 1 {name=l72 lab=vss}
T {same as Ndown_sink} 2160 342 0 0 0.15 0.15 {}
T {SERVO} 2460 -560 0 0 0.3 0.3 {}
C {devices/pfet.sym} 2500 -400 0 0 {name=Nservo_tail model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2520 -430 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2520 -370 0 1 {name=l74 lab=servo_tail}
C {lab_pin.sym} 2480 -400 0 0 {name=l75 lab=source_gate}
C {lab_pin.sym} 2520 -400 0 1 {name=l76 lab=vdd}
T {Icp/16 tail} 2460 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2500 -150 0 0 {name=Nservo_replica model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2520 -180 0 1 {name=l77 lab=servo_tail}
C {lab_pin.sym} 2520 -120 0 1 {name=l78 lab=servo_mirror}
C {lab_pin.sym} 2480 -150 0 0 {name=l79 lab=replica_down}
C {lab_pin.sym} 2520 -150 0 1 {name=l80 lab=vdd}
T {slvt: inputs down to 0.12 V} 2460 -108 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2800 -150 0 0 {name=Nservo_pump model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 2820 -180 0 1 {name=l81 lab=servo_tail}
C {lab_pin.sym} 2820 -120 0 1 {name=l82 lab=sink_gate}
C {lab_pin.sym} 2780 -150 0 0 {name=l83 lab=down_drain}
C {lab_pin.sym} 2820 -150 0 1 {name=l84 lab=vdd}
T {matches Nservo_replica} 2760 -108 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2500 300 0 0 {name=Nservo_mirror model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2520 270 0 1 {name=l85 lab=servo_mirror}
C {lab_pin.sym} 2520 330 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2480 300 0 0 {name=l87 lab=servo_mirror}
C {lab_pin.sym} 2520 300 0 1 {name=l88 lab=vss}
T {rests at the sink density} 2460 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2800 300 0 0 {name=Nservo_output model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2820 270 0 1 {name=l89 lab=sink_gate}
C {lab_pin.sym} 2820 330 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2780 300 0 0 {name=l91 lab=servo_mirror}
C {lab_pin.sym} 2820 300 0 1 {name=l92 lab=vss}
T {matches Nservo_mirror} 2760 342 0 0 0.15 0.15 {}
C {capa.sym} 3000 150 0 0 {name=Ccompensation value=\{500f*cap_scale\}}
C {lab_pin.sym} 3000 120 0 1 {name=l93 lab=sink_gate}
C {lab_pin.sym} 3000 180 0 1 {name=l94 lab=vss}
T {dominant servo pole} 3020 190 0 0 0.15 0.15 {}
T {POWER DOWN} -40 460 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 600 0 0 {name=Nshutoff_bias model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l95 lab=ib}
C {lab_pin.sym} 20 630 0 1 {name=l96 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l97 lab=pd}
C {lab_pin.sym} 20 600 0 1 {name=l98 lab=vss}
T {1 fin: stops every leg} -40 642 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 600 0 0 {name=Npreset_sink model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 570 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l100 lab=sink_gate}
C {lab_pin.sym} 280 600 0 0 {name=l101 lab=pd}
C {lab_pin.sym} 320 600 0 1 {name=l102 lab=vss}
T {starts with DN too strong} 260 642 0 0 0.15 0.15 {}
