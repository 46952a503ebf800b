* ============================================================================
* lvs_inv_wrong_width.cdl    inverter with its PMOS widened to 1.5 um
* ============================================================================

.SUBCKT sg13g2_inv_1 Y A VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
.ENDS
