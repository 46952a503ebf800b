# ============================================================================
# lef_poly_truncated.lef    file ending inside a macro
# ============================================================================

VERSION 5.7 ;
MACRO truncated
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 1.500 0.600 1.740 ;
    END
  END A
