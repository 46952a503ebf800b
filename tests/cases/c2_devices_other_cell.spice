* a netlist that holds another cell only
.subckt osc_separator_1 A A_N P X X_N VDD VSS
X0 X P VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends osc_separator_1
