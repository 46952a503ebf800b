* osc_footless_nand2_1 schematic stand-in whose A_N pull-down ends on SN, so no device joins DN and VSS under A_N
.subckt osc_footless_nand2_1 A A_N B B_N P Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I P:I Y:O Y_N:O VDD:B VSS:B
XMP_TN_A TN PC_A_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP_TN_B DN PC_B_N TN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN_DN_A DN A_N SN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN_DN_B DN B_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP_TP_B TP PC_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP_TP_A DP PC_A TP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN_DP_A DP A SN VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMN_DP_B SN B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
.ends
