v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* osc_footless_nand2_1.sch    footless dual-rail domino NAND2
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -380 -700 0 0 0.4 0.4 {}
T {Control inverters (one per rail, NMOS source on the rail)} 60 -700 0 0 0.4 0.4 {}
T {Node DN: precharge tree, parallel pull-down} 60 -270 0 0 0.4 0.4 {}
T {Node DP: precharge tree, series pull-down} 760 -270 0 0 0.4 0.4 {}
T {PC_B device at VDD, PC_A device at DP (layout order)} 760 -220 0 0 0.25 0.25 {}
T {Output inverters} 1260 -270 0 0 0.4 0.4 {}
T {Keepers} 1260 200 0 0 0.4 0.4 {}
N 120 -560 210 -560 {lab=VDD}
N 120 -590 120 -610 {lab=VDD}
N 120 -420 210 -420 {lab=VSS}
N 120 -390 120 -370 {lab=A}
N 120 -530 120 -490 {lab=PC_A}
N 120 -490 120 -450 {lab=PC_A}
N 120 -490 180 -490 {lab=PC_A}
N 80 -560 60 -560 {lab=P}
N 80 -420 60 -420 {lab=P}
N 60 -560 60 -490 {lab=P}
N 60 -490 60 -420 {lab=P}
N 30 -490 60 -490 {lab=P}
N 420 -560 510 -560 {lab=VDD}
N 420 -590 420 -610 {lab=VDD}
N 420 -420 510 -420 {lab=VSS}
N 420 -390 420 -370 {lab=A_N}
N 420 -530 420 -490 {lab=PC_A_N}
N 420 -490 420 -450 {lab=PC_A_N}
N 420 -490 480 -490 {lab=PC_A_N}
N 380 -560 360 -560 {lab=P}
N 380 -420 360 -420 {lab=P}
N 360 -560 360 -490 {lab=P}
N 360 -490 360 -420 {lab=P}
N 330 -490 360 -490 {lab=P}
N 720 -560 810 -560 {lab=VDD}
N 720 -590 720 -610 {lab=VDD}
N 720 -420 810 -420 {lab=VSS}
N 720 -390 720 -370 {lab=B}
N 720 -530 720 -490 {lab=PC_B}
N 720 -490 720 -450 {lab=PC_B}
N 720 -490 780 -490 {lab=PC_B}
N 680 -560 660 -560 {lab=P}
N 680 -420 660 -420 {lab=P}
N 660 -560 660 -490 {lab=P}
N 660 -490 660 -420 {lab=P}
N 630 -490 660 -490 {lab=P}
N 1020 -560 1110 -560 {lab=VDD}
N 1020 -590 1020 -610 {lab=VDD}
N 1020 -420 1110 -420 {lab=VSS}
N 1020 -390 1020 -370 {lab=B_N}
N 1020 -530 1020 -490 {lab=PC_B_N}
N 1020 -490 1020 -450 {lab=PC_B_N}
N 1020 -490 1080 -490 {lab=PC_B_N}
N 980 -560 960 -560 {lab=P}
N 980 -420 960 -420 {lab=P}
N 960 -560 960 -490 {lab=P}
N 960 -490 960 -420 {lab=P}
N 930 -490 960 -490 {lab=P}
N 140 -120 120 -120 {lab=PC_A_N}
N 180 -120 270 -120 {lab=VDD}
N 180 -150 180 -170 {lab=VDD}
N 140 0 120 0 {lab=PC_B_N}
N 180 0 270 0 {lab=VDD}
N 180 -90 180 -60 {lab=TN}
N 180 -60 180 -30 {lab=TN}
N 180 -60 240 -60 {lab=TN}
N 180 30 180 80 {lab=DN}
N 180 80 180 130 {lab=DN}
N 180 80 480 80 {lab=DN}
N 480 80 480 130 {lab=DN}
N 480 80 560 80 {lab=DN}
N 140 160 120 160 {lab=A_N}
N 180 160 270 160 {lab=VSS}
N 180 190 180 210 {lab=VSS}
N 440 160 420 160 {lab=B_N}
N 480 160 570 160 {lab=VSS}
N 480 190 480 210 {lab=VSS}
N 840 -120 820 -120 {lab=PC_B}
N 880 -120 970 -120 {lab=VDD}
N 880 -150 880 -170 {lab=VDD}
N 840 0 820 0 {lab=PC_A}
N 880 0 970 0 {lab=VDD}
N 880 -90 880 -60 {lab=TP}
N 880 -60 880 -30 {lab=TP}
N 880 -60 940 -60 {lab=TP}
N 880 30 880 80 {lab=DP}
N 880 80 880 130 {lab=DP}
N 880 80 960 80 {lab=DP}
N 840 160 820 160 {lab=A}
N 880 160 970 160 {lab=VSS}
N 840 300 820 300 {lab=B}
N 880 300 970 300 {lab=VSS}
N 880 330 880 350 {lab=VSS}
N 880 190 880 230 {lab=SN}
N 880 230 880 270 {lab=SN}
N 880 230 940 230 {lab=SN}
N 1380 -80 1470 -80 {lab=VDD}
N 1380 -110 1380 -130 {lab=VDD}
N 1380 60 1470 60 {lab=VSS}
N 1380 90 1380 110 {lab=VSS}
N 1380 -50 1380 -10 {lab=Y}
N 1380 -10 1380 30 {lab=Y}
N 1380 -10 1440 -10 {lab=Y}
N 1340 -80 1320 -80 {lab=DN}
N 1340 60 1320 60 {lab=DN}
N 1320 -80 1320 -10 {lab=DN}
N 1320 -10 1320 60 {lab=DN}
N 1290 -10 1320 -10 {lab=DN}
N 1700 -80 1790 -80 {lab=VDD}
N 1700 -110 1700 -130 {lab=VDD}
N 1700 60 1790 60 {lab=VSS}
N 1700 90 1700 110 {lab=VSS}
N 1700 -50 1700 -10 {lab=Y_N}
N 1700 -10 1700 30 {lab=Y_N}
N 1700 -10 1760 -10 {lab=Y_N}
N 1660 -80 1640 -80 {lab=DP}
N 1660 60 1640 60 {lab=DP}
N 1640 -80 1640 -10 {lab=DP}
N 1640 -10 1640 60 {lab=DP}
N 1610 -10 1640 -10 {lab=DP}
N 1340 340 1320 340 {lab=Y}
N 1380 340 1470 340 {lab=VDD}
N 1380 310 1380 290 {lab=VDD}
N 1380 370 1380 390 {lab=DN}
N 1660 340 1640 340 {lab=Y_N}
N 1700 340 1790 340 {lab=VDD}
N 1700 310 1700 290 {lab=VDD}
N 1700 370 1700 390 {lab=DP}
C {devices/ipin.sym} -300 -620 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -580 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -300 -500 0 0 {name=p4 lab=B_N}
C {devices/ipin.sym} -300 -460 0 0 {name=p5 lab=P}
C {devices/opin.sym} -300 -420 0 0 {name=p6 lab=Y}
C {devices/opin.sym} -300 -380 0 0 {name=p7 lab=Y_N}
C {devices/iopin.sym} -300 -340 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 -300 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=MP_C_A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -560 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -610 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -420 0 0 {name=MN_C_A
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -420 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -370 3 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 -490 2 0 {name=l14 sig_type=std_logic lab=PC_A}
C {devices/lab_pin.sym} 30 -490 0 0 {name=l15 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MP_C_A_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 510 -560 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -610 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -420 0 0 {name=MN_C_A_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 510 -420 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -370 3 0 {name=l19 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 480 -490 2 0 {name=l20 sig_type=std_logic lab=PC_A_N}
C {devices/lab_pin.sym} 330 -490 0 0 {name=l21 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=MP_C_B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 810 -560 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -610 1 0 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -420 0 0 {name=MN_C_B
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 810 -420 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -370 3 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 780 -490 2 0 {name=l26 sig_type=std_logic lab=PC_B}
C {devices/lab_pin.sym} 630 -490 0 0 {name=l27 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -560 0 0 {name=MP_C_B_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1110 -560 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -610 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -420 0 0 {name=MN_C_B_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1110 -420 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -370 3 0 {name=l31 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 1080 -490 2 0 {name=l32 sig_type=std_logic lab=PC_B_N}
C {devices/lab_pin.sym} 930 -490 0 0 {name=l33 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 0 {name=MP_TN_A
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l34 sig_type=std_logic lab=PC_A_N}
C {devices/lab_pin.sym} 270 -120 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -170 1 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MP_TN_B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 0 0 0 {name=l37 sig_type=std_logic lab=PC_B_N}
C {devices/lab_pin.sym} 270 0 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -60 2 0 {name=l39 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 560 80 2 0 {name=l40 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 160 0 0 {name=MN_DN_A
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 160 0 0 {name=l41 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 270 160 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 210 3 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 160 0 0 {name=MN_DN_B
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 160 0 0 {name=l44 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 570 160 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 210 3 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -120 0 0 {name=MP_TP_B
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l47 sig_type=std_logic lab=PC_B}
C {devices/lab_pin.sym} 970 -120 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -170 1 0 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MP_TP_A
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 0 0 0 {name=l50 sig_type=std_logic lab=PC_A}
C {devices/lab_pin.sym} 970 0 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -60 2 0 {name=l52 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 960 80 2 0 {name=l53 sig_type=std_logic lab=DP}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 160 0 0 {name=MN_DP_A
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 160 0 0 {name=l54 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 970 160 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 300 0 0 {name=MN_DP_B
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 300 0 0 {name=l56 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 970 300 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 350 3 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 230 2 0 {name=l59 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -80 0 0 {name=MP_Y
w=1.12u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1470 -80 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -130 1 0 {name=l61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 60 0 0 {name=MN_Y
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1470 60 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 110 3 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -10 2 0 {name=l64 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1290 -10 0 0 {name=l65 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -80 0 0 {name=MP_YN
w=1.12u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1790 -80 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -130 1 0 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=MN_YN
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1790 60 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 110 3 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -10 2 0 {name=l70 sig_type=std_logic lab=Y_N}
C {devices/lab_pin.sym} 1610 -10 0 0 {name=l71 sig_type=std_logic lab=DP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 340 0 0 {name=MP_K_N
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l72 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1470 340 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 290 1 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 390 3 0 {name=l75 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 340 0 0 {name=MP_K_P
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 340 0 0 {name=l76 sig_type=std_logic lab=Y_N}
C {devices/lab_pin.sym} 1790 340 2 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 290 1 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 390 3 0 {name=l79 sig_type=std_logic lab=DP}
