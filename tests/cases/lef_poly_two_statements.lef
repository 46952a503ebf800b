# ============================================================================
# lef_poly_two_statements.lef    two statements on one obstruction line
# ============================================================================

VERSION 5.7 ;
MACRO two_statements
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
  OBS
      LAYER Metal1 ; RECT 0.220 2.000 0.380 3.000 ; LAYER GatPoly ;
        RECT 0.490 0.300 0.620 0.480 ;
  END
END two_statements
END LIBRARY
