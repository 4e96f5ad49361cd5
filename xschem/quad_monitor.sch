v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=clk}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=clkq}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=i_mon}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=sel[2:0]}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=code[5:0]}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=strobe}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=out}
T {sel[2:0]  input A  input B  reading} -400 460 0 0 0.25 0.25 {}
T {000  clk   clkq  XOR(clk, clkq), quadrature} -400 490 0 0 0.25 0.25 {}
T {001  clkq  clkq  zero} -400 515 0 0 0.25 0.25 {}
T {010  clk   clkb  XOR(clk, clkb), full scale} -400 540 0 0 0.25 0.25 {}
T {011  clkq  clkb  XOR(clkq, clkb), quadrature} -400 565 0 0 0.25 0.25 {}
T {100  clk   clk   XOR(clk, clk), zero} -400 590 0 0 0.25 0.25 {}
T {101  clkq  clk   XOR(clkq, clk), spare} -400 615 0 0 0.25 0.25 {}
T {110  clk   0     clk duty} -400 640 0 0 0.25 0.25 {}
T {111  clkq  0     clkq duty} -400 665 0 0 0.25 0.25 {}
T {yg is XNOR(A, B), buffered to y; out is 1 when the filtered XOR mean is above (96 + code)/256 x vdd; out is 1 while en is low} -400 700 0 0 0.25 0.25 {}
T {matched complements} 0 -120 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 100 0 0 {name=Nic model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {12 fins: fast clkb under the 4-fin tb1, the difference's offset within 0.2 deg} 70 90 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 0 0 0 0 {name=Nicp model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {12 fins: twin of Nic} 70 -10 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 300 0 0 {name=Niq model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=clkqb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=clkq}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {12 fins: twin of Nic, equal load on clkq} 70 290 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 0 200 0 0 {name=Niqp model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=clkqb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=clkq}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {12 fins: twin of Nicp} 70 190 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 0 450 0 0 {name=Ns0p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 420 0 1 {name=l17 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} -20 450 0 0 {name=l18 sig_type=std_logic lab=sel[0]}
C {devices/lab_pin.sym} 20 480 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {4 fins: holds s0b against the 4-fin enables' gate kicks} 70 440 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 550 0 0 {name=Ns0n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 520 0 1 {name=l21 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} -20 550 0 0 {name=l22 sig_type=std_logic lab=sel[0]}
C {devices/lab_pin.sym} 20 580 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l24 sig_type=std_logic lab=vss}
T {4 fins: as the pull-up} 70 540 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 0 670 0 0 {name=Ns1p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 640 0 1 {name=l25 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} -20 670 0 0 {name=l26 sig_type=std_logic lab=sel[1]}
C {devices/lab_pin.sym} 20 700 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {4 fins: holds s1b against the 4-fin enables' gate kicks} 70 660 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 770 0 0 {name=Ns1n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 740 0 1 {name=l29 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} -20 770 0 0 {name=l30 sig_type=std_logic lab=sel[1]}
C {devices/lab_pin.sym} 20 800 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 770 0 1 {name=l32 sig_type=std_logic lab=vss}
T {4 fins: as the pull-up} 70 760 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 0 890 0 0 {name=Ns2p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 860 0 1 {name=l33 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} -20 890 0 0 {name=l34 sig_type=std_logic lab=sel[2]}
C {devices/lab_pin.sym} 20 920 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 890 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {4 fins: holds s2b against the 4-fin enables' gate kicks} 70 880 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 990 0 0 {name=Ns2n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 960 0 1 {name=l37 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} -20 990 0 0 {name=l38 sig_type=std_logic lab=sel[2]}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 990 0 1 {name=l40 sig_type=std_logic lab=vss}
T {4 fins: as the pull-up} 70 980 0 0 0.16 0.16 {}
T {input A mux} 500 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 500 0 0 0 {name=Nta0pd model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l41 sig_type=std_logic lab=ta0p}
C {devices/lab_pin.sym} 480 0 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 570 -10 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 500 100 0 0 {name=Nta0pe model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 520 70 0 1 {name=l45 sig_type=std_logic lab=am0}
C {devices/lab_pin.sym} 480 100 0 0 {name=l46 sig_type=std_logic lab=sel[0]}
C {devices/lab_pin.sym} 520 130 0 1 {name=l47 sig_type=std_logic lab=ta0p}
C {devices/lab_pin.sym} 520 100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {4 fins: series enable} 570 90 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 200 0 0 {name=Nta0ne model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 520 170 0 1 {name=l49 sig_type=std_logic lab=am0}
C {devices/lab_pin.sym} 480 200 0 0 {name=l50 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 520 230 0 1 {name=l51 sig_type=std_logic lab=ta0n}
C {devices/lab_pin.sym} 520 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {4 fins: series enable} 570 190 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 300 0 0 {name=Nta0nd model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 520 270 0 1 {name=l53 sig_type=std_logic lab=ta0n}
C {devices/lab_pin.sym} 480 300 0 0 {name=l54 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 570 290 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 500 450 0 0 {name=Nta1pd model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 520 420 0 1 {name=l57 sig_type=std_logic lab=ta1p}
C {devices/lab_pin.sym} 480 450 0 0 {name=l58 sig_type=std_logic lab=clkq}
C {devices/lab_pin.sym} 520 480 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 450 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 570 440 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 500 550 0 0 {name=Nta1pe model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 520 520 0 1 {name=l61 sig_type=std_logic lab=am0}
C {devices/lab_pin.sym} 480 550 0 0 {name=l62 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 520 580 0 1 {name=l63 sig_type=std_logic lab=ta1p}
C {devices/lab_pin.sym} 520 550 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {4 fins: series enable} 570 540 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 650 0 0 {name=Nta1ne model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 520 620 0 1 {name=l65 sig_type=std_logic lab=am0}
C {devices/lab_pin.sym} 480 650 0 0 {name=l66 sig_type=std_logic lab=sel[0]}
C {devices/lab_pin.sym} 520 680 0 1 {name=l67 sig_type=std_logic lab=ta1n}
C {devices/lab_pin.sym} 520 650 0 1 {name=l68 sig_type=std_logic lab=vss}
T {4 fins: series enable} 570 640 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 750 0 0 {name=Nta1nd model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 520 720 0 1 {name=l69 sig_type=std_logic lab=ta1n}
C {devices/lab_pin.sym} 480 750 0 0 {name=l70 sig_type=std_logic lab=clkq}
C {devices/lab_pin.sym} 520 780 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 750 0 1 {name=l72 sig_type=std_logic lab=vss}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 570 740 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 500 900 0 0 {name=Nta2pd model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 520 870 0 1 {name=l73 sig_type=std_logic lab=ta2p}
C {devices/lab_pin.sym} 480 900 0 0 {name=l74 sig_type=std_logic lab=am0}
C {devices/lab_pin.sym} 520 930 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {3 fins: fast edges at the xnor, whose delays follow the other input's tail} 570 890 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 500 1000 0 0 {name=Nta2pe model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 520 970 0 1 {name=l77 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l79 sig_type=std_logic lab=ta2p}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {3 fins: series enable} 570 990 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 1100 0 0 {name=Nta2ne model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l81 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l83 sig_type=std_logic lab=ta2n}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {3 fins: series enable} 570 1090 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 1200 0 0 {name=Nta2nd model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l85 sig_type=std_logic lab=ta2n}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l86 sig_type=std_logic lab=am0}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {3 fins: fast edges at the xnor, whose delays follow the other input's tail} 570 1190 0 0 0.16 0.16 {}
T {input B, first level} 1000 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1000 0 0 0 {name=Ntb0pd model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l89 sig_type=std_logic lab=tb0p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l90 sig_type=std_logic lab=clkq}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 1070 -10 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1000 100 0 0 {name=Ntb0pe model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l93 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l94 sig_type=std_logic lab=sel[1]}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l95 sig_type=std_logic lab=tb0p}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {4 fins: series enable} 1070 90 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1000 200 0 0 {name=Ntb0ne model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l97 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l98 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l99 sig_type=std_logic lab=tb0n}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {4 fins: series enable} 1070 190 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1000 300 0 0 {name=Ntb0nd model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l101 sig_type=std_logic lab=tb0n}
C {devices/lab_pin.sym} 980 300 0 0 {name=l102 sig_type=std_logic lab=clkq}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l104 sig_type=std_logic lab=vss}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 1070 290 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1000 450 0 0 {name=Ntb1pd model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l105 sig_type=std_logic lab=tb1p}
C {devices/lab_pin.sym} 980 450 0 0 {name=l106 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 1070 440 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1000 550 0 0 {name=Ntb1pe model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l109 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 980 550 0 0 {name=l110 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l111 sig_type=std_logic lab=tb1p}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {4 fins: series enable} 1070 540 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1000 650 0 0 {name=Ntb1ne model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l113 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 980 650 0 0 {name=l114 sig_type=std_logic lab=sel[1]}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l115 sig_type=std_logic lab=tb1n}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l116 sig_type=std_logic lab=vss}
T {4 fins: series enable} 1070 640 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1000 750 0 0 {name=Ntb1nd model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l117 sig_type=std_logic lab=tb1n}
C {devices/lab_pin.sym} 980 750 0 0 {name=l118 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l120 sig_type=std_logic lab=vss}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 1070 740 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1000 900 0 0 {name=Ntb2pd model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l121 sig_type=std_logic lab=tb2p}
C {devices/lab_pin.sym} 980 900 0 0 {name=l122 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 1070 890 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1000 1000 0 0 {name=Ntb2pe model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l125 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l126 sig_type=std_logic lab=sel[1]}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l127 sig_type=std_logic lab=tb2p}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {4 fins: series enable} 1070 990 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1000 1100 0 0 {name=Ntb2ne model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l129 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l130 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l131 sig_type=std_logic lab=tb2n}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l132 sig_type=std_logic lab=vss}
T {4 fins: series enable} 1070 1090 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1000 1200 0 0 {name=Ntb2nd model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l133 sig_type=std_logic lab=tb2n}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l134 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {4 fins: half the 1-fin mismatch; sel moves clk's delay by under 0.01 ps} 1070 1190 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1000 1350 0 0 {name=Ntb2pu model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1320 0 1 {name=l137 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l138 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1020 1380 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1350 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {1 fin: holds b2 high when sel[1] is high} 1070 1340 0 0 0.16 0.16 {}
T {input B, second level} 1500 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1500 0 0 0 {name=Ntc0pd model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l141 sig_type=std_logic lab=tc0p}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l142 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {3 fins: matches the A side's second level} 1570 -10 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1500 100 0 0 {name=Ntc0pe model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l145 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l146 sig_type=std_logic lab=sel[2]}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l147 sig_type=std_logic lab=tc0p}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {3 fins: series enable} 1570 90 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1500 200 0 0 {name=Ntc0ne model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l149 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l150 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l151 sig_type=std_logic lab=tc0n}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l152 sig_type=std_logic lab=vss}
T {3 fins: series enable} 1570 190 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1500 300 0 0 {name=Ntc0nd model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l153 sig_type=std_logic lab=tc0n}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l154 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l156 sig_type=std_logic lab=vss}
T {3 fins: matches the A side's second level} 1570 290 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1500 450 0 0 {name=Ntc1pd model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l157 sig_type=std_logic lab=tc1p}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l158 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {3 fins: matches the A side's second level} 1570 440 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1500 550 0 0 {name=Ntc1pe model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l161 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l162 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l163 sig_type=std_logic lab=tc1p}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {3 fins: series enable} 1570 540 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1500 650 0 0 {name=Ntc1ne model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l165 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l166 sig_type=std_logic lab=sel[2]}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l167 sig_type=std_logic lab=tc1n}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l168 sig_type=std_logic lab=vss}
T {3 fins: series enable} 1570 640 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1500 750 0 0 {name=Ntc1nd model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l169 sig_type=std_logic lab=tc1n}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l170 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l172 sig_type=std_logic lab=vss}
T {3 fins: matches the A side's second level} 1570 740 0 0 0.16 0.16 {}
T {xnor of am and bm} 2000 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=Nxdp1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l173 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l174 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {1 fin: nand pull-up} 2070 -10 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 2000 100 0 0 {name=Nxdp2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l177 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l178 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {1 fin: nand pull-up} 2070 90 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 2000 200 0 0 {name=Nxdn1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l181 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l182 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l183 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l184 sig_type=std_logic lab=vss}
T {2 fins: nand stack} 2070 190 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 2000 300 0 0 {name=Nxdn2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l185 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l186 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l188 sig_type=std_logic lab=vss}
T {2 fins: nand stack} 2070 290 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 2000 450 0 0 {name=Nxp1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l189 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l190 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {2 fins: oai stack} 2070 440 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 2000 550 0 0 {name=Nxp2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l193 sig_type=std_logic lab=yg}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l194 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l195 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {2 fins: oai stack} 2070 540 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 2000 650 0 0 {name=Nxp3 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2020 620 0 1 {name=l197 sig_type=std_logic lab=yg}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l198 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2020 680 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 650 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {1 fin: oai single pull-up} 2070 640 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 2000 750 0 0 {name=Nxn1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l201 sig_type=std_logic lab=yg}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l202 sig_type=std_logic lab=am}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l203 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l204 sig_type=std_logic lab=vss}
T {2 fins: oai pull-down} 2070 740 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 2000 850 0 0 {name=Nxn2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l205 sig_type=std_logic lab=yg}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l206 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l207 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l208 sig_type=std_logic lab=vss}
T {2 fins: oai pull-down} 2070 840 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 2000 950 0 0 {name=Nxn3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2020 920 0 1 {name=l209 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1980 950 0 0 {name=l210 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2020 980 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 950 0 1 {name=l212 sig_type=std_logic lab=vss}
T {2 fins: oai stack} 2070 940 0 0 0.16 0.16 {}
T {three-section low-pass} 2500 -120 0 0 0.3 0.3 {}
C {devices/res.sym} 2500 0 0 0 {name=R1 value="\{20k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l213 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l214 sig_type=std_logic lab=f1}
T {5 times the gate's output resistance: the mean follows the duty, not the drive} 2520 -10 0 0 0.16 0.16 {}
C {devices/capa.sym} 2500 150 0 0 {name=C1 value="\{70f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 2500 120 0 0 {name=l215 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2500 180 0 0 {name=l216 sig_type=std_logic lab=vss}
T {poles 0.4, 1.3 and 4.9 ns at tt: a 64 LSB step settles in 29 ns} 2520 140 0 0 0.16 0.16 {}
C {devices/res.sym} 2500 300 0 0 {name=R2 value="\{50k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l217 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l218 sig_type=std_logic lab=f2}
T {second section} 2520 290 0 0 0.16 0.16 {}
C {devices/capa.sym} 2500 450 0 0 {name=C2 value="\{15f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 2500 420 0 0 {name=l219 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l220 sig_type=std_logic lab=vss}
T {ripple 0.03 LSB at 1.6 GHz, 0.11 at ff} 2520 440 0 0 0.16 0.16 {}
C {devices/res.sym} 2500 600 0 0 {name=R3 value="\{80k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l375 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l376 sig_type=std_logic lab=fout}
T {third section} 2520 590 0 0 0.16 0.16 {}
C {devices/capa.sym} 2500 750 0 0 {name=C3 value="\{25f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 2500 720 0 0 {name=l377 sig_type=std_logic lab=fout}
C {devices/lab_pin.sym} 2500 780 0 0 {name=l378 sig_type=std_logic lab=vss}
T {over 100 times the comparator gate: small kickback} 2520 740 0 0 0.16 0.16 {}
T {r-2r reference, inverted code} 3000 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 3000 0 0 0 {name=Nd0p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l221 sig_type=std_logic lab=lg0}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l222 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {2 fins: 0.7 % of the 400k leg} 3070 -10 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 3000 100 0 0 {name=Nd0n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l225 sig_type=std_logic lab=lg0}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l226 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l227 sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l228 sig_type=std_logic lab=vss}
T {2 fins: 0.7 % of the 400k leg} 3070 90 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 3000 220 0 0 {name=Nd1p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l229 sig_type=std_logic lab=lg1}
C {devices/lab_pin.sym} 2980 220 0 0 {name=l230 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 220 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {2 fins: 0.7 % of the 400k leg} 3070 210 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 3000 320 0 0 {name=Nd1n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l233 sig_type=std_logic lab=lg1}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l234 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l235 sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 3020 320 0 1 {name=l236 sig_type=std_logic lab=vss}
T {2 fins: 0.7 % of the 400k leg} 3070 310 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 3000 440 0 0 {name=Nd2p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 410 0 1 {name=l237 sig_type=std_logic lab=lg2}
C {devices/lab_pin.sym} 2980 440 0 0 {name=l238 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 440 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {2 fins: 0.7 % of the 400k leg} 3070 430 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 3000 540 0 0 {name=Nd2n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 510 0 1 {name=l241 sig_type=std_logic lab=lg2}
C {devices/lab_pin.sym} 2980 540 0 0 {name=l242 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l243 sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 3020 540 0 1 {name=l244 sig_type=std_logic lab=vss}
T {2 fins: 0.7 % of the 400k leg} 3070 530 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 3000 660 0 0 {name=Nd3p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l245 sig_type=std_logic lab=lg3}
C {devices/lab_pin.sym} 2980 660 0 0 {name=l246 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 3020 690 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 660 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {2 fins: 0.7 % of the 400k leg} 3070 650 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 3000 760 0 0 {name=Nd3n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 730 0 1 {name=l249 sig_type=std_logic lab=lg3}
C {devices/lab_pin.sym} 2980 760 0 0 {name=l250 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 3020 790 0 1 {name=l251 sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 3020 760 0 1 {name=l252 sig_type=std_logic lab=vss}
T {2 fins: 0.7 % of the 400k leg} 3070 750 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 3000 880 0 0 {name=Nd4p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 850 0 1 {name=l253 sig_type=std_logic lab=lg4}
C {devices/lab_pin.sym} 2980 880 0 0 {name=l254 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 3020 910 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 880 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {2 fins: 0.7 % of the 400k leg} 3070 870 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 3000 980 0 0 {name=Nd4n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 950 0 1 {name=l257 sig_type=std_logic lab=lg4}
C {devices/lab_pin.sym} 2980 980 0 0 {name=l258 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 3020 1010 0 1 {name=l259 sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 3020 980 0 1 {name=l260 sig_type=std_logic lab=vss}
T {2 fins: 0.7 % of the 400k leg} 3070 970 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 3000 1100 0 0 {name=Nd5p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 1070 0 1 {name=l261 sig_type=std_logic lab=lg5}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=l262 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 3020 1130 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1100 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {2 fins: 0.7 % of the 400k leg} 3070 1090 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 3000 1200 0 0 {name=Nd5n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l265 sig_type=std_logic lab=lg5}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l266 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l267 sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l268 sig_type=std_logic lab=vss}
T {2 fins: 0.7 % of the 400k leg} 3070 1190 0 0 0.16 0.16 {}
C {devices/res.sym} 3500 0 0 0 {name=Rt value="\{400k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l270 sig_type=std_logic lab=n0}
T {termination to vdd} 3520 -10 0 0 0.16 0.16 {}
C {devices/res.sym} 3500 200 0 0 {name=Rl0 value="\{400k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3500 170 0 0 {name=l271 sig_type=std_logic lab=lg0}
C {devices/lab_pin.sym} 3500 230 0 0 {name=l272 sig_type=std_logic lab=n0}
T {2R leg} 3520 190 0 0 0.16 0.16 {}
C {devices/res.sym} 3750 300 0 0 {name=Rs0 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3750 270 0 0 {name=l273 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 3750 330 0 0 {name=l274 sig_type=std_logic lab=n1}
T {R} 3770 290 0 0 0.16 0.16 {}
C {devices/res.sym} 3500 400 0 0 {name=Rl1 value="\{400k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3500 370 0 0 {name=l275 sig_type=std_logic lab=lg1}
C {devices/lab_pin.sym} 3500 430 0 0 {name=l276 sig_type=std_logic lab=n1}
T {2R leg} 3520 390 0 0 0.16 0.16 {}
C {devices/res.sym} 3750 500 0 0 {name=Rs1 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3750 470 0 0 {name=l277 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3750 530 0 0 {name=l278 sig_type=std_logic lab=n2}
T {R} 3770 490 0 0 0.16 0.16 {}
C {devices/res.sym} 3500 600 0 0 {name=Rl2 value="\{400k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3500 570 0 0 {name=l279 sig_type=std_logic lab=lg2}
C {devices/lab_pin.sym} 3500 630 0 0 {name=l280 sig_type=std_logic lab=n2}
T {2R leg} 3520 590 0 0 0.16 0.16 {}
C {devices/res.sym} 3750 700 0 0 {name=Rs2 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3750 670 0 0 {name=l281 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3750 730 0 0 {name=l282 sig_type=std_logic lab=n3}
T {R} 3770 690 0 0 0.16 0.16 {}
C {devices/res.sym} 3500 800 0 0 {name=Rl3 value="\{400k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3500 770 0 0 {name=l283 sig_type=std_logic lab=lg3}
C {devices/lab_pin.sym} 3500 830 0 0 {name=l284 sig_type=std_logic lab=n3}
T {2R leg} 3520 790 0 0 0.16 0.16 {}
C {devices/res.sym} 3750 900 0 0 {name=Rs3 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3750 870 0 0 {name=l285 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 3750 930 0 0 {name=l286 sig_type=std_logic lab=n4}
T {R} 3770 890 0 0 0.16 0.16 {}
C {devices/res.sym} 3500 1000 0 0 {name=Rl4 value="\{400k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3500 970 0 0 {name=l287 sig_type=std_logic lab=lg4}
C {devices/lab_pin.sym} 3500 1030 0 0 {name=l288 sig_type=std_logic lab=n4}
T {2R leg} 3520 990 0 0 0.16 0.16 {}
C {devices/res.sym} 3750 1100 0 0 {name=Rs4 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3750 1070 0 0 {name=l289 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 3750 1130 0 0 {name=l290 sig_type=std_logic lab=refp}
T {R} 3770 1090 0 0 0.16 0.16 {}
C {devices/res.sym} 3500 1200 0 0 {name=Rl5 value="\{400k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 3500 1170 0 0 {name=l291 sig_type=std_logic lab=lg5}
C {devices/lab_pin.sym} 3500 1230 0 0 {name=l292 sig_type=std_logic lab=refp}
T {2R leg} 3520 1190 0 0 0.16 0.16 {}
C {devices/res.sym} 4000 0 0 0 {name=Ra value="\{133.333k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4000 -30 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4000 30 0 0 {name=l294 sig_type=std_logic lab=refp}
T {2R/3: 0.375 vdd offset} 4020 -10 0 0 0.16 0.16 {}
C {devices/res.sym} 4000 200 0 0 {name=Rb value="\{133.333k*rscale\}" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4000 170 0 0 {name=l295 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 4000 230 0 0 {name=l296 sig_type=std_logic lab=gsw}
T {2R/3: quarter-scale span} 4020 190 0 0 0.16 0.16 {}
C {devices/capa.sym} 4000 400 0 0 {name=Cr value="\{10f*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 4000 370 0 0 {name=l297 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 4000 430 0 0 {name=l298 sig_type=std_logic lab=vss}
T {kickback: 0.5 ns with the 50k source} 4020 390 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 4000 600 0 0 {name=Nsw model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l299 sig_type=std_logic lab=gsw}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l300 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l301 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l302 sig_type=std_logic lab=vss}
T {12 fins: code-dependent drop under 0.2 LSB} 4070 590 0 0 0.16 0.16 {}
T {strongarm comparator} 4500 -120 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 4500 0 0 0 {name=Nct model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l303 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l304 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l305 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l306 sig_type=std_logic lab=vss}
T {4 fins: tail switch} 4570 -10 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 4500 100 0 0 {name=Ncp model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 4520 70 0 1 {name=l307 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 4480 100 0 0 {name=l308 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 4520 130 0 1 {name=l309 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 4520 100 0 1 {name=l310 sig_type=std_logic lab=vss}
T {4 fins slvt: 0.25 V input common mode at ss} 4570 90 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 4500 200 0 0 {name=Ncn model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 4520 170 0 1 {name=l311 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 4480 200 0 0 {name=l312 sig_type=std_logic lab=fout}
C {devices/lab_pin.sym} 4520 230 0 1 {name=l313 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 4520 200 0 1 {name=l314 sig_type=std_logic lab=vss}
T {4 fins slvt: twin of Ncp} 4570 190 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 4500 300 0 0 {name=Nclp model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 4520 270 0 1 {name=l315 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 4480 300 0 0 {name=l316 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 4520 330 0 1 {name=l317 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 4520 300 0 1 {name=l318 sig_type=std_logic lab=vss}
T {8 fins: latch mismatch, referred to the input, moves with the level} 4570 290 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 4500 400 0 0 {name=Ncln model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 4520 370 0 1 {name=l319 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 4480 400 0 0 {name=l320 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 4520 430 0 1 {name=l321 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 4520 400 0 1 {name=l322 sig_type=std_logic lab=vss}
T {8 fins: latch mismatch, referred to the input, moves with the level} 4570 390 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 4500 500 0 0 {name=Ncpp model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 4520 470 0 1 {name=l323 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 4480 500 0 0 {name=l324 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 4520 530 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 500 0 1 {name=l326 sig_type=std_logic lab=vdd}
T {8 fins: latch, as Nclp} 4570 490 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 4500 600 0 0 {name=Ncpn model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 4520 570 0 1 {name=l327 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 4480 600 0 0 {name=l328 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 4520 630 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 600 0 1 {name=l330 sig_type=std_logic lab=vdd}
T {8 fins: latch, as Nclp} 4570 590 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 4500 700 0 0 {name=Ncrp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 4520 670 0 1 {name=l331 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 4480 700 0 0 {name=l332 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 4520 730 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 700 0 1 {name=l334 sig_type=std_logic lab=vdd}
T {1 fin: reset while strobe is low} 4570 690 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 4500 800 0 0 {name=Ncrn model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 4520 770 0 1 {name=l335 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 4480 800 0 0 {name=l336 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 4520 830 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 800 0 1 {name=l338 sig_type=std_logic lab=vdd}
T {1 fin: reset while strobe is low} 4570 790 0 0 0.16 0.16 {}
T {output latch} 5000 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 5000 0 0 0 {name=Nlsp model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=l339 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l340 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 5020 30 0 1 {name=l341 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 0 0 1 {name=l342 sig_type=std_logic lab=vdd}
T {2 fins: overrides the 1-fin latch} 5070 -10 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 5000 100 0 0 {name=Nlsm model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 5020 70 0 1 {name=l343 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4980 100 0 0 {name=l344 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 5020 130 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 100 0 1 {name=l346 sig_type=std_logic lab=vdd}
T {2 fins: overrides the 1-fin latch} 5070 90 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 5000 200 0 0 {name=Nlen model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 5020 170 0 1 {name=l347 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4980 200 0 0 {name=l348 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5020 230 0 1 {name=l349 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 200 0 1 {name=l350 sig_type=std_logic lab=vdd}
T {1 fin: out high while en is low} 5070 190 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 5000 300 0 0 {name=Nl1p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 5020 270 0 1 {name=l351 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4980 300 0 0 {name=l352 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5020 330 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 300 0 1 {name=l354 sig_type=std_logic lab=vdd}
T {1 fin: keeper} 5070 290 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 5000 400 0 0 {name=Nl1n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 5020 370 0 1 {name=l355 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4980 400 0 0 {name=l356 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 5020 430 0 1 {name=l357 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 400 0 1 {name=l358 sig_type=std_logic lab=vss}
T {1 fin: keeper} 5070 390 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 5000 500 0 0 {name=Nl2p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 5020 470 0 1 {name=l359 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4980 500 0 0 {name=l360 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 5020 530 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 500 0 1 {name=l362 sig_type=std_logic lab=vdd}
T {1 fin: keeper} 5070 490 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 5000 600 0 0 {name=Nl2n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 5020 570 0 1 {name=l363 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4980 600 0 0 {name=l364 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 5020 630 0 1 {name=l365 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 600 0 1 {name=l366 sig_type=std_logic lab=vss}
T {1 fin: keeper} 5070 590 0 0 0.16 0.16 {}
T {bias sink} 5500 -120 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 5500 0 0 0 {name=Nbd model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 5520 -30 0 1 {name=l367 sig_type=std_logic lab=i_mon}
C {devices/lab_pin.sym} 5480 0 0 0 {name=l368 sig_type=std_logic lab=i_mon}
C {devices/lab_pin.sym} 5520 30 0 1 {name=l369 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 5520 0 0 1 {name=l370 sig_type=std_logic lab=vss}
T {2 fins: diode for the 4 uA bias} 5570 -10 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 5500 100 0 0 {name=Nbe model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 5520 70 0 1 {name=l371 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 5480 100 0 0 {name=l372 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5520 130 0 1 {name=l373 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5520 100 0 1 {name=l374 sig_type=std_logic lab=vss}
T {2 fins: no bias current while en is low} 5570 90 0 0 0.16 0.16 {}
T {filter driver} 6000 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 6000 0 0 0 {name=Nbf1p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 6020 -30 0 1 {name=l375 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l376 sig_type=std_logic lab=yg}
C {devices/lab_pin.sym} 6020 30 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6020 0 0 1 {name=l378 sig_type=std_logic lab=vdd}
T {3 fins: light load on the xnor} 6070 -10 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 6000 100 0 0 {name=Nbf1n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 6020 70 0 1 {name=l379 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 5980 100 0 0 {name=l380 sig_type=std_logic lab=yg}
C {devices/lab_pin.sym} 6020 130 0 1 {name=l381 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6020 100 0 1 {name=l382 sig_type=std_logic lab=vss}
T {3 fins: light load on the xnor} 6070 90 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 6000 200 0 0 {name=Nbf2p model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 6020 170 0 1 {name=l383 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 5980 200 0 0 {name=l384 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 6020 230 0 1 {name=l385 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6020 200 0 1 {name=l386 sig_type=std_logic lab=vdd}
T {8 fins: R1's current, which follows the filter's ripple, no longer moves the xnor's edges} 6070 190 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 6000 300 0 0 {name=Nbf2n model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 6020 270 0 1 {name=l387 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 5980 300 0 0 {name=l388 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 6020 330 0 1 {name=l389 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6020 300 0 1 {name=l390 sig_type=std_logic lab=vss}
T {8 fins: twin of Nbf2p} 6070 290 0 0 0.16 0.16 {}
