v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ib}
C {opin.sym} -400 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {COUPLING} 0 -700 0 0 0.3 0.3 {}
C {capa.sym} 20 -600 0 0 {name=Ccouple_p value=\{10f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -570 0 0 {name=l2 lab=sense_p}
T {10 fF: ring sees 0.3 fF} 50 -610 0 0 0.15 0.15 {}
C {capa.sym} 20 -440 0 0 {name=Ccouple_n value=\{10f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 20 -410 0 0 {name=l4 lab=sense_n}
T {matches Ccouple_p} 50 -450 0 0 0.15 0.15 {}
C {res.sym} 320 -600 0 0 {name=Rbias_p value=\{50k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=sense_p}
C {lab_pin.sym} 320 -570 0 0 {name=l6 lab=edge_n}
T {biases at the trip point} 350 -610 0 0 0.15 0.15 {}
C {res.sym} 320 -440 0 0 {name=Rbias_n value=\{50k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 320 -470 0 0 {name=l7 lab=sense_n}
C {lab_pin.sym} 320 -410 0 0 {name=l8 lab=edge_p}
T {matches Rbias_p} 350 -450 0 0 0.15 0.15 {}
T {SELF-BIASED INVERTERS} 640 -700 0 0 0.3 0.3 {}
C {devices/pfet.sym} 680 -600 0 0 {name=Nsense_p_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 -570 2 0 {name=l9 lab=edge_n}
C {lab_pin.sym} 660 -600 0 0 {name=l10 lab=sense_p}
C {lab_pin.sym} 700 -630 2 0 {name=l11 lab=supply}
C {lab_pin.sym} 700 -600 2 0 {name=l12 lab=vdd}
T {2 fins drive the latch} 755 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 680 -440 0 0 {name=Nsense_p_down model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 -470 2 0 {name=l13 lab=edge_n}
C {lab_pin.sym} 660 -440 0 0 {name=l14 lab=sense_p}
C {lab_pin.sym} 700 -410 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 700 -440 2 0 {name=l16 lab=vss}
T {2 fins drive the latch} 755 -450 0 0 0.15 0.15 {}
C {devices/pfet.sym} 980 -600 0 0 {name=Nsense_n_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 -570 2 0 {name=l17 lab=edge_p}
C {lab_pin.sym} 960 -600 0 0 {name=l18 lab=sense_n}
C {lab_pin.sym} 1000 -630 2 0 {name=l19 lab=supply}
C {lab_pin.sym} 1000 -600 2 0 {name=l20 lab=vdd}
T {matches Nsense_p_up} 1055 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 980 -440 0 0 {name=Nsense_n_down model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 -470 2 0 {name=l21 lab=edge_p}
C {lab_pin.sym} 960 -440 0 0 {name=l22 lab=sense_n}
C {lab_pin.sym} 1000 -410 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 1000 -440 2 0 {name=l24 lab=vss}
T {matches Nsense_p_down} 1055 -450 0 0 0.15 0.15 {}
T {LATCH} 1280 -700 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1320 -600 0 0 {name=Nlatch_p_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 -570 2 0 {name=l25 lab=edge_p}
C {lab_pin.sym} 1300 -600 0 0 {name=l26 lab=edge_n}
C {lab_pin.sym} 1340 -630 2 0 {name=l27 lab=supply}
C {lab_pin.sym} 1340 -600 2 0 {name=l28 lab=vdd}
T {weak: aligns the two edges} 1395 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1320 -440 0 0 {name=Nlatch_p_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1340 -470 2 0 {name=l29 lab=edge_p}
C {lab_pin.sym} 1300 -440 0 0 {name=l30 lab=edge_n}
C {lab_pin.sym} 1340 -410 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 1340 -440 2 0 {name=l32 lab=vss}
T {weak: aligns the two edges} 1395 -450 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1620 -600 0 0 {name=Nlatch_n_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1640 -570 2 0 {name=l33 lab=edge_n}
C {lab_pin.sym} 1600 -600 0 0 {name=l34 lab=edge_p}
C {lab_pin.sym} 1640 -630 2 0 {name=l35 lab=supply}
C {lab_pin.sym} 1640 -600 2 0 {name=l36 lab=vdd}
T {weak: aligns the two edges} 1695 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1620 -440 0 0 {name=Nlatch_n_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1640 -470 2 0 {name=l37 lab=edge_n}
C {lab_pin.sym} 1600 -440 0 0 {name=l38 lab=edge_p}
C {lab_pin.sym} 1640 -410 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 1640 -440 2 0 {name=l40 lab=vss}
T {weak: aligns the two edges} 1695 -450 0 0 0.15 0.15 {}
T {OUTPUT} 1920 -700 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1960 -600 0 0 {name=Nout_up model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1980 -570 2 0 {name=l41 lab=out}
C {lab_pin.sym} 1940 -600 0 0 {name=l42 lab=edge_n}
C {lab_pin.sym} 1980 -630 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1980 -600 2 0 {name=l44 lab=vdd}
T {drives div2 and dcc_trim} 2035 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1960 -440 0 0 {name=Nout_down model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1980 -470 2 0 {name=l45 lab=out}
C {lab_pin.sym} 1940 -440 0 0 {name=l46 lab=edge_n}
C {lab_pin.sym} 1980 -410 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 1980 -440 2 0 {name=l48 lab=vss}
T {drives div2 and dcc_trim} 2035 -450 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2260 -600 0 0 {name=Ndummy_up model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2280 -570 2 0 {name=l49 lab=dummy}
C {lab_pin.sym} 2240 -600 0 0 {name=l50 lab=edge_p}
C {lab_pin.sym} 2280 -630 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2280 -600 2 0 {name=l52 lab=vdd}
T {loads edge_p like edge_n} 2335 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2260 -440 0 0 {name=Ndummy_down model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2280 -470 2 0 {name=l53 lab=dummy}
C {lab_pin.sym} 2240 -440 0 0 {name=l54 lab=edge_p}
C {lab_pin.sym} 2280 -410 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 2280 -440 2 0 {name=l56 lab=vss}
T {loads edge_p like edge_n} 2335 -450 0 0 0.15 0.15 {}
C {capa.sym} 2580 -440 0 0 {name=Cdummy value=\{2f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 2580 -470 0 0 {name=l57 lab=dummy}
C {lab_pin.sym} 2580 -410 0 0 {name=l58 lab=vss}
T {stands for the next gates} 2610 -450 0 0 0.15 0.15 {}
T {POWER DOWN AND BIAS} 0 -300 0 0 0.3 0.3 {}
C {devices/pfet.sym} 40 -200 0 0 {name=Nheader model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 60 -170 2 0 {name=l59 lab=supply}
C {lab_pin.sym} 20 -200 0 0 {name=l60 lab=pd}
C {lab_pin.sym} 60 -230 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 60 -200 2 0 {name=l62 lab=vdd}
T {cuts both inverters and the latch} 115 -210 0 0 0.15 0.15 {}
C {devices/nfet.sym} 340 -200 0 0 {name=Nib_diode model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 360 -230 2 0 {name=l63 lab=ib}
C {lab_pin.sym} 320 -200 0 0 {name=l64 lab=ib}
C {lab_pin.sym} 360 -170 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 360 -200 2 0 {name=l66 lab=vss}
T {terminates ib, which is unused} 415 -210 0 0 0.15 0.15 {}
