* osc_footless_nand2_1 extracted stand-in with two A_N pull-downs of the same nets and size
.subckt osc_footless_nand2_1 A A_N B B_N P Y Y_N VDD VSS
X0 Y dn VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X11 dn B_N VSS VSS sg13_lv_nmos ad=0.3626p pd=2.46u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X21 VSS A_N dn VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X30 dn A_N VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A B 1.63e-17
.ends osc_footless_nand2_1
