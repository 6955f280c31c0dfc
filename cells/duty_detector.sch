v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -520 0 0 {name=p3 lab=detp}
C {opin.sym} -400 -480 0 0 {name=p4 lab=detn}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
T {COMPLEMENT GATE} 0 -780 0 0 0.3 0.3 {}
C {devices/pfet.sym} 0 -680 0 0 {name=Ninverse_park_up model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -710 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -650 2 0 {name=l2 lab=inverse_stack}
C {lab_pin.sym} -20 -680 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 20 -680 2 0 {name=l4 lab=vdd}
T {opens in power-down} 75 -690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 -560 0 0 {name=Ninverse_up model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -590 2 0 {name=l5 lab=inverse_stack}
C {lab_pin.sym} 20 -530 2 0 {name=l6 lab=inverse}
C {lab_pin.sym} -20 -560 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -560 2 0 {name=l8 lab=vdd}
T {8 fins: sets the zero at 50 %} 75 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -440 0 0 {name=Ninverse_down model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -470 2 0 {name=l9 lab=inverse}
C {lab_pin.sym} 20 -410 2 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 -440 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 -440 2 0 {name=l12 lab=vss}
T {4 fins: steep edges into 40k} 75 -450 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 -320 0 0 {name=Ninverse_park_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -350 2 0 {name=l13 lab=inverse}
C {lab_pin.sym} 20 -290 2 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 -320 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 20 -320 2 0 {name=l16 lab=vss}
T {parks inverse low} 75 -330 0 0 0.15 0.15 {}
T {TRUE GATE} 400 -780 0 0 0.3 0.3 {}
C {devices/pfet.sym} 400 -680 0 0 {name=Ndirect_park_up model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 -710 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 420 -650 2 0 {name=l18 lab=direct_stack}
C {lab_pin.sym} 380 -680 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 420 -680 2 0 {name=l20 lab=vdd}
T {matches Ninverse_park_up} 475 -690 0 0 0.15 0.15 {}
C {devices/pfet.sym} 400 -560 0 0 {name=Ndirect_up model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 -590 2 0 {name=l21 lab=direct_stack}
C {lab_pin.sym} 420 -530 2 0 {name=l22 lab=direct}
C {lab_pin.sym} 380 -560 0 0 {name=l23 lab=inverse}
C {lab_pin.sym} 420 -560 2 0 {name=l24 lab=vdd}
T {matches Ninverse_up} 475 -570 0 0 0.15 0.15 {}
C {devices/nfet.sym} 400 -440 0 0 {name=Ndirect_down model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -470 2 0 {name=l25 lab=direct}
C {lab_pin.sym} 420 -410 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 380 -440 0 0 {name=l27 lab=inverse}
C {lab_pin.sym} 420 -440 2 0 {name=l28 lab=vss}
T {matches Ninverse_down} 475 -450 0 0 0.15 0.15 {}
C {devices/nfet.sym} 400 -320 0 0 {name=Ndirect_park_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 -350 2 0 {name=l29 lab=direct}
C {lab_pin.sym} 420 -290 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 380 -320 0 0 {name=l31 lab=pd}
C {lab_pin.sym} 420 -320 2 0 {name=l32 lab=vss}
T {parks direct low} 475 -330 0 0 0.15 0.15 {}
T {AVERAGING} 800 -780 0 0 0.3 0.3 {}
C {res.sym} 800 -600 0 0 {name=Rdirect value=\{40k*res_scale\} m=1}
C {lab_pin.sym} 800 -630 0 0 {name=l33 lab=direct}
C {lab_pin.sym} 800 -570 0 0 {name=l34 lab=detp}
T {20 ns with Cdirect} 830 -610 0 0 0.15 0.15 {}
C {capa.sym} 800 -480 0 0 {name=Cdirect value=\{500f*cap_scale\} m=1}
C {lab_pin.sym} 800 -510 0 0 {name=l35 lab=detp}
C {lab_pin.sym} 800 -450 0 0 {name=l36 lab=vss}
T {swamps comparator kickback} 830 -490 0 0 0.15 0.15 {}
C {res.sym} 1100 -600 0 0 {name=Rinverse value=\{40k*res_scale\} m=1}
C {lab_pin.sym} 1100 -630 0 0 {name=l37 lab=inverse}
C {lab_pin.sym} 1100 -570 0 0 {name=l38 lab=detn}
T {matches Rdirect} 1130 -610 0 0 0.15 0.15 {}
C {capa.sym} 1100 -480 0 0 {name=Cinverse value=\{500f*cap_scale\} m=1}
C {lab_pin.sym} 1100 -510 0 0 {name=l39 lab=detn}
C {lab_pin.sym} 1100 -450 0 0 {name=l40 lab=vss}
T {matches Cdirect} 1130 -490 0 0 0.15 0.15 {}
