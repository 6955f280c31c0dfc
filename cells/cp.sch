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
C {devices/nfet.sym} 0 -400 0 0 {name=Nbias_diode model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {16 fins: 10 uA from bias} -40 -358 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 -400 0 0 {name=Nleg_base model=nmos_lvt l=40n nfin=9}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=source_gate}
C {lab_pin.sym} 320 -370 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 -400 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vss}
T {9 fins: 6.25 uA with DIBL} 260 -358 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 -400 0 0 {name=Nleg_icp0 model=nmos_lvt l=40n nfin=9}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=select_icp0}
C {lab_pin.sym} 620 -370 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 -400 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=vss}
T {9 fins: 6.25 uA with DIBL} 560 -358 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 -400 0 0 {name=Nleg_icp1 model=nmos_lvt l=40n nfin=18}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=select_icp1}
C {lab_pin.sym} 920 -370 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 880 -400 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=vss}
T {18 fins: 12.5 uA with DIBL} 860 -358 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -150 0 0 {name=Nselect_icp0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -180 0 1 {name=l17 lab=source_gate}
C {lab_pin.sym} 20 -120 0 1 {name=l18 lab=select_icp0}
C {lab_pin.sym} -20 -150 0 0 {name=l19 lab=icp0}
C {lab_pin.sym} 20 -150 0 1 {name=l20 lab=vss}
T {drain switch, no degeneration} -40 -108 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 -150 0 0 {name=Nselect_icp1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -180 0 1 {name=l21 lab=source_gate}
C {lab_pin.sym} 320 -120 0 1 {name=l22 lab=select_icp1}
C {lab_pin.sym} 280 -150 0 0 {name=l23 lab=icp1}
C {lab_pin.sym} 320 -150 0 1 {name=l24 lab=vss}
T {drain switch, no degeneration} 260 -108 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 -150 0 0 {name=Nsource_diode model=pmos_lvt l=40n nfin=32}
C {lab_pin.sym} 620 -180 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 -120 0 1 {name=l26 lab=diode_drain}
C {lab_pin.sym} 580 -150 0 0 {name=l27 lab=source_gate}
C {lab_pin.sym} 620 -150 0 1 {name=l28 lab=vdd}
T {Icp/2 at the source's density} 560 -108 0 0 0.15 0.15 {}
C {res.sym} 920 -150 0 0 {name=Rsource_diode value=\{2k*res_scale\}}
C {lab_pin.sym} 920 -180 0 1 {name=l29 lab=diode_drain}
C {lab_pin.sym} 920 -120 0 1 {name=l30 lab=source_gate}
T {diode at mid-range Vsd} 940 -110 0 0 0.15 0.15 {}
T {PUMP} -40 200 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 360 0 0 {name=Nup_source model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 390 0 1 {name=l32 lab=up_drain}
C {lab_pin.sym} -20 360 0 0 {name=l33 lab=source_gate}
C {lab_pin.sym} 20 360 0 1 {name=l34 lab=vdd}
T {64 fins: the servo matches DN to it} -40 402 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 360 0 0 {name=Nup_to_vf model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 320 330 0 1 {name=l35 lab=up_drain}
C {lab_pin.sym} 320 390 0 1 {name=l36 lab=vf}
C {lab_pin.sym} 280 360 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 320 360 0 1 {name=l38 lab=vdd}
T {32 fins: 25 mV at 50 uA} 260 402 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 360 0 0 {name=Nup_to_dump model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=up_drain}
C {lab_pin.sym} 620 390 0 1 {name=l40 lab=steer}
C {lab_pin.sym} 580 360 0 0 {name=l41 lab=up}
C {lab_pin.sym} 620 360 0 1 {name=l42 lab=vdd}
T {matches Nup_to_vf} 560 402 0 0 0.15 0.15 {}
C {res.sym} 920 360 0 0 {name=Rsense value=\{30k*res_scale\}}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=dump}
C {lab_pin.sym} 920 390 0 1 {name=l44 lab=steer}
T {buffer holds steer through it} 940 400 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 610 0 0 {name=Ndown_sink model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 20 580 0 1 {name=l45 lab=down_drain}
C {lab_pin.sym} 20 640 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 610 0 0 {name=l47 lab=sink_gate}
C {lab_pin.sym} 20 610 0 1 {name=l48 lab=vss}
T {64 fins: small drain capacitance} -40 652 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 610 0 0 {name=Ndown_from_vf model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 580 0 1 {name=l49 lab=vf}
C {lab_pin.sym} 320 640 0 1 {name=l50 lab=down_drain}
C {lab_pin.sym} 280 610 0 0 {name=l51 lab=dn}
C {lab_pin.sym} 320 610 0 1 {name=l52 lab=vss}
T {16 fins: saturates near 0.42 V} 260 652 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 610 0 0 {name=Ndown_from_dump model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 580 0 1 {name=l53 lab=steer}
C {lab_pin.sym} 620 640 0 1 {name=l54 lab=down_drain}
C {lab_pin.sym} 580 610 0 0 {name=l55 lab=dnb}
C {lab_pin.sym} 620 610 0 1 {name=l56 lab=vss}
T {matches Ndown_from_vf} 560 652 0 0 0.15 0.15 {}
T {SERVO} -40 960 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 1120 0 0 {name=Nservo_leg model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 20 1090 0 1 {name=l57 lab=servo_bias}
C {lab_pin.sym} 20 1150 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -20 1120 0 0 {name=l59 lab=ib}
C {lab_pin.sym} 20 1120 0 1 {name=l60 lab=vss}
T {6 fins: 3.6 uA} -40 1162 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 1120 0 0 {name=Nservo_bias model=pmos_lvt l=40n nfin=6}
C {lab_pin.sym} 320 1090 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 320 1150 0 1 {name=l62 lab=servo_bias}
C {lab_pin.sym} 280 1120 0 0 {name=l63 lab=servo_bias}
C {lab_pin.sym} 320 1120 0 1 {name=l64 lab=vdd}
T {reference of the p tail} 260 1162 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 1120 0 0 {name=Nservo_tail_p model=pmos_lvt l=40n nfin=6}
C {lab_pin.sym} 620 1090 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 620 1150 0 1 {name=l66 lab=tail_p}
C {lab_pin.sym} 580 1120 0 0 {name=l67 lab=servo_bias}
C {lab_pin.sym} 620 1120 0 1 {name=l68 lab=vdd}
T {3.6 uA tail} 560 1162 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 1120 0 0 {name=Nservo_tail_n model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 920 1090 0 1 {name=l69 lab=tail_n}
C {lab_pin.sym} 920 1150 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 880 1120 0 0 {name=l71 lab=ib}
C {lab_pin.sym} 920 1120 0 1 {name=l72 lab=vss}
T {3.6 uA tail} 860 1162 0 0 0.15 0.15 {}
C {capa.sym} 1220 1120 0 0 {name=Ccompensation value=\{800f*cap_scale\}}
C {lab_pin.sym} 1220 1090 0 1 {name=l73 lab=sink_gate}
C {lab_pin.sym} 1220 1150 0 1 {name=l74 lab=vss}
T {dominant servo pole} 1240 1160 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1370 0 0 {name=Nservo_p_steer model=pmos_lvt l=40n nfin=128}
C {lab_pin.sym} 20 1340 0 1 {name=l75 lab=tail_p}
C {lab_pin.sym} 20 1400 0 1 {name=l76 lab=mirror_n}
C {lab_pin.sym} -20 1370 0 0 {name=l77 lab=steer}
C {lab_pin.sym} 20 1370 0 1 {name=l78 lab=vdd}
T {lvt: drain room down to vf = 0.15 V} -40 1412 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 1370 0 0 {name=Nservo_p_dump model=pmos_lvt l=40n nfin=128}
C {lab_pin.sym} 320 1340 0 1 {name=l79 lab=tail_p}
C {lab_pin.sym} 320 1400 0 1 {name=l80 lab=sink_gate}
C {lab_pin.sym} 280 1370 0 0 {name=l81 lab=dump}
C {lab_pin.sym} 320 1370 0 1 {name=l82 lab=vdd}
T {matches Nservo_p_steer} 260 1412 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 1370 0 0 {name=Nservo_mirror_n model=nmos_rvt l=40n nfin=256}
C {lab_pin.sym} 620 1340 0 1 {name=l83 lab=mirror_n}
C {lab_pin.sym} 620 1400 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 580 1370 0 0 {name=l85 lab=mirror_n}
C {lab_pin.sym} 620 1370 0 1 {name=l86 lab=vss}
T {rvt: diode saturated at 110 C} 560 1412 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 1370 0 0 {name=Nservo_out_n model=nmos_rvt l=40n nfin=256}
C {lab_pin.sym} 920 1340 0 1 {name=l87 lab=sink_gate}
C {lab_pin.sym} 920 1400 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 880 1370 0 0 {name=l89 lab=mirror_n}
C {lab_pin.sym} 920 1370 0 1 {name=l90 lab=vss}
T {256 fins: offset} 860 1412 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1620 0 0 {name=Nservo_n_steer model=nmos_slvt l=40n nfin=128}
C {lab_pin.sym} 20 1590 0 1 {name=l91 lab=fold_steer}
C {lab_pin.sym} 20 1650 0 1 {name=l92 lab=tail_n}
C {lab_pin.sym} -20 1620 0 0 {name=l93 lab=steer}
C {lab_pin.sym} 20 1620 0 1 {name=l94 lab=vss}
T {slvt: works from vf = 0.28 V} -40 1662 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 1620 0 0 {name=Nservo_n_dump model=nmos_slvt l=40n nfin=128}
C {lab_pin.sym} 320 1590 0 1 {name=l95 lab=fold_dump}
C {lab_pin.sym} 320 1650 0 1 {name=l96 lab=tail_n}
C {lab_pin.sym} 280 1620 0 0 {name=l97 lab=dump}
C {lab_pin.sym} 320 1620 0 1 {name=l98 lab=vss}
T {matches Nservo_n_steer} 260 1662 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 1620 0 0 {name=Nservo_fold_steer model=pmos_rvt l=40n nfin=256}
C {lab_pin.sym} 620 1590 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 620 1650 0 1 {name=l100 lab=fold_steer}
C {lab_pin.sym} 580 1620 0 0 {name=l101 lab=fold_steer}
C {lab_pin.sym} 620 1620 0 1 {name=l102 lab=vdd}
T {rvt: diode saturated at 110 C} 560 1662 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 1620 0 0 {name=Nservo_push model=pmos_rvt l=40n nfin=256}
C {lab_pin.sym} 920 1590 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 920 1650 0 1 {name=l104 lab=sink_gate}
C {lab_pin.sym} 880 1620 0 0 {name=l105 lab=fold_steer}
C {lab_pin.sym} 920 1620 0 1 {name=l106 lab=vdd}
T {256 fins: offset} 860 1662 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1870 0 0 {name=Nservo_fold_dump model=pmos_rvt l=40n nfin=256}
C {lab_pin.sym} 20 1840 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1900 0 1 {name=l108 lab=fold_dump}
C {lab_pin.sym} -20 1870 0 0 {name=l109 lab=fold_dump}
C {lab_pin.sym} 20 1870 0 1 {name=l110 lab=vdd}
T {matches Nservo_fold_steer} -40 1912 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 1870 0 0 {name=Nservo_turn model=pmos_rvt l=40n nfin=256}
C {lab_pin.sym} 320 1840 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 320 1900 0 1 {name=l112 lab=turn}
C {lab_pin.sym} 280 1870 0 0 {name=l113 lab=fold_dump}
C {lab_pin.sym} 320 1870 0 1 {name=l114 lab=vdd}
T {matches Nservo_push} 260 1912 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 1870 0 0 {name=Nservo_turn_diode model=nmos_rvt l=40n nfin=256}
C {lab_pin.sym} 620 1840 0 1 {name=l115 lab=turn}
C {lab_pin.sym} 620 1900 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 580 1870 0 0 {name=l117 lab=turn}
C {lab_pin.sym} 620 1870 0 1 {name=l118 lab=vss}
T {matches Nservo_mirror_n} 560 1912 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 1870 0 0 {name=Nservo_pull model=nmos_rvt l=40n nfin=256}
C {lab_pin.sym} 920 1840 0 1 {name=l119 lab=sink_gate}
C {lab_pin.sym} 920 1900 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 880 1870 0 0 {name=l121 lab=turn}
C {lab_pin.sym} 920 1870 0 1 {name=l122 lab=vss}
T {matches Nservo_out_n} 860 1912 0 0 0.15 0.15 {}
T {POWER DOWN} -40 2220 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 2380 0 0 {name=Nshutoff_bias model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2350 0 1 {name=l123 lab=ib}
C {lab_pin.sym} 20 2410 0 1 {name=l124 lab=vss}
C {lab_pin.sym} -20 2380 0 0 {name=l125 lab=pd}
C {lab_pin.sym} 20 2380 0 1 {name=l126 lab=vss}
T {1 fin: stops every leg and tail} -40 2422 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 2380 0 0 {name=Npreset_sink model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 2350 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 320 2410 0 1 {name=l128 lab=sink_gate}
C {lab_pin.sym} 280 2380 0 0 {name=l129 lab=pd}
C {lab_pin.sym} 320 2380 0 1 {name=l130 lab=vss}
T {wakes with DN too strong} 260 2422 0 0 0.15 0.15 {}
