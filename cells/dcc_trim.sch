v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=trim0}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=trim1}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=trim2}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=trim3}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=pd}
C {opin.sym} -400 -320 0 0 {name=p8 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
T {INPUT INVERTER} 0 -780 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 -600 0 0 {name=Ninput_up model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -630 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -570 2 0 {name=l2 lab=inverted}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -600 2 0 {name=l4 lab=vdd}
T {4 fins: balances Ninput_down} 75 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -440 0 0 {name=Ninput_down model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -470 2 0 {name=l5 lab=inverted}
C {lab_pin.sym} 20 -410 2 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -440 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -440 2 0 {name=l8 lab=vss}
T {3 fins: light load on cml2cmos} 75 -450 0 0 0.15 0.15 {}
T {BUFFER WITH PARK} 300 -780 0 0 0.3 0.3 {}
C {devices/pfet.sym} 300 -680 0 0 {name=Npark_up model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 320 -710 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -650 2 0 {name=l10 lab=buffer_stack}
C {lab_pin.sym} 280 -680 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 320 -680 2 0 {name=l12 lab=vdd}
T {opens in power-down} 375 -690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 -560 0 0 {name=Nbuffer_up model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 320 -590 2 0 {name=l13 lab=buffer_stack}
C {lab_pin.sym} 320 -530 2 0 {name=l14 lab=buffered}
C {lab_pin.sym} 280 -560 0 0 {name=l15 lab=inverted}
C {lab_pin.sym} 320 -560 2 0 {name=l16 lab=vdd}
T {series pair, 12 fins each} 375 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 -440 0 0 {name=Nbuffer_down model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 -470 2 0 {name=l17 lab=buffered}
C {lab_pin.sym} 320 -410 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 280 -440 0 0 {name=l19 lab=inverted}
C {lab_pin.sym} 320 -440 2 0 {name=l20 lab=vss}
T {6 fins: drives 80 trim fins} 375 -450 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 -320 0 0 {name=Npark_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -350 2 0 {name=l21 lab=buffered}
C {lab_pin.sym} 320 -290 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 280 -320 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 320 -320 2 0 {name=l24 lab=vss}
T {parks buffered low} 375 -330 0 0 0.15 0.15 {}
T {TRIM STAGE} 650 -780 0 0 0.3 0.3 {}
C {devices/pfet.sym} 650 -560 0 0 {name=Nbase_up model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 670 -590 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 670 -530 2 0 {name=l26 lab=skewed}
C {lab_pin.sym} 630 -560 0 0 {name=l27 lab=buffered}
C {lab_pin.sym} 670 -560 2 0 {name=l28 lab=vdd}
T {9 fins: keeps the ends linear} 725 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 650 -440 0 0 {name=Nbase_down model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 670 -470 2 0 {name=l29 lab=skewed}
C {lab_pin.sym} 670 -410 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 630 -440 0 0 {name=l31 lab=buffered}
C {lab_pin.sym} 670 -440 2 0 {name=l32 lab=vss}
T {matches Nbase_up} 725 -450 0 0 0.15 0.15 {}
C {devices/pfet.sym} 950 -680 0 0 {name=Nswitch_up0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 970 -710 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 970 -650 2 0 {name=l34 lab=pull_up0}
C {lab_pin.sym} 930 -680 0 0 {name=l35 lab=trim0}
C {lab_pin.sym} 970 -680 2 0 {name=l36 lab=vdd}
T {on at trim0 = 0} 1025 -690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 950 -560 0 0 {name=Nleg_up0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 970 -590 2 0 {name=l37 lab=pull_up0}
C {lab_pin.sym} 970 -530 2 0 {name=l38 lab=skewed}
C {lab_pin.sym} 930 -560 0 0 {name=l39 lab=buffered}
C {lab_pin.sym} 970 -560 2 0 {name=l40 lab=vdd}
T {weight 1, 1 fin} 1025 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 950 -440 0 0 {name=Nleg_down0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 970 -470 2 0 {name=l41 lab=skewed}
C {lab_pin.sym} 970 -410 2 0 {name=l42 lab=pull_down0}
C {lab_pin.sym} 930 -440 0 0 {name=l43 lab=buffered}
C {lab_pin.sym} 970 -440 2 0 {name=l44 lab=vss}
T {weight 1, 1 fin} 1025 -450 0 0 0.15 0.15 {}
C {devices/nfet.sym} 950 -320 0 0 {name=Nswitch_down0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 970 -350 2 0 {name=l45 lab=pull_down0}
C {lab_pin.sym} 970 -290 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 930 -320 0 0 {name=l47 lab=trim0}
C {lab_pin.sym} 970 -320 2 0 {name=l48 lab=vss}
T {on at trim0 = 1} 1025 -330 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1200 -680 0 0 {name=Nswitch_up1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -710 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -650 2 0 {name=l50 lab=pull_up1}
C {lab_pin.sym} 1180 -680 0 0 {name=l51 lab=trim1}
C {lab_pin.sym} 1220 -680 2 0 {name=l52 lab=vdd}
T {on at trim1 = 0} 1275 -690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1200 -560 0 0 {name=Nleg_up1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -590 2 0 {name=l53 lab=pull_up1}
C {lab_pin.sym} 1220 -530 2 0 {name=l54 lab=skewed}
C {lab_pin.sym} 1180 -560 0 0 {name=l55 lab=buffered}
C {lab_pin.sym} 1220 -560 2 0 {name=l56 lab=vdd}
T {weight 2, 2 fins} 1275 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1200 -440 0 0 {name=Nleg_down1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -470 2 0 {name=l57 lab=skewed}
C {lab_pin.sym} 1220 -410 2 0 {name=l58 lab=pull_down1}
C {lab_pin.sym} 1180 -440 0 0 {name=l59 lab=buffered}
C {lab_pin.sym} 1220 -440 2 0 {name=l60 lab=vss}
T {weight 2, 2 fins} 1275 -450 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1200 -320 0 0 {name=Nswitch_down1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -350 2 0 {name=l61 lab=pull_down1}
C {lab_pin.sym} 1220 -290 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 1180 -320 0 0 {name=l63 lab=trim1}
C {lab_pin.sym} 1220 -320 2 0 {name=l64 lab=vss}
T {on at trim1 = 1} 1275 -330 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1450 -680 0 0 {name=Nswitch_up2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1470 -710 2 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1470 -650 2 0 {name=l66 lab=pull_up2}
C {lab_pin.sym} 1430 -680 0 0 {name=l67 lab=trim2}
C {lab_pin.sym} 1470 -680 2 0 {name=l68 lab=vdd}
T {on at trim2 = 0} 1525 -690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1450 -560 0 0 {name=Nleg_up2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1470 -590 2 0 {name=l69 lab=pull_up2}
C {lab_pin.sym} 1470 -530 2 0 {name=l70 lab=skewed}
C {lab_pin.sym} 1430 -560 0 0 {name=l71 lab=buffered}
C {lab_pin.sym} 1470 -560 2 0 {name=l72 lab=vdd}
T {weight 4, 4 fins} 1525 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1450 -440 0 0 {name=Nleg_down2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1470 -470 2 0 {name=l73 lab=skewed}
C {lab_pin.sym} 1470 -410 2 0 {name=l74 lab=pull_down2}
C {lab_pin.sym} 1430 -440 0 0 {name=l75 lab=buffered}
C {lab_pin.sym} 1470 -440 2 0 {name=l76 lab=vss}
T {weight 4, 4 fins} 1525 -450 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1450 -320 0 0 {name=Nswitch_down2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1470 -350 2 0 {name=l77 lab=pull_down2}
C {lab_pin.sym} 1470 -290 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 1430 -320 0 0 {name=l79 lab=trim2}
C {lab_pin.sym} 1470 -320 2 0 {name=l80 lab=vss}
T {on at trim2 = 1} 1525 -330 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1700 -680 0 0 {name=Nswitch_up3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1720 -710 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1720 -650 2 0 {name=l82 lab=pull_up3}
C {lab_pin.sym} 1680 -680 0 0 {name=l83 lab=trim3}
C {lab_pin.sym} 1720 -680 2 0 {name=l84 lab=vdd}
T {on at trim3 = 0} 1775 -690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1700 -560 0 0 {name=Nleg_up3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1720 -590 2 0 {name=l85 lab=pull_up3}
C {lab_pin.sym} 1720 -530 2 0 {name=l86 lab=skewed}
C {lab_pin.sym} 1680 -560 0 0 {name=l87 lab=buffered}
C {lab_pin.sym} 1720 -560 2 0 {name=l88 lab=vdd}
T {weight 8, 8 fins} 1775 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1700 -440 0 0 {name=Nleg_down3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1720 -470 2 0 {name=l89 lab=skewed}
C {lab_pin.sym} 1720 -410 2 0 {name=l90 lab=pull_down3}
C {lab_pin.sym} 1680 -440 0 0 {name=l91 lab=buffered}
C {lab_pin.sym} 1720 -440 2 0 {name=l92 lab=vss}
T {weight 8, 8 fins} 1775 -450 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1700 -320 0 0 {name=Nswitch_down3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1720 -350 2 0 {name=l93 lab=pull_down3}
C {lab_pin.sym} 1720 -290 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 1680 -320 0 0 {name=l95 lab=trim3}
C {lab_pin.sym} 1720 -320 2 0 {name=l96 lab=vss}
T {on at trim3 = 1} 1775 -330 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1950 -680 0 0 {name=Nswitch_up4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1970 -710 2 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1970 -650 2 0 {name=l98 lab=pull_up4}
C {lab_pin.sym} 1930 -680 0 0 {name=l99 lab=trim4}
C {lab_pin.sym} 1970 -680 2 0 {name=l100 lab=vdd}
T {on at trim4 = 0} 2025 -690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1950 -560 0 0 {name=Nleg_up4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1970 -590 2 0 {name=l101 lab=pull_up4}
C {lab_pin.sym} 1970 -530 2 0 {name=l102 lab=skewed}
C {lab_pin.sym} 1930 -560 0 0 {name=l103 lab=buffered}
C {lab_pin.sym} 1970 -560 2 0 {name=l104 lab=vdd}
T {weight 16, 16 fins} 2025 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1950 -440 0 0 {name=Nleg_down4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1970 -470 2 0 {name=l105 lab=skewed}
C {lab_pin.sym} 1970 -410 2 0 {name=l106 lab=pull_down4}
C {lab_pin.sym} 1930 -440 0 0 {name=l107 lab=buffered}
C {lab_pin.sym} 1970 -440 2 0 {name=l108 lab=vss}
T {weight 16, 16 fins} 2025 -450 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1950 -320 0 0 {name=Nswitch_down4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1970 -350 2 0 {name=l109 lab=pull_down4}
C {lab_pin.sym} 1970 -290 2 0 {name=l110 lab=vss}
C {lab_pin.sym} 1930 -320 0 0 {name=l111 lab=trim4}
C {lab_pin.sym} 1970 -320 2 0 {name=l112 lab=vss}
T {on at trim4 = 1} 2025 -330 0 0 0.15 0.15 {}
T {EDGE LOAD} 2250 -780 0 0 0.3 0.3 {}
C {devices/pfet.sym} 2250 -560 0 0 {name=Nload_up model=pmos_lvt l=200n nfin=36}
C {lab_pin.sym} 2270 -590 2 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2270 -530 2 0 {name=l114 lab=load}
C {lab_pin.sym} 2230 -560 0 0 {name=l115 lab=skewed}
C {lab_pin.sym} 2270 -560 2 0 {name=l116 lab=vdd}
T {gate load: sets the range} 2325 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2250 -440 0 0 {name=Nload_down model=nmos_lvt l=200n nfin=36}
C {lab_pin.sym} 2270 -470 2 0 {name=l117 lab=load}
C {lab_pin.sym} 2270 -410 2 0 {name=l118 lab=vss}
C {lab_pin.sym} 2230 -440 0 0 {name=l119 lab=skewed}
C {lab_pin.sym} 2270 -440 2 0 {name=l120 lab=vss}
T {tracks the trim devices} 2325 -450 0 0 0.15 0.15 {}
T {OUTPUT DRIVER} 2600 -780 0 0 0.3 0.3 {}
C {devices/pfet.sym} 2600 -560 0 0 {name=Ndriver_up model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2620 -590 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2620 -530 2 0 {name=l122 lab=out}
C {lab_pin.sym} 2580 -560 0 0 {name=l123 lab=skewed}
C {lab_pin.sym} 2620 -560 2 0 {name=l124 lab=vdd}
T {16 fins: code 16 near neutral} 2675 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2600 -440 0 0 {name=Ndriver_down model=nmos_lvt l=20n nfin=17}
C {lab_pin.sym} 2620 -470 2 0 {name=l125 lab=out}
C {lab_pin.sym} 2620 -410 2 0 {name=l126 lab=vss}
C {lab_pin.sym} 2580 -440 0 0 {name=l127 lab=skewed}
C {lab_pin.sym} 2620 -440 2 0 {name=l128 lab=vss}
T {17 fins: 20 fF at 4.5 GHz} 2675 -450 0 0 0.15 0.15 {}
