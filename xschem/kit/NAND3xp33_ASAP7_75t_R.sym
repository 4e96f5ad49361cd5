v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist NAND3xp33_ASAP7_75t_R"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 70 {}
T {VSS} 4 56 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -70 {}
T {VDD} 4 -68 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
L 4 -80 -40 -60 -40 {}
T {A} -56 -54 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
L 4 -80 0 -60 0 {}
T {B} -56 -14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=C dir=in}
L 4 -80 40 -60 40 {}
T {C} -56 26 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
L 4 80 0 60 0 {}
T {Y} 20 -14 0 0 0.15 0.15 {}
T {NAND3xp33} -50 -6 0 0 0.2 0.2 {}
T {@name} -50 10 0 0 0.15 0.15 {}
