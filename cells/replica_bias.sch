v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=idac}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ib}
C {opin.sym} -400 -360 0 0 {name=p7 lab=tail_bias}
C {opin.sym} -400 -320 0 0 {name=p8 lab=load_bias}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
T {INPUT MIRRORS} 0 -920 0 0 0.3 0.3 {}
C {devices/nfet.sym} 40 -820 0 0 {name=Nidac_diode model=nmos_lvt l=80n nfin=20}
C {lab_pin.sym} 60 -850 2 0 {name=l1 lab=idac}
C {lab_pin.sym} 20 -820 0 0 {name=l2 lab=idac}
C {lab_pin.sym} 60 -790 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 60 -820 2 0 {name=l4 lab=vss}
T {pin near 0.35 V} 115 -830 0 0 0.15 0.15 {}
C {devices/nfet.sym} 340 -820 0 0 {name=Nfine model=nmos_lvt l=80n nfin=2}
C {lab_pin.sym} 360 -850 2 0 {name=l5 lab=tail_bias}
C {lab_pin.sym} 320 -820 0 0 {name=l6 lab=idac}
C {lab_pin.sym} 360 -790 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 -820 2 0 {name=l8 lab=vss}
T {one tenth of idac} 415 -830 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 -820 0 0 {name=Nib_diode model=nmos_lvt l=80n nfin=10}
C {lab_pin.sym} 660 -850 2 0 {name=l9 lab=ib}
C {lab_pin.sym} 620 -820 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 660 -790 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 -820 2 0 {name=l12 lab=vss}
T {1 uA per fin} 715 -830 0 0 0.15 0.15 {}
C {devices/nfet.sym} 940 -820 0 0 {name=Nbase model=nmos_lvt l=80n nfin=9}
C {lab_pin.sym} 960 -850 2 0 {name=l13 lab=tail_bias}
C {lab_pin.sym} 920 -820 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 960 -790 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 960 -820 2 0 {name=l16 lab=vss}
T {base current 9 uA} 1015 -830 0 0 0.15 0.15 {}
T {BAND LEGS} 0 -700 0 0 0.3 0.3 {}
C {devices/nfet.sym} 40 -600 0 0 {name=Nswitch0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 -630 2 0 {name=l17 lab=tail_bias}
C {lab_pin.sym} 20 -600 0 0 {name=l18 lab=band0}
C {lab_pin.sym} 60 -570 2 0 {name=l19 lab=leg0}
C {lab_pin.sym} 60 -600 2 0 {name=l20 lab=vss}
T {switch, small drop} 115 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 340 -600 0 0 {name=Nswitch1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 360 -630 2 0 {name=l21 lab=tail_bias}
C {lab_pin.sym} 320 -600 0 0 {name=l22 lab=band1}
C {lab_pin.sym} 360 -570 2 0 {name=l23 lab=leg1}
C {lab_pin.sym} 360 -600 2 0 {name=l24 lab=vss}
T {switch, small drop} 415 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 -600 0 0 {name=Nswitch2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 660 -630 2 0 {name=l25 lab=tail_bias}
C {lab_pin.sym} 620 -600 0 0 {name=l26 lab=band2}
C {lab_pin.sym} 660 -570 2 0 {name=l27 lab=leg2}
C {lab_pin.sym} 660 -600 2 0 {name=l28 lab=vss}
T {switch, small drop} 715 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 -480 0 0 {name=Nband0 model=nmos_lvt l=80n nfin=3}
C {lab_pin.sym} 60 -510 2 0 {name=l29 lab=leg0}
C {lab_pin.sym} 20 -480 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 60 -450 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 60 -480 2 0 {name=l32 lab=vss}
T {band step 3 uA} 115 -490 0 0 0.15 0.15 {}
C {devices/nfet.sym} 340 -480 0 0 {name=Nband1 model=nmos_lvt l=80n nfin=6}
C {lab_pin.sym} 360 -510 2 0 {name=l33 lab=leg1}
C {lab_pin.sym} 320 -480 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 360 -450 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 360 -480 2 0 {name=l36 lab=vss}
T {two band steps} 415 -490 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 -480 0 0 {name=Nband2 model=nmos_lvt l=80n nfin=12}
C {lab_pin.sym} 660 -510 2 0 {name=l37 lab=leg2}
C {lab_pin.sym} 620 -480 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 660 -450 2 0 {name=l39 lab=vss}
C {lab_pin.sym} 660 -480 2 0 {name=l40 lab=vss}
T {four band steps} 715 -490 0 0 0.15 0.15 {}
T {SUM} 1240 -920 0 0 0.3 0.3 {}
C {devices/pfet.sym} 1280 -820 0 0 {name=Nsum model=pmos_lvt l=60n nfin=12}
C {lab_pin.sym} 1300 -790 2 0 {name=l41 lab=tail_bias}
C {lab_pin.sym} 1260 -820 0 0 {name=l42 lab=tail_bias}
C {lab_pin.sym} 1300 -850 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1300 -820 2 0 {name=l44 lab=vdd}
T {one eighth of a tail} 1355 -830 0 0 0.15 0.15 {}
T {POWER DOWN} 1240 -700 0 0 0.3 0.3 {}
C {devices/nfet.sym} 1280 -600 0 0 {name=Nidac_off model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 -630 2 0 {name=l45 lab=idac}
C {lab_pin.sym} 1260 -600 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1300 -570 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 1300 -600 2 0 {name=l48 lab=vss}
T {shorts the idac mirror} 1355 -610 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1580 -600 0 0 {name=Nib_off model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 -630 2 0 {name=l49 lab=ib}
C {lab_pin.sym} 1560 -600 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1600 -570 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 1600 -600 2 0 {name=l52 lab=vss}
T {shorts the ib mirrors} 1655 -610 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 -480 0 0 {name=Nreference_on model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 -450 2 0 {name=l53 lab=divider_top}
C {lab_pin.sym} 1260 -480 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1300 -510 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1300 -480 2 0 {name=l56 lab=vdd}
T {opens the divider} 1355 -490 0 0 0.15 0.15 {}
T {REPLICA} 0 -360 0 0 0.3 0.3 {}
C {devices/pfet.sym} 40 -260 0 0 {name=Nreplica_tail model=pmos_lvt l=60n nfin=48}
C {lab_pin.sym} 60 -230 2 0 {name=l57 lab=replica_tail}
C {lab_pin.sym} 20 -260 0 0 {name=l58 lab=tail_bias}
C {lab_pin.sym} 60 -290 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 60 -260 2 0 {name=l60 lab=vdd}
T {half a stage tail} 115 -270 0 0 0.15 0.15 {}
C {devices/pfet.sym} 340 -260 0 0 {name=Nreplica_input model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 360 -230 2 0 {name=l61 lab=replica}
C {lab_pin.sym} 320 -260 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 360 -290 2 0 {name=l63 lab=replica_tail}
C {lab_pin.sym} 360 -260 2 0 {name=l64 lab=vdd}
T {half a stage input, fully on} 415 -270 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 -100 0 0 {name=Nreplica_clamp model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 60 -130 2 0 {name=l65 lab=replica}
C {lab_pin.sym} 20 -100 0 0 {name=l66 lab=replica}
C {lab_pin.sym} 60 -70 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 60 -100 2 0 {name=l68 lab=vss}
T {half a clamp} 115 -110 0 0 0.15 0.15 {}
C {devices/nfet.sym} 340 -100 0 0 {name=Nreplica_load model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 360 -130 2 0 {name=l69 lab=replica}
C {lab_pin.sym} 320 -100 0 0 {name=l70 lab=load_bias}
C {lab_pin.sym} 360 -70 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 360 -100 2 0 {name=l72 lab=vss}
T {half a load} 415 -110 0 0 0.15 0.15 {}
T {REFERENCE} 640 -360 0 0 0.3 0.3 {}
C {res.sym} 660 -260 0 0 {name=Rupper value=\{50k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 660 -290 0 0 {name=l73 lab=divider_top}
C {lab_pin.sym} 660 -230 0 0 {name=l74 lab=reference}
T {swing is half of vdd} 690 -270 0 0 0.15 0.15 {}
C {res.sym} 660 -100 0 0 {name=Rlower value=\{50k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 660 -130 0 0 {name=l75 lab=reference}
C {lab_pin.sym} 660 -70 0 0 {name=l76 lab=vss}
T {matches Rupper} 690 -110 0 0 0.15 0.15 {}
T {AMPLIFIER} 940 -360 0 0 0.3 0.3 {}
C {devices/pfet.sym} 980 -260 0 0 {name=Nmirror_diode model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1000 -230 2 0 {name=l77 lab=mirror}
C {lab_pin.sym} 960 -260 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 1000 -290 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1000 -260 2 0 {name=l80 lab=vdd}
T {mirror load} 1055 -270 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 -260 0 0 {name=Nmirror_out model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1300 -230 2 0 {name=l81 lab=load_bias}
C {lab_pin.sym} 1260 -260 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 1300 -290 2 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1300 -260 2 0 {name=l84 lab=vdd}
T {mirror load} 1355 -270 0 0 0.15 0.15 {}
C {devices/nfet.sym} 980 -100 0 0 {name=Namp_replica model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1000 -130 2 0 {name=l85 lab=mirror}
C {lab_pin.sym} 960 -100 0 0 {name=l86 lab=replica}
C {lab_pin.sym} 1000 -70 2 0 {name=l87 lab=common}
C {lab_pin.sym} 1000 -100 2 0 {name=l88 lab=vss}
T {slvt: input near 0.35 V} 1055 -110 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 -100 0 0 {name=Namp_reference model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1300 -130 2 0 {name=l89 lab=load_bias}
C {lab_pin.sym} 1260 -100 0 0 {name=l90 lab=reference}
C {lab_pin.sym} 1300 -70 2 0 {name=l91 lab=common}
C {lab_pin.sym} 1300 -100 2 0 {name=l92 lab=vss}
T {matches Namp_replica} 1355 -110 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1580 -100 0 0 {name=Namp_tail model=nmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1600 -130 2 0 {name=l93 lab=common}
C {lab_pin.sym} 1560 -100 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 1600 -70 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 1600 -100 2 0 {name=l96 lab=vss}
T {10 uA from ib} 1655 -110 0 0 0.15 0.15 {}
C {capa.sym} 1900 -100 0 0 {name=Ccompensation value=\{15f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1900 -130 0 0 {name=l97 lab=load_bias}
C {lab_pin.sym} 1900 -70 0 0 {name=l98 lab=vss}
T {settles within 1 ns} 1930 -110 0 0 0.15 0.15 {}
