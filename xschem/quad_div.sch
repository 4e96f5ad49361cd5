v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=ro}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=qi}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=qq}
T {flop 1: d1 = qb2} -20 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -60 0 0 {name=Nap1 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=a_m1}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {lvt 3 fins: x follows d within ro low at 12 GHz, ss} 75 -66 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 0 40 0 0 {name=Nap2 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=a_m1}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {lvt 3 fins: in series with p1, same as p1} 75 34 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 140 0 0 {name=Nan1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 110 0 1 {name=l9 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} -20 140 0 0 {name=l10 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l12 sig_type=std_logic lab=vss}
T {lvt 1 fin: x falls slowly, so y has evaluated before d moves} 75 134 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 340 -60 0 0 {name=Nap3 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l13 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l14 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt 2 fins: y precharged in ro low at 12 GHz; light ring load} 415 -66 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 340 40 0 0 {name=Nan2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 360 10 0 1 {name=l17 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 320 40 0 0 {name=l18 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 360 70 0 1 {name=l19 sig_type=std_logic lab=a_m2}
C {devices/lab_pin.sym} 360 40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt 4 fins: y discharges in about 10 ps at tt} 415 34 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 340 140 0 0 {name=Nan3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 360 110 0 1 {name=l21 sig_type=std_logic lab=a_m2}
C {devices/lab_pin.sym} 320 140 0 0 {name=l22 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 360 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 140 0 1 {name=l24 sig_type=std_logic lab=vss}
T {lvt 4 fins: as n2, clocked foot of the stack} 415 134 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 680 -60 0 0 {name=Nap4 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l25 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l26 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {lvt 4 fins: o rise sets the q fall; 10 mV = 0.09 deg} 755 -66 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 680 40 0 0 {name=Nan4 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 700 10 0 1 {name=l29 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 660 40 0 0 {name=l30 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 700 70 0 1 {name=l31 sig_type=std_logic lab=a_m3}
C {devices/lab_pin.sym} 700 40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {lvt 4 fins: o fall sets the q rise; 10 mV = 0.06 deg} 755 34 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 680 140 0 0 {name=Nan5 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 700 110 0 1 {name=l33 sig_type=std_logic lab=a_m3}
C {devices/lab_pin.sym} 660 140 0 0 {name=l34 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 700 170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 140 0 1 {name=l36 sig_type=std_logic lab=vss}
T {lvt 4 fins: clocked foot; 10 mV = 0.14 deg} 755 134 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1100 -60 0 0 {name=Niap model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l37 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l38 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {lvt 4 fins: drives clk_buf and an input stage; 10 mV = 0.12 deg} 1175 -66 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1100 40 0 0 {name=Nian model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l41 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l42 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l44 sig_type=std_logic lab=vss}
T {lvt 4 fins: as ip, matched on both outputs} 1175 34 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1440 -60 0 0 {name=Ncp1 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1460 -90 0 1 {name=l45 sig_type=std_logic lab=c_m1}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l46 sig_type=std_logic lab=qq}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {as p1: replica input stage, equal load} 1515 -66 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1440 40 0 0 {name=Ncp2 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1460 10 0 1 {name=l49 sig_type=std_logic lab=c_x}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l50 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l51 sig_type=std_logic lab=c_m1}
C {devices/lab_pin.sym} 1460 40 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as p2: replica clocked device} 1515 34 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1440 140 0 0 {name=Ncn1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1460 110 0 1 {name=l53 sig_type=std_logic lab=c_x}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l54 sig_type=std_logic lab=qq}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 140 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as n1: replica input stage} 1515 134 0 0 0.16 0.16 {}
T {flop 2: d2 = q1} -20 280 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 340 0 0 {name=Nbp1 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 310 0 1 {name=l57 sig_type=std_logic lab=b_m1}
C {devices/lab_pin.sym} -20 340 0 0 {name=l58 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 20 370 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 340 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {lvt 3 fins: x follows d within ro low at 12 GHz, ss} 75 334 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 0 440 0 0 {name=Nbp2 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 410 0 1 {name=l61 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} -20 440 0 0 {name=l62 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 20 470 0 1 {name=l63 sig_type=std_logic lab=b_m1}
C {devices/lab_pin.sym} 20 440 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {lvt 3 fins: in series with p1, same as p1} 75 434 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 540 0 0 {name=Nbn1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 510 0 1 {name=l65 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} -20 540 0 0 {name=l66 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 20 570 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 540 0 1 {name=l68 sig_type=std_logic lab=vss}
T {lvt 1 fin: x falls slowly, so y has evaluated before d moves} 75 534 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 340 340 0 0 {name=Nbp3 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 360 310 0 1 {name=l69 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 320 340 0 0 {name=l70 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 360 370 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 340 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {lvt 2 fins: y precharged in ro low at 12 GHz; light ring load} 415 334 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 340 440 0 0 {name=Nbn2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 360 410 0 1 {name=l73 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 320 440 0 0 {name=l74 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} 360 470 0 1 {name=l75 sig_type=std_logic lab=b_m2}
C {devices/lab_pin.sym} 360 440 0 1 {name=l76 sig_type=std_logic lab=vss}
T {lvt 4 fins: y discharges in about 10 ps at tt} 415 434 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 340 540 0 0 {name=Nbn3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 360 510 0 1 {name=l77 sig_type=std_logic lab=b_m2}
C {devices/lab_pin.sym} 320 540 0 0 {name=l78 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 360 570 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 540 0 1 {name=l80 sig_type=std_logic lab=vss}
T {lvt 4 fins: as n2, clocked foot of the stack} 415 534 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 680 340 0 0 {name=Nbp4 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 700 310 0 1 {name=l81 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 660 340 0 0 {name=l82 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 700 370 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 340 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {lvt 4 fins: o rise sets the q fall; 10 mV = 0.09 deg} 755 334 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 680 440 0 0 {name=Nbn4 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 700 410 0 1 {name=l85 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 660 440 0 0 {name=l86 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 700 470 0 1 {name=l87 sig_type=std_logic lab=b_m3}
C {devices/lab_pin.sym} 700 440 0 1 {name=l88 sig_type=std_logic lab=vss}
T {lvt 4 fins: o fall sets the q rise; 10 mV = 0.06 deg} 755 434 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 680 540 0 0 {name=Nbn5 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 700 510 0 1 {name=l89 sig_type=std_logic lab=b_m3}
C {devices/lab_pin.sym} 660 540 0 0 {name=l90 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 700 570 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 540 0 1 {name=l92 sig_type=std_logic lab=vss}
T {lvt 4 fins: clocked foot; 10 mV = 0.14 deg} 755 534 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1100 340 0 0 {name=Nibp model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l93 sig_type=std_logic lab=qq}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l94 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 340 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {lvt 4 fins: drives clk_buf and an input stage; 10 mV = 0.12 deg} 1175 334 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1100 440 0 0 {name=Nibn model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l97 sig_type=std_logic lab=qq}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l98 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l100 sig_type=std_logic lab=vss}
T {lvt 4 fins: as ip, matched on both outputs} 1175 434 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1440 340 0 0 {name=Ndp1 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l101 sig_type=std_logic lab=d_m1}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l102 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 340 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {as p1: replica input stage, equal load} 1515 334 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1440 440 0 0 {name=Ndp2 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l105 sig_type=std_logic lab=d_x}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l106 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l107 sig_type=std_logic lab=d_m1}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {as p2: replica clocked device} 1515 434 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1440 540 0 0 {name=Ndn1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1460 510 0 1 {name=l109 sig_type=std_logic lab=d_x}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l110 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 540 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as n1: replica input stage} 1515 534 0 0 0.16 0.16 {}
