v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* osc_separator_1.sch    dual-rail separator heading a precharge chain
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -380 -700 0 0 0.4 0.4 {}
T {One pass PMOS and one pull-down NMOS per rail, both gates on P} 60 -700 0 0 0.4 0.4 {}
N 120 -560 210 -560 {lab=VDD}
N 120 -590 120 -610 {lab=A}
N 120 -420 210 -420 {lab=VSS}
N 120 -390 120 -370 {lab=VSS}
N 120 -530 120 -490 {lab=X}
N 120 -490 120 -450 {lab=X}
N 120 -490 180 -490 {lab=X}
N 80 -560 60 -560 {lab=P}
N 80 -420 60 -420 {lab=P}
N 60 -560 60 -490 {lab=P}
N 60 -490 60 -420 {lab=P}
N 30 -490 60 -490 {lab=P}
N 420 -560 510 -560 {lab=VDD}
N 420 -590 420 -610 {lab=A_N}
N 420 -420 510 -420 {lab=VSS}
N 420 -390 420 -370 {lab=VSS}
N 420 -530 420 -490 {lab=X_N}
N 420 -490 420 -450 {lab=X_N}
N 420 -490 480 -490 {lab=X_N}
N 380 -560 360 -560 {lab=P}
N 380 -420 360 -420 {lab=P}
N 360 -560 360 -490 {lab=P}
N 360 -490 360 -420 {lab=P}
N 330 -490 360 -490 {lab=P}
C {devices/ipin.sym} -300 -620 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -580 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=P}
C {devices/opin.sym} -300 -500 0 0 {name=p4 lab=X}
C {devices/opin.sym} -300 -460 0 0 {name=p5 lab=X_N}
C {devices/iopin.sym} -300 -420 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=MP_X
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -560 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -610 1 0 {name=l11 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -420 0 0 {name=MN_X
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -420 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -370 3 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -490 2 0 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 30 -490 0 0 {name=l15 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MP_X_N
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 510 -560 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -610 1 0 {name=l21 sig_type=std_logic lab=A_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -420 0 0 {name=MN_X_N
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 510 -420 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -370 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -490 2 0 {name=l24 sig_type=std_logic lab=X_N}
C {devices/lab_pin.sym} 330 -490 0 0 {name=l25 sig_type=std_logic lab=P}
