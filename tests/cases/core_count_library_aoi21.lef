# ============================================================================
# core_count_library_aoi21.lef    stand-in outline of the footless AOI21
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO osc_footless_aoi21_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 7.560 ;
  SITE DoubleSite ;
END osc_footless_aoi21_1

END LIBRARY
