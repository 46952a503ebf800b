v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* osc_footless_aoi21_1.sym    footless dual-rail domino AOI21 symbol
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
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -120 -90 -80 -90 {}
L 4 -120 -60 -80 -60 {}
L 4 -120 -30 -80 -30 {}
L 4 -120 0 -80 0 {}
L 4 -120 30 -80 30 {}
L 4 -120 60 -80 60 {}
L 4 -120 90 -80 90 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
L 7 0 -150 0 -110 {}
L 7 0 110 0 150 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=A1 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A1_N dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=A2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=A2_N dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=B1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=B1_N dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=P dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=Y dir=out}
B 5 117.5 17.5 122.5 22.5 {name=Y_N dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {A1} -75 -96 0 0 0.2 0.2 {}
T {A1_N} -75 -66 0 0 0.2 0.2 {}
T {A2} -75 -36 0 0 0.2 0.2 {}
T {A2_N} -75 -6 0 0 0.2 0.2 {}
T {B1} -75 24 0 0 0.2 0.2 {}
T {B1_N} -75 54 0 0 0.2 0.2 {}
T {P} -75 84 0 0 0.2 0.2 {}
T {Y} 75 -26 0 1 0.2 0.2 {}
T {Y_N} 75 14 0 1 0.2 0.2 {}
T {VDD} 5 -106 0 0 0.2 0.2 {}
T {VSS} 5 94 0 0 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.25 0.25 {}
T {@name} 85 -130 0 0 0.25 0.25 {}
