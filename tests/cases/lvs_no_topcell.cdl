* ============================================================================
* lvs_no_topcell.cdl    inverter under a name the layout lacks
* ============================================================================

.SUBCKT osc_spare_inv Y A VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
