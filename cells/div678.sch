v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAP SELECT} -40 -90 0 0 0.3 0.3 {}
T {FLIP-FLOP 1} 520 80 0 0 0.3 0.3 {}
T {FLIP-FLOP 2} 1360 80 0 0 0.3 0.3 {}
T {FLIP-FLOP 3} 2200 80 0 0 0.3 0.3 {}
T {OUTPUT} 3040 80 0 0 0.3 0.3 {}
T {FLIP-FLOP 4} 3320 80 0 0 0.3 0.3 {}
T {DECODE AND RESET} 4160 80 0 0 0.3 0.3 {}
C {ipin.sym} -340 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -340 30 0 0 {name=p2 lab=rst}
C {ipin.sym} -340 60 0 0 {name=p3 lab=sel0}
C {ipin.sym} -340 90 0 0 {name=p4 lab=sel1}
C {opin.sym} -280 120 0 0 {name=p5 lab=out}
C {iopin.sym} -340 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -340 180 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=count3}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=tap3}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: three-high stack} -40 42 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 170 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 170 0 0 {name=l5 lab=sel1}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=tapnode}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=tap3}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=vdd}
T {2 fins: three-high stack} -40 212 0 0 0.15 0.15 {}
C {devices/pfet.sym} 280 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 260 0 0 0 {name=l9 lab=count4}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=tap4}
C {lab_pin.sym} 300 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l12 lab=vdd}
T {2 fins: three-high stack} 240 42 0 0 0.15 0.15 {}
C {devices/pfet.sym} 280 170 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 260 170 0 0 {name=l13 lab=divide6}
C {lab_pin.sym} 300 200 0 1 {name=l14 lab=tapnode}
C {lab_pin.sym} 300 140 0 1 {name=l15 lab=tap4}
C {lab_pin.sym} 300 170 0 1 {name=l16 lab=vdd}
T {2 fins: three-high stack} 240 212 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 340 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 340 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 20 370 0 1 {name=l18 lab=sample1}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=tapnode}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=vdd}
T {2 fins: open while clk low} -40 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 510 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 510 0 0 {name=l21 lab=count3}
C {lab_pin.sym} 20 480 0 1 {name=l22 lab=sample1}
C {lab_pin.sym} 20 540 0 1 {name=l23 lab=tapfoot}
C {lab_pin.sym} 20 510 0 1 {name=l24 lab=vss}
T {1 fin: tap pull-down} -40 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 280 510 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 510 0 0 {name=l25 lab=sel1}
C {lab_pin.sym} 300 480 0 1 {name=l26 lab=sample1}
C {lab_pin.sym} 300 540 0 1 {name=l27 lab=tapfoot}
C {lab_pin.sym} 300 510 0 1 {name=l28 lab=vss}
T {1 fin: tap pull-down} 240 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 680 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 680 0 0 {name=l29 lab=count4}
C {lab_pin.sym} 20 650 0 1 {name=l30 lab=tapfoot}
C {lab_pin.sym} 20 710 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l32 lab=vss}
T {1 fin: tap pull-down} -40 722 0 0 0.15 0.15 {}
C {devices/nfet.sym} 280 680 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 680 0 0 {name=l33 lab=divide6}
C {lab_pin.sym} 300 650 0 1 {name=l34 lab=tapfoot}
C {lab_pin.sym} 300 710 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 300 680 0 1 {name=l36 lab=vss}
T {1 fin: tap pull-down} 240 722 0 0 0.15 0.15 {}
C {devices/pfet.sym} 560 170 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 170 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 580 200 0 1 {name=l38 lab=precharge1}
C {lab_pin.sym} 580 140 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 580 170 0 1 {name=l40 lab=vdd}
T {1 fin: precharge} 520 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 560 340 0 0 {name=N11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 340 0 0 {name=l41 lab=sample1}
C {lab_pin.sym} 580 310 0 1 {name=l42 lab=precharge1}
C {lab_pin.sym} 580 370 0 1 {name=l43 lab=stack1b}
C {lab_pin.sym} 580 340 0 1 {name=l44 lab=vss}
T {3 fins: beats stage 3 glitch} 520 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 560 510 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 510 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 580 480 0 1 {name=l46 lab=stack1b}
C {lab_pin.sym} 580 540 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 510 0 1 {name=l48 lab=vss}
T {3 fins: beats stage 3 glitch} 520 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 170 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=precharge1}
C {lab_pin.sym} 860 200 0 1 {name=l50 lab=count1}
C {lab_pin.sym} 860 140 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 860 170 0 1 {name=l52 lab=vdd}
T {1 fin: pull-up} 800 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 340 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 340 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 860 310 0 1 {name=l54 lab=count1}
C {lab_pin.sym} 860 370 0 1 {name=l55 lab=stack1c}
C {lab_pin.sym} 860 340 0 1 {name=l56 lab=vss}
T {1 fin: clocked pull-down} 800 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 510 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 510 0 0 {name=l57 lab=precharge1}
C {lab_pin.sym} 860 480 0 1 {name=l58 lab=stack1c}
C {lab_pin.sym} 860 540 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l60 lab=vss}
T {1 fin: pull-down} 800 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1120 680 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 680 0 0 {name=l61 lab=counter_rst}
C {lab_pin.sym} 1140 650 0 1 {name=l62 lab=count1}
C {lab_pin.sym} 1140 710 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1140 680 0 1 {name=l64 lab=vss}
T {1 fin: clear, clk low at release} 1080 722 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 170 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 170 0 0 {name=l65 lab=count1}
C {lab_pin.sym} 1420 200 0 1 {name=l66 lab=stack2a}
C {lab_pin.sym} 1420 140 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 170 0 1 {name=l68 lab=vdd}
T {1 fin: input pull-up} 1360 212 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 340 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 340 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 1420 370 0 1 {name=l70 lab=sample2}
C {lab_pin.sym} 1420 310 0 1 {name=l71 lab=stack2a}
C {lab_pin.sym} 1420 340 0 1 {name=l72 lab=vdd}
T {1 fin: open while clk low} 1360 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 510 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1380 510 0 0 {name=l73 lab=count1}
C {lab_pin.sym} 1420 480 0 1 {name=l74 lab=sample2}
C {lab_pin.sym} 1420 540 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1420 510 0 1 {name=l76 lab=vss}
T {1 fin: input pull-down} 1360 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 170 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 170 0 0 {name=l77 lab=clk}
C {lab_pin.sym} 1700 200 0 1 {name=l78 lab=precharge2}
C {lab_pin.sym} 1700 140 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1700 170 0 1 {name=l80 lab=vdd}
T {1 fin: precharge} 1640 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 340 0 0 {name=N21 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1660 340 0 0 {name=l81 lab=sample2}
C {lab_pin.sym} 1700 310 0 1 {name=l82 lab=precharge2}
C {lab_pin.sym} 1700 370 0 1 {name=l83 lab=stack2b}
C {lab_pin.sym} 1700 340 0 1 {name=l84 lab=vss}
T {3 fins: beats stage 3 glitch} 1640 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 510 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1660 510 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 1700 480 0 1 {name=l86 lab=stack2b}
C {lab_pin.sym} 1700 540 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1700 510 0 1 {name=l88 lab=vss}
T {3 fins: beats stage 3 glitch} 1640 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1960 170 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 170 0 0 {name=l89 lab=precharge2}
C {lab_pin.sym} 1980 200 0 1 {name=l90 lab=count2}
C {lab_pin.sym} 1980 140 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1980 170 0 1 {name=l92 lab=vdd}
T {1 fin: pull-up} 1920 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 340 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 340 0 0 {name=l93 lab=clk}
C {lab_pin.sym} 1980 310 0 1 {name=l94 lab=count2}
C {lab_pin.sym} 1980 370 0 1 {name=l95 lab=stack2c}
C {lab_pin.sym} 1980 340 0 1 {name=l96 lab=vss}
T {1 fin: clocked pull-down} 1920 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 510 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 510 0 0 {name=l97 lab=precharge2}
C {lab_pin.sym} 1980 480 0 1 {name=l98 lab=stack2c}
C {lab_pin.sym} 1980 540 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1980 510 0 1 {name=l100 lab=vss}
T {1 fin: pull-down} 1920 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 680 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 680 0 0 {name=l101 lab=counter_rst}
C {lab_pin.sym} 1980 650 0 1 {name=l102 lab=count2}
C {lab_pin.sym} 1980 710 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1980 680 0 1 {name=l104 lab=vss}
T {1 fin: clear, clk low at release} 1920 722 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 170 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 170 0 0 {name=l105 lab=count2}
C {lab_pin.sym} 2260 200 0 1 {name=l106 lab=stack3a}
C {lab_pin.sym} 2260 140 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2260 170 0 1 {name=l108 lab=vdd}
T {1 fin: input pull-up} 2200 212 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 340 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 340 0 0 {name=l109 lab=clk}
C {lab_pin.sym} 2260 370 0 1 {name=l110 lab=sample3}
C {lab_pin.sym} 2260 310 0 1 {name=l111 lab=stack3a}
C {lab_pin.sym} 2260 340 0 1 {name=l112 lab=vdd}
T {1 fin: open while clk low} 2200 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 510 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 510 0 0 {name=l113 lab=count2}
C {lab_pin.sym} 2260 480 0 1 {name=l114 lab=sample3}
C {lab_pin.sym} 2260 540 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2260 510 0 1 {name=l116 lab=vss}
T {1 fin: input pull-down} 2200 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2520 170 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2500 170 0 0 {name=l117 lab=clk}
C {lab_pin.sym} 2540 200 0 1 {name=l118 lab=precharge3}
C {lab_pin.sym} 2540 140 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2540 170 0 1 {name=l120 lab=vdd}
T {1 fin: precharge} 2480 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2520 340 0 0 {name=N31 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2500 340 0 0 {name=l121 lab=sample3}
C {lab_pin.sym} 2540 310 0 1 {name=l122 lab=precharge3}
C {lab_pin.sym} 2540 370 0 1 {name=l123 lab=stack3b}
C {lab_pin.sym} 2540 340 0 1 {name=l124 lab=vss}
T {3 fins: beats stage 3 glitch} 2480 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2520 510 0 0 {name=N32 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2500 510 0 0 {name=l125 lab=clk}
C {lab_pin.sym} 2540 480 0 1 {name=l126 lab=stack3b}
C {lab_pin.sym} 2540 540 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2540 510 0 1 {name=l128 lab=vss}
T {3 fins: beats stage 3 glitch} 2480 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2800 170 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 170 0 0 {name=l129 lab=precharge3}
C {lab_pin.sym} 2820 200 0 1 {name=l130 lab=count3}
C {lab_pin.sym} 2820 140 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2820 170 0 1 {name=l132 lab=vdd}
T {2 fins: pull-up} 2760 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2800 340 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 340 0 0 {name=l133 lab=clk}
C {lab_pin.sym} 2820 310 0 1 {name=l134 lab=count3}
C {lab_pin.sym} 2820 370 0 1 {name=l135 lab=stack3c}
C {lab_pin.sym} 2820 340 0 1 {name=l136 lab=vss}
T {2 fins: clocked pull-down} 2760 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2800 510 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 510 0 0 {name=l137 lab=precharge3}
C {lab_pin.sym} 2820 480 0 1 {name=l138 lab=stack3c}
C {lab_pin.sym} 2820 540 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2820 510 0 1 {name=l140 lab=vss}
T {2 fins: pull-down} 2760 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2800 0 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 0 0 0 {name=l141 lab=rstb}
C {lab_pin.sym} 2820 30 0 1 {name=l142 lab=count3}
C {lab_pin.sym} 2820 -30 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l144 lab=vdd}
T {1 fin: set, clk low at release} 2760 42 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3080 170 0 0 {name=N37 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3060 170 0 0 {name=l145 lab=count3}
C {lab_pin.sym} 3100 200 0 1 {name=l146 lab=out}
C {lab_pin.sym} 3100 140 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 3100 170 0 1 {name=l148 lab=vdd}
T {6 fins: fb edge under 20 ps} 3040 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3080 340 0 0 {name=N38 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 3060 340 0 0 {name=l149 lab=count3}
C {lab_pin.sym} 3100 310 0 1 {name=l150 lab=out}
C {lab_pin.sym} 3100 370 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3100 340 0 1 {name=l152 lab=vss}
T {6 fins: keeps count3 dips off fb} 3040 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3360 170 0 0 {name=N39 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3340 170 0 0 {name=l153 lab=out}
C {lab_pin.sym} 3380 200 0 1 {name=l154 lab=stack4a}
C {lab_pin.sym} 3380 140 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3380 170 0 1 {name=l156 lab=vdd}
T {1 fin: input pull-up} 3320 212 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3360 340 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3340 340 0 0 {name=l157 lab=clk}
C {lab_pin.sym} 3380 370 0 1 {name=l158 lab=sample4}
C {lab_pin.sym} 3380 310 0 1 {name=l159 lab=stack4a}
C {lab_pin.sym} 3380 340 0 1 {name=l160 lab=vdd}
T {1 fin: open while clk low} 3320 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3360 510 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3340 510 0 0 {name=l161 lab=out}
C {lab_pin.sym} 3380 480 0 1 {name=l162 lab=sample4}
C {lab_pin.sym} 3380 540 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3380 510 0 1 {name=l164 lab=vss}
T {1 fin: input pull-down} 3320 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3640 170 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3620 170 0 0 {name=l165 lab=clk}
C {lab_pin.sym} 3660 200 0 1 {name=l166 lab=precharge4}
C {lab_pin.sym} 3660 140 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 3660 170 0 1 {name=l168 lab=vdd}
T {1 fin: precharge} 3600 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3640 340 0 0 {name=N43 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3620 340 0 0 {name=l169 lab=sample4}
C {lab_pin.sym} 3660 310 0 1 {name=l170 lab=precharge4}
C {lab_pin.sym} 3660 370 0 1 {name=l171 lab=stack4b}
C {lab_pin.sym} 3660 340 0 1 {name=l172 lab=vss}
T {3 fins: beats stage 3 glitch} 3600 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3640 510 0 0 {name=N44 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3620 510 0 0 {name=l173 lab=clk}
C {lab_pin.sym} 3660 480 0 1 {name=l174 lab=stack4b}
C {lab_pin.sym} 3660 540 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3660 510 0 1 {name=l176 lab=vss}
T {3 fins: beats stage 3 glitch} 3600 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3920 170 0 0 {name=N45 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3900 170 0 0 {name=l177 lab=precharge4}
C {lab_pin.sym} 3940 200 0 1 {name=l178 lab=count4}
C {lab_pin.sym} 3940 140 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3940 170 0 1 {name=l180 lab=vdd}
T {1 fin: pull-up} 3880 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3920 340 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3900 340 0 0 {name=l181 lab=clk}
C {lab_pin.sym} 3940 310 0 1 {name=l182 lab=count4}
C {lab_pin.sym} 3940 370 0 1 {name=l183 lab=stack4c}
C {lab_pin.sym} 3940 340 0 1 {name=l184 lab=vss}
T {1 fin: clocked pull-down} 3880 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3920 510 0 0 {name=N47 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3900 510 0 0 {name=l185 lab=precharge4}
C {lab_pin.sym} 3940 480 0 1 {name=l186 lab=stack4c}
C {lab_pin.sym} 3940 540 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3940 510 0 1 {name=l188 lab=vss}
T {1 fin: pull-down} 3880 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3920 0 0 0 {name=N48 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3900 0 0 0 {name=l189 lab=rstb}
C {lab_pin.sym} 3940 30 0 1 {name=l190 lab=count4}
C {lab_pin.sym} 3940 -30 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 3940 0 0 1 {name=l192 lab=vdd}
T {1 fin: set, clk low at release} 3880 42 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4200 170 0 0 {name=N49 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4180 170 0 0 {name=l193 lab=sel0}
C {lab_pin.sym} 4220 200 0 1 {name=l194 lab=selstack}
C {lab_pin.sym} 4220 140 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 4220 170 0 1 {name=l196 lab=vdd}
T {1 fin: static select} 4160 212 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4200 340 0 0 {name=N50 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4180 340 0 0 {name=l197 lab=sel1}
C {lab_pin.sym} 4220 370 0 1 {name=l198 lab=divide6}
C {lab_pin.sym} 4220 310 0 1 {name=l199 lab=selstack}
C {lab_pin.sym} 4220 340 0 1 {name=l200 lab=vdd}
T {1 fin: static select} 4160 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4200 510 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4180 510 0 0 {name=l201 lab=sel0}
C {lab_pin.sym} 4220 480 0 1 {name=l202 lab=divide6}
C {lab_pin.sym} 4220 540 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 4220 510 0 1 {name=l204 lab=vss}
T {1 fin: static select} 4160 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4480 510 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4460 510 0 0 {name=l205 lab=sel1}
C {lab_pin.sym} 4500 480 0 1 {name=l206 lab=divide6}
C {lab_pin.sym} 4500 540 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4500 510 0 1 {name=l208 lab=vss}
T {1 fin: static select} 4440 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4760 170 0 0 {name=N53 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4740 170 0 0 {name=l209 lab=counter_rst}
C {lab_pin.sym} 4780 200 0 1 {name=l210 lab=rstb}
C {lab_pin.sym} 4780 140 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4780 170 0 1 {name=l212 lab=vdd}
T {1 fin: static reset} 4720 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4760 340 0 0 {name=N54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4740 340 0 0 {name=l213 lab=counter_rst}
C {lab_pin.sym} 4780 310 0 1 {name=l214 lab=rstb}
C {lab_pin.sym} 4780 370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4780 340 0 1 {name=l216 lab=vss}
T {1 fin: static reset} 4720 382 0 0 0.15 0.15 {}
T {RETIMED RELEASE} 5040 80 0 0 0.3 0.3 {}
C {devices/pfet.sym} 5080 170 0 0 {name=Nclock_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5060 170 0 0 {name=l300 lab=clk}
C {lab_pin.sym} 5100 200 0 1 {name=l301 lab=clkb}
C {lab_pin.sym} 5100 140 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 5100 170 0 1 {name=l303 lab=vdd}
T {1 fin: inverts clk} 5040 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5080 340 0 0 {name=Nclock_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5060 340 0 0 {name=l304 lab=clk}
C {lab_pin.sym} 5100 310 0 1 {name=l305 lab=clkb}
C {lab_pin.sym} 5100 370 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 5100 340 0 1 {name=l307 lab=vss}
T {1 fin: inverts clk} 5040 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5080 510 0 0 {name=Nrequest_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5060 510 0 0 {name=l308 lab=rst}
C {lab_pin.sym} 5100 540 0 1 {name=l309 lab=rst_inverse}
C {lab_pin.sym} 5100 480 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 5100 510 0 1 {name=l311 lab=vdd}
T {1 fin: static} 5040 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5360 170 0 0 {name=Nrequest_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5340 170 0 0 {name=l312 lab=rst}
C {lab_pin.sym} 5380 140 0 1 {name=l313 lab=rst_inverse}
C {lab_pin.sym} 5380 200 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 5380 170 0 1 {name=l315 lab=vss}
T {1 fin: static} 5320 212 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5360 340 0 0 {name=Nrelease_input model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5340 340 0 0 {name=l316 lab=rst}
C {lab_pin.sym} 5380 370 0 1 {name=l317 lab=release_stack1}
C {lab_pin.sym} 5380 310 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 5380 340 0 1 {name=l319 lab=vdd}
T {1 fin: input pull-up} 5320 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5360 510 0 0 {name=Nrelease_open model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5340 510 0 0 {name=l320 lab=clkb}
C {lab_pin.sym} 5380 540 0 1 {name=l321 lab=release_sample}
C {lab_pin.sym} 5380 480 0 1 {name=l322 lab=release_stack1}
C {lab_pin.sym} 5380 510 0 1 {name=l323 lab=vdd}
T {1 fin: open while clk high} 5320 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5640 170 0 0 {name=Nrelease_clear model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5620 170 0 0 {name=l324 lab=rst}
C {lab_pin.sym} 5660 140 0 1 {name=l325 lab=release_sample}
C {lab_pin.sym} 5660 200 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 5660 170 0 1 {name=l327 lab=vss}
T {1 fin: rst clears at once} 5600 212 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5640 340 0 0 {name=Nrelease_precharge model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5620 340 0 0 {name=l328 lab=clkb}
C {lab_pin.sym} 5660 370 0 1 {name=l329 lab=release_precharge}
C {lab_pin.sym} 5660 310 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 5660 340 0 1 {name=l331 lab=vdd}
T {1 fin: precharge} 5600 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5640 510 0 0 {name=Nrelease_set model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5620 510 0 0 {name=l332 lab=rst_inverse}
C {lab_pin.sym} 5660 540 0 1 {name=l333 lab=release_precharge}
C {lab_pin.sym} 5660 480 0 1 {name=l334 lab=vdd}
C {lab_pin.sym} 5660 510 0 1 {name=l335 lab=vdd}
T {1 fin: asserts with clk stopped} 5600 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5920 170 0 0 {name=Nrelease_evaluate model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5900 170 0 0 {name=l336 lab=release_sample}
C {lab_pin.sym} 5940 140 0 1 {name=l337 lab=release_precharge}
C {lab_pin.sym} 5940 200 0 1 {name=l338 lab=release_stack2}
C {lab_pin.sym} 5940 170 0 1 {name=l339 lab=vss}
T {2 fins: evaluate} 5880 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5920 340 0 0 {name=Nrelease_foot model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5900 340 0 0 {name=l340 lab=clkb}
C {lab_pin.sym} 5940 310 0 1 {name=l341 lab=release_stack2}
C {lab_pin.sym} 5940 370 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 5940 340 0 1 {name=l343 lab=vss}
T {2 fins: clocked foot} 5880 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5920 510 0 0 {name=Nrelease_pull_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5900 510 0 0 {name=l344 lab=release_precharge}
C {lab_pin.sym} 5940 540 0 1 {name=l345 lab=release_latch}
C {lab_pin.sym} 5940 480 0 1 {name=l346 lab=vdd}
C {lab_pin.sym} 5940 510 0 1 {name=l347 lab=vdd}
T {1 fin: pull-up} 5880 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6200 170 0 0 {name=Nrelease_clocked model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6180 170 0 0 {name=l348 lab=clkb}
C {lab_pin.sym} 6220 140 0 1 {name=l349 lab=release_latch}
C {lab_pin.sym} 6220 200 0 1 {name=l350 lab=release_stack3}
C {lab_pin.sym} 6220 170 0 1 {name=l351 lab=vss}
T {1 fin: clocked pull-down} 6160 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6200 340 0 0 {name=Nrelease_pull_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6180 340 0 0 {name=l352 lab=release_precharge}
C {lab_pin.sym} 6220 310 0 1 {name=l353 lab=release_stack3}
C {lab_pin.sym} 6220 370 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 6220 340 0 1 {name=l355 lab=vss}
T {1 fin: pull-down} 6160 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6200 510 0 0 {name=Nrelease_out_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 6180 510 0 0 {name=l356 lab=release_latch}
C {lab_pin.sym} 6220 540 0 1 {name=l357 lab=counter_rst}
C {lab_pin.sym} 6220 480 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} 6220 510 0 1 {name=l359 lab=vdd}
T {2 fins: five reset gates} 6160 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6480 170 0 0 {name=Nrelease_out_down model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 6460 170 0 0 {name=l360 lab=release_latch}
C {lab_pin.sym} 6500 140 0 1 {name=l361 lab=counter_rst}
C {lab_pin.sym} 6500 200 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 6500 170 0 1 {name=l363 lab=vss}
T {2 fins: five reset gates} 6440 212 0 0 0.15 0.15 {}
