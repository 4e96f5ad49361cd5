v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFASRHQNx1_ASAP7_75t_R"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -90 60 90 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 90 {}
T {VSS} 4 76 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -90 {}
T {VDD} 4 -88 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CLK dir=in}
L 4 -80 -60 -60 -60 {}
T {CLK} -56 -74 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
L 4 -80 -20 -60 -20 {}
T {D} -56 -34 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RESETN dir=in}
L 4 -80 20 -60 20 {}
T {RESETN} -56 6 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SETN dir=in}
L 4 -80 60 -60 60 {}
T {SETN} -56 46 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=QN dir=out}
L 4 80 0 60 0 {}
T {QN} 20 -14 0 0 0.15 0.15 {}
T {DFFASRHQNx1} -50 -6 0 0 0.2 0.2 {}
T {@name} -50 10 0 0 0.15 0.15 {}
