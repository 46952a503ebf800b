v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* osc_footed_nand2_1.sym    footed DCVSL NAND2 symbol
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -120 -60 -80 -60 {}
L 4 -120 -30 -80 -30 {}
L 4 -120 0 -80 0 {}
L 4 -120 30 -80 30 {}
L 4 -120 60 -80 60 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
L 7 0 -120 0 -80 {}
L 7 0 80 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=A_N dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=B dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=B_N dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=CLK dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=Y dir=out}
B 5 117.5 17.5 122.5 22.5 {name=Y_N dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {A} -75 -66 0 0 0.2 0.2 {}
T {A_N} -75 -36 0 0 0.2 0.2 {}
T {B} -75 -6 0 0 0.2 0.2 {}
T {B_N} -75 24 0 0 0.2 0.2 {}
T {CLK} -75 54 0 0 0.2 0.2 {}
T {Y} 75 -26 0 1 0.2 0.2 {}
T {Y_N} 75 14 0 1 0.2 0.2 {}
T {VDD} 5 -76 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.25 0.25 {}
