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
T {filter} -400 -160 0 0 0.2 0.2 {}
C {devices/res.sym} -400 0 0 0 {name=R1 value="\{15k*rscale\}" m=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=c1}
T {15 k: zero at 2.1 MHz with C1} -380 10 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 0 0 0 {name=C1 value="\{5p*cscale\}" m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l3 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -200 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {5 pF: C1/C2 = 40} -180 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 0 0 0 {name=C2 value="\{125f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {125 fF: ripple pole} 20 10 0 0 0.2 0.2 {}
T {select decode} -400 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -400 300 0 0 {name=Npr1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 270 0 0 {name=l7 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} -420 300 0 0 {name=l8 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -380 330 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 300 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {2 fins: drives the rail drivers} -370 334 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -400 400 0 0 {name=Npr1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 370 0 0 {name=l11 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} -420 400 0 0 {name=l12 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -380 430 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 400 0 0 {name=l14 sig_type=std_logic lab=vss}
T {2 fins: drives the rail drivers} -370 434 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -250 300 0 0 {name=Npr2p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -230 270 0 0 {name=l15 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} -270 300 0 0 {name=l16 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} -230 330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -230 300 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {3/4 fins: slow edge, soft ladder turn-on} -220 334 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -250 400 0 0 {name=Npr2n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} -230 370 0 0 {name=l19 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} -270 400 0 0 {name=l20 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} -230 430 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -230 400 0 0 {name=l22 sig_type=std_logic lab=vss}
T {3/4 fins: slow edge, soft ladder turn-on} -220 434 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -100 300 0 0 {name=Npr3p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -80 270 0 0 {name=l23 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} -120 300 0 0 {name=l24 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} -80 330 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 300 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {3/4 fins: slow edge, soft ladder turn-on} -70 334 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -100 400 0 0 {name=Npr3n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} -80 370 0 0 {name=l27 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} -120 400 0 0 {name=l28 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} -80 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 400 0 0 {name=l30 sig_type=std_logic lab=vss}
T {3/4 fins: slow edge, soft ladder turn-on} -70 434 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 50 300 0 0 {name=Ns0p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 70 270 0 0 {name=l31 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 30 300 0 0 {name=l32 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} 70 330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 300 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {2 fins: static select} 80 334 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 50 400 0 0 {name=Ns0n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 70 370 0 0 {name=l35 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 30 400 0 0 {name=l36 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} 70 430 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 400 0 0 {name=l38 sig_type=std_logic lab=vss}
T {2 fins: static select} 80 434 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -400 550 0 0 {name=Nd3pa model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 520 0 0 {name=l39 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -420 550 0 0 {name=l40 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} -380 580 0 0 {name=l41 sig_type=std_logic lab=d3m}
C {devices/lab_pin.sym} -380 550 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {2 fins: select 00} -370 584 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -250 550 0 0 {name=Nd3pb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -230 520 0 0 {name=l43 sig_type=std_logic lab=d3m}
C {devices/lab_pin.sym} -270 550 0 0 {name=l44 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} -230 580 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -230 550 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {2 fins: select 00} -220 584 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -400 650 0 0 {name=Nd3na model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 620 0 0 {name=l47 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -420 650 0 0 {name=l48 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} -380 680 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 650 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2 fins: select 00} -370 684 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -250 650 0 0 {name=Nd3nb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -230 620 0 0 {name=l51 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -270 650 0 0 {name=l52 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} -230 680 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -230 650 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2 fins: select 00} -220 684 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -50 550 0 0 {name=Nd5pa model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -30 520 0 0 {name=l55 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} -70 550 0 0 {name=l56 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} -30 580 0 0 {name=l57 sig_type=std_logic lab=d5m}
C {devices/lab_pin.sym} -30 550 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {2 fins: select 01} -20 584 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 550 0 0 {name=Nd5pb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 120 520 0 0 {name=l59 sig_type=std_logic lab=d5m}
C {devices/lab_pin.sym} 80 550 0 0 {name=l60 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 120 580 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 550 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {2 fins: select 01} 130 584 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -50 650 0 0 {name=Nd5na model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -30 620 0 0 {name=l63 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} -70 650 0 0 {name=l64 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} -30 680 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -30 650 0 0 {name=l66 sig_type=std_logic lab=vss}
T {2 fins: select 01} -20 684 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 650 0 0 {name=Nd5nb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 120 620 0 0 {name=l67 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 80 650 0 0 {name=l68 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} 120 680 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 650 0 0 {name=l70 sig_type=std_logic lab=vss}
T {2 fins: select 01} 130 684 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -400 800 0 0 {name=Ng7bpa model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 770 0 0 {name=l71 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} -420 800 0 0 {name=l72 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -380 830 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 800 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {2 fins: tap 7 select, active low} -370 834 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -250 800 0 0 {name=Ng7bpb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -230 770 0 0 {name=l75 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} -270 800 0 0 {name=l76 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} -230 830 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -230 800 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {2 fins: tap 7 select, active low} -220 834 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -400 900 0 0 {name=Ng7bna model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 870 0 0 {name=l79 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} -420 900 0 0 {name=l80 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -380 930 0 0 {name=l81 sig_type=std_logic lab=g7bm}
C {devices/lab_pin.sym} -380 900 0 0 {name=l82 sig_type=std_logic lab=vss}
T {2 fins: tap 7 select, active low} -370 934 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -250 900 0 0 {name=Ng7bnb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -230 870 0 0 {name=l83 sig_type=std_logic lab=g7bm}
C {devices/lab_pin.sym} -270 900 0 0 {name=l84 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} -230 930 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -230 900 0 0 {name=l86 sig_type=std_logic lab=vss}
T {2 fins: tap 7 select, active low} -220 934 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -50 800 0 0 {name=Ng7p model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} -30 770 0 0 {name=l87 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} -70 800 0 0 {name=l88 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} -30 830 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -30 800 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {4/6 fins: 128-fin switch gates} -20 834 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -50 900 0 0 {name=Ng7n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} -30 870 0 0 {name=l91 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} -70 900 0 0 {name=l92 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} -30 930 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -30 900 0 0 {name=l94 sig_type=std_logic lab=vss}
T {4/6 fins: 128-fin switch gates} -20 934 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -400 1050 0 0 {name=Ng5bpa model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 1020 0 0 {name=l95 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} -420 1050 0 0 {name=l96 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -380 1080 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 1050 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {2 fins: tap 5 select, active low} -370 1084 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -250 1050 0 0 {name=Ng5bpb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -230 1020 0 0 {name=l99 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} -270 1050 0 0 {name=l100 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} -230 1080 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -230 1050 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {2 fins: tap 5 select, active low} -220 1084 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -400 1150 0 0 {name=Ng5bna model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 1120 0 0 {name=l103 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} -420 1150 0 0 {name=l104 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -380 1180 0 0 {name=l105 sig_type=std_logic lab=g5bm}
C {devices/lab_pin.sym} -380 1150 0 0 {name=l106 sig_type=std_logic lab=vss}
T {2 fins: tap 5 select, active low} -370 1184 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -250 1150 0 0 {name=Ng5bnb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -230 1120 0 0 {name=l107 sig_type=std_logic lab=g5bm}
C {devices/lab_pin.sym} -270 1150 0 0 {name=l108 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} -230 1180 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -230 1150 0 0 {name=l110 sig_type=std_logic lab=vss}
T {2 fins: tap 5 select, active low} -220 1184 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -50 1050 0 0 {name=Ng5p model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} -30 1020 0 0 {name=l111 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} -70 1050 0 0 {name=l112 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} -30 1080 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -30 1050 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {4/6 fins: 128-fin switch gates} -20 1084 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -50 1150 0 0 {name=Ng5n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} -30 1120 0 0 {name=l115 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} -70 1150 0 0 {name=l116 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} -30 1180 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -30 1150 0 0 {name=l118 sig_type=std_logic lab=vss}
T {4/6 fins: 128-fin switch gates} -20 1184 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -400 1300 0 0 {name=Ng3bpa model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 1270 0 0 {name=l119 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} -420 1300 0 0 {name=l120 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -380 1330 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 1300 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {2 fins: tap 3 select, active low} -370 1334 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -250 1300 0 0 {name=Ng3bpb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -230 1270 0 0 {name=l123 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} -270 1300 0 0 {name=l124 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -230 1330 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -230 1300 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {2 fins: tap 3 select, active low} -220 1334 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -400 1400 0 0 {name=Ng3bna model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 1370 0 0 {name=l127 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} -420 1400 0 0 {name=l128 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -380 1430 0 0 {name=l129 sig_type=std_logic lab=g3bm}
C {devices/lab_pin.sym} -380 1400 0 0 {name=l130 sig_type=std_logic lab=vss}
T {2 fins: tap 3 select, active low} -370 1434 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -250 1400 0 0 {name=Ng3bnb model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -230 1370 0 0 {name=l131 sig_type=std_logic lab=g3bm}
C {devices/lab_pin.sym} -270 1400 0 0 {name=l132 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -230 1430 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -230 1400 0 0 {name=l134 sig_type=std_logic lab=vss}
T {2 fins: tap 3 select, active low} -220 1434 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -50 1300 0 0 {name=Ng3p model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} -30 1270 0 0 {name=l135 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} -70 1300 0 0 {name=l136 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} -30 1330 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -30 1300 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {4/6 fins: 128-fin switch gates} -20 1334 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -50 1400 0 0 {name=Ng3n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} -30 1370 0 0 {name=l139 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} -70 1400 0 0 {name=l140 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} -30 1430 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -30 1400 0 0 {name=l142 sig_type=std_logic lab=vss}
T {4/6 fins: 128-fin switch gates} -20 1434 0 0 0.2 0.2 {}
T {ladder, on only while pre is high} 400 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=Nh1 model=pmos_lvt nfin=480}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l143 sig_type=std_logic lab=hx}
C {devices/lab_pin.sym} 380 0 0 0 {name=l144 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {480 fins: head, 15 ohm} 430 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 150 0 0 {name=Nh2 model=pmos_lvt nfin=480}
C {devices/lab_pin.sym} 420 120 0 0 {name=l147 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 380 150 0 0 {name=l148 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} 420 180 0 0 {name=l149 sig_type=std_logic lab=hx}
C {devices/lab_pin.sym} 420 150 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {480 fins: head, 15 ohm} 430 184 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 75 0 0 {name=Nhc model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 620 45 0 0 {name=l151 sig_type=std_logic lab=hx}
C {devices/lab_pin.sym} 580 75 0 0 {name=l152 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} 620 105 0 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 75 0 0 {name=l154 sig_type=std_logic lab=vss}
T {grounds hx when off, so Nh2 is reverse biased} 630 109 0 0 0.2 0.2 {}
C {devices/res.sym} 400 300 0 0 {name=Rl3 value="\{240*rscale\}" m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l155 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 400 330 0 0 {name=l156 sig_type=std_logic lab=t70}
T {0.3 vdd with the head} 420 310 0 0 0.2 0.2 {}
C {devices/res.sym} 400 450 0 0 {name=Rl2 value="\{180*rscale\}" m=1}
C {devices/lab_pin.sym} 400 420 0 0 {name=l157 sig_type=std_logic lab=t70}
C {devices/lab_pin.sym} 400 480 0 0 {name=l158 sig_type=std_logic lab=t50}
T {0.2 vdd} 420 460 0 0 0.2 0.2 {}
C {devices/res.sym} 400 600 0 0 {name=Rl1 value="\{180*rscale\}" m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l159 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 400 630 0 0 {name=l160 sig_type=std_logic lab=t30}
T {0.2 vdd} 420 610 0 0 0.2 0.2 {}
C {devices/res.sym} 400 750 0 0 {name=Rl0 value="\{240*rscale\}" m=1}
C {devices/lab_pin.sym} 400 720 0 0 {name=l161 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 400 780 0 0 {name=l162 sig_type=std_logic lab=bot}
T {0.3 vdd with the foot} 420 760 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 900 0 0 {name=Nf2 model=nmos_lvt nfin=352}
C {devices/lab_pin.sym} 420 870 0 0 {name=l163 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 380 900 0 0 {name=l164 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 420 930 0 0 {name=l165 sig_type=std_logic lab=fy}
C {devices/lab_pin.sym} 420 900 0 0 {name=l166 sig_type=std_logic lab=vss}
T {352 fins: foot, 15 ohm} 430 934 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 1050 0 0 {name=Nf1 model=nmos_lvt nfin=352}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l167 sig_type=std_logic lab=fy}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l168 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l170 sig_type=std_logic lab=vss}
T {352 fins: foot, 15 ohm} 430 1084 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 975 0 0 {name=Nfc model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 620 945 0 0 {name=l171 sig_type=std_logic lab=fy}
C {devices/lab_pin.sym} 580 975 0 0 {name=l172 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 620 1005 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 975 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {lifts fy when off, so Nf2 is reverse biased} 630 1009 0 0 0.2 0.2 {}
T {tap switches onto C1, bypass across R} 900 -160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N7sn model=nmos_lvt nfin=128}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l175 sig_type=std_logic lab=t70}
C {devices/lab_pin.sym} 880 0 0 0 {name=l176 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 920 30 0 0 {name=l177 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l178 sig_type=std_logic lab=vss}
T {128 fins: C1 within 1 mV in 20 ns at ss} 930 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 150 0 0 {name=N7sp model=pmos_lvt nfin=128}
C {devices/lab_pin.sym} 920 120 0 0 {name=l179 sig_type=std_logic lab=t70}
C {devices/lab_pin.sym} 880 150 0 0 {name=l180 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} 920 180 0 0 {name=l181 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 920 150 0 0 {name=l182 sig_type=std_logic lab=vdd}
T {128 fins: C1 within 1 mV in 20 ns at ss} 930 184 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N5sn model=nmos_lvt nfin=128}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l183 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l184 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l185 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l186 sig_type=std_logic lab=vss}
T {128 fins: C1 within 1 mV in 20 ns at ss} 1230 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 150 0 0 {name=N5sp model=pmos_lvt nfin=128}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l187 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l188 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l189 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {128 fins: C1 within 1 mV in 20 ns at ss} 1230 184 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 0 0 0 {name=N3sn model=nmos_lvt nfin=128}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l191 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l192 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l193 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l194 sig_type=std_logic lab=vss}
T {128 fins: C1 within 1 mV in 20 ns at ss} 1530 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 150 0 0 {name=N3sp model=pmos_lvt nfin=128}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l195 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l196 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l197 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {128 fins: C1 within 1 mV in 20 ns at ss} 1530 184 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=Nbn model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l199 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l200 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l201 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l202 sig_type=std_logic lab=vss}
T {16 fins: C2 follows C1} 1830 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 150 0 0 {name=Nbp model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l203 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l204 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l205 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {16 fins: C2 follows C1} 1830 184 0 0 0.2 0.2 {}
