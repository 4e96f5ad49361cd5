v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=out}
C {asap7/pfet.sym} 0 0 0 0 {name=N1p model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {p} 30 32 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 100 0 0 {name=N1n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {n} 30 132 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 260 0 0 0 {name=N2p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l9 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 280 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {p} 290 32 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 260 100 0 0 {name=N2n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 280 70 0 0 {name=l13 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 240 100 0 0 {name=l14 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 280 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {n} 290 132 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 520 0 0 0 {name=N3p model=pmos_lvt nfin=10}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l17 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 500 0 0 0 {name=l18 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 540 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {p} 550 32 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 520 100 0 0 {name=N3n model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 540 70 0 0 {name=l21 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 500 100 0 0 {name=l22 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 540 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {n} 550 132 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 780 0 0 0 {name=N4p model=pmos_lvt nfin=30}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 0 0 0 {name=l26 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 800 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {p} 810 32 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 780 100 0 0 {name=N4n model=nmos_lvt nfin=30}
C {devices/lab_pin.sym} 800 70 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 100 0 0 {name=l30 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 800 130 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {n} 810 132 0 0 0.16 0.16 {}
