* char_nokit_model/osc_separator_1.spice    separator with an unknown device model
.subckt osc_separator_1 A A_N P X X_N VDD VSS
X0 X P A VDD nokit_pmos w=0.15u l=0.13u
X1 X P VSS VSS nokit_nmos w=0.96u l=0.13u
X2 X_N P A_N VDD nokit_pmos w=0.15u l=0.13u
X3 X_N P VSS VSS nokit_nmos w=0.96u l=0.13u
.ends
