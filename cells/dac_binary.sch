v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -760 0 0 {name=p1 lab=lsb0}
C {ipin.sym} -500 -720 0 0 {name=p2 lab=lsb1}
C {ipin.sym} -500 -680 0 0 {name=p3 lab=lsb2}
C {ipin.sym} -500 -640 0 0 {name=p4 lab=lsb3}
C {ipin.sym} -500 -600 0 0 {name=p5 lab=lsb4}
C {ipin.sym} -500 -560 0 0 {name=p6 lab=ib}
C {iopin.sym} -500 -520 0 0 {name=p7 lab=cascode}
C {iopin.sym} -500 -480 0 0 {name=p8 lab=out}
C {iopin.sym} -500 -440 0 0 {name=p9 lab=vdac}
C {iopin.sym} -500 -400 0 0 {name=p10 lab=idac}
C {iopin.sym} -500 -360 0 0 {name=p11 lab=vdd}
C {iopin.sym} -500 -320 0 0 {name=p12 lab=vss}
T {BINARY CELLS} -40 -820 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 -640 0 0 {name=Ninvert_first_up0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -670 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -640 0 0 {name=l14 lab=lsb0}
C {lab_pin.sym} 20 -610 2 0 {name=l15 lab=off0}
C {lab_pin.sym} 20 -640 2 0 {name=l16 lab=vdd}
T {1 fin: as unary decode} 75 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -520 0 0 {name=Ninvert_first_down0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -550 2 0 {name=l17 lab=off0}
C {lab_pin.sym} -20 -520 0 0 {name=l18 lab=lsb0}
C {lab_pin.sym} 20 -490 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 -520 2 0 {name=l20 lab=vss}
T {1 fin: as unary decode} 75 -530 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 -640 0 0 {name=Ninvert_second_up0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -670 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} 280 -640 0 0 {name=l22 lab=off0}
C {lab_pin.sym} 320 -610 2 0 {name=l23 lab=on0}
C {lab_pin.sym} 320 -640 2 0 {name=l24 lab=vdd}
T {1 fin: drives one switch} 375 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 -520 0 0 {name=Ninvert_second_down0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -550 2 0 {name=l25 lab=on0}
C {lab_pin.sym} 280 -520 0 0 {name=l26 lab=off0}
C {lab_pin.sym} 320 -490 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 -520 2 0 {name=l28 lab=vss}
T {1 fin: drives one switch} 375 -530 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -380 0 0 {name=Nsteer_out0 model=nmos_rvt l=100n nfin=1}
C {lab_pin.sym} 20 -410 2 0 {name=l29 lab=out}
C {lab_pin.sym} -20 -380 0 0 {name=l30 lab=on0}
C {lab_pin.sym} 20 -350 2 0 {name=l31 lab=tail0}
C {lab_pin.sym} 20 -380 2 0 {name=l32 lab=vss}
T {weak: saturated, tail fixed} 75 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 -380 0 0 {name=Nsteer_dump0 model=nmos_rvt l=100n nfin=1}
C {lab_pin.sym} 320 -410 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 -380 0 0 {name=l34 lab=off0}
C {lab_pin.sym} 320 -350 2 0 {name=l35 lab=tail0}
C {lab_pin.sym} 320 -380 2 0 {name=l36 lab=vss}
T {weak: saturated, tail fixed} 375 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -260 0 0 {name=Ncascode0 model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 20 -290 2 0 {name=l37 lab=tail0}
C {lab_pin.sym} -20 -260 0 0 {name=l38 lab=cascode}
C {lab_pin.sym} 20 -230 2 0 {name=l39 lab=drain0}
C {lab_pin.sym} 20 -260 2 0 {name=l40 lab=vss}
T {1 unit of 2 fins} 75 -270 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -140 0 0 {name=Nsource0 model=nmos_lvt l=100n nfin=8}
C {lab_pin.sym} 20 -170 2 0 {name=l41 lab=drain0}
C {lab_pin.sym} -20 -140 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 20 -110 2 0 {name=l43 lab=foot0}
C {lab_pin.sym} 20 -140 2 0 {name=l44 lab=vss}
T {1 unit of 8 fins} 75 -150 0 0 0.15 0.15 {}
C {res.sym} 20 -20 0 0 {name=Rdegenerate0 value=\{3.84Meg*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 20 -50 0 0 {name=l45 lab=foot0}
C {lab_pin.sym} 20 10 0 0 {name=l46 lab=vss}
T {0.15 V, as unary} 50 -30 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1000 -640 0 0 {name=Ninvert_first_up1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -670 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} 980 -640 0 0 {name=l48 lab=lsb1}
C {lab_pin.sym} 1020 -610 2 0 {name=l49 lab=off1}
C {lab_pin.sym} 1020 -640 2 0 {name=l50 lab=vdd}
T {1 fin: as unary decode} 1075 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1000 -520 0 0 {name=Ninvert_first_down1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -550 2 0 {name=l51 lab=off1}
C {lab_pin.sym} 980 -520 0 0 {name=l52 lab=lsb1}
C {lab_pin.sym} 1020 -490 2 0 {name=l53 lab=vss}
C {lab_pin.sym} 1020 -520 2 0 {name=l54 lab=vss}
T {1 fin: as unary decode} 1075 -530 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1300 -640 0 0 {name=Ninvert_second_up1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 -670 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1280 -640 0 0 {name=l56 lab=off1}
C {lab_pin.sym} 1320 -610 2 0 {name=l57 lab=on1}
C {lab_pin.sym} 1320 -640 2 0 {name=l58 lab=vdd}
T {1 fin: drives one switch} 1375 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 -520 0 0 {name=Ninvert_second_down1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 -550 2 0 {name=l59 lab=on1}
C {lab_pin.sym} 1280 -520 0 0 {name=l60 lab=off1}
C {lab_pin.sym} 1320 -490 2 0 {name=l61 lab=vss}
C {lab_pin.sym} 1320 -520 2 0 {name=l62 lab=vss}
T {1 fin: drives one switch} 1375 -530 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1000 -380 0 0 {name=Nsteer_out1 model=nmos_rvt l=100n nfin=1}
C {lab_pin.sym} 1020 -410 2 0 {name=l63 lab=out}
C {lab_pin.sym} 980 -380 0 0 {name=l64 lab=on1}
C {lab_pin.sym} 1020 -350 2 0 {name=l65 lab=tail1}
C {lab_pin.sym} 1020 -380 2 0 {name=l66 lab=vss}
T {weak: saturated, tail fixed} 1075 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1300 -380 0 0 {name=Nsteer_dump1 model=nmos_rvt l=100n nfin=1}
C {lab_pin.sym} 1320 -410 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1280 -380 0 0 {name=l68 lab=off1}
C {lab_pin.sym} 1320 -350 2 0 {name=l69 lab=tail1}
C {lab_pin.sym} 1320 -380 2 0 {name=l70 lab=vss}
T {weak: saturated, tail fixed} 1375 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1000 -260 0 0 {name=Ncascode1 model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1020 -290 2 0 {name=l71 lab=tail1}
C {lab_pin.sym} 980 -260 0 0 {name=l72 lab=cascode}
C {lab_pin.sym} 1020 -230 2 0 {name=l73 lab=drain1}
C {lab_pin.sym} 1020 -260 2 0 {name=l74 lab=vss}
T {2 units of 2 fins} 1075 -270 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1000 -140 0 0 {name=Nsource1 model=nmos_lvt l=100n nfin=16}
C {lab_pin.sym} 1020 -170 2 0 {name=l75 lab=drain1}
C {lab_pin.sym} 980 -140 0 0 {name=l76 lab=ib}
C {lab_pin.sym} 1020 -110 2 0 {name=l77 lab=foot1}
C {lab_pin.sym} 1020 -140 2 0 {name=l78 lab=vss}
T {2 units of 8 fins} 1075 -150 0 0 0.15 0.15 {}
C {res.sym} 1020 -20 0 0 {name=Rdegenerate1 value=\{1.92Meg*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1020 -50 0 0 {name=l79 lab=foot1}
C {lab_pin.sym} 1020 10 0 0 {name=l80 lab=vss}
T {0.15 V, as unary} 1050 -30 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2000 -640 0 0 {name=Ninvert_first_up2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -670 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1980 -640 0 0 {name=l82 lab=lsb2}
C {lab_pin.sym} 2020 -610 2 0 {name=l83 lab=off2}
C {lab_pin.sym} 2020 -640 2 0 {name=l84 lab=vdd}
T {1 fin: as unary decode} 2075 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2000 -520 0 0 {name=Ninvert_first_down2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -550 2 0 {name=l85 lab=off2}
C {lab_pin.sym} 1980 -520 0 0 {name=l86 lab=lsb2}
C {lab_pin.sym} 2020 -490 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 -520 2 0 {name=l88 lab=vss}
T {1 fin: as unary decode} 2075 -530 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2300 -640 0 0 {name=Ninvert_second_up2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 -670 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2280 -640 0 0 {name=l90 lab=off2}
C {lab_pin.sym} 2320 -610 2 0 {name=l91 lab=on2}
C {lab_pin.sym} 2320 -640 2 0 {name=l92 lab=vdd}
T {1 fin: drives one switch} 2375 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2300 -520 0 0 {name=Ninvert_second_down2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 -550 2 0 {name=l93 lab=on2}
C {lab_pin.sym} 2280 -520 0 0 {name=l94 lab=off2}
C {lab_pin.sym} 2320 -490 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 2320 -520 2 0 {name=l96 lab=vss}
T {1 fin: drives one switch} 2375 -530 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2000 -380 0 0 {name=Nsteer_out2 model=nmos_rvt l=100n nfin=1}
C {lab_pin.sym} 2020 -410 2 0 {name=l97 lab=out}
C {lab_pin.sym} 1980 -380 0 0 {name=l98 lab=on2}
C {lab_pin.sym} 2020 -350 2 0 {name=l99 lab=tail2}
C {lab_pin.sym} 2020 -380 2 0 {name=l100 lab=vss}
T {weak: saturated, tail fixed} 2075 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2300 -380 0 0 {name=Nsteer_dump2 model=nmos_rvt l=100n nfin=1}
C {lab_pin.sym} 2320 -410 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2280 -380 0 0 {name=l102 lab=off2}
C {lab_pin.sym} 2320 -350 2 0 {name=l103 lab=tail2}
C {lab_pin.sym} 2320 -380 2 0 {name=l104 lab=vss}
T {weak: saturated, tail fixed} 2375 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2000 -260 0 0 {name=Ncascode2 model=nmos_rvt l=40n nfin=8}
C {lab_pin.sym} 2020 -290 2 0 {name=l105 lab=tail2}
C {lab_pin.sym} 1980 -260 0 0 {name=l106 lab=cascode}
C {lab_pin.sym} 2020 -230 2 0 {name=l107 lab=drain2}
C {lab_pin.sym} 2020 -260 2 0 {name=l108 lab=vss}
T {4 units of 2 fins} 2075 -270 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2000 -140 0 0 {name=Nsource2 model=nmos_lvt l=100n nfin=32}
C {lab_pin.sym} 2020 -170 2 0 {name=l109 lab=drain2}
C {lab_pin.sym} 1980 -140 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 2020 -110 2 0 {name=l111 lab=foot2}
C {lab_pin.sym} 2020 -140 2 0 {name=l112 lab=vss}
T {4 units of 8 fins} 2075 -150 0 0 0.15 0.15 {}
C {res.sym} 2020 -20 0 0 {name=Rdegenerate2 value=\{960k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2020 -50 0 0 {name=l113 lab=foot2}
C {lab_pin.sym} 2020 10 0 0 {name=l114 lab=vss}
T {0.15 V, as unary} 2050 -30 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3000 -640 0 0 {name=Ninvert_first_up3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -670 2 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2980 -640 0 0 {name=l116 lab=lsb3}
C {lab_pin.sym} 3020 -610 2 0 {name=l117 lab=off3}
C {lab_pin.sym} 3020 -640 2 0 {name=l118 lab=vdd}
T {1 fin: as unary decode} 3075 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3000 -520 0 0 {name=Ninvert_first_down3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 -550 2 0 {name=l119 lab=off3}
C {lab_pin.sym} 2980 -520 0 0 {name=l120 lab=lsb3}
C {lab_pin.sym} 3020 -490 2 0 {name=l121 lab=vss}
C {lab_pin.sym} 3020 -520 2 0 {name=l122 lab=vss}
T {1 fin: as unary decode} 3075 -530 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3300 -640 0 0 {name=Ninvert_second_up3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3320 -670 2 0 {name=l123 lab=vdd}
C {lab_pin.sym} 3280 -640 0 0 {name=l124 lab=off3}
C {lab_pin.sym} 3320 -610 2 0 {name=l125 lab=on3}
C {lab_pin.sym} 3320 -640 2 0 {name=l126 lab=vdd}
T {1 fin: drives one switch} 3375 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3300 -520 0 0 {name=Ninvert_second_down3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3320 -550 2 0 {name=l127 lab=on3}
C {lab_pin.sym} 3280 -520 0 0 {name=l128 lab=off3}
C {lab_pin.sym} 3320 -490 2 0 {name=l129 lab=vss}
C {lab_pin.sym} 3320 -520 2 0 {name=l130 lab=vss}
T {1 fin: drives one switch} 3375 -530 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3000 -380 0 0 {name=Nsteer_out3 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 3020 -410 2 0 {name=l131 lab=out}
C {lab_pin.sym} 2980 -380 0 0 {name=l132 lab=on3}
C {lab_pin.sym} 3020 -350 2 0 {name=l133 lab=tail3}
C {lab_pin.sym} 3020 -380 2 0 {name=l134 lab=vss}
T {weak: saturated, tail fixed} 3075 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3300 -380 0 0 {name=Nsteer_dump3 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 3320 -410 2 0 {name=l135 lab=vdd}
C {lab_pin.sym} 3280 -380 0 0 {name=l136 lab=off3}
C {lab_pin.sym} 3320 -350 2 0 {name=l137 lab=tail3}
C {lab_pin.sym} 3320 -380 2 0 {name=l138 lab=vss}
T {weak: saturated, tail fixed} 3375 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3000 -260 0 0 {name=Ncascode3 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 3020 -290 2 0 {name=l139 lab=tail3}
C {lab_pin.sym} 2980 -260 0 0 {name=l140 lab=cascode}
C {lab_pin.sym} 3020 -230 2 0 {name=l141 lab=drain3}
C {lab_pin.sym} 3020 -260 2 0 {name=l142 lab=vss}
T {8 units of 2 fins} 3075 -270 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3000 -140 0 0 {name=Nsource3 model=nmos_lvt l=100n nfin=64}
C {lab_pin.sym} 3020 -170 2 0 {name=l143 lab=drain3}
C {lab_pin.sym} 2980 -140 0 0 {name=l144 lab=ib}
C {lab_pin.sym} 3020 -110 2 0 {name=l145 lab=foot3}
C {lab_pin.sym} 3020 -140 2 0 {name=l146 lab=vss}
T {8 units of 8 fins} 3075 -150 0 0 0.15 0.15 {}
C {res.sym} 3020 -20 0 0 {name=Rdegenerate3 value=\{480k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 3020 -50 0 0 {name=l147 lab=foot3}
C {lab_pin.sym} 3020 10 0 0 {name=l148 lab=vss}
T {0.15 V, as unary} 3050 -30 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4000 -640 0 0 {name=Ninvert_first_up4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4020 -670 2 0 {name=l149 lab=vdd}
C {lab_pin.sym} 3980 -640 0 0 {name=l150 lab=lsb4}
C {lab_pin.sym} 4020 -610 2 0 {name=l151 lab=off4}
C {lab_pin.sym} 4020 -640 2 0 {name=l152 lab=vdd}
T {1 fin: as unary decode} 4075 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4000 -520 0 0 {name=Ninvert_first_down4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4020 -550 2 0 {name=l153 lab=off4}
C {lab_pin.sym} 3980 -520 0 0 {name=l154 lab=lsb4}
C {lab_pin.sym} 4020 -490 2 0 {name=l155 lab=vss}
C {lab_pin.sym} 4020 -520 2 0 {name=l156 lab=vss}
T {1 fin: as unary decode} 4075 -530 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4300 -640 0 0 {name=Ninvert_second_up4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4320 -670 2 0 {name=l157 lab=vdd}
C {lab_pin.sym} 4280 -640 0 0 {name=l158 lab=off4}
C {lab_pin.sym} 4320 -610 2 0 {name=l159 lab=on4}
C {lab_pin.sym} 4320 -640 2 0 {name=l160 lab=vdd}
T {1 fin: drives one switch} 4375 -650 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4300 -520 0 0 {name=Ninvert_second_down4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4320 -550 2 0 {name=l161 lab=on4}
C {lab_pin.sym} 4280 -520 0 0 {name=l162 lab=off4}
C {lab_pin.sym} 4320 -490 2 0 {name=l163 lab=vss}
C {lab_pin.sym} 4320 -520 2 0 {name=l164 lab=vss}
T {1 fin: drives one switch} 4375 -530 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4000 -380 0 0 {name=Nsteer_out4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4020 -410 2 0 {name=l165 lab=out}
C {lab_pin.sym} 3980 -380 0 0 {name=l166 lab=on4}
C {lab_pin.sym} 4020 -350 2 0 {name=l167 lab=tail4}
C {lab_pin.sym} 4020 -380 2 0 {name=l168 lab=vss}
T {weak: saturated, tail fixed} 4075 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4300 -380 0 0 {name=Nsteer_dump4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4320 -410 2 0 {name=l169 lab=vdd}
C {lab_pin.sym} 4280 -380 0 0 {name=l170 lab=off4}
C {lab_pin.sym} 4320 -350 2 0 {name=l171 lab=tail4}
C {lab_pin.sym} 4320 -380 2 0 {name=l172 lab=vss}
T {weak: saturated, tail fixed} 4375 -390 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4000 -260 0 0 {name=Ncascode4 model=nmos_rvt l=40n nfin=32}
C {lab_pin.sym} 4020 -290 2 0 {name=l173 lab=tail4}
C {lab_pin.sym} 3980 -260 0 0 {name=l174 lab=cascode}
C {lab_pin.sym} 4020 -230 2 0 {name=l175 lab=drain4}
C {lab_pin.sym} 4020 -260 2 0 {name=l176 lab=vss}
T {16 units of 2 fins} 4075 -270 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4000 -140 0 0 {name=Nsource4 model=nmos_lvt l=100n nfin=128}
C {lab_pin.sym} 4020 -170 2 0 {name=l177 lab=drain4}
C {lab_pin.sym} 3980 -140 0 0 {name=l178 lab=ib}
C {lab_pin.sym} 4020 -110 2 0 {name=l179 lab=foot4}
C {lab_pin.sym} 4020 -140 2 0 {name=l180 lab=vss}
T {16 units of 8 fins} 4075 -150 0 0 0.15 0.15 {}
C {res.sym} 4020 -20 0 0 {name=Rdegenerate4 value=\{240k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 4020 -50 0 0 {name=l181 lab=foot4}
C {lab_pin.sym} 4020 10 0 0 {name=l182 lab=vss}
T {0.15 V, as unary} 4050 -30 0 0 0.15 0.15 {}
T {BIAS AND PEDESTAL} -40 120 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 240 0 0 {name=Nbias model=nmos_lvt l=100n nfin=2048}
C {lab_pin.sym} 20 210 2 0 {name=l183 lab=ib}
C {lab_pin.sym} -20 240 0 0 {name=l184 lab=ib}
C {lab_pin.sym} 20 270 2 0 {name=l185 lab=bias_foot}
C {lab_pin.sym} 20 240 2 0 {name=l186 lab=vss}
T {10 uA: 256 units} 75 230 0 0 0.15 0.15 {}
C {res.sym} 20 360 0 0 {name=Rbias value=\{15k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 20 330 0 0 {name=l187 lab=bias_foot}
C {lab_pin.sym} 20 390 0 0 {name=l188 lab=vss}
T {0.15 V, as unary} 50 350 0 0 0.15 0.15 {}
C {capa.sym} 200 360 0 0 {name=Cbias value=\{2p*cap_scale\} footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 200 330 0 0 {name=l189 lab=ib}
C {lab_pin.sym} 200 390 0 0 {name=l190 lab=vss}
T {absorbs switching kicks} 230 350 0 0 0.15 0.15 {}
C {devices/nfet.sym} 400 120 0 0 {name=Npedestal_cascode model=nmos_lvt l=40n nfin=192}
C {lab_pin.sym} 420 90 2 0 {name=l191 lab=out}
C {lab_pin.sym} 380 120 0 0 {name=l192 lab=cascode}
C {lab_pin.sym} 420 150 2 0 {name=l193 lab=pedestal_drain}
C {lab_pin.sym} 420 120 2 0 {name=l194 lab=vss}
T {lvt: light load on output} 475 110 0 0 0.15 0.15 {}
C {devices/nfet.sym} 400 240 0 0 {name=Npedestal model=nmos_lvt l=100n nfin=6144}
C {lab_pin.sym} 420 210 2 0 {name=l195 lab=pedestal_drain}
C {lab_pin.sym} 380 240 0 0 {name=l196 lab=ib}
C {lab_pin.sym} 420 270 2 0 {name=l197 lab=pedestal_foot}
C {lab_pin.sym} 420 240 2 0 {name=l198 lab=vss}
T {30 uA: 768 units} 475 230 0 0 0.15 0.15 {}
C {res.sym} 420 360 0 0 {name=Rpedestal value=\{5k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 420 330 0 0 {name=l199 lab=pedestal_foot}
C {lab_pin.sym} 420 390 0 0 {name=l200 lab=vss}
T {0.15 V, as unary} 450 350 0 0 0.15 0.15 {}
T {CASCODE BIAS} 800 120 0 0 0.3 0.3 {}
C {devices/pfet.sym} 800 120 0 0 {name=Ncascode_load model=pmos_slvt l=40n nfin=10}
C {lab_pin.sym} 820 90 2 0 {name=l201 lab=vdd}
C {lab_pin.sym} 780 120 0 0 {name=l202 lab=cascode}
C {lab_pin.sym} 820 150 2 0 {name=l203 lab=cascode}
C {lab_pin.sym} 820 120 2 0 {name=l204 lab=vdd}
T {tracks the output diode} 875 110 0 0 0.15 0.15 {}
C {devices/nfet.sym} 800 240 0 0 {name=Ncascode_source model=nmos_lvt l=100n nfin=1024}
C {lab_pin.sym} 820 210 2 0 {name=l205 lab=cascode}
C {lab_pin.sym} 780 240 0 0 {name=l206 lab=ib}
C {lab_pin.sym} 820 270 2 0 {name=l207 lab=cascode_foot}
C {lab_pin.sym} 820 240 2 0 {name=l208 lab=vss}
T {5 uA: 128 units} 875 230 0 0 0.15 0.15 {}
C {res.sym} 820 360 0 0 {name=Rcascode value=\{30k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 820 330 0 0 {name=l209 lab=cascode_foot}
C {lab_pin.sym} 820 390 0 0 {name=l210 lab=vss}
T {0.15 V, as unary} 850 350 0 0 0.15 0.15 {}
C {capa.sym} 1000 360 0 0 {name=Ccascode value=\{8p*cap_scale\} footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 1000 330 0 0 {name=l211 lab=cascode}
C {lab_pin.sym} 1000 390 0 0 {name=l212 lab=vss}
T {holds line when tails swing} 1030 350 0 0 0.15 0.15 {}
T {OUTPUT MIRROR} 1200 120 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1200 240 0 0 {name=Nmirror model=pmos_slvt l=40n nfin=64}
C {lab_pin.sym} 1220 210 2 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l214 lab=out}
C {lab_pin.sym} 1220 270 2 0 {name=l215 lab=out}
C {lab_pin.sym} 1220 240 2 0 {name=l216 lab=vdd}
T {slvt: headroom at 70 uA} 1275 230 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1600 240 0 0 {name=Nmirror_idac model=pmos_slvt l=40n nfin=62}
C {lab_pin.sym} 1620 210 2 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1580 240 0 0 {name=l218 lab=out}
C {lab_pin.sym} 1620 270 2 0 {name=l219 lab=idac}
C {lab_pin.sym} 1620 240 2 0 {name=l220 lab=vdd}
T {62 fins: 31 uA at code 0} 1675 230 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2000 240 0 0 {name=Nmirror_vdac model=pmos_slvt l=40n nfin=32}
C {lab_pin.sym} 2020 210 2 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1980 240 0 0 {name=l222 lab=out}
C {lab_pin.sym} 2020 270 2 0 {name=l223 lab=vdac}
C {lab_pin.sym} 2020 240 2 0 {name=l224 lab=vdd}
T {1:2 compare copy} 2075 230 0 0 0.15 0.15 {}
C {res.sym} 2020 360 0 0 {name=Rvdac value=\{12k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2020 330 0 0 {name=l225 lab=vdac}
C {lab_pin.sym} 2020 390 0 0 {name=l226 lab=vss}
T {0.2 V at code 0} 2050 350 0 0 0.15 0.15 {}
