v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist HB1xp67_ASAP7_75t_R"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 4 0 40 0 30 {}
T {VSS} 4 16 0 0 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 4 0 -40 0 -30 {}
T {VDD} 4 -28 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
L 4 -80 0 -60 0 {}
T {A} -56 -14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
L 4 80 0 60 0 {}
T {Y} 20 -14 0 0 0.15 0.15 {}
T {HB1xp67} -50 -6 0 0 0.2 0.2 {}
T {@name} -50 10 0 0 0.15 0.15 {}
