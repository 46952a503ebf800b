# ============================================================================
# core_count_library.lef    the small core's three drawn cells, outlines only
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO osc_footless_nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 7.560 ;
  SITE DoubleSite ;
END osc_footless_nand2_1

MACRO osc_separator_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 7.560 ;
  SITE DoubleSite ;
END osc_separator_1

MACRO osc_footed_nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 7.560 ;
  SITE DoubleSite ;
END osc_footed_nand2_1

END LIBRARY
