# ============================================================================
# oscchain_site.lef    double-height site of the oscchain cells
# ============================================================================
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE DoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

END LIBRARY
