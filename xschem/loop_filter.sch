v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=pre}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=pre_sel[1:0]}
T {select decode} -100 -100 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=Ni1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: static select} -60 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 0 0 0 {name=Ni1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: static select} 240 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=Ni0p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2 fins: static select} 540 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 0 0 0 {name=Ni0n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2 fins: static select} 840 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=Nipp model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {4 fins: drives the ladder head} 1140 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 0 0 0 {name=Nipn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {4 fins: drives the ladder head} 1440 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 0 0 0 {name=N7ap model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {nand2 of pre and sel1} 1740 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 0 0 0 {name=N7bp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {nand2 of pre and sel1} 2040 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 0 0 0 {name=N7an model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l33 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l35 sig_type=std_logic lab=m7}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {4 fins: two in series} 2340 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 0 0 0 {name=N7bn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l37 sig_type=std_logic lab=m7}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {4 fins: two in series} 2640 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3000 0 0 0 {name=N5ap model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l41 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l42 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {nand3 of pre, not sel1, sel0} 2940 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 0 0 0 {name=N5bp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l45 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l46 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {nand3 of pre, not sel1, sel0} 3240 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3600 0 0 0 {name=N5cp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l49 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l50 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {nand3 of pre, not sel1, sel0} 3540 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3900 0 0 0 {name=N5an model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l53 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l54 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l55 sig_type=std_logic lab=m5a}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l56 sig_type=std_logic lab=vss}
T {6 fins: three in series} 3840 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4200 0 0 0 {name=N5bn model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l57 sig_type=std_logic lab=m5a}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l58 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l59 sig_type=std_logic lab=m5b}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l60 sig_type=std_logic lab=vss}
T {6 fins: three in series} 4140 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4500 0 0 0 {name=N5cn model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l61 sig_type=std_logic lab=m5b}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l62 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {6 fins: three in series} 4440 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4800 0 0 0 {name=N3ap model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l65 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l66 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {nand3 of pre, not sel1, not sel0} 4740 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5100 0 0 0 {name=N3bp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l69 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l70 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {nand3 of pre, not sel1, not sel0} 5040 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5400 0 0 0 {name=N3cp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=l73 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l74 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 5420 30 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {nand3 of pre, not sel1, not sel0} 5340 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5700 0 0 0 {name=N3an model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=l77 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l78 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 5720 30 0 1 {name=l79 sig_type=std_logic lab=m3a}
C {devices/lab_pin.sym} 5720 0 0 1 {name=l80 sig_type=std_logic lab=vss}
T {6 fins: three in series} 5640 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 6000 0 0 0 {name=N3bn model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 6020 -30 0 1 {name=l81 sig_type=std_logic lab=m3a}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l82 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} 6020 30 0 1 {name=l83 sig_type=std_logic lab=m3b}
C {devices/lab_pin.sym} 6020 0 0 1 {name=l84 sig_type=std_logic lab=vss}
T {6 fins: three in series} 5940 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 6300 0 0 0 {name=N3cn model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l85 sig_type=std_logic lab=m3b}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l86 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l88 sig_type=std_logic lab=vss}
T {6 fins: three in series} 6240 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 6600 0 0 0 {name=N7ip model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 6620 -30 0 1 {name=l89 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 6580 0 0 0 {name=l90 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} 6620 30 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6620 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {4 fins: drives a 96-fin switch gate} 6540 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 6900 0 0 0 {name=N7in model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 6920 -30 0 1 {name=l93 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 6880 0 0 0 {name=l94 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} 6920 30 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6920 0 0 1 {name=l96 sig_type=std_logic lab=vss}
T {4 fins: drives a 96-fin switch gate} 6840 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 7200 0 0 0 {name=N5ip model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 7220 -30 0 1 {name=l97 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l98 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 7220 30 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7220 0 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {4 fins: drives a 96-fin switch gate} 7140 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 7500 0 0 0 {name=N5in model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 7520 -30 0 1 {name=l101 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 7480 0 0 0 {name=l102 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 7520 30 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7520 0 0 1 {name=l104 sig_type=std_logic lab=vss}
T {4 fins: drives a 96-fin switch gate} 7440 42 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 7800 0 0 0 {name=N3ip model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 7820 -30 0 1 {name=l105 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 7780 0 0 0 {name=l106 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 7820 30 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7820 0 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {4 fins: drives a 96-fin switch gate} 7740 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 8100 0 0 0 {name=N3in model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 8120 -30 0 1 {name=l109 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 8080 0 0 0 {name=l110 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 8120 30 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8120 0 0 1 {name=l112 sig_type=std_logic lab=vss}
T {4 fins: drives a 96-fin switch gate} 8040 42 0 0 0.2 0.2 {}
T {ladder, on only while pre is high} -100 100 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 200 0 0 {name=Nhead model=pmos_rvt nfin=128}
C {devices/lab_pin.sym} 20 170 0 1 {name=l113 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 200 0 0 {name=l114 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {rvt for leakage; about 60 ohm, counted in the ladder} -60 242 0 0 0.2 0.2 {}
C {devices/res.sym} 300 200 0 0 {name=Rl3 value="\{192*rscale\}" m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l117 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 230 0 0 {name=l118 sig_type=std_logic lab=t70}
T {192: 0.3 of the ladder less the head switch} 240 242 0 0 0.2 0.2 {}
C {devices/res.sym} 600 200 0 0 {name=Rl2 value="\{170*rscale\}" m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l119 sig_type=std_logic lab=t70}
C {devices/lab_pin.sym} 600 230 0 0 {name=l120 sig_type=std_logic lab=t50}
T {170: 0.2 of the ladder, about 850 ohm} 540 242 0 0 0.2 0.2 {}
C {devices/res.sym} 900 200 0 0 {name=Rl1 value="\{170*rscale\}" m=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l121 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 900 230 0 0 {name=l122 sig_type=std_logic lab=t30}
T {170: 0.2 of the ladder, about 850 ohm} 840 242 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 200 0 0 {name=Rl0 value="\{192*rscale\}" m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l123 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l124 sig_type=std_logic lab=bot}
T {192: 0.3 of the ladder less the foot switch} 1140 242 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 200 0 0 {name=Nfoot model=nmos_rvt nfin=96}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l125 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l126 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {rvt for leakage; about 60 ohm, counted in the ladder} 1440 242 0 0 0.2 0.2 {}
T {tap switches onto the C1 node} -100 300 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N7sn model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 20 370 0 1 {name=l129 sig_type=std_logic lab=t70}
C {devices/lab_pin.sym} -20 400 0 0 {name=l130 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 20 430 0 1 {name=l131 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l132 sig_type=std_logic lab=vss}
T {96 fins: under 200 ohm with its pair} -60 442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 400 0 0 {name=N7sp model=pmos_lvt nfin=96}
C {devices/lab_pin.sym} 320 370 0 1 {name=l133 sig_type=std_logic lab=t70}
C {devices/lab_pin.sym} 280 400 0 0 {name=l134 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} 320 430 0 1 {name=l135 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 320 400 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {96 fins: conducts at 0.7 vdd} 240 442 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 400 0 0 {name=N5sn model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 620 370 0 1 {name=l137 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 580 400 0 0 {name=l138 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 620 430 0 1 {name=l139 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 620 400 0 1 {name=l140 sig_type=std_logic lab=vss}
T {96 fins: under 200 ohm with its pair} 540 442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 400 0 0 {name=N5sp model=pmos_lvt nfin=96}
C {devices/lab_pin.sym} 920 370 0 1 {name=l141 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 880 400 0 0 {name=l142 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 920 430 0 1 {name=l143 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 920 400 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {96 fins: under 200 ohm with its pair} 840 442 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 400 0 0 {name=N3sn model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l145 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l146 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l147 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l148 sig_type=std_logic lab=vss}
T {96 fins: conducts at 0.3 vdd} 1140 442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 400 0 0 {name=N3sp model=pmos_lvt nfin=96}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l149 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l150 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l151 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {96 fins: under 200 ohm with its pair} 1440 442 0 0 0.2 0.2 {}
T {filter} -100 500 0 0 0.3 0.3 {}
C {devices/res.sym} 0 600 0 0 {name=R1 value="\{15k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l153 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 630 0 0 {name=l154 sig_type=std_logic lab=c1}
T {15k: zero at 2.1 MHz with C1} -60 642 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 600 0 0 {name=C1 value="\{5p*cscale\}" m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l155 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l156 sig_type=std_logic lab=vss}
T {5 pF: C1/C2 = 40} 240 642 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 600 0 0 {name=C2 value="\{125f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l157 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 600 630 0 0 {name=l158 sig_type=std_logic lab=vss}
T {125 fF: ripple pole at 85 MHz} 540 642 0 0 0.2 0.2 {}
