v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -40 -820 0 0 0.4 0.4 {}
T {INPUT SWITCHES} 600 -820 0 0 0.4 0.4 {}
T {PRE-AMPLIFIER} 1120 -820 0 0 0.4 0.4 {}
T {OFFSET STORAGE} 2060 -820 0 0 0.4 0.4 {}
T {LATCH} 2800 -820 0 0 0.4 0.4 {}
T {SR LATCH} 3640 -820 0 0 0.4 0.4 {}
T {PHASES} -40 460 0 0 0.4 0.4 {}
C {devices/pfet.sym} 40 -560 0 0 {name=Nbias_pdiode model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 60 -590 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -560 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 60 -530 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 60 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {10 uA pmos diode} 0 -515 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 -160 0 0 {name=Nbias_mirror model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 60 -190 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -160 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 60 -130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1:1 copy of ib} 0 -115 0 0 0.15 0.15 {}
C {devices/nfet.sym} 240 -160 0 0 {name=Nbias_diode model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 260 -190 0 1 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -160 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 260 -130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ib pin near 0.37 V} 200 -115 0 0 0.15 0.15 {}
C {devices/nfet.sym} 440 -160 0 0 {name=Nbias_off model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 -190 0 1 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -160 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 -130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pd shorts the mirror} 400 -115 0 0 0.15 0.15 {}
C {devices/pfet.sym} 680 -560 0 0 {name=Nsample_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 -590 0 1 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 660 -560 0 0 {name=l18 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 700 -530 0 1 {name=l19 sig_type=std_logic lab=gate_plus}
C {lab_pin.sym} 700 -560 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 fins: passes 0.55 V} 640 -515 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 -160 0 0 {name=Nsample_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 -190 0 1 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 660 -160 0 0 {name=l22 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 700 -130 0 1 {name=l23 sig_type=std_logic lab=gate_plus}
C {lab_pin.sym} 700 -160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: passes 0.15 V} 640 -115 0 0 0.15 0.15 {}
C {devices/pfet.sym} 880 -560 0 0 {name=Nzero_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 -590 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 -560 0 0 {name=l26 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 900 -530 0 1 {name=l27 sig_type=std_logic lab=gate_plus}
C {lab_pin.sym} 900 -560 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {2 fins: settles 10 fF} 840 -515 0 0 0.15 0.15 {}
C {devices/nfet.sym} 880 -160 0 0 {name=Nzero_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 -190 0 1 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 -160 0 0 {name=l30 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 900 -130 0 1 {name=l31 sig_type=std_logic lab=gate_plus}
C {lab_pin.sym} 900 -160 0 1 {name=l32 sig_type=std_logic lab=vss}
T {2 fins: settles 10 fF} 840 -115 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1340 -700 0 0 {name=Ntail_p model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1360 -730 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -700 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1360 -670 0 1 {name=l35 sig_type=std_logic lab=tail_pmos}
C {lab_pin.sym} 1360 -700 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {20 uA, twice pbias} 1300 -655 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1180 -440 0 0 {name=Npair_pp model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1200 -470 0 1 {name=l37 sig_type=std_logic lab=tail_pmos}
C {lab_pin.sym} 1160 -440 0 0 {name=l38 sig_type=std_logic lab=gate_plus}
C {lab_pin.sym} 1200 -410 0 1 {name=l39 sig_type=std_logic lab=lower_plus}
C {lab_pin.sym} 1200 -440 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {slvt: works at 0.15 V} 1140 -395 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1500 -440 0 0 {name=Npair_pm model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 -470 0 1 {name=l41 sig_type=std_logic lab=tail_pmos}
C {lab_pin.sym} 1480 -440 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 -410 0 1 {name=l43 sig_type=std_logic lab=lower_minus}
C {lab_pin.sym} 1520 -440 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {slvt: works at 0.15 V} 1460 -395 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1180 -160 0 0 {name=Npair_np model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1200 -190 0 1 {name=l45 sig_type=std_logic lab=upper_plus}
C {lab_pin.sym} 1160 -160 0 0 {name=l46 sig_type=std_logic lab=gate_plus}
C {lab_pin.sym} 1200 -130 0 1 {name=l47 sig_type=std_logic lab=tail_nmos}
C {lab_pin.sym} 1200 -160 0 1 {name=l48 sig_type=std_logic lab=vss}
T {slvt: works at 0.55 V} 1140 -115 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1500 -160 0 0 {name=Npair_nm model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1520 -190 0 1 {name=l49 sig_type=std_logic lab=upper_minus}
C {lab_pin.sym} 1480 -160 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 -130 0 1 {name=l51 sig_type=std_logic lab=tail_nmos}
C {lab_pin.sym} 1520 -160 0 1 {name=l52 sig_type=std_logic lab=vss}
T {slvt: works at 0.55 V} 1460 -115 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1340 100 0 0 {name=Ntail_n model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1360 70 0 1 {name=l53 sig_type=std_logic lab=tail_nmos}
C {lab_pin.sym} 1320 100 0 0 {name=l54 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1360 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {20 uA, twice ib} 1300 145 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2400 -440 0 0 {name=Nclear_plus model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 -470 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -440 0 0 {name=l58 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 2420 -410 0 1 {name=l59 sig_type=std_logic lab=latch_plus}
C {lab_pin.sym} 2420 -440 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {opens before phi1 falls} 2360 -395 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2600 -440 0 0 {name=Nclear_minus model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2620 -470 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -440 0 0 {name=l62 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 2620 -410 0 1 {name=l63 sig_type=std_logic lab=latch_minus}
C {lab_pin.sym} 2620 -440 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {opens before phi1 falls} 2560 -395 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2840 -700 0 0 {name=Nprecharge_op model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2860 -730 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -700 0 0 {name=l66 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2860 -670 0 1 {name=l67 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 2860 -700 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2 ns to precharge} 2800 -655 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3040 -700 0 0 {name=Ncross_pp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3060 -730 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -700 0 0 {name=l70 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 3060 -670 0 1 {name=l71 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 3060 -700 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {2 fins: regeneration} 3000 -655 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3240 -700 0 0 {name=Ncross_pm model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3260 -730 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -700 0 0 {name=l74 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 3260 -670 0 1 {name=l75 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 3260 -700 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2 fins: regeneration} 3200 -655 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3440 -700 0 0 {name=Nprecharge_om model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3460 -730 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -700 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3460 -670 0 1 {name=l79 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 3460 -700 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {2 ns to precharge} 3400 -655 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2840 -400 0 0 {name=Nprecharge_mp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2860 -430 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -400 0 0 {name=l82 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2860 -370 0 1 {name=l83 sig_type=std_logic lab=mid_plus}
C {lab_pin.sym} 2860 -400 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {erases last decision} 2800 -355 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3040 -400 0 0 {name=Ncross_np model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3060 -430 0 1 {name=l85 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 3020 -400 0 0 {name=l86 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 3060 -370 0 1 {name=l87 sig_type=std_logic lab=mid_plus}
C {lab_pin.sym} 3060 -400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {2 fins: regeneration} 3000 -355 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3240 -400 0 0 {name=Ncross_nm model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3260 -430 0 1 {name=l89 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 3220 -400 0 0 {name=l90 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 3260 -370 0 1 {name=l91 sig_type=std_logic lab=mid_minus}
C {lab_pin.sym} 3260 -400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {2 fins: regeneration} 3200 -355 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3440 -400 0 0 {name=Nprecharge_mm model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3460 -430 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -400 0 0 {name=l94 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3460 -370 0 1 {name=l95 sig_type=std_logic lab=mid_minus}
C {lab_pin.sym} 3460 -400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {erases last decision} 3400 -355 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3040 -100 0 0 {name=Nlatch_plus model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3060 -130 0 1 {name=l97 sig_type=std_logic lab=mid_plus}
C {lab_pin.sym} 3020 -100 0 0 {name=l98 sig_type=std_logic lab=latch_plus}
C {lab_pin.sym} 3060 -70 0 1 {name=l99 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 3060 -100 0 1 {name=l100 sig_type=std_logic lab=vss}
T {4 fins: offset and speed} 3000 -55 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3240 -100 0 0 {name=Nlatch_minus model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3260 -130 0 1 {name=l101 sig_type=std_logic lab=mid_minus}
C {lab_pin.sym} 3220 -100 0 0 {name=l102 sig_type=std_logic lab=latch_minus}
C {lab_pin.sym} 3260 -70 0 1 {name=l103 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 3260 -100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {4 fins: offset and speed} 3200 -55 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3140 200 0 0 {name=Nlatch_tail model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3160 170 0 1 {name=l105 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 3120 200 0 0 {name=l106 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3160 230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {4 fins: 30 ps decision} 3100 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3680 -440 0 0 {name=Nset_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 -470 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3660 -440 0 0 {name=l110 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 3700 -410 0 1 {name=l111 sig_type=std_logic lab=set}
C {lab_pin.sym} 3700 -440 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {hides q state from latch} 3640 -395 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3680 -160 0 0 {name=Nset_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 -190 0 1 {name=l113 sig_type=std_logic lab=set}
C {lab_pin.sym} 3660 -160 0 0 {name=l114 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 3700 -130 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 -160 0 1 {name=l116 sig_type=std_logic lab=vss}
T {hides q state from latch} 3640 -115 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3880 -440 0 0 {name=Nreset_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3900 -470 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3860 -440 0 0 {name=l118 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 3900 -410 0 1 {name=l119 sig_type=std_logic lab=reset}
C {lab_pin.sym} 3900 -440 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {hides q state from latch} 3840 -395 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3880 -160 0 0 {name=Nreset_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3900 -190 0 1 {name=l121 sig_type=std_logic lab=reset}
C {lab_pin.sym} 3860 -160 0 0 {name=l122 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 3900 -130 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 -160 0 1 {name=l124 sig_type=std_logic lab=vss}
T {hides q state from latch} 3840 -115 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4080 -700 0 0 {name=Nq_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4100 -730 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4060 -700 0 0 {name=l126 sig_type=std_logic lab=reset}
C {lab_pin.sym} 4100 -670 0 1 {name=l127 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 4100 -700 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {2 fins: series pull-up} 4040 -655 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4080 -440 0 0 {name=Nq_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4100 -470 0 1 {name=l129 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 4060 -440 0 0 {name=l130 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4100 -410 0 1 {name=l131 sig_type=std_logic lab=q}
C {lab_pin.sym} 4100 -440 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {2 fins: series pull-up} 4040 -395 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4080 -160 0 0 {name=Nq_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4100 -190 0 1 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 4060 -160 0 0 {name=l134 sig_type=std_logic lab=reset}
C {lab_pin.sym} 4100 -130 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 -160 0 1 {name=l136 sig_type=std_logic lab=vss}
T {drives one buffer} 4040 -115 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4280 -160 0 0 {name=Nq_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4300 -190 0 1 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 4260 -160 0 0 {name=l138 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4300 -130 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4300 -160 0 1 {name=l140 sig_type=std_logic lab=vss}
T {drives one buffer} 4240 -115 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4480 -700 0 0 {name=Nqb_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4500 -730 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4460 -700 0 0 {name=l142 sig_type=std_logic lab=set}
C {lab_pin.sym} 4500 -670 0 1 {name=l143 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 4500 -700 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {mirrors the q gate} 4440 -655 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4480 -440 0 0 {name=Nqb_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4500 -470 0 1 {name=l145 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 4460 -440 0 0 {name=l146 sig_type=std_logic lab=q}
C {lab_pin.sym} 4500 -410 0 1 {name=l147 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4500 -440 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {mirrors the q gate} 4440 -395 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4480 -160 0 0 {name=Nqb_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4500 -190 0 1 {name=l149 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4460 -160 0 0 {name=l150 sig_type=std_logic lab=set}
C {lab_pin.sym} 4500 -130 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 -160 0 1 {name=l152 sig_type=std_logic lab=vss}
T {mirrors the q gate} 4440 -115 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4680 -160 0 0 {name=Nqb_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4700 -190 0 1 {name=l153 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4660 -160 0 0 {name=l154 sig_type=std_logic lab=q}
C {lab_pin.sym} 4700 -130 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 -160 0 1 {name=l156 sig_type=std_logic lab=vss}
T {mirrors the q gate} 4640 -115 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 620 0 0 {name=Nclock_pd model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 60 590 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 620 0 0 {name=l158 sig_type=std_logic lab=pd}
C {lab_pin.sym} 60 650 0 1 {name=l159 sig_type=std_logic lab=clkb_stack}
C {lab_pin.sym} 60 620 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {4 fins: drives latch tail} 0 665 0 0 0.15 0.15 {}
C {devices/pfet.sym} 40 900 0 0 {name=Nclock_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 60 870 0 1 {name=l161 sig_type=std_logic lab=clkb_stack}
C {lab_pin.sym} 20 900 0 0 {name=l162 sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 930 0 1 {name=l163 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 60 900 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {4 fins: drives latch tail} 0 945 0 0 0.15 0.15 {}
C {devices/nfet.sym} 240 1180 0 0 {name=Nclock_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 260 1150 0 1 {name=l165 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 1180 0 0 {name=l166 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 1210 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1180 0 1 {name=l168 sig_type=std_logic lab=vss}
T {2 fins: prompt precharge} 200 1225 0 0 0.15 0.15 {}
C {devices/nfet.sym} 440 1180 0 0 {name=Nclock_npd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 1150 0 1 {name=l169 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 1180 0 0 {name=l170 sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 1210 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1180 0 1 {name=l172 sig_type=std_logic lab=vss}
T {holds precharge in pd} 400 1225 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 760 0 0 {name=Nrequest_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 730 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 760 0 0 {name=l174 sig_type=std_logic lab=az_en}
C {lab_pin.sym} 660 790 0 1 {name=l175 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 660 760 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {2 fins: fast clear release} 600 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 760 0 0 {name=Nrequest_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 730 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 760 0 0 {name=l178 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 790 0 1 {name=l179 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 860 760 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {2 fins: fast clear release} 800 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 740 1040 0 0 {name=Nrequest_na model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 760 1010 0 1 {name=l181 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 720 1040 0 0 {name=l182 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 760 1070 0 1 {name=l183 sig_type=std_logic lab=request_stack}
C {lab_pin.sym} 760 1040 0 1 {name=l184 sig_type=std_logic lab=vss}
T {weak: slow fall} 700 1085 0 0 0.15 0.15 {}
C {devices/nfet.sym} 740 1320 0 0 {name=Nrequest_nb model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 760 1290 0 1 {name=l185 sig_type=std_logic lab=request_stack}
C {lab_pin.sym} 720 1320 0 0 {name=l186 sig_type=std_logic lab=az_en}
C {lab_pin.sym} 760 1350 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1320 0 1 {name=l188 sig_type=std_logic lab=vss}
T {weak: slow fall} 700 1365 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1240 620 0 0 {name=Nphi1_pa model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1260 590 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 620 0 0 {name=l190 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1260 650 0 1 {name=l191 sig_type=std_logic lab=phi1_stack}
C {lab_pin.sym} 1260 620 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {40n: widens phi2 to phi1 gap} 1200 665 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1240 900 0 0 {name=Nphi1_pb model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1260 870 0 1 {name=l193 sig_type=std_logic lab=phi1_stack}
C {lab_pin.sym} 1220 900 0 0 {name=l194 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 1260 930 0 1 {name=l195 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1260 900 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {40n: widens phi2 to phi1 gap} 1200 945 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1240 1180 0 0 {name=Nphi1_na model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1260 1150 0 1 {name=l197 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1220 1180 0 0 {name=l198 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 1260 1210 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1180 0 1 {name=l200 sig_type=std_logic lab=vss}
T {40n: clear opens first} 1200 1225 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1440 1180 0 0 {name=Nphi1_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 1150 0 1 {name=l201 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1420 1180 0 0 {name=l202 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1460 1210 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1180 0 1 {name=l204 sig_type=std_logic lab=vss}
T {light load} 1400 1225 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1640 760 0 0 {name=Nphi1b_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 730 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 760 0 0 {name=l206 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1660 790 0 1 {name=l207 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1660 760 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {drives two gates} 1600 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1640 1040 0 0 {name=Nphi1b_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 1010 0 1 {name=l209 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1620 1040 0 0 {name=l210 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1660 1070 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1040 0 1 {name=l212 sig_type=std_logic lab=vss}
T {drives two gates} 1600 1085 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1840 760 0 0 {name=Nphi2b_pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1860 730 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 760 0 0 {name=l214 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 1860 790 0 1 {name=l215 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1860 760 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {light load} 1800 805 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2040 760 0 0 {name=Nphi2b_pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 730 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 760 0 0 {name=l218 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2060 790 0 1 {name=l219 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2060 760 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {light load} 2000 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1940 1040 0 0 {name=Nphi2b_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1960 1010 0 1 {name=l221 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1920 1040 0 0 {name=l222 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1960 1070 0 1 {name=l223 sig_type=std_logic lab=phi2_stack}
C {lab_pin.sym} 1960 1040 0 1 {name=l224 sig_type=std_logic lab=vss}
T {light load} 1900 1085 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1940 1320 0 0 {name=Nphi2b_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1960 1290 0 1 {name=l225 sig_type=std_logic lab=phi2_stack}
C {lab_pin.sym} 1920 1320 0 0 {name=l226 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 1960 1350 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1320 0 1 {name=l228 sig_type=std_logic lab=vss}
T {light load} 1900 1365 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 760 0 0 {name=Nphi2_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 730 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 760 0 0 {name=l230 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2260 790 0 1 {name=l231 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2260 760 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {drives two gates} 2200 805 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 1040 0 0 {name=Nphi2_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 1010 0 1 {name=l233 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2220 1040 0 0 {name=l234 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2260 1070 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1040 0 1 {name=l236 sig_type=std_logic lab=vss}
T {drives two gates} 2200 1085 0 0 0.15 0.15 {}
C {capa.sym} 700 200 0 0 {name=Cinput_plus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 700 170 0 1 {name=l237 sig_type=std_logic lab=gate_plus}
C {lab_pin.sym} 700 230 0 1 {name=l238 sig_type=std_logic lab=vss}
T {equal kick on both gates} 660 245 0 0 0.15 0.15 {}
C {capa.sym} 900 200 0 0 {name=Cinput_minus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 900 170 0 1 {name=l239 sig_type=std_logic lab=inn}
C {lab_pin.sym} 900 230 0 1 {name=l240 sig_type=std_logic lab=vss}
T {equal kick on both gates} 860 245 0 0 0.15 0.15 {}
C {res.sym} 1760 -700 0 0 {name=Rupper_plus value=\{24k*res_scale\} m=1}
C {lab_pin.sym} 1760 -730 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -670 0 1 {name=l242 sig_type=std_logic lab=upper_plus}
T {0.24 V drop} 1720 -655 0 0 0.15 0.15 {}
C {res.sym} 1880 -700 0 0 {name=Rupper_minus value=\{24k*res_scale\} m=1}
C {lab_pin.sym} 1880 -730 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -670 0 1 {name=l244 sig_type=std_logic lab=upper_minus}
T {0.24 V drop} 1840 -655 0 0 0.15 0.15 {}
C {res.sym} 1760 100 0 0 {name=Rlower_plus value=\{27k*res_scale\} m=1}
C {lab_pin.sym} 1760 70 0 1 {name=l245 sig_type=std_logic lab=lower_plus}
C {lab_pin.sym} 1760 130 0 1 {name=l246 sig_type=std_logic lab=vss}
T {0.27 V rise} 1720 145 0 0 0.15 0.15 {}
C {res.sym} 1880 100 0 0 {name=Rlower_minus value=\{27k*res_scale\} m=1}
C {lab_pin.sym} 1880 70 0 1 {name=l247 sig_type=std_logic lab=lower_minus}
C {lab_pin.sym} 1880 130 0 1 {name=l248 sig_type=std_logic lab=vss}
T {0.27 V rise} 1840 145 0 0 0.15 0.15 {}
C {capa.sym} 2100 -700 0 0 {name=Cupper_plus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 2100 -730 0 1 {name=l249 sig_type=std_logic lab=upper_plus}
C {lab_pin.sym} 2100 -670 0 1 {name=l250 sig_type=std_logic lab=latch_minus}
T {stores offset, 10x latch gate} 2060 -655 0 0 0.15 0.15 {}
C {capa.sym} 2240 -700 0 0 {name=Cupper_minus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 2240 -730 0 1 {name=l251 sig_type=std_logic lab=upper_minus}
C {lab_pin.sym} 2240 -670 0 1 {name=l252 sig_type=std_logic lab=latch_plus}
T {stores offset, 10x latch gate} 2200 -655 0 0 0.15 0.15 {}
C {capa.sym} 2100 100 0 0 {name=Clower_plus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 2100 70 0 1 {name=l253 sig_type=std_logic lab=lower_plus}
C {lab_pin.sym} 2100 130 0 1 {name=l254 sig_type=std_logic lab=latch_minus}
T {stores offset, 10x latch gate} 2060 145 0 0 0.15 0.15 {}
C {capa.sym} 2240 100 0 0 {name=Clower_minus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 2240 70 0 1 {name=l255 sig_type=std_logic lab=lower_minus}
C {lab_pin.sym} 2240 130 0 1 {name=l256 sig_type=std_logic lab=latch_plus}
T {stores offset, 10x latch gate} 2200 145 0 0 0.15 0.15 {}
C {capa.sym} 960 1320 0 0 {name=Cdelay value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 960 1290 0 1 {name=l257 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 960 1350 0 1 {name=l258 sig_type=std_logic lab=vss}
T {holds phi2 past decision} 920 1365 0 0 0.15 0.15 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -640 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=az_en}
C {ipin.sym} -400 -460 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ib}
C {opin.sym} 4960 -340 0 0 {name=p7 lab=q}
C {iopin.sym} 4960 -280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 4960 -220 0 0 {name=p9 lab=vss}
