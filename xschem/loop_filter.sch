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
C {kit/INVx2_ASAP7_75t_R.sym} -400 350 0 0 {name=xpre1}
C {devices/lab_pin.sym} -400 390 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 310 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 350 0 0 {name=l9 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -320 350 0 0 {name=l10 sig_type=std_logic lab=preb}
T {x2: drives the x4 rail drivers} -460 394 0 0 0.2 0.2 {}
C {kit/INVx4_ASAP7_75t_R.sym} -200 350 0 0 {name=xpre2}
C {devices/lab_pin.sym} -200 390 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 310 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 350 0 0 {name=l13 sig_type=std_logic lab=preb}
C {devices/lab_pin.sym} -120 350 0 0 {name=l14 sig_type=std_logic lab=pre_on}
T {x4: foot gates, 2 x 192 fins} -260 394 0 0 0.2 0.2 {}
C {kit/INVx4_ASAP7_75t_R.sym} 0 350 0 0 {name=xpre3}
C {devices/lab_pin.sym} 0 390 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 310 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 350 0 0 {name=l17 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 80 350 0 0 {name=l18 sig_type=std_logic lab=pre_onb}
T {x4: head gates, 2 x 256 fins} -60 394 0 0 0.2 0.2 {}
C {kit/INVx1_ASAP7_75t_R.sym} -400 600 0 0 {name=xs1}
C {devices/lab_pin.sym} -400 640 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 560 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 600 0 0 {name=l21 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} -320 600 0 0 {name=l22 sig_type=std_logic lab=sel1b}
T {x1: static select} -460 644 0 0 0.2 0.2 {}
C {kit/INVx1_ASAP7_75t_R.sym} -200 600 0 0 {name=xs0}
C {devices/lab_pin.sym} -200 640 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 560 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 600 0 0 {name=l25 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} -120 600 0 0 {name=l26 sig_type=std_logic lab=sel0b}
T {x1: static select} -260 644 0 0 0.2 0.2 {}
C {kit/NAND2x1_ASAP7_75t_R.sym} -400 850 0 0 {name=xg7}
C {devices/lab_pin.sym} -400 910 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 790 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 830 0 0 {name=l29 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -480 870 0 0 {name=l30 sig_type=std_logic lab=pre_sel[1]}
C {devices/lab_pin.sym} -320 850 0 0 {name=l31 sig_type=std_logic lab=g7b}
T {tap select, active low} -460 914 0 0 0.2 0.2 {}
C {kit/INVx2_ASAP7_75t_R.sym} -200 850 0 0 {name=xg7i}
C {devices/lab_pin.sym} -200 890 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 810 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 850 0 0 {name=l34 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} -120 850 0 0 {name=l35 sig_type=std_logic lab=g7}
T {x2: 96-fin switch gate} -260 894 0 0 0.2 0.2 {}
C {kit/NAND3xp33_ASAP7_75t_R.sym} -400 1100 0 0 {name=xg5}
C {devices/lab_pin.sym} -400 1180 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 1020 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 1060 0 0 {name=l38 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -480 1100 0 0 {name=l39 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} -480 1140 0 0 {name=l40 sig_type=std_logic lab=pre_sel[0]}
C {devices/lab_pin.sym} -320 1100 0 0 {name=l41 sig_type=std_logic lab=g5b}
T {tap select, active low} -460 1184 0 0 0.2 0.2 {}
C {kit/INVx2_ASAP7_75t_R.sym} -200 1100 0 0 {name=xg5i}
C {devices/lab_pin.sym} -200 1140 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 1060 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 1100 0 0 {name=l44 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} -120 1100 0 0 {name=l45 sig_type=std_logic lab=g5}
T {x2: 96-fin switch gate} -260 1144 0 0 0.2 0.2 {}
C {kit/NAND3xp33_ASAP7_75t_R.sym} -400 1350 0 0 {name=xg3}
C {devices/lab_pin.sym} -400 1430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 1270 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 1310 0 0 {name=l48 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -480 1350 0 0 {name=l49 sig_type=std_logic lab=sel1b}
C {devices/lab_pin.sym} -480 1390 0 0 {name=l50 sig_type=std_logic lab=sel0b}
C {devices/lab_pin.sym} -320 1350 0 0 {name=l51 sig_type=std_logic lab=g3b}
T {tap select, active low} -460 1434 0 0 0.2 0.2 {}
C {kit/INVx2_ASAP7_75t_R.sym} -200 1350 0 0 {name=xg3i}
C {devices/lab_pin.sym} -200 1390 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 1310 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 1350 0 0 {name=l54 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} -120 1350 0 0 {name=l55 sig_type=std_logic lab=g3}
T {x2: 96-fin switch gate} -260 1394 0 0 0.2 0.2 {}
T {ladder, on only while pre is high} 400 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=Nh1 model=pmos_rvt nfin=256}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l56 sig_type=std_logic lab=hx}
C {devices/lab_pin.sym} 380 0 0 0 {name=l57 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {256 fins: head, about 30 ohm} 430 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 150 0 0 {name=Nh2 model=pmos_rvt nfin=256}
C {devices/lab_pin.sym} 420 120 0 0 {name=l60 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 380 150 0 0 {name=l61 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} 420 180 0 0 {name=l62 sig_type=std_logic lab=hx}
C {devices/lab_pin.sym} 420 150 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {256 fins: head, about 30 ohm} 430 184 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 75 0 0 {name=Nhc model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 620 45 0 0 {name=l64 sig_type=std_logic lab=hx}
C {devices/lab_pin.sym} 580 75 0 0 {name=l65 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} 620 105 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 75 0 0 {name=l67 sig_type=std_logic lab=vss}
T {grounds hx when off: Nh2 reverse biased} 630 109 0 0 0.2 0.2 {}
C {devices/res.sym} 400 300 0 0 {name=Rl3 value="\{210*rscale\}" m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l68 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 400 330 0 0 {name=l69 sig_type=std_logic lab=t70}
T {head drop counted in} 420 310 0 0 0.2 0.2 {}
C {devices/res.sym} 400 450 0 0 {name=Rl2 value="\{180*rscale\}" m=1}
C {devices/lab_pin.sym} 400 420 0 0 {name=l70 sig_type=std_logic lab=t70}
C {devices/lab_pin.sym} 400 480 0 0 {name=l71 sig_type=std_logic lab=t50}
T {0.2 vdd} 420 460 0 0 0.2 0.2 {}
C {devices/res.sym} 400 600 0 0 {name=Rl1 value="\{180*rscale\}" m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l72 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 400 630 0 0 {name=l73 sig_type=std_logic lab=t30}
T {0.2 vdd} 420 610 0 0 0.2 0.2 {}
C {devices/res.sym} 400 750 0 0 {name=Rl0 value="\{210*rscale\}" m=1}
C {devices/lab_pin.sym} 400 720 0 0 {name=l74 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 400 780 0 0 {name=l75 sig_type=std_logic lab=bot}
T {foot drop counted in} 420 760 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 900 0 0 {name=Nf2 model=nmos_rvt nfin=192}
C {devices/lab_pin.sym} 420 870 0 0 {name=l76 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 380 900 0 0 {name=l77 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 420 930 0 0 {name=l78 sig_type=std_logic lab=fy}
C {devices/lab_pin.sym} 420 900 0 0 {name=l79 sig_type=std_logic lab=vss}
T {192 fins: foot, about 30 ohm} 430 934 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 1050 0 0 {name=Nf1 model=nmos_rvt nfin=192}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l80 sig_type=std_logic lab=fy}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l81 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l83 sig_type=std_logic lab=vss}
T {192 fins: foot, about 30 ohm} 430 1084 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 975 0 0 {name=Nfc model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 620 945 0 0 {name=l84 sig_type=std_logic lab=fy}
C {devices/lab_pin.sym} 580 975 0 0 {name=l85 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 620 1005 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 975 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {lifts fy when off: Nf2 reverse biased} 630 1009 0 0 0.2 0.2 {}
T {tap switches onto C1, bypass across R} 900 -160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N7sn model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l88 sig_type=std_logic lab=t70}
C {devices/lab_pin.sym} 880 0 0 0 {name=l89 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 920 30 0 0 {name=l90 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l91 sig_type=std_logic lab=vss}
T {96 fins: 1 mV in 20 ns at ss} 930 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 150 0 0 {name=N7sp model=pmos_lvt nfin=96}
C {devices/lab_pin.sym} 920 120 0 0 {name=l92 sig_type=std_logic lab=t70}
C {devices/lab_pin.sym} 880 150 0 0 {name=l93 sig_type=std_logic lab=g7b}
C {devices/lab_pin.sym} 920 180 0 0 {name=l94 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 920 150 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {96 fins: 1 mV in 20 ns at ss} 930 184 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N5sn model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l96 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l97 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l98 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l99 sig_type=std_logic lab=vss}
T {96 fins: 1 mV in 20 ns at ss} 1230 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 150 0 0 {name=N5sp model=pmos_lvt nfin=96}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l100 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l101 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l102 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {96 fins: 1 mV in 20 ns at ss} 1230 184 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 0 0 0 {name=N3sn model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l104 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l105 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l106 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l107 sig_type=std_logic lab=vss}
T {96 fins: 1 mV in 20 ns at ss} 1530 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 150 0 0 {name=N3sp model=pmos_lvt nfin=96}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l108 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l109 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l110 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {96 fins: 1 mV in 20 ns at ss} 1530 184 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=Nbn model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l112 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l113 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l114 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l115 sig_type=std_logic lab=vss}
T {16 fins: C2 follows C1 within 0.3 ns} 1830 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 150 0 0 {name=Nbp model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l116 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l117 sig_type=std_logic lab=pre_onb}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l118 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {16 fins: C2 follows C1 within 0.3 ns} 1830 184 0 0 0.2 0.2 {}
