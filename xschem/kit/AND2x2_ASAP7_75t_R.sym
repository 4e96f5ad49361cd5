v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist AND2x2_ASAP7_75t_R"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 60 0 50 {}
T {VSS} 4 36 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -50 {}
T {VDD} 4 -48 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B dir=in}
L 4 -80 -20 -60 -20 {}
T {B} -56 -34 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A dir=in}
L 4 -80 20 -60 20 {}
T {A} -56 6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
L 4 80 0 60 0 {}
T {Y} 20 -14 0 0 0.15 0.15 {}
T {AND2x2} -50 -6 0 0 0.2 0.2 {}
T {@name} -50 10 0 0 0.15 0.15 {}
