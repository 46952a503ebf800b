# ============================================================================
# lef_poly_no_macro.lef    library holding no macro
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CellKind STRING ;
END PROPERTYDEFINITIONS

END LIBRARY
