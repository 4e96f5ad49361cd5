v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=band[4:0]}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=ro}
T {band[4] raises the starving current 31:16; band[3:0] switch in 1, 2, 4, 8 fF per stage when a bit is 0} -400 -730 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -600 0 0 {name=Npa1 model=pmos_slvt nfin=128}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=pm1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {128 fins, stacked: 2x the diode, long for flicker} -60 -560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -450 0 0 {name=Npb1 model=pmos_slvt nfin=128}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l5 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l7 sig_type=std_logic lab=pm1}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {second half of the long starving pfet} -60 -410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -300 0 0 {name=Npi1 model=pmos_slvt nfin=64}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {64 fins: passes the starving current at mid swing} -60 -260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -150 0 0 {name=Nni1 model=nmos_slvt nfin=48}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l13 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l14 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l15 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {48 fins: passes the starving current at mid swing} -60 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Nnb1 model=nmos_slvt nfin=96}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {96 fins, stacked: 2x the nfet diode} -60 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 150 0 0 {name=Nna1 model=nmos_slvt nfin=96}
C {devices/lab_pin.sym} 20 120 0 1 {name=l21 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 180 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {second half of the long starving nfet} -60 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 -300 0 0 {name=Cf1 value="\{10f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l25 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l26 sig_type=std_logic lab=vss}
T {10f: fixed part, sets the band span} 255 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 340 0 0 {name=Ncs10 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 310 0 1 {name=l27 sig_type=std_logic lab=cb10}
C {devices/lab_pin.sym} -20 340 0 0 {name=l28 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 340 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {4 fins, 4 for each 1f: RC under 2 ps} -60 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 280 0 0 {name=Cb10 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 250 0 1 {name=l31 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 240 310 0 1 {name=l32 sig_type=std_logic lab=cb10}
T {bit 0: 1f, in while the bit is 0} 255 270 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 510 0 0 {name=Ncs11 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 480 0 1 {name=l33 sig_type=std_logic lab=cb11}
C {devices/lab_pin.sym} -20 510 0 0 {name=l34 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 20 540 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 510 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {8 fins, 4 for each 1f: RC under 2 ps} -60 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 450 0 0 {name=Cb11 value="\{2f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 420 0 1 {name=l37 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 240 480 0 1 {name=l38 sig_type=std_logic lab=cb11}
T {bit 1: 2f, in while the bit is 0} 255 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 680 0 0 {name=Ncs12 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 20 650 0 1 {name=l39 sig_type=std_logic lab=cb12}
C {devices/lab_pin.sym} -20 680 0 0 {name=l40 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 20 710 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 680 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {16 fins, 4 for each 1f: RC under 2 ps} -60 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 620 0 0 {name=Cb12 value="\{4f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 590 0 1 {name=l43 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 240 650 0 1 {name=l44 sig_type=std_logic lab=cb12}
T {bit 2: 4f, in while the bit is 0} 255 610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 850 0 0 {name=Ncs13 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 20 820 0 1 {name=l45 sig_type=std_logic lab=cb13}
C {devices/lab_pin.sym} -20 850 0 0 {name=l46 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 20 880 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 850 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {32 fins, 4 for each 1f: RC under 2 ps} -60 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 790 0 0 {name=Cb13 value="\{8f*cscale\}" m=1}
C {devices/lab_pin.sym} 240 760 0 1 {name=l49 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 240 820 0 1 {name=l50 sig_type=std_logic lab=cb13}
T {bit 3: 8f, in while the bit is 0} 255 780 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 -600 0 0 {name=Npa2 model=pmos_slvt nfin=128}
C {devices/lab_pin.sym} 500 -630 0 1 {name=l51 sig_type=std_logic lab=pm2}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l52 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 500 -570 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {128 fins, stacked: 2x the diode, long for flicker} 420 -560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 -450 0 0 {name=Npb2 model=pmos_slvt nfin=128}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l55 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l56 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l57 sig_type=std_logic lab=pm2}
C {devices/lab_pin.sym} 500 -450 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {second half of the long starving pfet} 420 -410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 -300 0 0 {name=Npi2 model=pmos_slvt nfin=64}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l59 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l60 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l61 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {64 fins: passes the starving current at mid swing} 420 -260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 -150 0 0 {name=Nni2 model=nmos_slvt nfin=48}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l63 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l64 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l65 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l66 sig_type=std_logic lab=vss}
T {48 fins: passes the starving current at mid swing} 420 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 0 0 0 {name=Nnb2 model=nmos_slvt nfin=96}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l67 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 460 0 0 0 {name=l68 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 500 30 0 1 {name=l69 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l70 sig_type=std_logic lab=vss}
T {96 fins, stacked: 2x the nfet diode} 420 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 150 0 0 {name=Nna2 model=nmos_slvt nfin=96}
C {devices/lab_pin.sym} 500 120 0 1 {name=l71 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 460 150 0 0 {name=l72 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 500 180 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 150 0 1 {name=l74 sig_type=std_logic lab=vss}
T {second half of the long starving nfet} 420 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 -300 0 0 {name=Cf2 value="\{10f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l75 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l76 sig_type=std_logic lab=vss}
T {10f: fixed part, sets the band span} 735 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 340 0 0 {name=Ncs20 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 310 0 1 {name=l77 sig_type=std_logic lab=cb20}
C {devices/lab_pin.sym} 460 340 0 0 {name=l78 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 500 370 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 340 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {4 fins, 4 for each 1f: RC under 2 ps} 420 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 280 0 0 {name=Cb20 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 250 0 1 {name=l81 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 720 310 0 1 {name=l82 sig_type=std_logic lab=cb20}
T {bit 0: 1f, in while the bit is 0} 735 270 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 510 0 0 {name=Ncs21 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 480 0 1 {name=l83 sig_type=std_logic lab=cb21}
C {devices/lab_pin.sym} 460 510 0 0 {name=l84 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 500 540 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 510 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {8 fins, 4 for each 1f: RC under 2 ps} 420 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 450 0 0 {name=Cb21 value="\{2f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 420 0 1 {name=l87 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 720 480 0 1 {name=l88 sig_type=std_logic lab=cb21}
T {bit 1: 2f, in while the bit is 0} 735 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 680 0 0 {name=Ncs22 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 500 650 0 1 {name=l89 sig_type=std_logic lab=cb22}
C {devices/lab_pin.sym} 460 680 0 0 {name=l90 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 500 710 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 680 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {16 fins, 4 for each 1f: RC under 2 ps} 420 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 620 0 0 {name=Cb22 value="\{4f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 590 0 1 {name=l93 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 720 650 0 1 {name=l94 sig_type=std_logic lab=cb22}
T {bit 2: 4f, in while the bit is 0} 735 610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 850 0 0 {name=Ncs23 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 500 820 0 1 {name=l95 sig_type=std_logic lab=cb23}
C {devices/lab_pin.sym} 460 850 0 0 {name=l96 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 500 880 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 850 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {32 fins, 4 for each 1f: RC under 2 ps} 420 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 790 0 0 {name=Cb23 value="\{8f*cscale\}" m=1}
C {devices/lab_pin.sym} 720 760 0 1 {name=l99 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 720 820 0 1 {name=l100 sig_type=std_logic lab=cb23}
T {bit 3: 8f, in while the bit is 0} 735 780 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 -600 0 0 {name=Npa3 model=pmos_slvt nfin=128}
C {devices/lab_pin.sym} 980 -630 0 1 {name=l101 sig_type=std_logic lab=pm3}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l102 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 980 -570 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {128 fins, stacked: 2x the diode, long for flicker} 900 -560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 -450 0 0 {name=Npb3 model=pmos_slvt nfin=128}
C {devices/lab_pin.sym} 980 -480 0 1 {name=l105 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 940 -450 0 0 {name=l106 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 980 -420 0 1 {name=l107 sig_type=std_logic lab=pm3}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {second half of the long starving pfet} 900 -410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 -300 0 0 {name=Npi3 model=pmos_slvt nfin=64}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l109 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l110 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l111 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {64 fins: passes the starving current at mid swing} 900 -260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 960 -150 0 0 {name=Nni3 model=nmos_slvt nfin=48}
C {devices/lab_pin.sym} 980 -180 0 1 {name=l113 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 940 -150 0 0 {name=l114 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 980 -120 0 1 {name=l115 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l116 sig_type=std_logic lab=vss}
T {48 fins: passes the starving current at mid swing} 900 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 960 0 0 0 {name=Nnb3 model=nmos_slvt nfin=96}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l117 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 940 0 0 0 {name=l118 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 980 30 0 1 {name=l119 sig_type=std_logic lab=nm3}
C {devices/lab_pin.sym} 980 0 0 1 {name=l120 sig_type=std_logic lab=vss}
T {96 fins, stacked: 2x the nfet diode} 900 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 960 150 0 0 {name=Nna3 model=nmos_slvt nfin=96}
C {devices/lab_pin.sym} 980 120 0 1 {name=l121 sig_type=std_logic lab=nm3}
C {devices/lab_pin.sym} 940 150 0 0 {name=l122 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 980 180 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 150 0 1 {name=l124 sig_type=std_logic lab=vss}
T {second half of the long starving nfet} 900 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -300 0 0 {name=Cf3 value="\{10f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l125 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l126 sig_type=std_logic lab=vss}
T {10f: fixed part, sets the band span} 1215 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 340 0 0 {name=Ncs30 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 980 310 0 1 {name=l127 sig_type=std_logic lab=cb30}
C {devices/lab_pin.sym} 940 340 0 0 {name=l128 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 980 370 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 340 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {4 fins, 4 for each 1f: RC under 2 ps} 900 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 280 0 0 {name=Cb30 value="\{1f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l131 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l132 sig_type=std_logic lab=cb30}
T {bit 0: 1f, in while the bit is 0} 1215 270 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 510 0 0 {name=Ncs31 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 980 480 0 1 {name=l133 sig_type=std_logic lab=cb31}
C {devices/lab_pin.sym} 940 510 0 0 {name=l134 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 980 540 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 510 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {8 fins, 4 for each 1f: RC under 2 ps} 900 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 450 0 0 {name=Cb31 value="\{2f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l137 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l138 sig_type=std_logic lab=cb31}
T {bit 1: 2f, in while the bit is 0} 1215 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 680 0 0 {name=Ncs32 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 980 650 0 1 {name=l139 sig_type=std_logic lab=cb32}
C {devices/lab_pin.sym} 940 680 0 0 {name=l140 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 980 710 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 680 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {16 fins, 4 for each 1f: RC under 2 ps} 900 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 620 0 0 {name=Cb32 value="\{4f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 590 0 1 {name=l143 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1200 650 0 1 {name=l144 sig_type=std_logic lab=cb32}
T {bit 2: 4f, in while the bit is 0} 1215 610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 850 0 0 {name=Ncs33 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 980 820 0 1 {name=l145 sig_type=std_logic lab=cb33}
C {devices/lab_pin.sym} 940 850 0 0 {name=l146 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 980 880 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 850 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {32 fins, 4 for each 1f: RC under 2 ps} 900 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 790 0 0 {name=Cb33 value="\{8f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 760 0 1 {name=l149 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1200 820 0 1 {name=l150 sig_type=std_logic lab=cb33}
T {bit 3: 8f, in while the bit is 0} 1215 780 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 -600 0 0 {name=Npg model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1460 -630 0 1 {name=l151 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l152 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1460 -570 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -600 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {4 fins: holds a3 high while en is low} 1380 -560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1740 -600 0 0 {name=Npg2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1760 -630 0 1 {name=l155 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l156 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1760 -570 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -600 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {4 fins: holds a2 high while en is low} 1680 -560 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1740 150 0 0 {name=Nng1 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1760 120 0 1 {name=l159 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l160 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1760 180 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 150 0 1 {name=l162 sig_type=std_logic lab=vss}
T {3 fins: holds a1 low while en is low} 1680 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 150 0 0 {name=Nnbo model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l163 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l164 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l166 sig_type=std_logic lab=vss}
T {2 fins: starving nfets off while en is low} 1380 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 0 0 0 {name=Nie model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l167 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l168 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {2 fins: local enable inverter} 1980 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 150 0 0 {name=Nien model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2060 120 0 1 {name=l171 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l172 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2060 180 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l174 sig_type=std_logic lab=vss}
T {2 fins: local enable inverter} 1980 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 -300 0 0 {name=Nb1p model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l175 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l176 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {4 fins: light load on a3} 1380 -260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 -150 0 0 {name=Nb1n model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l179 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l180 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1460 -120 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 -150 0 1 {name=l182 sig_type=std_logic lab=vss}
T {3 fins: threshold near mid swing} 1380 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1740 -300 0 0 {name=Nb2p model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1760 -330 0 1 {name=l183 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l184 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1760 -270 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -300 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {8 fins: quad_div clock inputs and wire} 1680 -260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1740 -150 0 0 {name=Nb2n model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 1760 -180 0 1 {name=l187 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l188 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1760 -120 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -150 0 1 {name=l190 sig_type=std_logic lab=vss}
T {6 fins: edges matched to the pfet} 1680 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 -600 0 0 {name=Npd1 model=pmos_slvt nfin=64}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l191 sig_type=std_logic lab=pdm}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l192 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {64 fins, stacked: 1:2 to the ring for low mirrored noise, vsg near 0.3 V} 2340 -560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 -450 0 0 {name=Npd2 model=pmos_slvt nfin=64}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l195 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l196 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l197 sig_type=std_logic lab=pdm}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {second half of the diode} 2340 -410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 -750 0 0 {name=Npsw model=pmos_lvt nfin=96}
C {devices/lab_pin.sym} 2720 -780 0 1 {name=l199 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 2680 -750 0 0 {name=l200 sig_type=std_logic lab=band[4]}
C {devices/lab_pin.sym} 2720 -720 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -750 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {96 fins: under 10 mV drop} 2640 -710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 -600 0 0 {name=Npe1 model=pmos_slvt nfin=60}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l203 sig_type=std_logic lab=pxm}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l204 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l205 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {60 fins, on in the low range: centres the seam} 2640 -560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 -450 0 0 {name=Npe2 model=pmos_slvt nfin=60}
C {devices/lab_pin.sym} 2720 -480 0 1 {name=l207 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2680 -450 0 0 {name=l208 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2720 -420 0 1 {name=l209 sig_type=std_logic lab=pxm}
C {devices/lab_pin.sym} 2720 -450 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {second half of the low-range diode} 2640 -410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3000 -600 0 0 {name=Npu model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=l211 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l212 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {2 fins: starving pfets off while en is low} 2940 -560 0 0 0.2 0.2 {}
C {devices/res.sym} 3000 -300 0 0 {name=Rf value="\{2.15k*rscale\}" m=1}
C {devices/lab_pin.sym} 3000 -330 0 1 {name=l215 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3000 -270 0 1 {name=l216 sig_type=std_logic lab=s0}
T {2.15k: floor, about 80% of the current} 3015 -310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 -150 0 0 {name=Nvi1 model=nmos_slvt nfin=32}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l217 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l218 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l219 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l220 sig_type=std_logic lab=vss}
T {32 fins, stacked slvt: conducts from 0.2 V} 2340 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 0 0 0 {name=Nvi2 model=nmos_slvt nfin=32}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l221 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l222 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l223 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l224 sig_type=std_logic lab=vss}
T {second half of the V-to-I nfet} 2340 40 0 0 0.2 0.2 {}
C {devices/res.sym} 2400 170 0 0 {name=Rv value="\{3.15k*rscale\}" m=1}
C {devices/lab_pin.sym} 2400 140 0 1 {name=l225 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 2400 200 0 1 {name=l226 sig_type=std_logic lab=s0}
T {3.15k: 16% tuning a band at ss, Kvco in the pump range at ff} 2415 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 300 0 0 {name=Nen model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l227 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l228 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l230 sig_type=std_logic lab=vss}
T {64 fins: 0.08k under the resistors, open while en is low} 2640 340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 -600 0 0 {name=Npm1 model=pmos_slvt nfin=64}
C {devices/lab_pin.sym} 3320 -630 0 1 {name=l231 sig_type=std_logic lab=pmm}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l232 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3320 -570 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 -600 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {64 fins, stacked: the reference into the nfet diode} 3240 -560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 -450 0 0 {name=Npm2 model=pmos_slvt nfin=64}
C {devices/lab_pin.sym} 3320 -480 0 1 {name=l235 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3280 -450 0 0 {name=l236 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3320 -420 0 1 {name=l237 sig_type=std_logic lab=pmm}
C {devices/lab_pin.sym} 3320 -450 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {second half of the mirror} 3240 -410 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 -150 0 0 {name=Nnd1 model=nmos_slvt nfin=48}
C {devices/lab_pin.sym} 3320 -180 0 1 {name=l239 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3280 -150 0 0 {name=l240 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3320 -120 0 1 {name=l241 sig_type=std_logic lab=ndm}
C {devices/lab_pin.sym} 3320 -150 0 1 {name=l242 sig_type=std_logic lab=vss}
T {48 fins, stacked: nfet diode, 1:2 to the ring} 3240 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 0 0 0 {name=Nnd2 model=nmos_slvt nfin=48}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l243 sig_type=std_logic lab=ndm}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l244 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l246 sig_type=std_logic lab=vss}
T {second half of the nfet diode} 3240 40 0 0 0.2 0.2 {}
