v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=clkq}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=fb}
C {asap7/pfet.sym} -300 200 0 0 {name=Ncp model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} -280 170 0 0 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -320 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -280 230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {cp} -270 232 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -300 300 0 0 {name=Ncn model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} -280 270 0 0 {name=l5 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -320 300 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -280 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {cn} -270 332 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -300 500 0 0 {name=Nqp model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} -280 470 0 0 {name=l9 sig_type=std_logic lab=ckq}
C {devices/lab_pin.sym} -320 500 0 0 {name=l10 sig_type=std_logic lab=clkq}
C {devices/lab_pin.sym} -280 530 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 500 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {qp} -270 532 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -300 600 0 0 {name=Nqn model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} -280 570 0 0 {name=l13 sig_type=std_logic lab=ckq}
C {devices/lab_pin.sym} -320 600 0 0 {name=l14 sig_type=std_logic lab=clkq}
C {devices/lab_pin.sym} -280 630 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 600 0 0 {name=l16 sig_type=std_logic lab=vss}
T {qn} -270 632 0 0 0.16 0.16 {}
T {flop 1: d1 = qb2} -20 -120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -60 0 0 {name=Nap1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l17 sig_type=std_logic lab=a_m1}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l18 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {p1} 30 -28 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 0 40 0 0 {name=Nap2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 10 0 0 {name=l21 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} -20 40 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 70 0 0 {name=l23 sig_type=std_logic lab=a_m1}
C {devices/lab_pin.sym} 20 40 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {p2} 30 72 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 140 0 0 {name=Nan1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 110 0 0 {name=l25 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} -20 140 0 0 {name=l26 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 140 0 0 {name=l28 sig_type=std_logic lab=vss}
T {n1} 30 172 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 260 -60 0 0 {name=Nap3 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l29 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {p3} 290 -28 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 260 40 0 0 {name=Nan2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 280 10 0 0 {name=l33 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 240 40 0 0 {name=l34 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 280 70 0 0 {name=l35 sig_type=std_logic lab=a_m2}
C {devices/lab_pin.sym} 280 40 0 0 {name=l36 sig_type=std_logic lab=vss}
T {n2} 290 72 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 260 140 0 0 {name=Nan3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 280 110 0 0 {name=l37 sig_type=std_logic lab=a_m2}
C {devices/lab_pin.sym} 240 140 0 0 {name=l38 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 170 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 140 0 0 {name=l40 sig_type=std_logic lab=vss}
T {n3} 290 172 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 520 -60 0 0 {name=Nap4 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 540 -90 0 0 {name=l41 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l42 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {p4} 550 -28 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 520 40 0 0 {name=Nan4 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 540 10 0 0 {name=l45 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 500 40 0 0 {name=l46 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 540 70 0 0 {name=l47 sig_type=std_logic lab=a_m3}
C {devices/lab_pin.sym} 540 40 0 0 {name=l48 sig_type=std_logic lab=vss}
T {n4} 550 72 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 520 140 0 0 {name=Nan5 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 540 110 0 0 {name=l49 sig_type=std_logic lab=a_m3}
C {devices/lab_pin.sym} 500 140 0 0 {name=l50 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 170 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 140 0 0 {name=l52 sig_type=std_logic lab=vss}
T {n5} 550 172 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 800 -60 0 0 {name=Niap model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l53 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l54 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {ip} 830 -28 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 800 40 0 0 {name=Nian model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 820 10 0 0 {name=l57 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 780 40 0 0 {name=l58 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 820 70 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 40 0 0 {name=l60 sig_type=std_logic lab=vss}
T {in} 830 72 0 0 0.16 0.16 {}
T {flop 2: d2 = q1} -20 280 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 340 0 0 {name=Nbp1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 310 0 0 {name=l61 sig_type=std_logic lab=b_m1}
C {devices/lab_pin.sym} -20 340 0 0 {name=l62 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 370 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 340 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {p1} 30 372 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 0 440 0 0 {name=Nbp2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 410 0 0 {name=l65 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 470 0 0 {name=l67 sig_type=std_logic lab=b_m1}
C {devices/lab_pin.sym} 20 440 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {p2} 30 472 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 540 0 0 {name=Nbn1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 510 0 0 {name=l69 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} -20 540 0 0 {name=l70 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 570 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 540 0 0 {name=l72 sig_type=std_logic lab=vss}
T {n1} 30 572 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 260 340 0 0 {name=Nbp3 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 280 310 0 0 {name=l73 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 240 340 0 0 {name=l74 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 370 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 340 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {p3} 290 372 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 260 440 0 0 {name=Nbn2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 280 410 0 0 {name=l77 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 240 440 0 0 {name=l78 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} 280 470 0 0 {name=l79 sig_type=std_logic lab=b_m2}
C {devices/lab_pin.sym} 280 440 0 0 {name=l80 sig_type=std_logic lab=vss}
T {n2} 290 472 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 260 540 0 0 {name=Nbn3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 280 510 0 0 {name=l81 sig_type=std_logic lab=b_m2}
C {devices/lab_pin.sym} 240 540 0 0 {name=l82 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 280 570 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 540 0 0 {name=l84 sig_type=std_logic lab=vss}
T {n3} 290 572 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 520 340 0 0 {name=Nbp4 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 540 310 0 0 {name=l85 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 500 340 0 0 {name=l86 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 540 370 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 340 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {p4} 550 372 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 520 440 0 0 {name=Nbn4 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 540 410 0 0 {name=l89 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 500 440 0 0 {name=l90 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 540 470 0 0 {name=l91 sig_type=std_logic lab=b_m3}
C {devices/lab_pin.sym} 540 440 0 0 {name=l92 sig_type=std_logic lab=vss}
T {n4} 550 472 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 520 540 0 0 {name=Nbn5 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 540 510 0 0 {name=l93 sig_type=std_logic lab=b_m3}
C {devices/lab_pin.sym} 500 540 0 0 {name=l94 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 570 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 540 0 0 {name=l96 sig_type=std_logic lab=vss}
T {n5} 550 572 0 0 0.16 0.16 {}
