v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=iref}
C {ipin.sym} -500 -285 0 0 {name=p12 lab=sleep}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=pd}
C {opin.sym} -500 -240 0 0 {name=p3 lab=ib_cp}
C {opin.sym} -500 -210 0 0 {name=p4 lab=ib_buf}
C {opin.sym} -500 -180 0 0 {name=p5 lab=ib_cmp1}
C {opin.sym} -500 -150 0 0 {name=p6 lab=ib_cmp2}
C {opin.sym} -500 -120 0 0 {name=p7 lab=ib_dac}
C {opin.sym} -500 -90 0 0 {name=p8 lab=ib_vco}
C {opin.sym} -500 -60 0 0 {name=p9 lab=ib_cml}
C {iopin.sym} -500 -30 0 0 {name=p10 lab=vdd}
C {iopin.sym} -500 0 0 0 {name=p11 lab=vss}
T {REFERENCE} -40 -560 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 300 0 0 {name=Nreference model=nmos_lvt l=640n nfin=16}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {long: less mismatch gain} -40 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 300 0 0 {name=Nreference_copy model=nmos_lvt l=640n nfin=16}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=reference_copy_drain}
C {lab_pin.sym} 320 330 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
T {matches Nreference} 260 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 200 0 0 {name=Nreference_enable model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 170 0 1 {name=l133 lab=cascode_gate}
C {lab_pin.sym} 320 230 0 1 {name=l134 lab=reference_copy_drain}
C {lab_pin.sym} 280 200 0 0 {name=l135 lab=enable}
C {lab_pin.sym} 320 200 0 1 {name=l136 lab=vss}
T {matches Nsleep_enable's drop} 260 242 0 0 0.15 0.15 {}
C {res.sym} 300 0 0 0 {name=Rcascode value=\{10k*res_scale\}}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=mirror_gate}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=cascode_gate}
T {0.1 V source headroom} 320 40 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 -400 0 0 {name=Nsource_reference model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 620 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l12 lab=reference_drain}
C {lab_pin.sym} 580 -400 0 0 {name=l13 lab=mirror_gate}
C {lab_pin.sym} 620 -400 0 1 {name=l14 lab=vdd}
T {64 fins: matching} 560 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 -200 0 0 {name=Ncascode_reference model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 620 -230 0 1 {name=l15 lab=reference_drain}
C {lab_pin.sym} 620 -170 0 1 {name=l16 lab=mirror_gate}
C {lab_pin.sym} 580 -200 0 0 {name=l17 lab=cascode_gate}
C {lab_pin.sym} 620 -200 0 1 {name=l18 lab=vdd}
T {matches output cascodes} 560 -158 0 0 0.15 0.15 {}
T {OUTPUTS} 860 -560 0 0 0.3 0.3 {}
C {devices/pfet.sym} 900 -400 0 0 {name=Nsource_cp model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 920 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l20 lab=drain_cp}
C {lab_pin.sym} 880 -400 0 0 {name=l21 lab=sleep_mirror_gate}
C {lab_pin.sym} 920 -400 0 1 {name=l22 lab=vdd}
T {64 fins: matching} 860 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 -200 0 0 {name=Ncascode_cp model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 920 -230 0 1 {name=l23 lab=drain_cp}
C {lab_pin.sym} 920 -170 0 1 {name=l24 lab=ib_cp}
C {lab_pin.sym} 880 -200 0 0 {name=l25 lab=sleep_cascode_gate}
C {lab_pin.sym} 920 -200 0 1 {name=l26 lab=vdd}
T {holds source drain} 860 -158 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1200 -400 0 0 {name=Nsource_buf model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1220 -430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l28 lab=drain_buf}
C {lab_pin.sym} 1180 -400 0 0 {name=l29 lab=sleep_mirror_gate}
C {lab_pin.sym} 1220 -400 0 1 {name=l30 lab=vdd}
T {64 fins: matching} 1160 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1200 -200 0 0 {name=Ncascode_buf model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1220 -230 0 1 {name=l31 lab=drain_buf}
C {lab_pin.sym} 1220 -170 0 1 {name=l32 lab=ib_buf}
C {lab_pin.sym} 1180 -200 0 0 {name=l33 lab=sleep_cascode_gate}
C {lab_pin.sym} 1220 -200 0 1 {name=l34 lab=vdd}
T {holds source drain} 1160 -158 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1500 -400 0 0 {name=Nsource_cmp1 model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1520 -430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1520 -370 0 1 {name=l36 lab=drain_cmp1}
C {lab_pin.sym} 1480 -400 0 0 {name=l37 lab=sleep_mirror_gate}
C {lab_pin.sym} 1520 -400 0 1 {name=l38 lab=vdd}
T {64 fins: matching} 1460 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1500 -200 0 0 {name=Ncascode_cmp1 model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1520 -230 0 1 {name=l39 lab=drain_cmp1}
C {lab_pin.sym} 1520 -170 0 1 {name=l40 lab=ib_cmp1}
C {lab_pin.sym} 1480 -200 0 0 {name=l41 lab=sleep_cascode_gate}
C {lab_pin.sym} 1520 -200 0 1 {name=l42 lab=vdd}
T {holds source drain} 1460 -158 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1800 -400 0 0 {name=Nsource_cmp2 model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1820 -430 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 -370 0 1 {name=l44 lab=drain_cmp2}
C {lab_pin.sym} 1780 -400 0 0 {name=l45 lab=sleep_mirror_gate}
C {lab_pin.sym} 1820 -400 0 1 {name=l46 lab=vdd}
T {64 fins: matching} 1760 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1800 -200 0 0 {name=Ncascode_cmp2 model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1820 -230 0 1 {name=l47 lab=drain_cmp2}
C {lab_pin.sym} 1820 -170 0 1 {name=l48 lab=ib_cmp2}
C {lab_pin.sym} 1780 -200 0 0 {name=l49 lab=sleep_cascode_gate}
C {lab_pin.sym} 1820 -200 0 1 {name=l50 lab=vdd}
T {holds source drain} 1760 -158 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2100 -400 0 0 {name=Nsource_dac model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 2120 -430 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2120 -370 0 1 {name=l52 lab=drain_dac}
C {lab_pin.sym} 2080 -400 0 0 {name=l53 lab=mirror_gate}
C {lab_pin.sym} 2120 -400 0 1 {name=l54 lab=vdd}
T {64 fins: matching} 2060 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2100 -200 0 0 {name=Ncascode_dac model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 2120 -230 0 1 {name=l55 lab=drain_dac}
C {lab_pin.sym} 2120 -170 0 1 {name=l56 lab=ib_dac}
C {lab_pin.sym} 2080 -200 0 0 {name=l57 lab=cascode_gate}
C {lab_pin.sym} 2120 -200 0 1 {name=l58 lab=vdd}
T {holds source drain} 2060 -158 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2400 -400 0 0 {name=Nsource_vco model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 2420 -430 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2420 -370 0 1 {name=l60 lab=drain_vco}
C {lab_pin.sym} 2380 -400 0 0 {name=l61 lab=mirror_gate}
C {lab_pin.sym} 2420 -400 0 1 {name=l62 lab=vdd}
T {on the DAC's branch: band step tracks idac} 2360 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2400 -200 0 0 {name=Ncascode_vco model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 2420 -230 0 1 {name=l63 lab=drain_vco}
C {lab_pin.sym} 2420 -170 0 1 {name=l64 lab=steer_vco}
C {lab_pin.sym} 2380 -200 0 0 {name=l65 lab=cascode_gate}
C {lab_pin.sym} 2420 -200 0 1 {name=l66 lab=vdd}
T {holds source drain} 2360 -158 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2700 -400 0 0 {name=Nsource_cml model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 2720 -430 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2720 -370 0 1 {name=l68 lab=drain_cml}
C {lab_pin.sym} 2680 -400 0 0 {name=l69 lab=sleep_mirror_gate}
C {lab_pin.sym} 2720 -400 0 1 {name=l70 lab=vdd}
T {64 fins: matching} 2660 -358 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2700 -200 0 0 {name=Ncascode_cml model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 2720 -230 0 1 {name=l71 lab=drain_cml}
C {lab_pin.sym} 2720 -170 0 1 {name=l72 lab=ib_cml}
C {lab_pin.sym} 2680 -200 0 0 {name=l73 lab=sleep_cascode_gate}
C {lab_pin.sym} 2720 -200 0 1 {name=l74 lab=vdd}
T {holds source drain} 2660 -158 0 0 0.15 0.15 {}
T {POWER DOWN} -40 460 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 600 0 0 {name=Nshutoff_reference model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l75 lab=iref}
C {lab_pin.sym} 20 630 0 1 {name=l76 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l77 lab=pd}
C {lab_pin.sym} 20 600 0 1 {name=l78 lab=vss}
T {1 fin: sinks iref} -40 642 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 600 0 0 {name=Ninvert_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l80 lab=enable}
C {lab_pin.sym} 280 600 0 0 {name=l81 lab=pd}
C {lab_pin.sym} 320 600 0 1 {name=l82 lab=vdd}
T {1 fin: static control} 260 642 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 800 0 0 {name=Ninvert_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 770 0 1 {name=l83 lab=enable}
C {lab_pin.sym} 320 830 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l85 lab=pd}
C {lab_pin.sym} 320 800 0 1 {name=l86 lab=vss}
T {1 fin: static control} 260 842 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 600 0 0 {name=Nshutoff_mirror model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l88 lab=mirror_gate}
C {lab_pin.sym} 580 600 0 0 {name=l89 lab=enable}
C {lab_pin.sym} 620 600 0 1 {name=l90 lab=vdd}
T {1 fin: lifts the DAC branch gate} 560 642 0 0 0.15 0.15 {}
T {SLEEP} 860 460 0 0 0.3 0.3 {}
C {devices/pfet.sym} 900 600 0 0 {name=Nawake_up_sleep model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l92 lab=awake_stack}
C {lab_pin.sym} 880 600 0 0 {name=l93 lab=sleep}
C {lab_pin.sym} 920 600 0 1 {name=l94 lab=vdd}
T {1 fin: static control} 860 642 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 700 0 0 {name=Nawake_up_pd model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 670 0 1 {name=l111 lab=awake_stack}
C {lab_pin.sym} 920 730 0 1 {name=l112 lab=awake}
C {lab_pin.sym} 880 700 0 0 {name=l113 lab=pd}
C {lab_pin.sym} 920 700 0 1 {name=l114 lab=vdd}
T {1 fin: pd also sleeps the group} 860 742 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 800 0 0 {name=Nawake_down_sleep model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 770 0 1 {name=l95 lab=awake}
C {lab_pin.sym} 920 830 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l97 lab=sleep}
C {lab_pin.sym} 920 800 0 1 {name=l98 lab=vss}
T {1 fin: static control} 860 842 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 900 0 0 {name=Nawake_down_pd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 870 0 1 {name=l115 lab=awake}
C {lab_pin.sym} 920 930 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 880 900 0 0 {name=l117 lab=pd}
C {lab_pin.sym} 920 900 0 1 {name=l118 lab=vss}
T {1 fin: static control} 860 942 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1200 900 0 0 {name=Nsleep_copy model=nmos_lvt l=640n nfin=16}
C {lab_pin.sym} 1220 870 0 1 {name=l99 lab=sleep_copy_drain}
C {lab_pin.sym} 1220 930 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l101 lab=iref}
C {lab_pin.sym} 1220 900 0 1 {name=l102 lab=vss}
T {own copy: the DAC's gates never switch} 1160 942 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1200 800 0 0 {name=Nsleep_enable model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 770 0 1 {name=l103 lab=sleep_cascode_gate}
C {lab_pin.sym} 1220 830 0 1 {name=l104 lab=sleep_copy_drain}
C {lab_pin.sym} 1180 800 0 0 {name=l105 lab=awake}
C {lab_pin.sym} 1220 800 0 1 {name=l106 lab=vss}
T {8 fins: drop matched by Nreference_enable} 1160 842 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1200 700 0 0 {name=Nsleep_dump model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 670 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1220 730 0 1 {name=l130 lab=sleep_copy_drain}
C {lab_pin.sym} 1180 700 0 0 {name=l131 lab=awake}
C {lab_pin.sym} 1220 700 0 1 {name=l132 lab=vdd}
T {keeps the copy saturated: no kick on iref} 1160 742 0 0 0.15 0.15 {}
C {res.sym} 1500 700 0 0 {name=Rsleep_cascode value=\{10k*res_scale\}}
C {lab_pin.sym} 1500 670 0 1 {name=l119 lab=sleep_mirror_gate}
C {lab_pin.sym} 1500 730 0 1 {name=l120 lab=sleep_cascode_gate}
T {as Rcascode} 1520 740 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1800 600 0 0 {name=Nsleep_source_reference model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1820 570 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1820 630 0 1 {name=l122 lab=sleep_reference_drain}
C {lab_pin.sym} 1780 600 0 0 {name=l123 lab=sleep_mirror_gate}
C {lab_pin.sym} 1820 600 0 1 {name=l124 lab=vdd}
T {as Nsource_reference} 1760 642 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1800 800 0 0 {name=Nsleep_cascode_reference model=pmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1820 770 0 1 {name=l125 lab=sleep_reference_drain}
C {lab_pin.sym} 1820 830 0 1 {name=l126 lab=sleep_mirror_gate}
C {lab_pin.sym} 1780 800 0 0 {name=l127 lab=sleep_cascode_gate}
C {lab_pin.sym} 1820 800 0 1 {name=l128 lab=vdd}
T {as Ncascode_reference} 1760 842 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2100 600 0 0 {name=Nsleep_lift model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2120 630 0 1 {name=l108 lab=sleep_mirror_gate}
C {lab_pin.sym} 2080 600 0 0 {name=l109 lab=awake}
C {lab_pin.sym} 2120 600 0 1 {name=l110 lab=vdd}
T {1 fin: lifts the group's gates} 2060 642 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2400 0 0 0 {name=Nvco_pass model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 -30 0 1 {name=l137 lab=steer_vco}
C {lab_pin.sym} 2420 30 0 1 {name=l138 lab=ib_vco}
C {lab_pin.sym} 2380 0 0 0 {name=l139 lab=asleep}
C {lab_pin.sym} 2420 0 0 1 {name=l140 lab=vdd}
T {pmos: holds steer_vco up while ib_vco starts from 0 V} 2360 42 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2400 200 0 0 {name=Nvco_dump model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 170 0 1 {name=l141 lab=steer_vco}
C {lab_pin.sym} 2420 230 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l143 lab=awake_buffered}
C {lab_pin.sym} 2420 200 0 1 {name=l144 lab=vdd}
T {4 fins: steer_vco within 15 mV of awake} 2360 242 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2100 800 0 0 {name=Nasleep_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2120 830 0 1 {name=l146 lab=asleep}
C {lab_pin.sym} 2080 800 0 0 {name=l147 lab=awake}
C {lab_pin.sym} 2120 800 0 1 {name=l148 lab=vdd}
T {2 fins: fast edges, short steering gap} 2060 842 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2100 900 0 0 {name=Nasleep_down model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 870 0 1 {name=l149 lab=asleep}
C {lab_pin.sym} 2120 930 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2080 900 0 0 {name=l151 lab=awake}
C {lab_pin.sym} 2120 900 0 1 {name=l152 lab=vss}
T {2 fins: fast edges, short steering gap} 2060 942 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2400 800 0 0 {name=Nawake_buffered_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 770 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2420 830 0 1 {name=l154 lab=awake_buffered}
C {lab_pin.sym} 2380 800 0 0 {name=l155 lab=asleep}
C {lab_pin.sym} 2420 800 0 1 {name=l156 lab=vdd}
T {2 fins: fast edges, short steering gap} 2360 842 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2400 900 0 0 {name=Nawake_buffered_down model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 870 0 1 {name=l157 lab=awake_buffered}
C {lab_pin.sym} 2420 930 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2380 900 0 0 {name=l159 lab=asleep}
C {lab_pin.sym} 2420 900 0 1 {name=l160 lab=vss}
T {2 fins: fast edges, short steering gap} 2360 942 0 0 0.15 0.15 {}
C {capa.sym} 2700 100 0 0 {name=Csteer value=\{50f*cap_scale\} footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 2700 70 0 1 {name=l161 lab=steer_vco}
C {lab_pin.sym} 2700 130 0 1 {name=l162 lab=vss}
T {holds steer_vco through the gap between pass and dump} 2660 150 0 0 0.15 0.15 {}
