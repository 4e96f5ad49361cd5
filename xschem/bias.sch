v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=i_cp}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=i_mon}
T {enable} -100 -100 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=Nenbp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: static enable} -60 42 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 0 0 0 {name=Nenbn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: static enable} 240 42 0 0 0.2 0.2 {}
T {vref = 0.4 vdd} -100 100 0 0 0.3 0.3 {}
C {devices/res.sym} 0 200 0 0 {name=Rdt value="\{750k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=vref}
T {0.4 vdd, 0.7 uA with Rdb} -60 242 0 0 0.2 0.2 {}
C {devices/res.sym} 300 200 0 0 {name=Rdb value="\{250k*rscale\}" m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 230 0 0 {name=l12 sig_type=std_logic lab=dvs}
T {ratio sets k; rscale cancels} 240 242 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 200 0 0 {name=Nden model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 620 170 0 0 {name=l13 sig_type=std_logic lab=dvs}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4 fins: 1 mV drop, 0.3% of vref} 540 242 0 0 0.2 0.2 {}
T {amplifier tail reference} -100 300 0 0 0.3 0.3 {}
C {devices/res.sym} 0 400 0 0 {name=Rtl value="\{1000k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 sig_type=std_logic lab=ntb}
T {0.5 uA tail reference, no zero-current state} -60 442 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 400 0 0 {name=Ntb model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l19 sig_type=std_logic lab=ntb}
C {devices/lab_pin.sym} 280 400 0 0 {name=l20 sig_type=std_logic lab=ntb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l21 sig_type=std_logic lab=ntbs}
C {devices/lab_pin.sym} 320 400 0 0 {name=l22 sig_type=std_logic lab=vss}
T {1 fin: tail mirror input} 240 442 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 400 0 0 {name=Ntbe model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 370 0 0 {name=l23 sig_type=std_logic lab=ntbs}
C {devices/lab_pin.sym} 580 400 0 0 {name=l24 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 430 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l26 sig_type=std_logic lab=vss}
T {2 fins: cuts the tail reference} 540 442 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 400 0 0 {name=Ntl model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 920 370 0 0 {name=l27 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 880 400 0 0 {name=l28 sig_type=std_logic lab=ntb}
C {devices/lab_pin.sym} 920 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 400 0 0 {name=l30 sig_type=std_logic lab=vss}
T {4 fins: about 2 uA tail} 840 442 0 0 0.2 0.2 {}
T {amplifier: vs follows vref} -100 500 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 600 0 0 {name=Nia model=nmos_slvt nfin=32}
C {devices/lab_pin.sym} 20 570 0 0 {name=l31 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 20 600 0 0 {name=l34 sig_type=std_logic lab=vss}
T {32 fins: 3 mV sigma, 1% of vref} -60 642 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 600 0 0 {name=Nib model=nmos_slvt nfin=32}
C {devices/lab_pin.sym} 320 570 0 0 {name=l35 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 600 0 0 {name=l36 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 320 630 0 0 {name=l37 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 320 600 0 0 {name=l38 sig_type=std_logic lab=vss}
T {32 fins: matches Nia} 240 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 600 0 0 {name=Npla1 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l39 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 580 600 0 0 {name=l40 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 620 630 0 0 {name=l41 sig_type=std_logic lab=npla_1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {1 fin x 16: Nmr density at 1 uA, so pg sits at o1d} 540 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 600 0 0 {name=Npla2 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l43 sig_type=std_logic lab=npla_1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l44 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 920 630 0 0 {name=l45 sig_type=std_logic lab=npla_2}
C {devices/lab_pin.sym} 920 600 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {long device} 840 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 600 0 0 {name=Npla3 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l47 sig_type=std_logic lab=npla_2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l48 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l49 sig_type=std_logic lab=npla_3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {long device} 1140 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 600 0 0 {name=Npla4 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l51 sig_type=std_logic lab=npla_3}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l52 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l53 sig_type=std_logic lab=npla_4}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {long device} 1440 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 600 0 0 {name=Npla5 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l55 sig_type=std_logic lab=npla_4}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l56 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l57 sig_type=std_logic lab=npla_5}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {long device} 1740 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 600 0 0 {name=Npla6 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l59 sig_type=std_logic lab=npla_5}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l60 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l61 sig_type=std_logic lab=npla_6}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {long device} 2040 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=Npla7 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l63 sig_type=std_logic lab=npla_6}
C {devices/lab_pin.sym} -20 800 0 0 {name=l64 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 20 830 0 0 {name=l65 sig_type=std_logic lab=npla_7}
C {devices/lab_pin.sym} 20 800 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {long device} -60 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 800 0 0 {name=Npla8 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 320 770 0 0 {name=l67 sig_type=std_logic lab=npla_7}
C {devices/lab_pin.sym} 280 800 0 0 {name=l68 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 320 830 0 0 {name=l69 sig_type=std_logic lab=npla_8}
C {devices/lab_pin.sym} 320 800 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {long device} 240 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 800 0 0 {name=Npla9 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 620 770 0 0 {name=l71 sig_type=std_logic lab=npla_8}
C {devices/lab_pin.sym} 580 800 0 0 {name=l72 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 620 830 0 0 {name=l73 sig_type=std_logic lab=npla_9}
C {devices/lab_pin.sym} 620 800 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {long device} 540 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 800 0 0 {name=Npla10 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 920 770 0 0 {name=l75 sig_type=std_logic lab=npla_9}
C {devices/lab_pin.sym} 880 800 0 0 {name=l76 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 920 830 0 0 {name=l77 sig_type=std_logic lab=npla_10}
C {devices/lab_pin.sym} 920 800 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {long device} 840 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 800 0 0 {name=Npla11 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l79 sig_type=std_logic lab=npla_10}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l80 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l81 sig_type=std_logic lab=npla_11}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {long device} 1140 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 800 0 0 {name=Npla12 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l83 sig_type=std_logic lab=npla_11}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l84 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l85 sig_type=std_logic lab=npla_12}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {long device} 1440 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 800 0 0 {name=Npla13 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l87 sig_type=std_logic lab=npla_12}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l88 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l89 sig_type=std_logic lab=npla_13}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {long device} 1740 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 800 0 0 {name=Npla14 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l91 sig_type=std_logic lab=npla_13}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l92 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l93 sig_type=std_logic lab=npla_14}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {long device} 2040 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1000 0 0 {name=Npla15 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l95 sig_type=std_logic lab=npla_14}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l96 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l97 sig_type=std_logic lab=npla_15}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {long device} -60 1042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1000 0 0 {name=Npla16 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 320 970 0 0 {name=l99 sig_type=std_logic lab=npla_15}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l100 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {long device} 240 1042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1000 0 0 {name=Nplb1 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 620 970 0 0 {name=l103 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l104 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l105 sig_type=std_logic lab=nplb_1}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {1 fin x 16: matches Npla} 540 1042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 1000 0 0 {name=Nplb2 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 920 970 0 0 {name=l107 sig_type=std_logic lab=nplb_1}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l108 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l109 sig_type=std_logic lab=nplb_2}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {long device} 840 1042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1000 0 0 {name=Nplb3 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l111 sig_type=std_logic lab=nplb_2}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l112 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l113 sig_type=std_logic lab=nplb_3}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {long device} 1140 1042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 1000 0 0 {name=Nplb4 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l115 sig_type=std_logic lab=nplb_3}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l116 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l117 sig_type=std_logic lab=nplb_4}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {long device} 1440 1042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 1000 0 0 {name=Nplb5 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l119 sig_type=std_logic lab=nplb_4}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l120 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l121 sig_type=std_logic lab=nplb_5}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {long device} 1740 1042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 1000 0 0 {name=Nplb6 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l123 sig_type=std_logic lab=nplb_5}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l124 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l125 sig_type=std_logic lab=nplb_6}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {long device} 2040 1042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=Nplb7 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l127 sig_type=std_logic lab=nplb_6}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l128 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l129 sig_type=std_logic lab=nplb_7}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {long device} -60 1242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1200 0 0 {name=Nplb8 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l131 sig_type=std_logic lab=nplb_7}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l132 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l133 sig_type=std_logic lab=nplb_8}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {long device} 240 1242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1200 0 0 {name=Nplb9 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l135 sig_type=std_logic lab=nplb_8}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l136 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l137 sig_type=std_logic lab=nplb_9}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {long device} 540 1242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 1200 0 0 {name=Nplb10 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l139 sig_type=std_logic lab=nplb_9}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l140 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l141 sig_type=std_logic lab=nplb_10}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {long device} 840 1242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1200 0 0 {name=Nplb11 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l143 sig_type=std_logic lab=nplb_10}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l144 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l145 sig_type=std_logic lab=nplb_11}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {long device} 1140 1242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 1200 0 0 {name=Nplb12 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l147 sig_type=std_logic lab=nplb_11}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l148 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l149 sig_type=std_logic lab=nplb_12}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {long device} 1440 1242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 1200 0 0 {name=Nplb13 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l151 sig_type=std_logic lab=nplb_12}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l152 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l153 sig_type=std_logic lab=nplb_13}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {long device} 1740 1242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 1200 0 0 {name=Nplb14 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l155 sig_type=std_logic lab=nplb_13}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l156 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l157 sig_type=std_logic lab=nplb_14}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {long device} 2040 1242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1400 0 0 {name=Nplb15 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l159 sig_type=std_logic lab=nplb_14}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l160 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l161 sig_type=std_logic lab=nplb_15}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {long device} -60 1442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1400 0 0 {name=Nplb16 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l163 sig_type=std_logic lab=nplb_15}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l164 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {long device} 240 1442 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1400 0 0 {name=Cpg value="\{50f*cscale\}" m=1}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l167 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {dominant pole of the forcing loop} 540 1442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 1400 0 0 {name=Npgu model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l169 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l170 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {1 fin: mirrors off when disabled} 840 1442 0 0 0.2 0.2 {}
T {V/R branch and outputs} -100 1500 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 1600 0 0 {name=Nmr1 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l173 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l174 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l175 sig_type=std_logic lab=nmr_1}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {4 fins x 16: 4 uA; long for matching} -60 1642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1600 0 0 {name=Nmr2 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l177 sig_type=std_logic lab=nmr_1}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l178 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l179 sig_type=std_logic lab=nmr_2}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {long device} 240 1642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1600 0 0 {name=Nmr3 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l181 sig_type=std_logic lab=nmr_2}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l182 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l183 sig_type=std_logic lab=nmr_3}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {long device} 540 1642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 1600 0 0 {name=Nmr4 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l185 sig_type=std_logic lab=nmr_3}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l186 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l187 sig_type=std_logic lab=nmr_4}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {long device} 840 1642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1600 0 0 {name=Nmr5 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l189 sig_type=std_logic lab=nmr_4}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l190 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l191 sig_type=std_logic lab=nmr_5}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {long device} 1140 1642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 1600 0 0 {name=Nmr6 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l193 sig_type=std_logic lab=nmr_5}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l194 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l195 sig_type=std_logic lab=nmr_6}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {long device} 1440 1642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 1600 0 0 {name=Nmr7 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l197 sig_type=std_logic lab=nmr_6}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l198 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l199 sig_type=std_logic lab=nmr_7}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {long device} 1740 1642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 1600 0 0 {name=Nmr8 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l201 sig_type=std_logic lab=nmr_7}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l202 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l203 sig_type=std_logic lab=nmr_8}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {long device} 2040 1642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1800 0 0 {name=Nmr9 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l205 sig_type=std_logic lab=nmr_8}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l206 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l207 sig_type=std_logic lab=nmr_9}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {long device} -60 1842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 1800 0 0 {name=Nmr10 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l209 sig_type=std_logic lab=nmr_9}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l210 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l211 sig_type=std_logic lab=nmr_10}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {long device} 240 1842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1800 0 0 {name=Nmr11 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l213 sig_type=std_logic lab=nmr_10}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l214 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l215 sig_type=std_logic lab=nmr_11}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {long device} 540 1842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 1800 0 0 {name=Nmr12 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l217 sig_type=std_logic lab=nmr_11}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l218 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l219 sig_type=std_logic lab=nmr_12}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {long device} 840 1842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1800 0 0 {name=Nmr13 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l221 sig_type=std_logic lab=nmr_12}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l222 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l223 sig_type=std_logic lab=nmr_13}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {long device} 1140 1842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 1800 0 0 {name=Nmr14 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l225 sig_type=std_logic lab=nmr_13}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l226 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l227 sig_type=std_logic lab=nmr_14}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {long device} 1440 1842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 1800 0 0 {name=Nmr15 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l229 sig_type=std_logic lab=nmr_14}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l230 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l231 sig_type=std_logic lab=nmr_15}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {long device} 1740 1842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 1800 0 0 {name=Nmr16 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l233 sig_type=std_logic lab=nmr_15}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l234 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {long device} 2040 1842 0 0 0.2 0.2 {}
C {devices/res.sym} 0 2000 0 0 {name=Rref value="\{43.57k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l237 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l238 sig_type=std_logic lab=vss}
T {I = 0.4 vdd / R, filter R type} -60 2042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 2000 0 0 {name=Ncp1 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l239 sig_type=std_logic lab=i_cp}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l240 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l241 sig_type=std_logic lab=ncp_1}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {8 fins x 16: 8 uA, twice Nmr} 240 2042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2000 0 0 {name=Ncp2 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l243 sig_type=std_logic lab=ncp_1}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l244 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l245 sig_type=std_logic lab=ncp_2}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l246 sig_type=std_logic lab=vdd}
T {long device} 540 2042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 2000 0 0 {name=Ncp3 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l247 sig_type=std_logic lab=ncp_2}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l248 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l249 sig_type=std_logic lab=ncp_3}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l250 sig_type=std_logic lab=vdd}
T {long device} 840 2042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 2000 0 0 {name=Ncp4 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l251 sig_type=std_logic lab=ncp_3}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l252 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l253 sig_type=std_logic lab=ncp_4}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l254 sig_type=std_logic lab=vdd}
T {long device} 1140 2042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 2000 0 0 {name=Ncp5 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=l255 sig_type=std_logic lab=ncp_4}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l256 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=l257 sig_type=std_logic lab=ncp_5}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l258 sig_type=std_logic lab=vdd}
T {long device} 1440 2042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 2000 0 0 {name=Ncp6 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l259 sig_type=std_logic lab=ncp_5}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l260 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l261 sig_type=std_logic lab=ncp_6}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l262 sig_type=std_logic lab=vdd}
T {long device} 1740 2042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2000 0 0 {name=Ncp7 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 2120 1970 0 0 {name=l263 sig_type=std_logic lab=ncp_6}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l264 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 2030 0 0 {name=l265 sig_type=std_logic lab=ncp_7}
C {devices/lab_pin.sym} 2120 2000 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {long device} 2040 2042 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2200 0 0 {name=Ncp8 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l267 sig_type=std_logic lab=ncp_7}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l268 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l269 sig_type=std_logic lab=ncp_8}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l270 sig_type=std_logic lab=vdd}
T {long device} -60 2242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 2200 0 0 {name=Ncp9 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l271 sig_type=std_logic lab=ncp_8}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l272 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l273 sig_type=std_logic lab=ncp_9}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l274 sig_type=std_logic lab=vdd}
T {long device} 240 2242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2200 0 0 {name=Ncp10 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l275 sig_type=std_logic lab=ncp_9}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l276 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l277 sig_type=std_logic lab=ncp_10}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l278 sig_type=std_logic lab=vdd}
T {long device} 540 2242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 2200 0 0 {name=Ncp11 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l279 sig_type=std_logic lab=ncp_10}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l280 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l281 sig_type=std_logic lab=ncp_11}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {long device} 840 2242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 2200 0 0 {name=Ncp12 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l283 sig_type=std_logic lab=ncp_11}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l284 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l285 sig_type=std_logic lab=ncp_12}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l286 sig_type=std_logic lab=vdd}
T {long device} 1140 2242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 2200 0 0 {name=Ncp13 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l287 sig_type=std_logic lab=ncp_12}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l288 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l289 sig_type=std_logic lab=ncp_13}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l290 sig_type=std_logic lab=vdd}
T {long device} 1440 2242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 2200 0 0 {name=Ncp14 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l291 sig_type=std_logic lab=ncp_13}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l292 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l293 sig_type=std_logic lab=ncp_14}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l294 sig_type=std_logic lab=vdd}
T {long device} 1740 2242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2200 0 0 {name=Ncp15 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 2120 2170 0 0 {name=l295 sig_type=std_logic lab=ncp_14}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l296 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 2230 0 0 {name=l297 sig_type=std_logic lab=ncp_15}
C {devices/lab_pin.sym} 2120 2200 0 0 {name=l298 sig_type=std_logic lab=vdd}
T {long device} 2040 2242 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2400 0 0 {name=Ncp16 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l299 sig_type=std_logic lab=ncp_15}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l300 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l302 sig_type=std_logic lab=vdd}
T {long device} -60 2442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 2400 0 0 {name=Nmo1 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l303 sig_type=std_logic lab=i_mon}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l304 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l305 sig_type=std_logic lab=nmo_1}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l306 sig_type=std_logic lab=vdd}
T {4 fins x 16: 4 uA, equal to Nmr} 240 2442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2400 0 0 {name=Nmo2 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l307 sig_type=std_logic lab=nmo_1}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l308 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l309 sig_type=std_logic lab=nmo_2}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l310 sig_type=std_logic lab=vdd}
T {long device} 540 2442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 2400 0 0 {name=Nmo3 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l311 sig_type=std_logic lab=nmo_2}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l312 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l313 sig_type=std_logic lab=nmo_3}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l314 sig_type=std_logic lab=vdd}
T {long device} 840 2442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 2400 0 0 {name=Nmo4 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l315 sig_type=std_logic lab=nmo_3}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l316 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l317 sig_type=std_logic lab=nmo_4}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l318 sig_type=std_logic lab=vdd}
T {long device} 1140 2442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 2400 0 0 {name=Nmo5 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l319 sig_type=std_logic lab=nmo_4}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l320 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=l321 sig_type=std_logic lab=nmo_5}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l322 sig_type=std_logic lab=vdd}
T {long device} 1440 2442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 2400 0 0 {name=Nmo6 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l323 sig_type=std_logic lab=nmo_5}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l324 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l325 sig_type=std_logic lab=nmo_6}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l326 sig_type=std_logic lab=vdd}
T {long device} 1740 2442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2400 0 0 {name=Nmo7 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=l327 sig_type=std_logic lab=nmo_6}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l328 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 2430 0 0 {name=l329 sig_type=std_logic lab=nmo_7}
C {devices/lab_pin.sym} 2120 2400 0 0 {name=l330 sig_type=std_logic lab=vdd}
T {long device} 2040 2442 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2600 0 0 {name=Nmo8 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l331 sig_type=std_logic lab=nmo_7}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l332 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l333 sig_type=std_logic lab=nmo_8}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l334 sig_type=std_logic lab=vdd}
T {long device} -60 2642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 2600 0 0 {name=Nmo9 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l335 sig_type=std_logic lab=nmo_8}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l336 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l337 sig_type=std_logic lab=nmo_9}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l338 sig_type=std_logic lab=vdd}
T {long device} 240 2642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2600 0 0 {name=Nmo10 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l339 sig_type=std_logic lab=nmo_9}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l340 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l341 sig_type=std_logic lab=nmo_10}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l342 sig_type=std_logic lab=vdd}
T {long device} 540 2642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 2600 0 0 {name=Nmo11 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l343 sig_type=std_logic lab=nmo_10}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l344 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l345 sig_type=std_logic lab=nmo_11}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l346 sig_type=std_logic lab=vdd}
T {long device} 840 2642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 2600 0 0 {name=Nmo12 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l347 sig_type=std_logic lab=nmo_11}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l348 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l349 sig_type=std_logic lab=nmo_12}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l350 sig_type=std_logic lab=vdd}
T {long device} 1140 2642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 2600 0 0 {name=Nmo13 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1520 2570 0 0 {name=l351 sig_type=std_logic lab=nmo_12}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l352 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 2630 0 0 {name=l353 sig_type=std_logic lab=nmo_13}
C {devices/lab_pin.sym} 1520 2600 0 0 {name=l354 sig_type=std_logic lab=vdd}
T {long device} 1440 2642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 2600 0 0 {name=Nmo14 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1820 2570 0 0 {name=l355 sig_type=std_logic lab=nmo_13}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l356 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 2630 0 0 {name=l357 sig_type=std_logic lab=nmo_14}
C {devices/lab_pin.sym} 1820 2600 0 0 {name=l358 sig_type=std_logic lab=vdd}
T {long device} 1740 2642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2600 0 0 {name=Nmo15 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 2120 2570 0 0 {name=l359 sig_type=std_logic lab=nmo_14}
C {devices/lab_pin.sym} 2080 2600 0 0 {name=l360 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2120 2630 0 0 {name=l361 sig_type=std_logic lab=nmo_15}
C {devices/lab_pin.sym} 2120 2600 0 0 {name=l362 sig_type=std_logic lab=vdd}
T {long device} 2040 2642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2800 0 0 {name=Nmo16 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l363 sig_type=std_logic lab=nmo_15}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l364 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l366 sig_type=std_logic lab=vdd}
T {long device} -60 2842 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 2800 0 0 {name=Npdc model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l367 sig_type=std_logic lab=i_cp}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l368 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l369 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l370 sig_type=std_logic lab=vss}
T {1 fin: i_cp low when disabled} 240 2842 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 2800 0 0 {name=Npdm model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l371 sig_type=std_logic lab=i_mon}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l372 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l373 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l374 sig_type=std_logic lab=vss}
T {1 fin: i_mon low when disabled} 540 2842 0 0 0.2 0.2 {}
