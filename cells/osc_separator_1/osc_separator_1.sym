v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* osc_separator_1.sym    dual-rail separator symbol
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
L 4 -120 -40 -80 -40 {}
L 4 -120 0 -80 0 {}
L 4 -120 40 -80 40 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
L 7 0 -120 0 -80 {}
L 7 0 80 0 120 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=A dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=A_N dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=P dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=X dir=out}
B 5 117.5 17.5 122.5 22.5 {name=X_N dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {A} -75 -46 0 0 0.2 0.2 {}
T {A_N} -75 -6 0 0 0.2 0.2 {}
T {P} -75 34 0 0 0.2 0.2 {}
T {X} 75 -26 0 1 0.2 0.2 {}
T {X_N} 75 14 0 1 0.2 0.2 {}
T {VDD} 5 -76 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.25 0.25 {}
