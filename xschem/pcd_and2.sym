v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=A_N dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=B dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B_N dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=CLKB dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=out}
B 5 77.5 17.5 82.5 22.5 {name=Y_N dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {A} -55 -84 0 0 0.2 0.2 {}
T {A_N} -55 -64 0 0 0.2 0.2 {}
T {B} -55 -44 0 0 0.2 0.2 {}
T {B_N} -55 -24 0 0 0.2 0.2 {}
T {CLK} -55 36 0 0 0.2 0.2 {}
T {CLKB} -55 56 0 0 0.2 0.2 {}
T {Y} 55 -26 0 1 0.2 0.2 {}
T {Y_N} 55 14 0 1 0.2 0.2 {}
T {VDD} 5 -96 0 0 0.2 0.2 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 65 -120 0 0 0.2 0.2 {}
