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
C {devices/res.sym} 0 200 0 0 {name=Rdt value="\{600k*rscale\}" m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=vref}
T {0.4 vdd, 0.7 uA with Rdb} -60 242 0 0 0.2 0.2 {}
C {devices/res.sym} 300 200 0 0 {name=Rdb value="\{400k*rscale\}" m=1}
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
C {asap7/nfet.sym} 900 400 0 0 {name=Ntl model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 370 0 0 {name=l27 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 880 400 0 0 {name=l28 sig_type=std_logic lab=ntb}
C {devices/lab_pin.sym} 920 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 400 0 0 {name=l30 sig_type=std_logic lab=vss}
T {2 fins: about 1 uA tail} 840 442 0 0 0.2 0.2 {}
T {amplifier: vs follows vref} -100 500 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 600 0 0 {name=Nia model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 20 570 0 0 {name=l31 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 20 600 0 0 {name=l34 sig_type=std_logic lab=vss}
T {8 fins: weak inversion, 6 mV sigma} -60 642 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 600 0 0 {name=Nib model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 320 570 0 0 {name=l35 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 600 0 0 {name=l36 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 320 630 0 0 {name=l37 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 320 600 0 0 {name=l38 sig_type=std_logic lab=vss}
T {8 fins: matches Nia} 240 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 600 0 0 {name=Npla model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 570 0 0 {name=l39 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 580 600 0 0 {name=l40 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 620 630 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {2 fins: load at 0.5 uA} 540 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 600 0 0 {name=Nplb model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 570 0 0 {name=l43 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 600 0 0 {name=l44 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 920 630 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {2 fins: matches Npla} 840 642 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 600 0 0 {name=Cpg value="\{50f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {dominant pole of the forcing loop} 1140 642 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 600 0 0 {name=Npgu model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l49 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {1 fin: mirrors off when disabled} 1440 642 0 0 0.2 0.2 {}
T {V/R branch and outputs} -100 700 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 800 0 0 {name=Nmr1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 770 0 0 {name=l53 sig_type=std_logic lab=mrm}
C {devices/lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 830 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {4 fins x 2 stacked: 4 uA, Vsd near the outputs} -60 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 800 0 0 {name=Nmr2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 320 770 0 0 {name=l57 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 280 800 0 0 {name=l58 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 830 0 0 {name=l59 sig_type=std_logic lab=mrm}
C {devices/lab_pin.sym} 320 800 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {long device: output resistance} 240 842 0 0 0.2 0.2 {}
C {devices/res.sym} 600 800 0 0 {name=Rref value="\{69.4k*rscale\}" m=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l61 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 600 830 0 0 {name=l62 sig_type=std_logic lab=vss}
T {I = 0.4 vdd / R, filter R type} 540 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 800 0 0 {name=Ncp1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 920 770 0 0 {name=l63 sig_type=std_logic lab=cpm}
C {devices/lab_pin.sym} 880 800 0 0 {name=l64 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 830 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 800 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {8 fins x 2: 8 uA, twice Nmr} 840 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 800 0 0 {name=Ncp2 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l67 sig_type=std_logic lab=i_cp}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l68 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l69 sig_type=std_logic lab=cpm}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {long device: output resistance} 1140 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 800 0 0 {name=Nmo1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l71 sig_type=std_logic lab=mom}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l72 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {4 fins x 2: 4 uA, equal to Nmr} 1440 842 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 800 0 0 {name=Nmo2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l75 sig_type=std_logic lab=i_mon}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l76 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l77 sig_type=std_logic lab=mom}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {long device: output resistance} 1740 842 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 800 0 0 {name=Npdc model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l79 sig_type=std_logic lab=i_cp}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l80 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l82 sig_type=std_logic lab=vss}
T {1 fin: i_cp low when disabled} 2040 842 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=Npdm model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l83 sig_type=std_logic lab=i_mon}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l84 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l86 sig_type=std_logic lab=vss}
T {1 fin: i_mon low when disabled} -60 1042 0 0 0.2 0.2 {}
