v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=rownext}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=row}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=col}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=bias}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=cascode}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
T {DECODE} -40 -560 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 -460 0 0 {name=Nup_next model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -490 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -460 0 0 {name=l10 lab=rownext}
C {lab_pin.sym} 20 -430 2 0 {name=l11 lab=pullup}
C {lab_pin.sym} 20 -460 2 0 {name=l12 lab=vdd}
T {1 fin: logic} 75 -470 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 -340 0 0 {name=Nup_row model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -370 2 0 {name=l13 lab=pullup}
C {lab_pin.sym} -20 -340 0 0 {name=l14 lab=row}
C {lab_pin.sym} 20 -310 2 0 {name=l15 lab=off}
C {lab_pin.sym} 20 -340 2 0 {name=l16 lab=vdd}
T {1 fin: logic} 75 -350 0 0 0.15 0.15 {}
C {devices/pfet.sym} 240 -340 0 0 {name=Nup_col model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 -370 2 0 {name=l17 lab=pullup}
C {lab_pin.sym} 220 -340 0 0 {name=l18 lab=col}
C {lab_pin.sym} 260 -310 2 0 {name=l19 lab=off}
C {lab_pin.sym} 260 -340 2 0 {name=l20 lab=vdd}
T {1 fin: logic} 315 -350 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -200 0 0 {name=Ndown_next model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -230 2 0 {name=l21 lab=off}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=rownext}
C {lab_pin.sym} 20 -170 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 -200 2 0 {name=l24 lab=vss}
T {1 fin: logic} 75 -210 0 0 0.15 0.15 {}
C {devices/nfet.sym} 240 -200 0 0 {name=Ndown_row model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 -230 2 0 {name=l25 lab=off}
C {lab_pin.sym} 220 -200 0 0 {name=l26 lab=row}
C {lab_pin.sym} 260 -170 2 0 {name=l27 lab=pulldown}
C {lab_pin.sym} 260 -200 2 0 {name=l28 lab=vss}
T {1 fin: logic} 315 -210 0 0 0.15 0.15 {}
C {devices/nfet.sym} 240 -100 0 0 {name=Ndown_col model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 -130 2 0 {name=l29 lab=pulldown}
C {lab_pin.sym} 220 -100 0 0 {name=l30 lab=col}
C {lab_pin.sym} 260 -70 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 260 -100 2 0 {name=l32 lab=vss}
T {1 fin: logic} 315 -110 0 0 0.15 0.15 {}
C {devices/pfet.sym} 520 -340 0 0 {name=Ninvert_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 -370 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 500 -340 0 0 {name=l34 lab=off}
C {lab_pin.sym} 540 -310 2 0 {name=l35 lab=on}
C {lab_pin.sym} 540 -340 2 0 {name=l36 lab=vdd}
T {1 fin: drives one switch} 595 -350 0 0 0.15 0.15 {}
C {devices/nfet.sym} 520 -200 0 0 {name=Ninvert_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 -230 2 0 {name=l37 lab=on}
C {lab_pin.sym} 500 -200 0 0 {name=l38 lab=off}
C {lab_pin.sym} 540 -170 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 -200 2 0 {name=l40 lab=vss}
T {1 fin: drives one switch} 595 -210 0 0 0.15 0.15 {}
T {STEERING} 800 -560 0 0 0.3 0.3 {}
C {devices/nfet.sym} 840 -460 0 0 {name=Nsteer_out model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 860 -490 2 0 {name=l41 lab=out}
C {lab_pin.sym} 820 -460 0 0 {name=l42 lab=on}
C {lab_pin.sym} 860 -430 2 0 {name=l43 lab=tail}
C {lab_pin.sym} 860 -460 2 0 {name=l44 lab=vss}
T {rvt: saturated, tail fixed} 915 -470 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1140 -460 0 0 {name=Nsteer_dump model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1160 -490 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1120 -460 0 0 {name=l46 lab=off}
C {lab_pin.sym} 1160 -430 2 0 {name=l47 lab=tail}
C {lab_pin.sym} 1160 -460 2 0 {name=l48 lab=vss}
T {rvt: saturated, tail fixed} 1215 -470 0 0 0.15 0.15 {}
T {SOURCE} 800 -360 0 0 0.3 0.3 {}
C {devices/nfet.sym} 840 -280 0 0 {name=Ncascode model=nmos_rvt l=40n nfin=64}
C {lab_pin.sym} 860 -310 2 0 {name=l49 lab=tail}
C {lab_pin.sym} 820 -280 0 0 {name=l50 lab=cascode}
C {lab_pin.sym} 860 -250 2 0 {name=l51 lab=drain}
C {lab_pin.sym} 860 -280 2 0 {name=l52 lab=vss}
T {32 units of 2 fins} 915 -290 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 -160 0 0 {name=Nsource model=nmos_lvt l=100n nfin=256}
C {lab_pin.sym} 860 -190 2 0 {name=l53 lab=drain}
C {lab_pin.sym} 820 -160 0 0 {name=l54 lab=bias}
C {lab_pin.sym} 860 -130 2 0 {name=l55 lab=foot}
C {lab_pin.sym} 860 -160 2 0 {name=l56 lab=vss}
T {32 units of 8 fins} 915 -170 0 0 0.15 0.15 {}
C {res.sym} 860 -40 0 0 {name=Rdegenerate value=\{120k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 860 -70 0 0 {name=l57 lab=foot}
C {lab_pin.sym} 860 -10 0 0 {name=l58 lab=vss}
T {0.15 V sets the matching} 890 -50 0 0 0.15 0.15 {}
