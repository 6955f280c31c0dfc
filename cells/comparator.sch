v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -40 -820 0 0 0.4 0.4 {}
C {devices/nfet.sym} 0 -660 0 0 {name=Nbias_diode model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 -690 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 -660 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -660 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib pin near 0.37 V} -40 -615 0 0 0.15 0.15 {}
C {capa.sym} 220 -660 0 0 {name=Cbias value=\{300f*cap_scale\} m=1}
C {lab_pin.sym} 220 -690 0 1 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -630 0 1 {name=l6 sig_type=std_logic lab=vss}
T {filters tail noise} 180 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 440 -660 0 0 {name=Nbias_off model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 -690 0 1 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -660 0 0 {name=l8 sig_type=std_logic lab=pd}
C {lab_pin.sym} 460 -630 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -660 0 1 {name=l10 sig_type=std_logic lab=vss}
T {pd shorts the mirror} 400 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 660 -660 0 0 {name=Nbias_mirror model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 680 -690 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 640 -660 0 0 {name=l12 sig_type=std_logic lab=ib}
C {lab_pin.sym} 680 -630 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -660 0 1 {name=l14 sig_type=std_logic lab=vss}
T {1:1 copy of ib} 620 -615 0 0 0.15 0.15 {}
C {devices/pfet.sym} 880 -660 0 0 {name=Nbias_pdiode model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 900 -690 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -660 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 -630 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 -660 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {10 uA pmos diode} 840 -615 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 -360 0 0 {name=Nreplica_source model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 -390 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -330 0 1 {name=l21 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 -360 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {10 uA into the replica} -40 -315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 -360 0 0 {name=Nreplica_diode model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 240 -390 0 1 {name=l23 sig_type=std_logic lab=vb}
C {lab_pin.sym} 200 -360 0 0 {name=l24 sig_type=std_logic lab=vb}
C {lab_pin.sym} 240 -330 0 1 {name=l25 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 240 -360 0 1 {name=l26 sig_type=std_logic lab=vss}
T {pair density, 1 uA/fin} 180 -315 0 0 0.15 0.15 {}
C {res.sym} 440 -360 0 0 {name=Rreplica value=\{20k*res_scale\} m=1}
C {lab_pin.sym} 440 -390 0 1 {name=l27 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 440 -330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {0.2 V under the pairs} 400 -315 0 0 0.15 0.15 {}
C {capa.sym} 660 -360 0 0 {name=Cvb value=\{2p*cap_scale\} m=1}
C {lab_pin.sym} 660 -390 0 1 {name=l29 sig_type=std_logic lab=vb}
C {lab_pin.sym} 660 -330 0 1 {name=l30 sig_type=std_logic lab=vss}
T {stiff against resets} 620 -315 0 0 0.15 0.15 {}
T {INPUT SWITCHES} 1200 -820 0 0 0.4 0.4 {}
C {devices/pfet.sym} 1240 -660 0 0 {name=Nsample_p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1260 -690 0 1 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 -660 0 0 {name=l32 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1260 -630 0 1 {name=l33 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1260 -660 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {12 fins: 4kTR below the pair} 1200 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1460 -660 0 0 {name=Nsample_n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1480 -690 0 1 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1440 -660 0 0 {name=l36 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1480 -630 0 1 {name=l37 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1480 -660 0 1 {name=l38 sig_type=std_logic lab=vss}
T {12 fins: 4kTR below the pair} 1420 -615 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 -660 0 0 {name=Nzero_p model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1700 -690 0 1 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1660 -660 0 0 {name=l40 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1700 -630 0 1 {name=l41 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1700 -660 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {matches the sample switch} 1640 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 -660 0 0 {name=Nzero_n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1920 -690 0 1 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1880 -660 0 0 {name=l44 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1920 -630 0 1 {name=l45 sig_type=std_logic lab=plate}
C {lab_pin.sym} 1920 -660 0 1 {name=l46 sig_type=std_logic lab=vss}
T {matches the sample switch} 1860 -615 0 0 0.15 0.15 {}
C {capa.sym} 2120 -660 0 0 {name=Csample_plus value=\{60f*cap_scale\} m=1}
C {lab_pin.sym} 2120 -690 0 1 {name=l47 sig_type=std_logic lab=plate}
C {lab_pin.sym} 2120 -630 0 1 {name=l48 sig_type=std_logic lab=gate1_plus}
T {10x the pair gate} 2080 -615 0 0 0.15 0.15 {}
C {capa.sym} 1240 -360 0 0 {name=Csample_minus value=\{60f*cap_scale\} m=1}
C {lab_pin.sym} 1240 -390 0 1 {name=l49 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1240 -330 0 1 {name=l50 sig_type=std_logic lab=gate1_minus}
T {10x the pair gate} 1200 -315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1460 -360 0 0 {name=Nreset1_plus model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1480 -390 0 1 {name=l51 sig_type=std_logic lab=gate1_plus}
C {lab_pin.sym} 1440 -360 0 0 {name=l52 sig_type=std_logic lab=reset1}
C {lab_pin.sym} 1480 -330 0 1 {name=l53 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1480 -360 0 1 {name=l54 sig_type=std_logic lab=vss}
T {opens 1.5 ns before storage} 1420 -315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 -360 0 0 {name=Nreset1_minus model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1700 -390 0 1 {name=l55 sig_type=std_logic lab=gate1_minus}
C {lab_pin.sym} 1660 -360 0 0 {name=l56 sig_type=std_logic lab=reset1}
C {lab_pin.sym} 1700 -330 0 1 {name=l57 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1700 -360 0 1 {name=l58 sig_type=std_logic lab=vss}
T {opens 1.5 ns before storage} 1640 -315 0 0 0.15 0.15 {}
T {STAGE 1} 2400 -820 0 0 0.4 0.4 {}
C {devices/nfet.sym} 2440 -660 0 0 {name=Npair1_plus model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 2460 -690 0 1 {name=l59 sig_type=std_logic lab=drain1_plus}
C {lab_pin.sym} 2420 -660 0 0 {name=l60 sig_type=std_logic lab=gate1_plus}
C {lab_pin.sym} 2460 -630 0 1 {name=l61 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 2460 -660 0 1 {name=l62 sig_type=std_logic lab=vss}
T {0.9 uA/fin: gm/Id 27} 2400 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2660 -660 0 0 {name=Npair1_minus model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 2680 -690 0 1 {name=l63 sig_type=std_logic lab=drain1_minus}
C {lab_pin.sym} 2640 -660 0 0 {name=l64 sig_type=std_logic lab=gate1_minus}
C {lab_pin.sym} 2680 -630 0 1 {name=l65 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 2680 -660 0 1 {name=l66 sig_type=std_logic lab=vss}
T {0.9 uA/fin: gm/Id 27} 2620 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2880 -660 0 0 {name=Ntail1 model=nmos_lvt l=40n nfin=36}
C {lab_pin.sym} 2900 -690 0 1 {name=l67 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 2860 -660 0 0 {name=l68 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2900 -630 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -660 0 1 {name=l70 sig_type=std_logic lab=vss}
T {180 uA, 18x ib} 2840 -615 0 0 0.15 0.15 {}
C {res.sym} 3100 -660 0 0 {name=Rload1_plus value=\{3.1k*res_scale\} m=1}
C {lab_pin.sym} 3100 -690 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 -630 0 1 {name=l72 sig_type=std_logic lab=drain1_plus}
T {0.28 V drop} 3060 -615 0 0 0.15 0.15 {}
C {res.sym} 3320 -660 0 0 {name=Rload1_minus value=\{3.1k*res_scale\} m=1}
C {lab_pin.sym} 3320 -690 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -630 0 1 {name=l74 sig_type=std_logic lab=drain1_minus}
T {0.28 V drop} 3280 -615 0 0 0.15 0.15 {}
C {capa.sym} 2440 -360 0 0 {name=Cstore1_plus value=\{120f*cap_scale\} m=1}
C {lab_pin.sym} 2440 -390 0 1 {name=l75 sig_type=std_logic lab=drain1_plus}
C {lab_pin.sym} 2440 -330 0 1 {name=l76 sig_type=std_logic lab=gate2_minus}
T {10x stage-2 input} 2400 -315 0 0 0.15 0.15 {}
C {capa.sym} 2660 -360 0 0 {name=Cstore1_minus value=\{120f*cap_scale\} m=1}
C {lab_pin.sym} 2660 -390 0 1 {name=l77 sig_type=std_logic lab=drain1_minus}
C {lab_pin.sym} 2660 -330 0 1 {name=l78 sig_type=std_logic lab=gate2_plus}
T {10x stage-2 input} 2620 -315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2880 -360 0 0 {name=Nclamp2_plus model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 2900 -390 0 1 {name=l79 sig_type=std_logic lab=gate2_plus}
C {lab_pin.sym} 2860 -360 0 0 {name=l80 sig_type=std_logic lab=request}
C {lab_pin.sym} 2900 -330 0 1 {name=l81 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2900 -360 0 1 {name=l82 sig_type=std_logic lab=vss}
T {settles 135 fF in 0.3 ns} 2840 -315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3100 -360 0 0 {name=Nclamp2_minus model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 3120 -390 0 1 {name=l83 sig_type=std_logic lab=gate2_minus}
C {lab_pin.sym} 3080 -360 0 0 {name=l84 sig_type=std_logic lab=request}
C {lab_pin.sym} 3120 -330 0 1 {name=l85 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3120 -360 0 1 {name=l86 sig_type=std_logic lab=vss}
T {settles 135 fF in 0.3 ns} 3060 -315 0 0 0.15 0.15 {}
T {STAGE 2} 3600 -820 0 0 0.4 0.4 {}
C {devices/nfet.sym} 3640 -660 0 0 {name=Npair2_plus model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 3660 -690 0 1 {name=l87 sig_type=std_logic lab=drain2_plus}
C {lab_pin.sym} 3620 -660 0 0 {name=l88 sig_type=std_logic lab=gate2_plus}
C {lab_pin.sym} 3660 -630 0 1 {name=l89 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3660 -660 0 1 {name=l90 sig_type=std_logic lab=vss}
T {1.25 uA/fin} 3600 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3860 -660 0 0 {name=Npair2_minus model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 3880 -690 0 1 {name=l91 sig_type=std_logic lab=drain2_minus}
C {lab_pin.sym} 3840 -660 0 0 {name=l92 sig_type=std_logic lab=gate2_minus}
C {lab_pin.sym} 3880 -630 0 1 {name=l93 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3880 -660 0 1 {name=l94 sig_type=std_logic lab=vss}
T {1.25 uA/fin} 3820 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4080 -660 0 0 {name=Ntail2 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 4100 -690 0 1 {name=l95 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 4060 -660 0 0 {name=l96 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4100 -630 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 -660 0 1 {name=l98 sig_type=std_logic lab=vss}
T {30 uA, 3x ib} 4040 -615 0 0 0.15 0.15 {}
C {res.sym} 4300 -660 0 0 {name=Rload2_plus value=\{18.7k*res_scale\} m=1}
C {lab_pin.sym} 4300 -690 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 -630 0 1 {name=l100 sig_type=std_logic lab=drain2_plus}
T {0.28 V drop} 4260 -615 0 0 0.15 0.15 {}
C {res.sym} 4520 -660 0 0 {name=Rload2_minus value=\{18.7k*res_scale\} m=1}
C {lab_pin.sym} 4520 -690 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 -630 0 1 {name=l102 sig_type=std_logic lab=drain2_minus}
T {0.28 V drop} 4480 -615 0 0 0.15 0.15 {}
C {capa.sym} 3640 -360 0 0 {name=Cstore2_plus value=\{15f*cap_scale\} m=1}
C {lab_pin.sym} 3640 -390 0 1 {name=l103 sig_type=std_logic lab=drain2_plus}
C {lab_pin.sym} 3640 -330 0 1 {name=l104 sig_type=std_logic lab=gate3_minus}
T {5x stage-3 input} 3600 -315 0 0 0.15 0.15 {}
C {capa.sym} 3860 -360 0 0 {name=Cstore2_minus value=\{15f*cap_scale\} m=1}
C {lab_pin.sym} 3860 -390 0 1 {name=l105 sig_type=std_logic lab=drain2_minus}
C {lab_pin.sym} 3860 -330 0 1 {name=l106 sig_type=std_logic lab=gate3_plus}
T {5x stage-3 input} 3820 -315 0 0 0.15 0.15 {}
C {capa.sym} 4080 -360 0 0 {name=Cband2_plus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 4080 -390 0 1 {name=l107 sig_type=std_logic lab=drain2_plus}
C {lab_pin.sym} 4080 -330 0 1 {name=l108 sig_type=std_logic lab=vss}
T {sets amplify bandwidth} 4040 -315 0 0 0.15 0.15 {}
C {capa.sym} 4300 -360 0 0 {name=Cband2_minus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 4300 -390 0 1 {name=l109 sig_type=std_logic lab=drain2_minus}
C {lab_pin.sym} 4300 -330 0 1 {name=l110 sig_type=std_logic lab=vss}
T {sets amplify bandwidth} 4260 -315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4520 -360 0 0 {name=Nclamp3_plus model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4540 -390 0 1 {name=l111 sig_type=std_logic lab=gate3_plus}
C {lab_pin.sym} 4500 -360 0 0 {name=l112 sig_type=std_logic lab=request}
C {lab_pin.sym} 4540 -330 0 1 {name=l113 sig_type=std_logic lab=vb}
C {lab_pin.sym} 4540 -360 0 1 {name=l114 sig_type=std_logic lab=vss}
T {settles 20 fF} 4480 -315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3640 -60 0 0 {name=Nclamp3_minus model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3660 -90 0 1 {name=l115 sig_type=std_logic lab=gate3_minus}
C {lab_pin.sym} 3620 -60 0 0 {name=l116 sig_type=std_logic lab=request}
C {lab_pin.sym} 3660 -30 0 1 {name=l117 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3660 -60 0 1 {name=l118 sig_type=std_logic lab=vss}
T {settles 20 fF} 3600 -15 0 0 0.15 0.15 {}
T {STAGE 3} 4800 -820 0 0 0.4 0.4 {}
C {devices/nfet.sym} 4840 -660 0 0 {name=Npair3_plus model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 4860 -690 0 1 {name=l119 sig_type=std_logic lab=drain3_plus}
C {lab_pin.sym} 4820 -660 0 0 {name=l120 sig_type=std_logic lab=gate3_plus}
C {lab_pin.sym} 4860 -630 0 1 {name=l121 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 4860 -660 0 1 {name=l122 sig_type=std_logic lab=vss}
T {1.25 uA/fin} 4800 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5060 -660 0 0 {name=Npair3_minus model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 5080 -690 0 1 {name=l123 sig_type=std_logic lab=drain3_minus}
C {lab_pin.sym} 5040 -660 0 0 {name=l124 sig_type=std_logic lab=gate3_minus}
C {lab_pin.sym} 5080 -630 0 1 {name=l125 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5080 -660 0 1 {name=l126 sig_type=std_logic lab=vss}
T {1.25 uA/fin} 5020 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5280 -660 0 0 {name=Ntail3 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 5300 -690 0 1 {name=l127 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 5260 -660 0 0 {name=l128 sig_type=std_logic lab=ib}
C {lab_pin.sym} 5300 -630 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5300 -660 0 1 {name=l130 sig_type=std_logic lab=vss}
T {20 uA, 2x ib} 5240 -615 0 0 0.15 0.15 {}
C {res.sym} 5500 -660 0 0 {name=Rload3_plus value=\{28k*res_scale\} m=1}
C {lab_pin.sym} 5500 -690 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5500 -630 0 1 {name=l132 sig_type=std_logic lab=drain3_plus}
T {0.28 V drop} 5460 -615 0 0 0.15 0.15 {}
C {res.sym} 5720 -660 0 0 {name=Rload3_minus value=\{28k*res_scale\} m=1}
C {lab_pin.sym} 5720 -690 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5720 -630 0 1 {name=l134 sig_type=std_logic lab=drain3_minus}
T {0.28 V drop} 5680 -615 0 0 0.15 0.15 {}
C {capa.sym} 4840 -360 0 0 {name=Cstore3_plus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 4840 -390 0 1 {name=l135 sig_type=std_logic lab=drain3_plus}
C {lab_pin.sym} 4840 -330 0 1 {name=l136 sig_type=std_logic lab=gate4_minus}
T {5x stage-4 input} 4800 -315 0 0 0.15 0.15 {}
C {capa.sym} 5060 -360 0 0 {name=Cstore3_minus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 5060 -390 0 1 {name=l137 sig_type=std_logic lab=drain3_minus}
C {lab_pin.sym} 5060 -330 0 1 {name=l138 sig_type=std_logic lab=gate4_plus}
T {5x stage-4 input} 5020 -315 0 0 0.15 0.15 {}
C {capa.sym} 5280 -360 0 0 {name=Cband3_plus value=\{5f*cap_scale\} m=1}
C {lab_pin.sym} 5280 -390 0 1 {name=l139 sig_type=std_logic lab=drain3_plus}
C {lab_pin.sym} 5280 -330 0 1 {name=l140 sig_type=std_logic lab=vss}
T {sets amplify bandwidth} 5240 -315 0 0 0.15 0.15 {}
C {capa.sym} 5500 -360 0 0 {name=Cband3_minus value=\{5f*cap_scale\} m=1}
C {lab_pin.sym} 5500 -390 0 1 {name=l141 sig_type=std_logic lab=drain3_minus}
C {lab_pin.sym} 5500 -330 0 1 {name=l142 sig_type=std_logic lab=vss}
T {sets amplify bandwidth} 5460 -315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5720 -360 0 0 {name=Nclamp4_plus model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 5740 -390 0 1 {name=l143 sig_type=std_logic lab=gate4_plus}
C {lab_pin.sym} 5700 -360 0 0 {name=l144 sig_type=std_logic lab=request}
C {lab_pin.sym} 5740 -330 0 1 {name=l145 sig_type=std_logic lab=vb}
C {lab_pin.sym} 5740 -360 0 1 {name=l146 sig_type=std_logic lab=vss}
T {settles 20 fF} 5680 -315 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4840 -60 0 0 {name=Nclamp4_minus model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 4860 -90 0 1 {name=l147 sig_type=std_logic lab=gate4_minus}
C {lab_pin.sym} 4820 -60 0 0 {name=l148 sig_type=std_logic lab=request}
C {lab_pin.sym} 4860 -30 0 1 {name=l149 sig_type=std_logic lab=vb}
C {lab_pin.sym} 4860 -60 0 1 {name=l150 sig_type=std_logic lab=vss}
T {settles 20 fF} 4800 -15 0 0 0.15 0.15 {}
T {STAGE 4} 6000 -820 0 0 0.4 0.4 {}
C {devices/nfet.sym} 6040 -660 0 0 {name=Npair4_plus model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 6060 -690 0 1 {name=l151 sig_type=std_logic lab=drain4_plus}
C {lab_pin.sym} 6020 -660 0 0 {name=l152 sig_type=std_logic lab=gate4_plus}
C {lab_pin.sym} 6060 -630 0 1 {name=l153 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 6060 -660 0 1 {name=l154 sig_type=std_logic lab=vss}
T {1.25 uA/fin} 6000 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6260 -660 0 0 {name=Npair4_minus model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 6280 -690 0 1 {name=l155 sig_type=std_logic lab=drain4_minus}
C {lab_pin.sym} 6240 -660 0 0 {name=l156 sig_type=std_logic lab=gate4_minus}
C {lab_pin.sym} 6280 -630 0 1 {name=l157 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 6280 -660 0 1 {name=l158 sig_type=std_logic lab=vss}
T {1.25 uA/fin} 6220 -615 0 0 0.15 0.15 {}
C {devices/nfet.sym} 6480 -660 0 0 {name=Ntail4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 6500 -690 0 1 {name=l159 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 6460 -660 0 0 {name=l160 sig_type=std_logic lab=ib}
C {lab_pin.sym} 6500 -630 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6500 -660 0 1 {name=l162 sig_type=std_logic lab=vss}
T {20 uA, 2x ib} 6440 -615 0 0 0.15 0.15 {}
C {res.sym} 6700 -660 0 0 {name=Rload4_plus value=\{28k*res_scale\} m=1}
C {lab_pin.sym} 6700 -690 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6700 -630 0 1 {name=l164 sig_type=std_logic lab=drain4_plus}
T {0.28 V drop} 6660 -615 0 0 0.15 0.15 {}
C {res.sym} 6920 -660 0 0 {name=Rload4_minus value=\{28k*res_scale\} m=1}
C {lab_pin.sym} 6920 -690 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6920 -630 0 1 {name=l166 sig_type=std_logic lab=drain4_minus}
T {0.28 V drop} 6880 -615 0 0 0.15 0.15 {}
C {capa.sym} 6040 -360 0 0 {name=Cstore4_plus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 6040 -390 0 1 {name=l167 sig_type=std_logic lab=drain4_plus}
C {lab_pin.sym} 6040 -330 0 1 {name=l168 sig_type=std_logic lab=latch_minus}
T {5x latch input} 6000 -315 0 0 0.15 0.15 {}
C {capa.sym} 6260 -360 0 0 {name=Cstore4_minus value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 6260 -390 0 1 {name=l169 sig_type=std_logic lab=drain4_minus}
C {lab_pin.sym} 6260 -330 0 1 {name=l170 sig_type=std_logic lab=latch_plus}
T {5x latch input} 6220 -315 0 0 0.15 0.15 {}
C {capa.sym} 6480 -360 0 0 {name=Cband4_plus value=\{5f*cap_scale\} m=1}
C {lab_pin.sym} 6480 -390 0 1 {name=l171 sig_type=std_logic lab=drain4_plus}
C {lab_pin.sym} 6480 -330 0 1 {name=l172 sig_type=std_logic lab=vss}
T {sets amplify bandwidth} 6440 -315 0 0 0.15 0.15 {}
C {capa.sym} 6700 -360 0 0 {name=Cband4_minus value=\{5f*cap_scale\} m=1}
C {lab_pin.sym} 6700 -390 0 1 {name=l173 sig_type=std_logic lab=drain4_minus}
C {lab_pin.sym} 6700 -330 0 1 {name=l174 sig_type=std_logic lab=vss}
T {sets amplify bandwidth} 6660 -315 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6920 -360 0 0 {name=Nclear_plus model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6940 -390 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6900 -360 0 0 {name=l176 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 6940 -330 0 1 {name=l177 sig_type=std_logic lab=latch_plus}
C {lab_pin.sym} 6940 -360 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {latch inputs at vdd} 6880 -315 0 0 0.15 0.15 {}
C {devices/pfet.sym} 6040 -60 0 0 {name=Nclear_minus model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6060 -90 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6020 -60 0 0 {name=l180 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 6060 -30 0 1 {name=l181 sig_type=std_logic lab=latch_minus}
C {lab_pin.sym} 6060 -60 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {latch inputs at vdd} 6000 -15 0 0 0.15 0.15 {}
T {LATCH} -40 780 0 0 0.4 0.4 {}
C {devices/pfet.sym} 0 940 0 0 {name=Nprecharge_op model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 910 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 940 0 0 {name=l184 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 970 0 1 {name=l185 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 20 940 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {2 ns to precharge} -40 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 220 940 0 0 {name=Ncross_pp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 240 910 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 940 0 0 {name=l188 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 240 970 0 1 {name=l189 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 240 940 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {4 fins: offset} 180 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 440 940 0 0 {name=Ncross_pm model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 460 910 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 940 0 0 {name=l192 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 460 970 0 1 {name=l193 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 460 940 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {4 fins: offset} 400 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 660 940 0 0 {name=Nprecharge_om model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 910 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 940 0 0 {name=l196 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 680 970 0 1 {name=l197 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 680 940 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {2 ns to precharge} 620 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 880 940 0 0 {name=Nprecharge_mp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 910 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 940 0 0 {name=l200 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 900 970 0 1 {name=l201 sig_type=std_logic lab=mid_plus}
C {lab_pin.sym} 900 940 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {erases last decision} 840 985 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1240 0 0 {name=Ncross_np model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1210 0 1 {name=l203 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} -20 1240 0 0 {name=l204 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 20 1270 0 1 {name=l205 sig_type=std_logic lab=mid_plus}
C {lab_pin.sym} 20 1240 0 1 {name=l206 sig_type=std_logic lab=vss}
T {4 fins: offset} -40 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 220 1240 0 0 {name=Ncross_nm model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 240 1210 0 1 {name=l207 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 200 1240 0 0 {name=l208 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 240 1270 0 1 {name=l209 sig_type=std_logic lab=mid_minus}
C {lab_pin.sym} 240 1240 0 1 {name=l210 sig_type=std_logic lab=vss}
T {4 fins: offset} 180 1285 0 0 0.15 0.15 {}
C {devices/pfet.sym} 440 1240 0 0 {name=Nprecharge_mm model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 1210 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1240 0 0 {name=l212 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 460 1270 0 1 {name=l213 sig_type=std_logic lab=mid_minus}
C {lab_pin.sym} 460 1240 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {erases last decision} 400 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 660 1240 0 0 {name=Nlatch_plus model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 680 1210 0 1 {name=l215 sig_type=std_logic lab=mid_plus}
C {lab_pin.sym} 640 1240 0 0 {name=l216 sig_type=std_logic lab=latch_plus}
C {lab_pin.sym} 680 1270 0 1 {name=l217 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 680 1240 0 1 {name=l218 sig_type=std_logic lab=vss}
T {8 fins: offset} 620 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 880 1240 0 0 {name=Nlatch_minus model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 900 1210 0 1 {name=l219 sig_type=std_logic lab=mid_minus}
C {lab_pin.sym} 860 1240 0 0 {name=l220 sig_type=std_logic lab=latch_minus}
C {lab_pin.sym} 900 1270 0 1 {name=l221 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 900 1240 0 1 {name=l222 sig_type=std_logic lab=vss}
T {8 fins: offset} 840 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1540 0 0 {name=Nlatch_tail model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 1510 0 1 {name=l223 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} -20 1540 0 0 {name=l224 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1570 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l226 sig_type=std_logic lab=vss}
T {8 fins: 30 ps decision} -40 1585 0 0 0.15 0.15 {}
T {SR LATCH} 1200 780 0 0 0.4 0.4 {}
C {devices/pfet.sym} 1240 940 0 0 {name=Nset_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 910 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 940 0 0 {name=l228 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 1260 970 0 1 {name=l229 sig_type=std_logic lab=set}
C {lab_pin.sym} 1260 940 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {hides q state from latch} 1200 985 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1460 940 0 0 {name=Nset_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1480 910 0 1 {name=l231 sig_type=std_logic lab=set}
C {lab_pin.sym} 1440 940 0 0 {name=l232 sig_type=std_logic lab=out_plus}
C {lab_pin.sym} 1480 970 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 940 0 1 {name=l234 sig_type=std_logic lab=vss}
T {hides q state from latch} 1420 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1680 940 0 0 {name=Nreset_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 910 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 940 0 0 {name=l236 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 1700 970 0 1 {name=l237 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1700 940 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {hides q state from latch} 1640 985 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1900 940 0 0 {name=Nreset_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 910 0 1 {name=l239 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1880 940 0 0 {name=l240 sig_type=std_logic lab=out_minus}
C {lab_pin.sym} 1920 970 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 940 0 1 {name=l242 sig_type=std_logic lab=vss}
T {hides q state from latch} 1860 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2120 940 0 0 {name=Nq_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2140 910 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 940 0 0 {name=l244 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2140 970 0 1 {name=l245 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 2140 940 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {2 fins: series pull-up} 2080 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1240 1240 0 0 {name=Nq_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 1210 0 1 {name=l247 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1220 1240 0 0 {name=l248 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1260 1270 0 1 {name=l249 sig_type=std_logic lab=q}
C {lab_pin.sym} 1260 1240 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {2 fins: series pull-up} 1200 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1460 1240 0 0 {name=Nq_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1480 1210 0 1 {name=l251 sig_type=std_logic lab=q}
C {lab_pin.sym} 1440 1240 0 0 {name=l252 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1480 1270 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1240 0 1 {name=l254 sig_type=std_logic lab=vss}
T {drives one buffer} 1420 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1680 1240 0 0 {name=Nq_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 1210 0 1 {name=l255 sig_type=std_logic lab=q}
C {lab_pin.sym} 1660 1240 0 0 {name=l256 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1700 1270 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1240 0 1 {name=l258 sig_type=std_logic lab=vss}
T {drives one buffer} 1640 1285 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1900 1240 0 0 {name=Nqb_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1920 1210 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1240 0 0 {name=l260 sig_type=std_logic lab=set}
C {lab_pin.sym} 1920 1270 0 1 {name=l261 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1920 1240 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {mirrors the q gate} 1860 1285 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2120 1240 0 0 {name=Nqb_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2140 1210 0 1 {name=l263 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 2100 1240 0 0 {name=l264 sig_type=std_logic lab=q}
C {lab_pin.sym} 2140 1270 0 1 {name=l265 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2140 1240 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {mirrors the q gate} 2080 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1240 1540 0 0 {name=Nqb_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 1510 0 1 {name=l267 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 1540 0 0 {name=l268 sig_type=std_logic lab=set}
C {lab_pin.sym} 1260 1570 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1540 0 1 {name=l270 sig_type=std_logic lab=vss}
T {mirrors the q gate} 1200 1585 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1460 1540 0 0 {name=Nqb_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1480 1510 0 1 {name=l271 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1440 1540 0 0 {name=l272 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 1570 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1540 0 1 {name=l274 sig_type=std_logic lab=vss}
T {mirrors the q gate} 1420 1585 0 0 0.15 0.15 {}
T {PHASES} 2400 780 0 0 0.4 0.4 {}
C {devices/pfet.sym} 2440 940 0 0 {name=Nclock_pd model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2460 910 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 940 0 0 {name=l276 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2460 970 0 1 {name=l277 sig_type=std_logic lab=clkb_stack}
C {lab_pin.sym} 2460 940 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {6 fins: drives latch tail} 2400 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2660 940 0 0 {name=Nclock_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2680 910 0 1 {name=l279 sig_type=std_logic lab=clkb_stack}
C {lab_pin.sym} 2640 940 0 0 {name=l280 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2680 970 0 1 {name=l281 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2680 940 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {6 fins: drives latch tail} 2620 985 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2880 940 0 0 {name=Nclock_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2900 910 0 1 {name=l283 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2860 940 0 0 {name=l284 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2900 970 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 940 0 1 {name=l286 sig_type=std_logic lab=vss}
T {2 fins: prompt precharge} 2840 985 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3100 940 0 0 {name=Nclock_npd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3120 910 0 1 {name=l287 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3080 940 0 0 {name=l288 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3120 970 0 1 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 940 0 1 {name=l290 sig_type=std_logic lab=vss}
T {holds precharge in pd} 3060 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3320 940 0 0 {name=Nrequest_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3340 910 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 940 0 0 {name=l292 sig_type=std_logic lab=az_en}
C {lab_pin.sym} 3340 970 0 1 {name=l293 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 3340 940 0 1 {name=l294 sig_type=std_logic lab=vdd}
T {2 fins: fast clear release} 3280 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2440 1240 0 0 {name=Nrequest_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2460 1210 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1240 0 0 {name=l296 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2460 1270 0 1 {name=l297 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 2460 1240 0 1 {name=l298 sig_type=std_logic lab=vdd}
T {2 fins: fast clear release} 2400 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2660 1240 0 0 {name=Nrequest_na model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 2680 1210 0 1 {name=l299 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 2640 1240 0 0 {name=l300 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2680 1270 0 1 {name=l301 sig_type=std_logic lab=request_stack}
C {lab_pin.sym} 2680 1240 0 1 {name=l302 sig_type=std_logic lab=vss}
T {weak: slow fall} 2620 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2880 1240 0 0 {name=Nrequest_nb model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 2900 1210 0 1 {name=l303 sig_type=std_logic lab=request_stack}
C {lab_pin.sym} 2860 1240 0 0 {name=l304 sig_type=std_logic lab=az_en}
C {lab_pin.sym} 2900 1270 0 1 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1240 0 1 {name=l306 sig_type=std_logic lab=vss}
T {weak: slow fall} 2840 1285 0 0 0.15 0.15 {}
C {capa.sym} 3100 1240 0 0 {name=Cdelay value=\{3f*cap_scale\} m=1}
C {lab_pin.sym} 3100 1210 0 1 {name=l307 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 3100 1270 0 1 {name=l308 sig_type=std_logic lab=vss}
T {holds phi2 past decision} 3060 1285 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3320 1240 0 0 {name=Nrequest_inv_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3340 1210 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 1240 0 0 {name=l310 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 3340 1270 0 1 {name=l311 sig_type=std_logic lab=request}
C {lab_pin.sym} 3340 1240 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {gates the vb clamps} 3280 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2440 1540 0 0 {name=Nrequest_inv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2460 1510 0 1 {name=l313 sig_type=std_logic lab=request}
C {lab_pin.sym} 2420 1540 0 0 {name=l314 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 2460 1570 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 1540 0 1 {name=l316 sig_type=std_logic lab=vss}
T {gates the vb clamps} 2400 1585 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2660 1540 0 0 {name=Nphi1b_pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2680 1510 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 1540 0 0 {name=l318 sig_type=std_logic lab=phi2_done}
C {lab_pin.sym} 2680 1570 0 1 {name=l319 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2680 1540 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {starts after phi2 is off} 2620 1585 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2880 1540 0 0 {name=Nphi1b_pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2900 1510 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 1540 0 0 {name=l322 sig_type=std_logic lab=request}
C {lab_pin.sym} 2900 1570 0 1 {name=l323 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2900 1540 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {starts after phi2 is off} 2840 1585 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3100 1540 0 0 {name=Nphi1b_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3120 1510 0 1 {name=l325 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 3080 1540 0 0 {name=l326 sig_type=std_logic lab=phi2_done}
C {lab_pin.sym} 3120 1570 0 1 {name=l327 sig_type=std_logic lab=phi1_stack}
C {lab_pin.sym} 3120 1540 0 1 {name=l328 sig_type=std_logic lab=vss}
T {starts after phi2 is off} 3060 1585 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3320 1540 0 0 {name=Nphi1b_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3340 1510 0 1 {name=l329 sig_type=std_logic lab=phi1_stack}
C {lab_pin.sym} 3300 1540 0 0 {name=l330 sig_type=std_logic lab=request}
C {lab_pin.sym} 3340 1570 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 1540 0 1 {name=l332 sig_type=std_logic lab=vss}
T {starts after phi2 is off} 3280 1585 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2440 1840 0 0 {name=Nphi1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2460 1810 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1840 0 0 {name=l334 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2460 1870 0 1 {name=l335 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2460 1840 0 1 {name=l336 sig_type=std_logic lab=vdd}
T {nmos switch turns off last} 2400 1885 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2660 1840 0 0 {name=Nphi1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2680 1810 0 1 {name=l337 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2640 1840 0 0 {name=l338 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2680 1870 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1840 0 1 {name=l340 sig_type=std_logic lab=vss}
T {nmos switch turns off last} 2620 1885 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2880 1840 0 0 {name=Nphi1_done_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2900 1810 0 1 {name=l341 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 1840 0 0 {name=l342 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2900 1870 0 1 {name=l343 sig_type=std_logic lab=phi1_done}
C {lab_pin.sym} 2900 1840 0 1 {name=l344 sig_type=std_logic lab=vdd}
T {light load} 2840 1885 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3100 1840 0 0 {name=Nphi1_done_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3120 1810 0 1 {name=l345 sig_type=std_logic lab=phi1_done}
C {lab_pin.sym} 3080 1840 0 0 {name=l346 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 3120 1870 0 1 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1840 0 1 {name=l348 sig_type=std_logic lab=vss}
T {light load} 3060 1885 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3320 1840 0 0 {name=Nphi2b_pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3340 1810 0 1 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 1840 0 0 {name=l350 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 3340 1870 0 1 {name=l351 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 3340 1840 0 1 {name=l352 sig_type=std_logic lab=vdd}
T {starts after phi1 is off} 3280 1885 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2440 2140 0 0 {name=Nphi2b_pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2460 2110 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 2140 0 0 {name=l354 sig_type=std_logic lab=phi1_done}
C {lab_pin.sym} 2460 2170 0 1 {name=l355 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2460 2140 0 1 {name=l356 sig_type=std_logic lab=vdd}
T {starts after phi1 is off} 2400 2185 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2660 2140 0 0 {name=Nphi2b_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2680 2110 0 1 {name=l357 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 2640 2140 0 0 {name=l358 sig_type=std_logic lab=phi1_done}
C {lab_pin.sym} 2680 2170 0 1 {name=l359 sig_type=std_logic lab=phi2_stack}
C {lab_pin.sym} 2680 2140 0 1 {name=l360 sig_type=std_logic lab=vss}
T {starts after phi1 is off} 2620 2185 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2880 2140 0 0 {name=Nphi2b_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2900 2110 0 1 {name=l361 sig_type=std_logic lab=phi2_stack}
C {lab_pin.sym} 2860 2140 0 0 {name=l362 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 2900 2170 0 1 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 2140 0 1 {name=l364 sig_type=std_logic lab=vss}
T {starts after phi1 is off} 2840 2185 0 0 0.15 0.15 {}
C {devices/pfet.sym} 3100 2140 0 0 {name=Nphi2_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3120 2110 0 1 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 2140 0 0 {name=l366 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 3120 2170 0 1 {name=l367 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3120 2140 0 1 {name=l368 sig_type=std_logic lab=vdd}
T {nmos switch turns off last} 3060 2185 0 0 0.15 0.15 {}
C {devices/nfet.sym} 3320 2140 0 0 {name=Nphi2_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3340 2110 0 1 {name=l369 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 3300 2140 0 0 {name=l370 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 3340 2170 0 1 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 2140 0 1 {name=l372 sig_type=std_logic lab=vss}
T {nmos switch turns off last} 3280 2185 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2440 2440 0 0 {name=Nphi2_done_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2460 2410 0 1 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 2440 0 0 {name=l374 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2460 2470 0 1 {name=l375 sig_type=std_logic lab=phi2_done}
C {lab_pin.sym} 2460 2440 0 1 {name=l376 sig_type=std_logic lab=vdd}
T {light load} 2400 2485 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2660 2440 0 0 {name=Nphi2_done_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2680 2410 0 1 {name=l377 sig_type=std_logic lab=phi2_done}
C {lab_pin.sym} 2640 2440 0 0 {name=l378 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2680 2470 0 1 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 2440 0 1 {name=l380 sig_type=std_logic lab=vss}
T {light load} 2620 2485 0 0 0.15 0.15 {}
T {INPUT RESET PULSE} 4800 780 0 0 0.4 0.4 {}
C {devices/pfet.sym} 4840 940 0 0 {name=Ntimer_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4860 910 0 1 {name=l381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 940 0 0 {name=l382 sig_type=std_logic lab=clk}
C {lab_pin.sym} 4860 970 0 1 {name=l383 sig_type=std_logic lab=timer_drive}
C {lab_pin.sym} 4860 940 0 1 {name=l384 sig_type=std_logic lab=vdd}
T {inverts clk} 4800 985 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5060 940 0 0 {name=Ntimer_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5080 910 0 1 {name=l385 sig_type=std_logic lab=timer_drive}
C {lab_pin.sym} 5040 940 0 0 {name=l386 sig_type=std_logic lab=clk}
C {lab_pin.sym} 5080 970 0 1 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5080 940 0 1 {name=l388 sig_type=std_logic lab=vss}
T {inverts clk} 5020 985 0 0 0.15 0.15 {}
C {res.sym} 5280 940 0 0 {name=Rtimer value=\{60k*res_scale\} m=1}
C {lab_pin.sym} 5280 910 0 1 {name=l389 sig_type=std_logic lab=timer_drive}
C {lab_pin.sym} 5280 970 0 1 {name=l390 sig_type=std_logic lab=timer}
T {RC of 1 ns} 5240 985 0 0 0.15 0.15 {}
C {capa.sym} 5500 940 0 0 {name=Ctimer value=\{10f*cap_scale\} m=1}
C {lab_pin.sym} 5500 910 0 1 {name=l391 sig_type=std_logic lab=timer}
C {lab_pin.sym} 5500 970 0 1 {name=l392 sig_type=std_logic lab=vss}
T {RC of 1 ns} 5460 985 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5720 940 0 0 {name=Nlate_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5740 910 0 1 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 940 0 0 {name=l394 sig_type=std_logic lab=timer}
C {lab_pin.sym} 5740 970 0 1 {name=l395 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 5740 940 0 1 {name=l396 sig_type=std_logic lab=vdd}
T {ends reset1} 5680 985 0 0 0.15 0.15 {}
C {devices/nfet.sym} 4840 1240 0 0 {name=Nlate_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4860 1210 0 1 {name=l397 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 4820 1240 0 0 {name=l398 sig_type=std_logic lab=timer}
C {lab_pin.sym} 4860 1270 0 1 {name=l399 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4860 1240 0 1 {name=l400 sig_type=std_logic lab=vss}
T {ends reset1} 4800 1285 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5060 1240 0 0 {name=Nreset1_pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5080 1210 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5040 1240 0 0 {name=l402 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 5080 1270 0 1 {name=l403 sig_type=std_logic lab=reset1_b}
C {lab_pin.sym} 5080 1240 0 1 {name=l404 sig_type=std_logic lab=vdd}
T {phi1 and not late} 5020 1285 0 0 0.15 0.15 {}
C {devices/pfet.sym} 5280 1240 0 0 {name=Nreset1_pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5300 1210 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5260 1240 0 0 {name=l406 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 5300 1270 0 1 {name=l407 sig_type=std_logic lab=reset1_b}
C {lab_pin.sym} 5300 1240 0 1 {name=l408 sig_type=std_logic lab=vdd}
T {phi1 and not late} 5240 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5500 1240 0 0 {name=Nreset1_na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5520 1210 0 1 {name=l409 sig_type=std_logic lab=reset1_b}
C {lab_pin.sym} 5480 1240 0 0 {name=l410 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 5520 1270 0 1 {name=l411 sig_type=std_logic lab=reset1_stack}
C {lab_pin.sym} 5520 1240 0 1 {name=l412 sig_type=std_logic lab=vss}
T {phi1 and not late} 5460 1285 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5720 1240 0 0 {name=Nreset1_nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5740 1210 0 1 {name=l413 sig_type=std_logic lab=reset1_stack}
C {lab_pin.sym} 5700 1240 0 0 {name=l414 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 5740 1270 0 1 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5740 1240 0 1 {name=l416 sig_type=std_logic lab=vss}
T {phi1 and not late} 5680 1285 0 0 0.15 0.15 {}
C {devices/pfet.sym} 4840 1540 0 0 {name=Nreset1_inv_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4860 1510 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 1540 0 0 {name=l418 sig_type=std_logic lab=reset1_b}
C {lab_pin.sym} 4860 1570 0 1 {name=l419 sig_type=std_logic lab=reset1}
C {lab_pin.sym} 4860 1540 0 1 {name=l420 sig_type=std_logic lab=vdd}
T {drives two switches} 4800 1585 0 0 0.15 0.15 {}
C {devices/nfet.sym} 5060 1540 0 0 {name=Nreset1_inv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5080 1510 0 1 {name=l421 sig_type=std_logic lab=reset1}
C {lab_pin.sym} 5040 1540 0 0 {name=l422 sig_type=std_logic lab=reset1_b}
C {lab_pin.sym} 5080 1570 0 1 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5080 1540 0 1 {name=l424 sig_type=std_logic lab=vss}
T {drives two switches} 5020 1585 0 0 0.15 0.15 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -640 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=az_en}
C {ipin.sym} -400 -460 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ib}
C {opin.sym} 6000 -340 0 0 {name=p7 lab=q}
C {iopin.sym} 6000 -280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 6000 -220 0 0 {name=p9 lab=vss}
