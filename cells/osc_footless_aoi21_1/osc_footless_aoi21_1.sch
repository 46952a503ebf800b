v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* osc_footless_aoi21_1.sch    footless dual-rail domino AOI21
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -380 -700 0 0 0.4 0.4 {}
T {Control inverters (one per rail, NMOS source on the rail)} 60 -700 0 0 0.4 0.4 {}
T {Node DN: precharge tree, OA21 pull-down} 60 -270 0 0 0.4 0.4 {}
T {PC_A1_N device at VDD, PC_B1_N device at DN (layout order)} 60 -220 0 0 0.25 0.25 {}
T {B1_N at DN, A1_N and A2_N at VSS (layout order)} 60 520 0 0 0.25 0.25 {}
T {Node DP: precharge tree, AO21 pull-down} 760 -270 0 0 0.4 0.4 {}
T {PC_A1 device at VDD, PC_B1 device at DP (layout order)} 760 -220 0 0 0.25 0.25 {}
T {Output inverters} 1460 -270 0 0 0.4 0.4 {}
T {Keepers} 1460 200 0 0 0.4 0.4 {}
N 120 -560 210 -560 {lab=VDD}
N 120 -590 120 -610 {lab=VDD}
N 120 -420 210 -420 {lab=VSS}
N 120 -390 120 -370 {lab=A1}
N 120 -530 120 -490 {lab=PC_A1}
N 120 -490 120 -450 {lab=PC_A1}
N 120 -490 180 -490 {lab=PC_A1}
N 80 -560 60 -560 {lab=P}
N 80 -420 60 -420 {lab=P}
N 60 -560 60 -490 {lab=P}
N 60 -490 60 -420 {lab=P}
N 30 -490 60 -490 {lab=P}
N 420 -560 510 -560 {lab=VDD}
N 420 -590 420 -610 {lab=VDD}
N 420 -420 510 -420 {lab=VSS}
N 420 -390 420 -370 {lab=A1_N}
N 420 -530 420 -490 {lab=PC_A1_N}
N 420 -490 420 -450 {lab=PC_A1_N}
N 420 -490 480 -490 {lab=PC_A1_N}
N 380 -560 360 -560 {lab=P}
N 380 -420 360 -420 {lab=P}
N 360 -560 360 -490 {lab=P}
N 360 -490 360 -420 {lab=P}
N 330 -490 360 -490 {lab=P}
N 720 -560 810 -560 {lab=VDD}
N 720 -590 720 -610 {lab=VDD}
N 720 -420 810 -420 {lab=VSS}
N 720 -390 720 -370 {lab=A2}
N 720 -530 720 -490 {lab=PC_A2}
N 720 -490 720 -450 {lab=PC_A2}
N 720 -490 780 -490 {lab=PC_A2}
N 680 -560 660 -560 {lab=P}
N 680 -420 660 -420 {lab=P}
N 660 -560 660 -490 {lab=P}
N 660 -490 660 -420 {lab=P}
N 630 -490 660 -490 {lab=P}
N 1020 -560 1110 -560 {lab=VDD}
N 1020 -590 1020 -610 {lab=VDD}
N 1020 -420 1110 -420 {lab=VSS}
N 1020 -390 1020 -370 {lab=A2_N}
N 1020 -530 1020 -490 {lab=PC_A2_N}
N 1020 -490 1020 -450 {lab=PC_A2_N}
N 1020 -490 1080 -490 {lab=PC_A2_N}
N 980 -560 960 -560 {lab=P}
N 980 -420 960 -420 {lab=P}
N 960 -560 960 -490 {lab=P}
N 960 -490 960 -420 {lab=P}
N 930 -490 960 -490 {lab=P}
N 1320 -560 1410 -560 {lab=VDD}
N 1320 -590 1320 -610 {lab=VDD}
N 1320 -420 1410 -420 {lab=VSS}
N 1320 -390 1320 -370 {lab=B1}
N 1320 -530 1320 -490 {lab=PC_B1}
N 1320 -490 1320 -450 {lab=PC_B1}
N 1320 -490 1380 -490 {lab=PC_B1}
N 1280 -560 1260 -560 {lab=P}
N 1280 -420 1260 -420 {lab=P}
N 1260 -560 1260 -490 {lab=P}
N 1260 -490 1260 -420 {lab=P}
N 1230 -490 1260 -490 {lab=P}
N 1620 -560 1710 -560 {lab=VDD}
N 1620 -590 1620 -610 {lab=VDD}
N 1620 -420 1710 -420 {lab=VSS}
N 1620 -390 1620 -370 {lab=B1_N}
N 1620 -530 1620 -490 {lab=PC_B1_N}
N 1620 -490 1620 -450 {lab=PC_B1_N}
N 1620 -490 1680 -490 {lab=PC_B1_N}
N 1580 -560 1560 -560 {lab=P}
N 1580 -420 1560 -420 {lab=P}
N 1560 -560 1560 -490 {lab=P}
N 1560 -490 1560 -420 {lab=P}
N 1530 -490 1560 -490 {lab=P}
N 140 -120 120 -120 {lab=PC_A1_N}
N 180 -120 270 -120 {lab=VDD}
N 180 -150 180 -170 {lab=VDD}
N 140 0 120 0 {lab=PC_A2_N}
N 180 0 270 0 {lab=VDD}
N 180 -90 180 -60 {lab=TN1}
N 180 -60 180 -30 {lab=TN1}
N 180 -60 240 -60 {lab=TN1}
N 140 120 120 120 {lab=PC_B1_N}
N 180 120 270 120 {lab=VDD}
N 180 30 180 60 {lab=TN2}
N 180 60 180 90 {lab=TN2}
N 180 60 240 60 {lab=TN2}
N 180 150 180 200 {lab=DN}
N 180 200 180 250 {lab=DN}
N 180 200 480 200 {lab=DN}
N 480 200 560 200 {lab=DN}
N 140 280 120 280 {lab=B1_N}
N 180 280 270 280 {lab=VSS}
N 180 310 180 350 {lab=SN}
N 180 350 180 390 {lab=SN}
N 180 350 480 350 {lab=SN}
N 480 350 480 390 {lab=SN}
N 480 350 560 350 {lab=SN}
N 140 420 120 420 {lab=A1_N}
N 440 420 420 420 {lab=A2_N}
N 480 420 570 420 {lab=VSS}
N 480 450 480 470 {lab=VSS}
N 180 420 270 420 {lab=VSS}
N 180 450 180 470 {lab=VSS}
N 840 -120 820 -120 {lab=PC_A1}
N 880 -120 970 -120 {lab=VDD}
N 880 -150 880 -170 {lab=VDD}
N 840 0 820 0 {lab=PC_A2}
N 880 0 970 0 {lab=VDD}
N 880 -90 880 -60 {lab=TP1}
N 880 -60 880 -30 {lab=TP1}
N 880 -60 940 -60 {lab=TP1}
N 840 120 820 120 {lab=PC_B1}
N 880 120 970 120 {lab=VDD}
N 880 30 880 60 {lab=TP2}
N 880 60 880 90 {lab=TP2}
N 880 60 940 60 {lab=TP2}
N 880 150 880 200 {lab=DP}
N 880 200 880 250 {lab=DP}
N 880 200 1180 200 {lab=DP}
N 1180 200 1180 250 {lab=DP}
N 1180 200 1260 200 {lab=DP}
N 840 280 820 280 {lab=A1}
N 880 280 970 280 {lab=VSS}
N 880 310 880 350 {lab=SP}
N 880 350 880 390 {lab=SP}
N 880 350 940 350 {lab=SP}
N 840 420 820 420 {lab=A2}
N 880 420 970 420 {lab=VSS}
N 880 450 880 470 {lab=VSS}
N 1140 280 1120 280 {lab=B1}
N 1180 280 1270 280 {lab=VSS}
N 1180 310 1180 330 {lab=VSS}
N 1580 -80 1670 -80 {lab=VDD}
N 1580 -110 1580 -130 {lab=VDD}
N 1580 60 1670 60 {lab=VSS}
N 1580 90 1580 110 {lab=VSS}
N 1580 -50 1580 -10 {lab=Y}
N 1580 -10 1580 30 {lab=Y}
N 1580 -10 1640 -10 {lab=Y}
N 1540 -80 1520 -80 {lab=DN}
N 1540 60 1520 60 {lab=DN}
N 1520 -80 1520 -10 {lab=DN}
N 1520 -10 1520 60 {lab=DN}
N 1490 -10 1520 -10 {lab=DN}
N 1900 -80 1990 -80 {lab=VDD}
N 1900 -110 1900 -130 {lab=VDD}
N 1900 60 1990 60 {lab=VSS}
N 1900 90 1900 110 {lab=VSS}
N 1900 -50 1900 -10 {lab=Y_N}
N 1900 -10 1900 30 {lab=Y_N}
N 1900 -10 1960 -10 {lab=Y_N}
N 1860 -80 1840 -80 {lab=DP}
N 1860 60 1840 60 {lab=DP}
N 1840 -80 1840 -10 {lab=DP}
N 1840 -10 1840 60 {lab=DP}
N 1810 -10 1840 -10 {lab=DP}
N 1540 340 1520 340 {lab=Y}
N 1580 340 1670 340 {lab=VDD}
N 1580 310 1580 290 {lab=VDD}
N 1580 370 1580 390 {lab=DN}
N 1860 340 1840 340 {lab=Y_N}
N 1900 340 1990 340 {lab=VDD}
N 1900 310 1900 290 {lab=VDD}
N 1900 370 1900 390 {lab=DP}
C {devices/ipin.sym} -300 -620 0 0 {name=p1 lab=A1}
C {devices/ipin.sym} -300 -580 0 0 {name=p2 lab=A1_N}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} -300 -500 0 0 {name=p4 lab=A2_N}
C {devices/ipin.sym} -300 -460 0 0 {name=p5 lab=B1}
C {devices/ipin.sym} -300 -420 0 0 {name=p6 lab=B1_N}
C {devices/ipin.sym} -300 -380 0 0 {name=p7 lab=P}
C {devices/opin.sym} -300 -340 0 0 {name=p8 lab=Y}
C {devices/opin.sym} -300 -300 0 0 {name=p9 lab=Y_N}
C {devices/iopin.sym} -300 -260 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -300 -220 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=MP_C_A1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -560 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -610 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -420 0 0 {name=MN_C_A1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 210 -420 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -370 3 0 {name=l13 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 180 -490 2 0 {name=l14 sig_type=std_logic lab=PC_A1}
C {devices/lab_pin.sym} 30 -490 0 0 {name=l15 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MP_C_A1_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 510 -560 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -610 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -420 0 0 {name=MN_C_A1_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 510 -420 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -370 3 0 {name=l19 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 480 -490 2 0 {name=l20 sig_type=std_logic lab=PC_A1_N}
C {devices/lab_pin.sym} 330 -490 0 0 {name=l21 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -560 0 0 {name=MP_C_A2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 810 -560 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -610 1 0 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -420 0 0 {name=MN_C_A2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 810 -420 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -370 3 0 {name=l25 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 780 -490 2 0 {name=l26 sig_type=std_logic lab=PC_A2}
C {devices/lab_pin.sym} 630 -490 0 0 {name=l27 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -560 0 0 {name=MP_C_A2_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1110 -560 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -610 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -420 0 0 {name=MN_C_A2_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1110 -420 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -370 3 0 {name=l31 sig_type=std_logic lab=A2_N}
C {devices/lab_pin.sym} 1080 -490 2 0 {name=l32 sig_type=std_logic lab=PC_A2_N}
C {devices/lab_pin.sym} 930 -490 0 0 {name=l33 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -560 0 0 {name=MP_C_B1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1410 -560 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -610 1 0 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -420 0 0 {name=MN_C_B1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1410 -420 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -370 3 0 {name=l37 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1380 -490 2 0 {name=l38 sig_type=std_logic lab=PC_B1}
C {devices/lab_pin.sym} 1230 -490 0 0 {name=l39 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -560 0 0 {name=MP_C_B1_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1710 -560 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -610 1 0 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -420 0 0 {name=MN_C_B1_N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1710 -420 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -370 3 0 {name=l43 sig_type=std_logic lab=B1_N}
C {devices/lab_pin.sym} 1680 -490 2 0 {name=l44 sig_type=std_logic lab=PC_B1_N}
C {devices/lab_pin.sym} 1530 -490 0 0 {name=l45 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 0 {name=MP_TN_A1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l46 sig_type=std_logic lab=PC_A1_N}
C {devices/lab_pin.sym} 270 -120 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -170 1 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MP_TN_A2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 0 0 0 {name=l49 sig_type=std_logic lab=PC_A2_N}
C {devices/lab_pin.sym} 270 0 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -60 2 0 {name=l51 sig_type=std_logic lab=TN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 120 0 0 {name=MP_TN_B1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 120 0 0 {name=l52 sig_type=std_logic lab=PC_B1_N}
C {devices/lab_pin.sym} 270 120 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 60 2 0 {name=l54 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 560 200 2 0 {name=l55 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 280 0 0 {name=MN_DN_B1
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 280 0 0 {name=l56 sig_type=std_logic lab=B1_N}
C {devices/lab_pin.sym} 270 280 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 420 0 0 {name=MN_DN_A2
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 420 0 0 {name=l58 sig_type=std_logic lab=A2_N}
C {devices/lab_pin.sym} 570 420 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 350 2 0 {name=l60 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 420 0 0 {name=MN_DN_A1
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 420 0 0 {name=l61 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 270 420 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 470 3 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 470 3 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -120 0 0 {name=MP_TP_A1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l64 sig_type=std_logic lab=PC_A1}
C {devices/lab_pin.sym} 970 -120 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -170 1 0 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MP_TP_A2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 0 0 0 {name=l67 sig_type=std_logic lab=PC_A2}
C {devices/lab_pin.sym} 970 0 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -60 2 0 {name=l69 sig_type=std_logic lab=TP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 120 0 0 {name=MP_TP_B1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 120 0 0 {name=l70 sig_type=std_logic lab=PC_B1}
C {devices/lab_pin.sym} 970 120 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 60 2 0 {name=l72 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 1260 200 2 0 {name=l73 sig_type=std_logic lab=DP}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 280 0 0 {name=MN_DP_A1
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 280 0 0 {name=l74 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 970 280 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 350 2 0 {name=l76 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 420 0 0 {name=MN_DP_A2
w=0.96u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 420 0 0 {name=l77 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 970 420 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 470 3 0 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 280 0 0 {name=MN_DP_B1
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l80 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1270 280 2 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 330 3 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -80 0 0 {name=MP_Y
w=1.12u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -80 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -130 1 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=MN_Y
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 60 2 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 110 3 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -10 2 0 {name=l87 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1490 -10 0 0 {name=l88 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -80 0 0 {name=MP_YN
w=1.12u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1990 -80 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 -130 1 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 60 0 0 {name=MN_YN
w=0.74u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1990 60 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 110 3 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 -10 2 0 {name=l93 sig_type=std_logic lab=Y_N}
C {devices/lab_pin.sym} 1810 -10 0 0 {name=l94 sig_type=std_logic lab=DP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 340 0 0 {name=MP_K_N
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 340 0 0 {name=l95 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1670 340 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 290 1 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 390 3 0 {name=l98 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 340 0 0 {name=MP_K_P
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 340 0 0 {name=l99 sig_type=std_logic lab=Y_N}
C {devices/lab_pin.sym} 1990 340 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 290 1 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 390 3 0 {name=l102 sig_type=std_logic lab=DP}
