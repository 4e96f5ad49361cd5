v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=en}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=up}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=dnb}
T {matched input stages} -400 -160 0 0 0.2 0.2 {}
C {kit/INVx1_ASAP7_75t_R.sym} -400 0 0 0 {name=xref1}
C {devices/lab_pin.sym} -400 40 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 -40 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 0 0 0 {name=l3 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -320 0 0 0 {name=l4 sig_type=std_logic lab=refb}
T {x1: light load on the ref and fb drivers} -460 44 0 0 0.2 0.2 {}
C {kit/INVx2_ASAP7_75t_R.sym} -200 0 0 0 {name=xref2}
C {devices/lab_pin.sym} -200 40 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 -40 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 0 0 0 {name=l7 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} -120 0 0 0 {name=l8 sig_type=std_logic lab=refc}
T {x2: sharp clock edge into the flop} -260 44 0 0 0.2 0.2 {}
C {kit/INVx1_ASAP7_75t_R.sym} -400 400 0 0 {name=xfb1}
C {devices/lab_pin.sym} -400 440 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 360 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 400 0 0 {name=l11 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -320 400 0 0 {name=l12 sig_type=std_logic lab=fbb}
T {x1: light load on the ref and fb drivers} -460 444 0 0 0.2 0.2 {}
C {kit/INVx2_ASAP7_75t_R.sym} -200 400 0 0 {name=xfb2}
C {devices/lab_pin.sym} -200 440 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 360 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 400 0 0 {name=l15 sig_type=std_logic lab=fbb}
C {devices/lab_pin.sym} -120 400 0 0 {name=l16 sig_type=std_logic lab=fbc}
T {x2: sharp clock edge into the flop} -260 444 0 0 0.2 0.2 {}
C {kit/DFFASRHQNx1_ASAP7_75t_R.sym} 0 0 0 0 {name=xffu}
C {devices/lab_pin.sym} 0 100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l19 sig_type=std_logic lab=refc}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 20 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 60 0 0 {name=l22 sig_type=std_logic lab=clr_n}
C {devices/lab_pin.sym} 80 0 0 0 {name=l23 sig_type=std_logic lab=qu}
T {kit flop: D low, cleared through its fast SETN} -60 104 0 0 0.2 0.2 {}
C {kit/DFFASRHQNx1_ASAP7_75t_R.sym} 0 400 0 0 {name=xffd}
C {devices/lab_pin.sym} 0 500 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 300 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 340 0 0 {name=l26 sig_type=std_logic lab=fbc}
C {devices/lab_pin.sym} -80 380 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 420 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 460 0 0 {name=l29 sig_type=std_logic lab=clr_n}
C {devices/lab_pin.sym} 80 400 0 0 {name=l30 sig_type=std_logic lab=qd}
T {kit flop: D low, cleared through its fast SETN} -60 504 0 0 0.2 0.2 {}
T {clear: both high or en low} -400 800 0 0 0.2 0.2 {}
C {kit/INVx1_ASAP7_75t_R.sym} -400 1200 0 0 {name=xenb}
C {devices/lab_pin.sym} -400 1240 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 1160 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 1200 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -320 1200 0 0 {name=l34 sig_type=std_logic lab=enb}
T {x1: static enable} -460 1244 0 0 0.2 0.2 {}
C {kit/AOI21x1_ASAP7_75t_R.sym} -200 900 0 0 {name=xclr1}
C {devices/lab_pin.sym} -200 980 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 820 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 860 0 0 {name=l37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -280 900 0 0 {name=l38 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} -280 940 0 0 {name=l39 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} -120 900 0 0 {name=l40 sig_type=std_logic lab=clr_a}
T {x1: one stage detects both high} -260 984 0 0 0.2 0.2 {}
C {kit/AOI21x1_ASAP7_75t_R.sym} -200 1200 0 0 {name=xclr2}
C {devices/lab_pin.sym} -200 1280 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 1120 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 1160 0 0 {name=l43 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -280 1200 0 0 {name=l44 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} -280 1240 0 0 {name=l45 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} -120 1200 0 0 {name=l46 sig_type=std_logic lab=clr_a}
T {inputs swapped: equal load on qu and qd} -260 1284 0 0 0.2 0.2 {}
C {kit/HB1xp67_ASAP7_75t_R.sym} 0 900 0 0 {name=xclrd}
C {devices/lab_pin.sym} 0 940 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 860 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 900 0 0 {name=l49 sig_type=std_logic lab=clr_a}
C {devices/lab_pin.sym} 80 900 0 0 {name=l50 sig_type=std_logic lab=clr_n}
T {delay cell: sets the pulse, few exposed nets} -60 944 0 0 0.2 0.2 {}
C {kit/BUFx2_ASAP7_75t_R.sym} 200 900 0 0 {name=xclre}
C {devices/lab_pin.sym} 200 940 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 860 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 900 0 0 {name=l53 sig_type=std_logic lab=clr_n}
C {devices/lab_pin.sym} 280 900 0 0 {name=l54 sig_type=std_logic lab=clr_d}
T {ends up and dn before either flop clears} 140 944 0 0 0.2 0.2 {}
T {output splitters: a nand ends both pulses on one edge; inverter and pass-gate paths aligned by a weak latch; each output's driver sized to its load in the pump, so the four edges cross together} 300 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 140 0 0 {name=Nquppa model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 110 0 0 {name=l55 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} -20 140 0 0 {name=l56 sig_type=std_logic lab=clr_d}
C {devices/lab_pin.sym} 20 170 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 140 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {rises on clr_d for both outputs at once} 30 174 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 150 140 0 0 {name=Nquppb model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 170 110 0 0 {name=l59 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 130 140 0 0 {name=l60 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 170 170 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 140 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {rises on clr_d for both outputs at once} 180 174 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 240 0 0 {name=Nqupna model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 210 0 0 {name=l63 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} -20 240 0 0 {name=l64 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 20 270 0 0 {name=l65 sig_type=std_logic lab=qubm}
C {devices/lab_pin.sym} 20 240 0 0 {name=l66 sig_type=std_logic lab=vss}
T {rises on clr_d for both outputs at once} 30 274 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 150 240 0 0 {name=Nqupnb model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 170 210 0 0 {name=l67 sig_type=std_logic lab=qubm}
C {devices/lab_pin.sym} 130 240 0 0 {name=l68 sig_type=std_logic lab=clr_d}
C {devices/lab_pin.sym} 170 270 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 240 0 0 {name=l70 sig_type=std_logic lab=vss}
T {rises on clr_d for both outputs at once} 180 274 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 -60 0 0 {name=Niupp model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l71 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l72 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {4 fins: au rises with bu's fall} 330 -26 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 40 0 0 {name=Niupn model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 320 10 0 0 {name=l75 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 280 40 0 0 {name=l76 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 320 70 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 40 0 0 {name=l78 sig_type=std_logic lab=vss}
T {same delay as the pass gate} 330 74 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 -60 0 0 {name=Ntupn model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l79 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l81 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l82 sig_type=std_logic lab=vss}
T {pass gate, always on} 530 -26 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 40 0 0 {name=Ntupp model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 520 10 0 0 {name=l83 sig_type=std_logic lab=qub}
C {devices/lab_pin.sym} 480 40 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 70 0 0 {name=l85 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 520 40 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {pass gate, always on} 530 74 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 -60 0 0 {name=Nlup1p model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l87 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l88 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {1 fin: weak latch aligns the pair} 730 -26 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 40 0 0 {name=Nlup1n model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 720 10 0 0 {name=l91 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 680 40 0 0 {name=l92 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 720 70 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 40 0 0 {name=l94 sig_type=std_logic lab=vss}
T {1 fin: weak latch aligns the pair} 730 74 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 -60 0 0 {name=Nlup2p model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l95 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l96 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {1 fin: weak latch aligns the pair} 930 -26 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 40 0 0 {name=Nlup2n model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 920 10 0 0 {name=l99 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 880 40 0 0 {name=l100 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 920 70 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 40 0 0 {name=l102 sig_type=std_logic lab=vss}
T {1 fin: weak latch aligns the pair} 930 74 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 -60 0 0 {name=Noupp model=pmos_rvt nfin=7}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l103 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l104 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {12 fins: 39 in the pump, fanout of dnb's} 1130 -26 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 40 0 0 {name=Noupn model=nmos_rvt nfin=5}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l107 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l108 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l110 sig_type=std_logic lab=vss}
T {12 fins: 39 in the pump, fanout of dnb's} 1130 74 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1300 -60 0 0 {name=Noupbp model=pmos_rvt nfin=6}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l111 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l112 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {10 fins: 32 in the pump} 1330 -26 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 40 0 0 {name=Noupbn model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1320 10 0 0 {name=l115 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1280 40 0 0 {name=l116 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l118 sig_type=std_logic lab=vss}
T {10 fins: 32 in the pump} 1330 74 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 540 0 0 {name=Nqdnpa model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 510 0 0 {name=l119 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} -20 540 0 0 {name=l120 sig_type=std_logic lab=clr_d}
C {devices/lab_pin.sym} 20 570 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 540 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {rises on clr_d for both outputs at once} 30 574 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 150 540 0 0 {name=Nqdnpb model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 170 510 0 0 {name=l123 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 130 540 0 0 {name=l124 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 170 570 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 540 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {rises on clr_d for both outputs at once} 180 574 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 640 0 0 {name=Nqdnna model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 20 610 0 0 {name=l127 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} -20 640 0 0 {name=l128 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 20 670 0 0 {name=l129 sig_type=std_logic lab=qdbm}
C {devices/lab_pin.sym} 20 640 0 0 {name=l130 sig_type=std_logic lab=vss}
T {rises on clr_d for both outputs at once} 30 674 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 150 640 0 0 {name=Nqdnnb model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 170 610 0 0 {name=l131 sig_type=std_logic lab=qdbm}
C {devices/lab_pin.sym} 130 640 0 0 {name=l132 sig_type=std_logic lab=clr_d}
C {devices/lab_pin.sym} 170 670 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 640 0 0 {name=l134 sig_type=std_logic lab=vss}
T {rises on clr_d for both outputs at once} 180 674 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 340 0 0 {name=Nidnp model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 320 310 0 0 {name=l135 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 280 340 0 0 {name=l136 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 320 370 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 340 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {4 fins: ad rises with bd's fall} 330 374 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 440 0 0 {name=Nidnn model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 320 410 0 0 {name=l139 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 280 440 0 0 {name=l140 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 320 470 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 440 0 0 {name=l142 sig_type=std_logic lab=vss}
T {same delay as the pass gate} 330 474 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 340 0 0 {name=Ntdnn model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 520 310 0 0 {name=l143 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 480 340 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 370 0 0 {name=l145 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 520 340 0 0 {name=l146 sig_type=std_logic lab=vss}
T {pass gate, always on} 530 374 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 440 0 0 {name=Ntdnp model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 520 410 0 0 {name=l147 sig_type=std_logic lab=qdb}
C {devices/lab_pin.sym} 480 440 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 470 0 0 {name=l149 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 520 440 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {pass gate, always on} 530 474 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 340 0 0 {name=Nldn1p model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 720 310 0 0 {name=l151 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 680 340 0 0 {name=l152 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 720 370 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 340 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {1 fin: weak latch aligns the pair} 730 374 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 440 0 0 {name=Nldn1n model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 720 410 0 0 {name=l155 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 680 440 0 0 {name=l156 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 720 470 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 440 0 0 {name=l158 sig_type=std_logic lab=vss}
T {1 fin: weak latch aligns the pair} 730 474 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 340 0 0 {name=Nldn2p model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 920 310 0 0 {name=l159 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 880 340 0 0 {name=l160 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 920 370 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 340 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {1 fin: weak latch aligns the pair} 930 374 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 440 0 0 {name=Nldn2n model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 920 410 0 0 {name=l163 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 880 440 0 0 {name=l164 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 920 470 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 440 0 0 {name=l166 sig_type=std_logic lab=vss}
T {1 fin: weak latch aligns the pair} 930 474 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 340 0 0 {name=Nodnp model=pmos_rvt nfin=5}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l167 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l168 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {9 fins: 24 in the pump} 1130 374 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 440 0 0 {name=Nodnn model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 1120 410 0 0 {name=l171 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l172 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 440 0 0 {name=l174 sig_type=std_logic lab=vss}
T {4 n fins: dn's pulse ends with up's} 1130 474 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1300 340 0 0 {name=Nodnbp model=pmos_rvt nfin=9}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l175 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l176 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {15 fins: 52 in the pump} 1330 374 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 440 0 0 {name=Nodnbn model=nmos_rvt nfin=6}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l179 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l180 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l182 sig_type=std_logic lab=vss}
T {15 fins: 52 in the pump} 1330 474 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 700 0 0 {name=Nlaup model=pmos_rvt nfin=3}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l184 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {load: au as ad, 17 fins} 1040 742 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 700 0 0 {name=Nlaun model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l188 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l190 sig_type=std_logic lab=vss}
T {load: au as ad, 17 fins} 1340 742 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 700 0 0 {name=Nlbdp model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l192 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {load: bd as ad, 17 fins} 1640 742 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 700 0 0 {name=Nlbdn model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l196 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l198 sig_type=std_logic lab=vss}
T {load: bd as ad, 17 fins} 1940 742 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2300 700 0 0 {name=Nlbup model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l292 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 2320 730 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l294 sig_type=std_logic lab=vdd}
T {load: bu as bd, 17 fins} 2240 742 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 700 0 0 {name=Nlbun model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 2620 670 0 0 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l296 sig_type=std_logic lab=bu}
C {devices/lab_pin.sym} 2620 730 0 0 {name=l297 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l298 sig_type=std_logic lab=vss}
T {load: bu as bd, 17 fins} 2540 742 0 0 0.2 0.2 {}
