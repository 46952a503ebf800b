v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* osc_footed_nand2_1.sch    footed DCVSL NAND2
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -380 -300 0 0 0.4 0.4 {}
T {Node DN: precharge, parallel pull-down} 60 -300 0 0 0.4 0.4 {}
T {Node DP: precharge, series pull-down} 760 -300 0 0 0.4 0.4 {}
T {Foot (two fingers side by side in the bottom half of the layout)} 60 440 0 0 0.4 0.4 {}
T {Output inverters} 1260 -300 0 0 0.4 0.4 {}
T {Keepers} 1260 200 0 0 0.4 0.4 {}
N 140 -120 120 -120 {lab=CLK}
N 180 -120 270 -120 {lab=VDD}
N 180 -150 180 -170 {lab=VDD}
N 180 -90 180 -70 {lab=DN}
N 140 80 120 80 {lab=A_N}
N 180 80 270 80 {lab=VSS}
N 180 50 180 30 {lab=DN}
N 180 110 180 130 {lab=FOOT}
N 440 80 420 80 {lab=B_N}
N 480 80 570 80 {lab=VSS}
N 480 50 480 30 {lab=DN}
N 480 110 480 130 {lab=FOOT}
N 840 -120 820 -120 {lab=CLK}
N 880 -120 970 -120 {lab=VDD}
N 880 -150 880 -170 {lab=VDD}
N 880 -90 880 -70 {lab=DP}
N 840 80 820 80 {lab=A}
N 880 80 970 80 {lab=VSS}
N 880 50 880 30 {lab=DP}
N 880 110 880 130 {lab=SN}
N 840 260 820 260 {lab=B}
N 880 260 970 260 {lab=VSS}
N 880 230 880 210 {lab=SN}
N 880 290 880 310 {lab=FOOT}
N 140 560 120 560 {lab=CLK}
N 180 560 270 560 {lab=VSS}
N 180 530 180 510 {lab=FOOT}
N 180 590 180 610 {lab=VSS}
N 1340 -120 1320 -120 {lab=DN}
N 1380 -120 1470 -120 {lab=VDD}
N 1380 -150 1380 -170 {lab=VDD}
N 1380 -90 1380 -70 {lab=Y}
N 1340 80 1320 80 {lab=DN}
N 1380 80 1470 80 {lab=VSS}
N 1380 50 1380 30 {lab=Y}
N 1380 110 1380 130 {lab=VSS}
N 1660 -120 1640 -120 {lab=DP}
N 1700 -120 1790 -120 {lab=VDD}
N 1700 -150 1700 -170 {lab=VDD}
N 1700 -90 1700 -70 {lab=Y_N}
N 1660 80 1640 80 {lab=DP}
N 1700 80 1790 80 {lab=VSS}
N 1700 50 1700 30 {lab=Y_N}
N 1700 110 1700 130 {lab=VSS}
N 1340 340 1320 340 {lab=Y}
N 1380 340 1470 340 {lab=VDD}
N 1380 310 1380 290 {lab=VDD}
N 1380 370 1380 390 {lab=DN}
N 1660 340 1640 340 {lab=Y_N}
N 1700 340 1790 340 {lab=VDD}
N 1700 310 1700 290 {lab=VDD}
N 1700 370 1700 390 {lab=DP}
C {devices/ipin.sym} -300 -240 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -200 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -300 -120 0 0 {name=p4 lab=B_N}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -300 -40 0 0 {name=p6 lab=Y}
C {devices/opin.sym} -300 0 0 0 {name=p7 lab=Y_N}
C {devices/iopin.sym} -300 40 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 80 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 0 {name=MP_PRECHARGE_N
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 270 -120 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -170 1 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -70 3 0 {name=l13 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=MN_DN_A
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 80 0 0 {name=l14 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 270 80 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 30 1 0 {name=l16 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 180 130 3 0 {name=l17 sig_type=std_logic lab=FOOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 0 {name=MN_DN_B
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 80 0 0 {name=l18 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 570 80 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 30 1 0 {name=l20 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 480 130 3 0 {name=l21 sig_type=std_logic lab=FOOT}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -120 0 0 {name=MP_PRECHARGE_P
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 970 -120 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -170 1 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -70 3 0 {name=l25 sig_type=std_logic lab=DP}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 80 0 0 {name=MN_DP_A
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 80 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 970 80 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 30 1 0 {name=l28 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 880 130 3 0 {name=l29 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 260 0 0 {name=MN_DP_B
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 260 0 0 {name=l30 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 970 260 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 210 1 0 {name=l32 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 880 310 3 0 {name=l33 sig_type=std_logic lab=FOOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 560 0 0 {name=MN_FOOT
w=1.92u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 560 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 270 560 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 510 1 0 {name=l36 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 180 610 3 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -120 0 0 {name=MP_Y
w=1.12u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l38 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1470 -120 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -170 1 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -70 3 0 {name=l41 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 80 0 0 {name=MN_Y
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l42 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1470 80 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 30 1 0 {name=l44 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1380 130 3 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -120 0 0 {name=MP_YN
w=1.12u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -120 0 0 {name=l46 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1790 -120 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -170 1 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -70 3 0 {name=l49 sig_type=std_logic lab=Y_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 80 0 0 {name=MN_YN
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 80 0 0 {name=l50 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1790 80 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 30 1 0 {name=l52 sig_type=std_logic lab=Y_N}
C {devices/lab_pin.sym} 1700 130 3 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 340 0 0 {name=MP_KEEPER_N
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l54 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1470 340 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 290 1 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 390 3 0 {name=l57 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 340 0 0 {name=MP_KEEPER_P
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 340 0 0 {name=l58 sig_type=std_logic lab=Y_N}
C {devices/lab_pin.sym} 1790 340 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 290 1 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 390 3 0 {name=l61 sig_type=std_logic lab=DP}
