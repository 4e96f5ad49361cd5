v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=vctrl}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=vc_low}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=vc_high}
T {vc_low is 1 while vctrl is below 0.35 x vdd, vc_high while it is above 0.65 x vdd; both 0 while en is low} -600 -180 0 0 0.2 0.2 {}
T {enable} -400 -100 0 0 0.3 0.3 {}
C {asap7/pfet.sym} -400 0 0 0 {name=Nenp model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -420 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: static enable} -460 42 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -100 0 0 0 {name=Nenn model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -120 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: static enable} -160 42 0 0 0.16 0.16 {}
T {unit current} -400 200 0 0 0.3 0.3 {}
C {asap7/pfet.sym} -400 300 0 0 {name=Nbsw model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -380 270 0 0 {name=l9 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} -420 300 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -380 330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {4 fins: head switch, under 1 mV drop} -460 342 0 0 0.16 0.16 {}
C {devices/res.sym} -100 300 0 0 {name=Rb value="\{1200k*rscale\}" m=1}
C {devices/lab_pin.sym} -100 270 0 0 {name=l13 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} -100 330 0 0 {name=l14 sig_type=std_logic lab=nb}
T {0.3 to 0.5 uA over the corners} -160 342 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 200 300 0 0 {name=Nbd model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 220 270 0 0 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 300 0 0 {name=l16 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {4 fins rvt: unit diode; rvt keeps the mirrors saturated at 105 C} 140 342 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 300 0 0 {name=Nboff model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 270 0 0 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 480 300 0 0 {name=l20 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 520 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {1 fin: holds nb low while en is low} 440 342 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -400 450 0 0 {name=Npbn model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} -380 420 0 0 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -420 450 0 0 {name=l24 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -380 480 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 450 0 0 {name=l26 sig_type=std_logic lab=vss}
T {4 fins rvt: unit into the pmos diode} -460 492 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -100 450 0 0 {name=Npbd model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} -80 420 0 0 {name=l27 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -120 450 0 0 {name=l28 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -80 480 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 450 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {4 fins rvt: pmos unit diode} -160 492 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 200 450 0 0 {name=Npboff model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 420 0 0 {name=l31 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 180 450 0 0 {name=l32 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 480 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 450 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {1 fin: holds pb at vdd while en is low} 140 492 0 0 0.16 0.16 {}
T {reference ladder, 0.35 and 0.65 x vdd} -400 650 0 0 0.3 0.3 {}
C {asap7/pfet.sym} -400 750 0 0 {name=Nlsw model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} -380 720 0 0 {name=l35 sig_type=std_logic lab=ltop}
C {devices/lab_pin.sym} -420 750 0 0 {name=l36 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -380 780 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 750 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {8 fins: head switch, 0.1% of the ladder} -460 792 0 0 0.16 0.16 {}
C {devices/res.sym} -100 750 0 0 {name=Rl2 value="\{700k*rscale\}" m=1}
C {devices/lab_pin.sym} -100 720 0 0 {name=l39 sig_type=std_logic lab=ltop}
C {devices/lab_pin.sym} -100 780 0 0 {name=l40 sig_type=std_logic lab=ref_h}
T {0.35 vdd: tap 0.65 vdd} -160 792 0 0 0.16 0.16 {}
C {devices/res.sym} 200 750 0 0 {name=Rl1 value="\{600k*rscale\}" m=1}
C {devices/lab_pin.sym} 200 720 0 0 {name=l41 sig_type=std_logic lab=ref_h}
C {devices/lab_pin.sym} 200 780 0 0 {name=l42 sig_type=std_logic lab=ref_l}
T {0.30 vdd between the taps} 140 792 0 0 0.16 0.16 {}
C {devices/res.sym} 500 750 0 0 {name=Rl0 value="\{700k*rscale\}" m=1}
C {devices/lab_pin.sym} 500 720 0 0 {name=l43 sig_type=std_logic lab=ref_l}
C {devices/lab_pin.sym} 500 780 0 0 {name=l44 sig_type=std_logic lab=vss}
T {0.35 vdd: tap 0.35 vdd} 440 792 0 0 0.16 0.16 {}
C {devices/capa.sym} -400 900 0 0 {name=Crh value="\{50f*cscale\}" m=1}
C {devices/lab_pin.sym} -400 870 0 0 {name=l45 sig_type=std_logic lab=ref_h}
C {devices/lab_pin.sym} -400 930 0 0 {name=l46 sig_type=std_logic lab=vss}
T {holds the tap against gate kicks} -460 942 0 0 0.16 0.16 {}
C {devices/capa.sym} -100 900 0 0 {name=Crl value="\{50f*cscale\}" m=1}
C {devices/lab_pin.sym} -100 870 0 0 {name=l47 sig_type=std_logic lab=ref_l}
C {devices/lab_pin.sym} -100 930 0 0 {name=l48 sig_type=std_logic lab=vss}
T {holds the tap against gate kicks} -160 942 0 0 0.16 0.16 {}
T {low comparator, pmos pair} -400 1100 0 0 0.3 0.3 {}
C {asap7/pfet.sym} -400 1200 0 0 {name=Ntl model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} -380 1170 0 0 {name=l49 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -420 1200 0 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -380 1230 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 1200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {4 fins rvt: tail, one unit} -460 1242 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -100 1200 0 0 {name=Nlva model=pmos_lvt nfin=64}
C {devices/lab_pin.sym} -80 1170 0 0 {name=l53 sig_type=std_logic lab=lv}
C {devices/lab_pin.sym} -120 1200 0 0 {name=l54 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -80 1230 0 0 {name=l55 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {64 fins, two stacked: 1.6 mV sigma, and the output resistance that the gain needs at 105 C} -160 1242 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 200 1200 0 0 {name=Nlvb model=pmos_lvt nfin=64}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l57 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l58 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l59 sig_type=std_logic lab=lv}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {long device; vctrl on the diode side, so the output swing stays off vctrl} 140 1242 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 500 1200 0 0 {name=Nlra model=pmos_lvt nfin=64}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l61 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l62 sig_type=std_logic lab=ref_l}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l63 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {matches Nlva} 440 1242 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -400 1350 0 0 {name=Nlrb model=pmos_lvt nfin=64}
C {devices/lab_pin.sym} -380 1320 0 0 {name=l65 sig_type=std_logic lab=o1l}
C {devices/lab_pin.sym} -420 1350 0 0 {name=l66 sig_type=std_logic lab=ref_l}
C {devices/lab_pin.sym} -380 1380 0 0 {name=l67 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} -380 1350 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {matches Nlvb} -460 1392 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -100 1350 0 0 {name=Nlm1a model=nmos_rvt nfin=64}
C {devices/lab_pin.sym} -80 1320 0 0 {name=l69 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -120 1350 0 0 {name=l70 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -80 1380 0 0 {name=l71 sig_type=std_logic lab=lm1}
C {devices/lab_pin.sym} -80 1350 0 0 {name=l72 sig_type=std_logic lab=vss}
T {64 fins rvt, two stacked: mirror diode; rvt keeps it saturated at 105 C} -160 1392 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 200 1350 0 0 {name=Nlm1b model=nmos_rvt nfin=64}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l73 sig_type=std_logic lab=lm1}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l74 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l76 sig_type=std_logic lab=vss}
T {long device} 140 1392 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 1350 0 0 {name=Nlm2a model=nmos_rvt nfin=64}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l77 sig_type=std_logic lab=o1l}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l78 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 520 1380 0 0 {name=l79 sig_type=std_logic lab=lm2}
C {devices/lab_pin.sym} 520 1350 0 0 {name=l80 sig_type=std_logic lab=vss}
T {matches Nlm1a} 440 1392 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -400 1500 0 0 {name=Nlm2b model=nmos_rvt nfin=64}
C {devices/lab_pin.sym} -380 1470 0 0 {name=l81 sig_type=std_logic lab=lm2}
C {devices/lab_pin.sym} -420 1500 0 0 {name=l82 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -380 1530 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1500 0 0 {name=l84 sig_type=std_logic lab=vss}
T {matches Nlm1b} -460 1542 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -100 1500 0 0 {name=Nl2a model=nmos_rvt nfin=32}
C {devices/lab_pin.sym} -80 1470 0 0 {name=l85 sig_type=std_logic lab=o2l}
C {devices/lab_pin.sym} -120 1500 0 0 {name=l86 sig_type=std_logic lab=o1l}
C {devices/lab_pin.sym} -80 1530 0 0 {name=l87 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} -80 1500 0 0 {name=l88 sig_type=std_logic lab=vss}
T {32 fins, two stacked: the mirror's current density, so it switches at the diode's voltage} -160 1542 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 200 1500 0 0 {name=Nl2b model=nmos_rvt nfin=32}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l89 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l90 sig_type=std_logic lab=o1l}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l92 sig_type=std_logic lab=vss}
T {long device} 140 1542 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 500 1500 0 0 {name=Nl2l1 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l93 sig_type=std_logic lab=l2l1}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l94 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {4 fins, four stacked: about a quarter unit, 4.5 mV sigma} 440 1542 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -400 1650 0 0 {name=Nl2l2 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} -380 1620 0 0 {name=l97 sig_type=std_logic lab=l2l2}
C {devices/lab_pin.sym} -420 1650 0 0 {name=l98 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -380 1680 0 0 {name=l99 sig_type=std_logic lab=l2l1}
C {devices/lab_pin.sym} -380 1650 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {long device} -460 1692 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -100 1650 0 0 {name=Nl2l3 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} -80 1620 0 0 {name=l101 sig_type=std_logic lab=l2l3}
C {devices/lab_pin.sym} -120 1650 0 0 {name=l102 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -80 1680 0 0 {name=l103 sig_type=std_logic lab=l2l2}
C {devices/lab_pin.sym} -80 1650 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {long device} -160 1692 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 200 1650 0 0 {name=Nl2l4 model=pmos_rvt nfin=4}
C {devices/lab_pin.sym} 220 1620 0 0 {name=l105 sig_type=std_logic lab=o2l}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l106 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 1680 0 0 {name=l107 sig_type=std_logic lab=l2l3}
C {devices/lab_pin.sym} 220 1650 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {long device} 140 1692 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 1650 0 0 {name=Nl2x model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 1620 0 0 {name=l109 sig_type=std_logic lab=o2l}
C {devices/lab_pin.sym} 480 1650 0 0 {name=l110 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 520 1680 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1650 0 0 {name=l112 sig_type=std_logic lab=vss}
T {1 fin: vc_low low while en is low} 440 1692 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -400 1800 0 0 {name=Nl3p model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} -380 1770 0 0 {name=l113 sig_type=std_logic lab=o3l}
C {devices/lab_pin.sym} -420 1800 0 0 {name=l114 sig_type=std_logic lab=o2l}
C {devices/lab_pin.sym} -380 1830 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 1800 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {1 fin: buffer} -460 1842 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -100 1800 0 0 {name=Nl3n model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} -80 1770 0 0 {name=l117 sig_type=std_logic lab=o3l}
C {devices/lab_pin.sym} -120 1800 0 0 {name=l118 sig_type=std_logic lab=o2l}
C {devices/lab_pin.sym} -80 1830 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1800 0 0 {name=l120 sig_type=std_logic lab=vss}
T {1 fin: buffer} -160 1842 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 200 1800 0 0 {name=Nl4p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l121 sig_type=std_logic lab=vc_low}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l122 sig_type=std_logic lab=o3l}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {2 fins: drives the route to indaq_ctrl} 140 1842 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 1800 0 0 {name=Nl4n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l125 sig_type=std_logic lab=vc_low}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l126 sig_type=std_logic lab=o3l}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {2 fins: drives the route to indaq_ctrl} 440 1842 0 0 0.16 0.16 {}
T {high comparator, nmos pair} -400 2000 0 0 0.3 0.3 {}
C {asap7/nfet.sym} -400 2100 0 0 {name=Nth model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} -380 2070 0 0 {name=l129 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} -420 2100 0 0 {name=l130 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -380 2130 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 2100 0 0 {name=l132 sig_type=std_logic lab=vss}
T {4 fins rvt: tail, one unit} -460 2142 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -100 2100 0 0 {name=Nhva model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} -80 2070 0 0 {name=l133 sig_type=std_logic lab=hv}
C {devices/lab_pin.sym} -120 2100 0 0 {name=l134 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -80 2130 0 0 {name=l135 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} -80 2100 0 0 {name=l136 sig_type=std_logic lab=vss}
T {64 fins, two stacked: 1.6 mV sigma, and the output resistance that the gain needs at 105 C} -160 2142 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 200 2100 0 0 {name=Nhvb model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l137 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l138 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l139 sig_type=std_logic lab=hv}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l140 sig_type=std_logic lab=vss}
T {long device; vctrl on the diode side, so the output swing stays off vctrl} 140 2142 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 2100 0 0 {name=Nhra model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l141 sig_type=std_logic lab=hr}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l142 sig_type=std_logic lab=ref_h}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l143 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l144 sig_type=std_logic lab=vss}
T {matches Nhva} 440 2142 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -400 2250 0 0 {name=Nhrb model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} -380 2220 0 0 {name=l145 sig_type=std_logic lab=o1h}
C {devices/lab_pin.sym} -420 2250 0 0 {name=l146 sig_type=std_logic lab=ref_h}
C {devices/lab_pin.sym} -380 2280 0 0 {name=l147 sig_type=std_logic lab=hr}
C {devices/lab_pin.sym} -380 2250 0 0 {name=l148 sig_type=std_logic lab=vss}
T {matches Nhvb} -460 2292 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -100 2250 0 0 {name=Nhm1a model=pmos_rvt nfin=64}
C {devices/lab_pin.sym} -80 2220 0 0 {name=l149 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} -120 2250 0 0 {name=l150 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} -80 2280 0 0 {name=l151 sig_type=std_logic lab=hm1}
C {devices/lab_pin.sym} -80 2250 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {64 fins rvt, two stacked: mirror diode; rvt keeps it saturated at 105 C} -160 2292 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 200 2250 0 0 {name=Nhm1b model=pmos_rvt nfin=64}
C {devices/lab_pin.sym} 220 2220 0 0 {name=l153 sig_type=std_logic lab=hm1}
C {devices/lab_pin.sym} 180 2250 0 0 {name=l154 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 220 2280 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 2250 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {long device} 140 2292 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 500 2250 0 0 {name=Nhm2a model=pmos_rvt nfin=64}
C {devices/lab_pin.sym} 520 2220 0 0 {name=l157 sig_type=std_logic lab=o1h}
C {devices/lab_pin.sym} 480 2250 0 0 {name=l158 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 520 2280 0 0 {name=l159 sig_type=std_logic lab=hm2}
C {devices/lab_pin.sym} 520 2250 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {matches Nhm1a} 440 2292 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -400 2400 0 0 {name=Nhm2b model=pmos_rvt nfin=64}
C {devices/lab_pin.sym} -380 2370 0 0 {name=l161 sig_type=std_logic lab=hm2}
C {devices/lab_pin.sym} -420 2400 0 0 {name=l162 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} -380 2430 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 2400 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {matches Nhm1b} -460 2442 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -100 2400 0 0 {name=Nh2a model=pmos_rvt nfin=32}
C {devices/lab_pin.sym} -80 2370 0 0 {name=l165 sig_type=std_logic lab=o2h}
C {devices/lab_pin.sym} -120 2400 0 0 {name=l166 sig_type=std_logic lab=o1h}
C {devices/lab_pin.sym} -80 2430 0 0 {name=l167 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} -80 2400 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {32 fins, two stacked: the mirror's current density, so it switches at the diode's voltage} -160 2442 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 200 2400 0 0 {name=Nh2b model=pmos_rvt nfin=32}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l169 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l170 sig_type=std_logic lab=o1h}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {long device} 140 2442 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 500 2400 0 0 {name=Nh2l1 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l173 sig_type=std_logic lab=h2l1}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l174 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 520 2430 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l176 sig_type=std_logic lab=vss}
T {4 fins, four stacked: about a quarter unit, 4.5 mV sigma} 440 2442 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -400 2550 0 0 {name=Nh2l2 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} -380 2520 0 0 {name=l177 sig_type=std_logic lab=h2l2}
C {devices/lab_pin.sym} -420 2550 0 0 {name=l178 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -380 2580 0 0 {name=l179 sig_type=std_logic lab=h2l1}
C {devices/lab_pin.sym} -380 2550 0 0 {name=l180 sig_type=std_logic lab=vss}
T {long device} -460 2592 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -100 2550 0 0 {name=Nh2l3 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} -80 2520 0 0 {name=l181 sig_type=std_logic lab=h2l3}
C {devices/lab_pin.sym} -120 2550 0 0 {name=l182 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -80 2580 0 0 {name=l183 sig_type=std_logic lab=h2l2}
C {devices/lab_pin.sym} -80 2550 0 0 {name=l184 sig_type=std_logic lab=vss}
T {long device} -160 2592 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 200 2550 0 0 {name=Nh2l4 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 220 2520 0 0 {name=l185 sig_type=std_logic lab=o2h}
C {devices/lab_pin.sym} 180 2550 0 0 {name=l186 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 2580 0 0 {name=l187 sig_type=std_logic lab=h2l3}
C {devices/lab_pin.sym} 220 2550 0 0 {name=l188 sig_type=std_logic lab=vss}
T {long device} 140 2592 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 500 2550 0 0 {name=Nh2x model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 2520 0 0 {name=l189 sig_type=std_logic lab=o2h}
C {devices/lab_pin.sym} 480 2550 0 0 {name=l190 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 2580 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 2550 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {1 fin: vc_high low while en is low} 440 2592 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -400 2700 0 0 {name=Nh3p model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -380 2670 0 0 {name=l193 sig_type=std_logic lab=vc_high}
C {devices/lab_pin.sym} -420 2700 0 0 {name=l194 sig_type=std_logic lab=o2h}
C {devices/lab_pin.sym} -380 2730 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 2700 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {2 fins: drives the route to indaq_ctrl} -460 2742 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -100 2700 0 0 {name=Nh3n model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -80 2670 0 0 {name=l197 sig_type=std_logic lab=vc_high}
C {devices/lab_pin.sym} -120 2700 0 0 {name=l198 sig_type=std_logic lab=o2h}
C {devices/lab_pin.sym} -80 2730 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 2700 0 0 {name=l200 sig_type=std_logic lab=vss}
T {2 fins: drives the route to indaq_ctrl} -160 2742 0 0 0.16 0.16 {}
