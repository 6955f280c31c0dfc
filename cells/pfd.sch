v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UP FLIP-FLOP} -40 -90 0 0 0.3 0.3 {}
T {UP OUTPUTS} 1360 80 0 0 0.3 0.3 {}
T {DN FLIP-FLOP} -40 760 0 0 0.3 0.3 {}
T {DN OUTPUTS} 1360 930 0 0 0.3 0.3 {}
T {RESET REQUEST} 2480 420 0 0 0.3 0.3 {}
T {RESET DELAY} 3040 590 0 0 0.3 0.3 {}
C {ipin.sym} -340 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -340 30 0 0 {name=p2 lab=fb}
C {ipin.sym} -340 60 0 0 {name=p3 lab=en}
C {opin.sym} -280 90 0 0 {name=p4 lab=up}
C {opin.sym} -280 120 0 0 {name=p5 lab=upb}
C {opin.sym} -280 150 0 0 {name=p6 lab=dn}
C {opin.sym} -280 180 0 0 {name=p7 lab=dnb}
C {iopin.sym} -340 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -340 240 0 0 {name=p9 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=reset}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=up_stack1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: reset gate} -40 42 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 170 0 0 {name=N2 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} -20 170 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=up_first}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=up_stack1}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=vdd}
T {rvt 40n: leaks below clear} -40 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 340 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 340 0 0 {name=l9 lab=reset}
C {lab_pin.sym} 20 310 0 1 {name=l10 lab=up_first}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vss}
T {2 fins: fast clear} -40 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 280 0 0 0 {name=N4 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 260 0 0 0 {name=l13 lab=up_latch}
C {lab_pin.sym} 300 30 0 1 {name=l14 lab=up_first}
C {lab_pin.sym} 300 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l16 lab=vdd}
T {weak: holds first high} 240 42 0 0 0.15 0.15 {}
C {devices/pfet.sym} 560 170 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 170 0 0 {name=l17 lab=up_first}
C {lab_pin.sym} 580 200 0 1 {name=l18 lab=up_latch}
C {lab_pin.sym} 580 140 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 580 170 0 1 {name=l20 lab=vdd}
T {3 fins: sets reset width} 520 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 560 340 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 340 0 0 {name=l21 lab=up_first}
C {lab_pin.sym} 580 310 0 1 {name=l22 lab=up_latch}
C {lab_pin.sym} 580 370 0 1 {name=l23 lab=up_stack2}
C {lab_pin.sym} 580 340 0 1 {name=l24 lab=vss}
T {2 fins: clock to output} 520 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 560 510 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 510 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 580 480 0 1 {name=l26 lab=up_stack2}
C {lab_pin.sym} 580 540 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 580 510 0 1 {name=l28 lab=vss}
T {2 fins: clock to output} 520 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 170 0 0 {name=N8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 170 0 0 {name=l29 lab=up_latch}
C {lab_pin.sym} 860 200 0 1 {name=l30 lab=up_keep}
C {lab_pin.sym} 860 140 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 860 170 0 1 {name=l32 lab=vdd}
T {3 fins: aligns complement edges} 800 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 340 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 340 0 0 {name=l33 lab=up_latch}
C {lab_pin.sym} 860 310 0 1 {name=l34 lab=up_keep}
C {lab_pin.sym} 860 370 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 860 340 0 1 {name=l36 lab=vss}
T {2 fins: aligns complement edges} 800 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1120 170 0 0 {name=N10 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1100 170 0 0 {name=l37 lab=up_keep}
C {lab_pin.sym} 1140 200 0 1 {name=l38 lab=up_latch}
C {lab_pin.sym} 1140 140 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1140 170 0 1 {name=l40 lab=vdd}
T {weak: holds latch high} 1080 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1120 340 0 0 {name=N11 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1100 340 0 0 {name=l41 lab=up_keep}
C {lab_pin.sym} 1140 310 0 1 {name=l42 lab=up_latch}
C {lab_pin.sym} 1140 370 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1140 340 0 1 {name=l44 lab=vss}
T {weak: holds latch low} 1080 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 340 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 340 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1420 310 0 1 {name=l46 lab=up_pass}
C {lab_pin.sym} 1420 370 0 1 {name=l47 lab=up_latch}
C {lab_pin.sym} 1420 340 0 1 {name=l48 lab=vss}
T {1 fin: matches inverter delay} 1360 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 170 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 170 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l50 lab=up_pass}
C {lab_pin.sym} 1420 140 0 1 {name=l51 lab=up_latch}
C {lab_pin.sym} 1420 170 0 1 {name=l52 lab=vdd}
T {1 fin: matches inverter delay} 1360 212 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 850 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 850 0 0 {name=l69 lab=reset}
C {lab_pin.sym} 20 880 0 1 {name=l70 lab=dn_stack1}
C {lab_pin.sym} 20 820 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l72 lab=vdd}
T {1 fin: reset gate} -40 892 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1020 0 0 {name=N19 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} -20 1020 0 0 {name=l73 lab=fb}
C {lab_pin.sym} 20 1050 0 1 {name=l74 lab=dn_first}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=dn_stack1}
C {lab_pin.sym} 20 1020 0 1 {name=l76 lab=vdd}
T {rvt 40n: leaks below clear} -40 1062 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1190 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 1190 0 0 {name=l77 lab=reset}
C {lab_pin.sym} 20 1160 0 1 {name=l78 lab=dn_first}
C {lab_pin.sym} 20 1220 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1190 0 1 {name=l80 lab=vss}
T {2 fins: fast clear} -40 1232 0 0 0.15 0.15 {}
C {devices/pfet.sym} 280 850 0 0 {name=N21 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 260 850 0 0 {name=l81 lab=dn_latch}
C {lab_pin.sym} 300 880 0 1 {name=l82 lab=dn_first}
C {lab_pin.sym} 300 820 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 300 850 0 1 {name=l84 lab=vdd}
T {weak: holds first high} 240 892 0 0 0.15 0.15 {}
C {devices/pfet.sym} 560 1020 0 0 {name=N22 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 1020 0 0 {name=l85 lab=dn_first}
C {lab_pin.sym} 580 1050 0 1 {name=l86 lab=dn_latch}
C {lab_pin.sym} 580 990 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 580 1020 0 1 {name=l88 lab=vdd}
T {3 fins: sets reset width} 520 1062 0 0 0.15 0.15 {}
C {devices/nfet.sym} 560 1190 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 1190 0 0 {name=l89 lab=dn_first}
C {lab_pin.sym} 580 1160 0 1 {name=l90 lab=dn_latch}
C {lab_pin.sym} 580 1220 0 1 {name=l91 lab=dn_stack2}
C {lab_pin.sym} 580 1190 0 1 {name=l92 lab=vss}
T {2 fins: clock to output} 520 1232 0 0 0.15 0.15 {}
C {devices/nfet.sym} 560 1360 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 1360 0 0 {name=l93 lab=fb}
C {lab_pin.sym} 580 1330 0 1 {name=l94 lab=dn_stack2}
C {lab_pin.sym} 580 1390 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 580 1360 0 1 {name=l96 lab=vss}
T {2 fins: clock to output} 520 1402 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 1020 0 0 {name=N25 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1020 0 0 {name=l97 lab=dn_latch}
C {lab_pin.sym} 860 1050 0 1 {name=l98 lab=dn_keep}
C {lab_pin.sym} 860 990 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 860 1020 0 1 {name=l100 lab=vdd}
T {3 fins: aligns complement edges} 800 1062 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 1190 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1190 0 0 {name=l101 lab=dn_latch}
C {lab_pin.sym} 860 1160 0 1 {name=l102 lab=dn_keep}
C {lab_pin.sym} 860 1220 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 860 1190 0 1 {name=l104 lab=vss}
T {2 fins: aligns complement edges} 800 1232 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1120 1020 0 0 {name=N27 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1100 1020 0 0 {name=l105 lab=dn_keep}
C {lab_pin.sym} 1140 1050 0 1 {name=l106 lab=dn_latch}
C {lab_pin.sym} 1140 990 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1140 1020 0 1 {name=l108 lab=vdd}
T {weak: holds latch high} 1080 1062 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1120 1190 0 0 {name=N28 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1100 1190 0 0 {name=l109 lab=dn_keep}
C {lab_pin.sym} 1140 1160 0 1 {name=l110 lab=dn_latch}
C {lab_pin.sym} 1140 1220 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1140 1190 0 1 {name=l112 lab=vss}
T {weak: holds latch low} 1080 1232 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 1190 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 1190 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1420 1160 0 1 {name=l114 lab=dn_pass}
C {lab_pin.sym} 1420 1220 0 1 {name=l115 lab=dn_latch}
C {lab_pin.sym} 1420 1190 0 1 {name=l116 lab=vss}
T {1 fin: matches inverter delay} 1360 1232 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 1020 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 1020 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1420 1050 0 1 {name=l118 lab=dn_pass}
C {lab_pin.sym} 1420 990 0 1 {name=l119 lab=dn_latch}
C {lab_pin.sym} 1420 1020 0 1 {name=l120 lab=vdd}
T {1 fin: matches inverter delay} 1360 1062 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 170 0 0 {name=N45 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 170 0 0 {name=l177 lab=up_keep}
C {lab_pin.sym} 1700 200 0 1 {name=l178 lab=up_drive}
C {lab_pin.sym} 1700 140 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1700 170 0 1 {name=l180 lab=vdd}
T {2 fins: light load on up_keep} 1640 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 340 0 0 {name=N46 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 340 0 0 {name=l181 lab=up_keep}
C {lab_pin.sym} 1700 310 0 1 {name=l182 lab=up_drive}
C {lab_pin.sym} 1700 370 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1700 340 0 1 {name=l184 lab=vss}
T {2 fins: light load on up_keep} 1640 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1960 170 0 0 {name=N47 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 170 0 0 {name=l185 lab=up_pass}
C {lab_pin.sym} 1980 200 0 1 {name=l186 lab=upb_drive}
C {lab_pin.sym} 1980 140 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1980 170 0 1 {name=l188 lab=vdd}
T {2 fins: same as up_drive} 1920 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 340 0 0 {name=N48 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 340 0 0 {name=l189 lab=up_pass}
C {lab_pin.sym} 1980 310 0 1 {name=l190 lab=upb_drive}
C {lab_pin.sym} 1980 370 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1980 340 0 1 {name=l192 lab=vss}
T {2 fins: same as up_drive} 1920 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 170 0 0 {name=N14 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2220 170 0 0 {name=l193 lab=up_drive}
C {lab_pin.sym} 2260 200 0 1 {name=l194 lab=up}
C {lab_pin.sym} 2260 140 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2260 170 0 1 {name=l196 lab=vdd}
T {8 fins: 32-fin switch gate} 2200 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 340 0 0 {name=N15 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2220 340 0 0 {name=l197 lab=up_drive}
C {lab_pin.sym} 2260 310 0 1 {name=l198 lab=up}
C {lab_pin.sym} 2260 370 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2260 340 0 1 {name=l200 lab=vss}
T {6 fins: 32-fin switch gate} 2200 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2520 170 0 0 {name=N16 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2500 170 0 0 {name=l201 lab=upb_drive}
C {lab_pin.sym} 2540 200 0 1 {name=l202 lab=upb}
C {lab_pin.sym} 2540 140 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2540 170 0 1 {name=l204 lab=vdd}
T {8 fins: same edge as up} 2480 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2520 340 0 0 {name=N17 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2500 340 0 0 {name=l205 lab=upb_drive}
C {lab_pin.sym} 2540 310 0 1 {name=l206 lab=upb}
C {lab_pin.sym} 2540 370 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2540 340 0 1 {name=l208 lab=vss}
T {6 fins: same edge as up} 2480 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 1020 0 0 {name=N49 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1020 0 0 {name=l209 lab=dn_keep}
C {lab_pin.sym} 1700 1050 0 1 {name=l210 lab=dn_drive}
C {lab_pin.sym} 1700 990 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1700 1020 0 1 {name=l212 lab=vdd}
T {2 fins: light load on dn_keep} 1640 1062 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 1190 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1660 1190 0 0 {name=l213 lab=dn_keep}
C {lab_pin.sym} 1700 1160 0 1 {name=l214 lab=dn_drive}
C {lab_pin.sym} 1700 1220 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1700 1190 0 1 {name=l216 lab=vss}
T {2 fins: light load on dn_keep} 1640 1232 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1960 1020 0 0 {name=N51 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 1020 0 0 {name=l217 lab=dn_pass}
C {lab_pin.sym} 1980 1050 0 1 {name=l218 lab=dnb_drive}
C {lab_pin.sym} 1980 990 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1980 1020 0 1 {name=l220 lab=vdd}
T {2 fins: same as dn_drive} 1920 1062 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 1190 0 0 {name=N52 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1940 1190 0 0 {name=l221 lab=dn_pass}
C {lab_pin.sym} 1980 1160 0 1 {name=l222 lab=dnb_drive}
C {lab_pin.sym} 1980 1220 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1980 1190 0 1 {name=l224 lab=vss}
T {2 fins: same as dn_drive} 1920 1232 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 1360 0 0 {name=N31 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1660 1360 0 0 {name=l225 lab=dn_drive}
C {lab_pin.sym} 1700 1390 0 1 {name=l226 lab=dn}
C {lab_pin.sym} 1700 1330 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1700 1360 0 1 {name=l228 lab=vdd}
T {6 fins: 16-fin switch gate} 1640 1402 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 1530 0 0 {name=N32 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1660 1530 0 0 {name=l229 lab=dn_drive}
C {lab_pin.sym} 1700 1500 0 1 {name=l230 lab=dn}
C {lab_pin.sym} 1700 1560 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1700 1530 0 1 {name=l232 lab=vss}
T {6 fins: 16-fin switch gate} 1640 1572 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1960 1360 0 0 {name=N33 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1940 1360 0 0 {name=l233 lab=dnb_drive}
C {lab_pin.sym} 1980 1390 0 1 {name=l234 lab=dnb}
C {lab_pin.sym} 1980 1330 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1980 1360 0 1 {name=l236 lab=vdd}
T {6 fins: same edge as dn} 1920 1402 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 1530 0 0 {name=N34 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1940 1530 0 0 {name=l237 lab=dnb_drive}
C {lab_pin.sym} 1980 1500 0 1 {name=l238 lab=dnb}
C {lab_pin.sym} 1980 1560 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1980 1530 0 1 {name=l240 lab=vss}
T {6 fins: same edge as dn} 1920 1572 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2520 510 0 0 {name=N35 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2500 510 0 0 {name=l137 lab=up_latch}
C {lab_pin.sym} 2540 540 0 1 {name=l138 lab=request_stack}
C {lab_pin.sym} 2540 480 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2540 510 0 1 {name=l140 lab=vdd}
T {3 fins: series pull-up} 2480 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2520 680 0 0 {name=N36 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2500 680 0 0 {name=l141 lab=dn_latch}
C {lab_pin.sym} 2540 710 0 1 {name=l142 lab=request}
C {lab_pin.sym} 2540 650 0 1 {name=l143 lab=request_stack}
C {lab_pin.sym} 2540 680 0 1 {name=l144 lab=vdd}
T {3 fins: series pull-up} 2480 722 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2800 680 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 680 0 0 {name=l145 lab=en}
C {lab_pin.sym} 2820 710 0 1 {name=l146 lab=request}
C {lab_pin.sym} 2820 650 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2820 680 0 1 {name=l148 lab=vdd}
T {1 fin: static disable} 2760 722 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2520 850 0 0 {name=N38 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2500 850 0 0 {name=l149 lab=up_latch}
C {lab_pin.sym} 2540 820 0 1 {name=l150 lab=request}
C {lab_pin.sym} 2540 880 0 1 {name=l151 lab=request_foot}
C {lab_pin.sym} 2540 850 0 1 {name=l152 lab=vss}
T {2 fins: release} 2480 892 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2800 850 0 0 {name=N39 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 850 0 0 {name=l153 lab=dn_latch}
C {lab_pin.sym} 2820 820 0 1 {name=l154 lab=request}
C {lab_pin.sym} 2820 880 0 1 {name=l155 lab=request_foot}
C {lab_pin.sym} 2820 850 0 1 {name=l156 lab=vss}
T {2 fins: release} 2760 892 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2520 1020 0 0 {name=N40 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2500 1020 0 0 {name=l157 lab=en}
C {lab_pin.sym} 2540 990 0 1 {name=l158 lab=request_foot}
C {lab_pin.sym} 2540 1050 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2540 1020 0 1 {name=l160 lab=vss}
T {2 fins: release} 2480 1062 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3080 680 0 0 {name=N41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3060 680 0 0 {name=l161 lab=request}
C {lab_pin.sym} 3100 710 0 1 {name=l162 lab=request_delayed}
C {lab_pin.sym} 3100 650 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3100 680 0 1 {name=l164 lab=vdd}
T {2 fins: reset delay} 3040 722 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3080 850 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3060 850 0 0 {name=l165 lab=request}
C {lab_pin.sym} 3100 820 0 1 {name=l166 lab=request_delayed}
C {lab_pin.sym} 3100 880 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3100 850 0 1 {name=l168 lab=vss}
T {2 fins: reset delay} 3040 892 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3360 680 0 0 {name=N43 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3340 680 0 0 {name=l169 lab=request_delayed}
C {lab_pin.sym} 3380 710 0 1 {name=l170 lab=reset}
C {lab_pin.sym} 3380 650 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 3380 680 0 1 {name=l172 lab=vdd}
T {3 fins: drives four clears} 3320 722 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3360 850 0 0 {name=N44 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3340 850 0 0 {name=l173 lab=request_delayed}
C {lab_pin.sym} 3380 820 0 1 {name=l174 lab=reset}
C {lab_pin.sym} 3380 880 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3380 850 0 1 {name=l176 lab=vss}
T {2 fins: drives four clears} 3320 892 0 0 0.15 0.15 {}
