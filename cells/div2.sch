v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT LATCH} -40 -90 0 0 0.3 0.3 {}
T {PRECHARGE STAGE} 240 -90 0 0 0.3 0.3 {}
T {OUTPUT LATCH} 800 80 0 0 0.3 0.3 {}
T {BUFFER} 1080 80 0 0 0.3 0.3 {}
C {ipin.sym} -340 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -340 30 0 0 {name=p2 lab=rst}
C {opin.sym} -280 60 0 0 {name=p3 lab=out}
C {iopin.sym} -340 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -340 120 0 0 {name=p5 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=outb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=stack1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: feedback pull-up} -40 42 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 170 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 170 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=sample}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=stack1}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=vdd}
T {1 fin: open while clk low} -40 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 340 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -20 340 0 0 {name=l9 lab=outb}
C {lab_pin.sym} 20 310 0 1 {name=l10 lab=sample}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vss}
T {1 fin: feedback pull-down} -40 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 280 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 260 0 0 0 {name=l13 lab=rst}
C {lab_pin.sym} 300 30 0 1 {name=l14 lab=stack2}
C {lab_pin.sym} 300 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l16 lab=vdd}
T {2 fins: reset cut, keeps precharge} 240 42 0 0 0.15 0.15 {}
C {devices/pfet.sym} 280 170 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 170 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 300 200 0 1 {name=l18 lab=precharge}
C {lab_pin.sym} 300 140 0 1 {name=l19 lab=stack2}
C {lab_pin.sym} 300 170 0 1 {name=l20 lab=vdd}
T {1 fin: precharge} 240 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 280 340 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 340 0 0 {name=l21 lab=sample}
C {lab_pin.sym} 300 310 0 1 {name=l22 lab=precharge}
C {lab_pin.sym} 300 370 0 1 {name=l23 lab=stack3}
C {lab_pin.sym} 300 340 0 1 {name=l24 lab=vss}
T {1 fin: evaluate} 240 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 280 510 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 510 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 300 480 0 1 {name=l26 lab=stack3}
C {lab_pin.sym} 300 540 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 300 510 0 1 {name=l28 lab=vss}
T {1 fin: clocked foot} 240 552 0 0 0.15 0.15 {}
C {devices/nfet.sym} 560 340 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 340 0 0 {name=l29 lab=rst}
C {lab_pin.sym} 580 310 0 1 {name=l30 lab=precharge}
C {lab_pin.sym} 580 370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 580 340 0 1 {name=l32 lab=vss}
T {1 fin: reset pull-down} 520 382 0 0 0.15 0.15 {}
C {devices/pfet.sym} 840 170 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=precharge}
C {lab_pin.sym} 860 200 0 1 {name=l34 lab=outb}
C {lab_pin.sym} 860 140 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 170 0 1 {name=l36 lab=vdd}
T {1 fin: pull-up} 800 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 340 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 340 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 860 310 0 1 {name=l38 lab=outb}
C {lab_pin.sym} 860 370 0 1 {name=l39 lab=stack4}
C {lab_pin.sym} 860 340 0 1 {name=l40 lab=vss}
T {1 fin: clocked pull-down} 800 382 0 0 0.15 0.15 {}
C {devices/nfet.sym} 840 510 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 510 0 0 {name=l41 lab=precharge}
C {lab_pin.sym} 860 480 0 1 {name=l42 lab=stack4}
C {lab_pin.sym} 860 540 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l44 lab=vss}
T {1 fin: pull-down} 800 552 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1120 170 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 170 0 0 {name=l45 lab=outb}
C {lab_pin.sym} 1140 200 0 1 {name=l46 lab=out}
C {lab_pin.sym} 1140 140 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1140 170 0 1 {name=l48 lab=vdd}
T {2 fins: drives div678 clock} 1080 212 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1120 340 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 340 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 1140 310 0 1 {name=l50 lab=out}
C {lab_pin.sym} 1140 370 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1140 340 0 1 {name=l52 lab=vss}
T {2 fins: drives div678 clock} 1080 382 0 0 0.15 0.15 {}
