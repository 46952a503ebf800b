# ============================================================================
# core_count_library_spare.lef    library cell that no core instance uses
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CellKind STRING ;
END PROPERTYDEFINITIONS

MACRO osc_spare_nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 7.560 ;
  SITE DoubleSite ;
END osc_spare_nand2_1

END LIBRARY
