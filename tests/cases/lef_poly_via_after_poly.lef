# ============================================================================
# lef_poly_via_after_poly.lef    via statement in a poly section
# ============================================================================

VERSION 5.7 ;
MACRO via_after_poly
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.490 0.300 0.620 1.480 ;
        VIA 0.410 1.620 Via1_XX ;
      LAYER Metal1 ;
        RECT 0.220 1.500 0.600 1.740 ;
    END
  END A
END via_after_poly
END LIBRARY
