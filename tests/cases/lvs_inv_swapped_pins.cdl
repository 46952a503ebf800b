* ============================================================================
* lvs_inv_swapped_pins.cdl    inverter wired with A and Y exchanged
* ============================================================================

* Exchanging A and Y on both devices leaves the topology unchanged, so
* only the check of the top-level pin names can catch this netlist.
.SUBCKT sg13g2_inv_1 Y A VDD VSS
MN1 A Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 A Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
