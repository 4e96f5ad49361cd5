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
C {asap7/pfet.sym} 0 0 0 0 {name=N1p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {lvt 4 fins: light load on the flop output} 75 -6 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 100 0 0 {name=N1n model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt 4 fins: 10 mV = 0.1 deg on the clk rise} 75 94 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 340 0 0 0 {name=N2p model=pmos_lvt nfin=10}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l9 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 360 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {lvt 10 fins: fanout 2.5} 415 -6 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 340 100 0 0 {name=N2n model=nmos_lvt nfin=10}
C {devices/lab_pin.sym} 360 70 0 1 {name=l13 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 320 100 0 0 {name=l14 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 360 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lvt 10 fins: fanout 2.5} 415 94 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 680 0 0 0 {name=N3p model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l17 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 660 0 0 0 {name=l18 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 700 30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {lvt 24 fins: fanout 2.7} 755 -6 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 680 100 0 0 {name=N3n model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 700 70 0 1 {name=l21 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 660 100 0 0 {name=l22 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 700 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {lvt 20 fins: late out rise, offsets the early TSPC q rise} 755 94 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 1020 0 0 0 {name=N4p model=pmos_lvt nfin=64}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l26 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {lvt 64 fins: 100 fF, 38 ps rise at ss with 2x wire; 10 mV = 0.25 deg} 1095 -6 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 1020 100 0 0 {name=N4n model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l30 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1040 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {lvt 64 fins: 28 ps fall at ss with 2x wire} 1095 94 0 0 0.16 0.16 {}
