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
T {INPUT MIRRORS} 0 -1300 0 0 0.3 0.3 {}
C {devices/nfet.sym} 40 -1200 0 0 {name=Nidac_diode model=nmos_lvt l=80n nfin=400}
C {lab_pin.sym} 60 -1230 2 0 {name=l201 lab=idac}
C {lab_pin.sym} 20 -1200 0 0 {name=l202 lab=idac}
C {lab_pin.sym} 60 -1170 2 0 {name=l203 lab=idac_foot}
C {lab_pin.sym} 60 -1200 2 0 {name=l204 lab=vss}
T {ten times Nfine} 115 -1210 0 0 0.15 0.15 {}
C {res.sym} 60 -1110 0 0 {name=Ridac value=\{1.5k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 60 -1140 0 0 {name=l205 lab=idac_foot}
C {lab_pin.sym} 60 -1080 0 0 {name=l206 lab=vss}
T {0.1 V at full code} 90 -1120 0 0 0.15 0.15 {}
C {devices/nfet.sym} 340 -1200 0 0 {name=Nfine model=nmos_lvt l=80n nfin=40}
C {lab_pin.sym} 360 -1230 2 0 {name=l207 lab=tail_bias}
C {lab_pin.sym} 320 -1200 0 0 {name=l208 lab=idac}
C {lab_pin.sym} 360 -1170 2 0 {name=l209 lab=fine_foot}
C {lab_pin.sym} 360 -1200 2 0 {name=l210 lab=vss}
T {one tenth of idac} 415 -1210 0 0 0.15 0.15 {}
C {res.sym} 360 -1110 0 0 {name=Rfine value=\{15k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 360 -1140 0 0 {name=l211 lab=fine_foot}
C {lab_pin.sym} 360 -1080 0 0 {name=l212 lab=vss}
T {ten times Ridac} 390 -1120 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 -1200 0 0 {name=Nib_diode model=nmos_lvt l=80n nfin=400}
C {lab_pin.sym} 660 -1230 2 0 {name=l213 lab=ib}
C {lab_pin.sym} 620 -1200 0 0 {name=l214 lab=ib}
C {lab_pin.sym} 660 -1170 2 0 {name=l215 lab=ib_foot}
C {lab_pin.sym} 660 -1200 2 0 {name=l216 lab=vss}
T {40 fins per uA} 715 -1210 0 0 0.15 0.15 {}
C {res.sym} 660 -1110 0 0 {name=Rib value=\{10k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 660 -1140 0 0 {name=l217 lab=ib_foot}
C {lab_pin.sym} 660 -1080 0 0 {name=l218 lab=vss}
T {0.1 V sets the matching} 690 -1120 0 0 0.15 0.15 {}
C {devices/nfet.sym} 940 -1200 0 0 {name=Nbase model=nmos_lvt l=80n nfin=360}
C {lab_pin.sym} 960 -1230 2 0 {name=l219 lab=tail_bias}
C {lab_pin.sym} 920 -1200 0 0 {name=l220 lab=ib}
C {lab_pin.sym} 960 -1170 2 0 {name=l221 lab=base_foot}
C {lab_pin.sym} 960 -1200 2 0 {name=l222 lab=vss}
T {base current 9 uA} 1015 -1210 0 0 0.15 0.15 {}
C {res.sym} 960 -1110 0 0 {name=Rbase value=\{11.1k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 960 -1140 0 0 {name=l223 lab=base_foot}
C {lab_pin.sym} 960 -1080 0 0 {name=l224 lab=vss}
T {same drop as Rib} 990 -1120 0 0 0.15 0.15 {}
T {BAND LEGS} 0 -1000 0 0 0.3 0.3 {}
C {devices/nfet.sym} 40 -900 0 0 {name=Nswitch0 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 60 -930 2 0 {name=l225 lab=tail_bias}
C {lab_pin.sym} 20 -900 0 0 {name=l226 lab=band0}
C {lab_pin.sym} 60 -870 2 0 {name=l227 lab=leg0}
C {lab_pin.sym} 60 -900 2 0 {name=l228 lab=vss}
T {0.6 uA a fin, equal drop} 115 -910 0 0 0.15 0.15 {}
C {devices/nfet.sym} 40 -780 0 0 {name=Nband0 model=nmos_lvt l=80n nfin=100}
C {lab_pin.sym} 60 -810 2 0 {name=l229 lab=leg0}
C {lab_pin.sym} 20 -780 0 0 {name=l230 lab=ib}
C {lab_pin.sym} 60 -750 2 0 {name=l231 lab=foot0}
C {lab_pin.sym} 60 -780 2 0 {name=l232 lab=vss}
T {band step 2.5 uA} 115 -790 0 0 0.15 0.15 {}
C {res.sym} 60 -690 0 0 {name=Rband0 value=\{40k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 60 -720 0 0 {name=l233 lab=foot0}
C {lab_pin.sym} 60 -660 0 0 {name=l234 lab=vss}
T {same drop as Rib} 90 -700 0 0 0.15 0.15 {}
C {devices/nfet.sym} 340 -900 0 0 {name=Nswitch1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 360 -930 2 0 {name=l235 lab=tail_bias}
C {lab_pin.sym} 320 -900 0 0 {name=l236 lab=band1}
C {lab_pin.sym} 360 -870 2 0 {name=l237 lab=leg1}
C {lab_pin.sym} 360 -900 2 0 {name=l238 lab=vss}
T {0.6 uA a fin, equal drop} 415 -910 0 0 0.15 0.15 {}
C {devices/nfet.sym} 340 -780 0 0 {name=Nband1 model=nmos_lvt l=80n nfin=200}
C {lab_pin.sym} 360 -810 2 0 {name=l239 lab=leg1}
C {lab_pin.sym} 320 -780 0 0 {name=l240 lab=ib}
C {lab_pin.sym} 360 -750 2 0 {name=l241 lab=foot1}
C {lab_pin.sym} 360 -780 2 0 {name=l242 lab=vss}
T {two band steps} 415 -790 0 0 0.15 0.15 {}
C {res.sym} 360 -690 0 0 {name=Rband1 value=\{20k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 360 -720 0 0 {name=l243 lab=foot1}
C {lab_pin.sym} 360 -660 0 0 {name=l244 lab=vss}
T {same drop as Rib} 390 -700 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 -900 0 0 {name=Nswitch2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 660 -930 2 0 {name=l245 lab=tail_bias}
C {lab_pin.sym} 620 -900 0 0 {name=l246 lab=band2}
C {lab_pin.sym} 660 -870 2 0 {name=l247 lab=leg2}
C {lab_pin.sym} 660 -900 2 0 {name=l248 lab=vss}
T {0.6 uA a fin, equal drop} 715 -910 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 -780 0 0 {name=Nband2 model=nmos_lvt l=80n nfin=400}
C {lab_pin.sym} 660 -810 2 0 {name=l249 lab=leg2}
C {lab_pin.sym} 620 -780 0 0 {name=l250 lab=ib}
C {lab_pin.sym} 660 -750 2 0 {name=l251 lab=foot2}
C {lab_pin.sym} 660 -780 2 0 {name=l252 lab=vss}
T {four band steps} 715 -790 0 0 0.15 0.15 {}
C {res.sym} 660 -690 0 0 {name=Rband2 value=\{10k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 660 -720 0 0 {name=l253 lab=foot2}
C {lab_pin.sym} 660 -660 0 0 {name=l254 lab=vss}
T {same drop as Rib} 690 -700 0 0 0.15 0.15 {}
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
C {devices/nfet.sym} 1580 -100 0 0 {name=Namp_tail model=nmos_lvt l=80n nfin=40}
C {lab_pin.sym} 1600 -130 2 0 {name=l93 lab=common}
C {lab_pin.sym} 1560 -100 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 1600 -70 2 0 {name=l95 lab=amp_foot}
C {lab_pin.sym} 1600 -100 2 0 {name=l96 lab=vss}
T {about 4.5 uA} 1655 -110 0 0 0.15 0.15 {}
C {res.sym} 1600 -10 0 0 {name=Ramp value=\{12.5k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1600 -40 0 0 {name=l255 lab=amp_foot}
C {lab_pin.sym} 1600 20 0 0 {name=l256 lab=vss}
T {half the drop: common sits near 0.15 V} 1630 -20 0 0 0.15 0.15 {}
C {capa.sym} 1900 -100 0 0 {name=Ccompensation value=\{15f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1900 -130 0 0 {name=l97 lab=load_bias}
C {lab_pin.sym} 1900 -70 0 0 {name=l98 lab=vss}
T {settles within 1 ns} 1930 -110 0 0 0.15 0.15 {}
