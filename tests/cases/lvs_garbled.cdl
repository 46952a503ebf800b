* ============================================================================
* lvs_garbled.cdl    nonsense text in place of a netlist
* ============================================================================

sg13g2_inv_1 ((( Y A VDD
foo bar = = 1.12u baz
.SUBCKT
}}} w=l=ng
