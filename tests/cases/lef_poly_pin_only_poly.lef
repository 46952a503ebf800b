# ============================================================================
# lef_poly_pin_only_poly.lef    pin drawn only in poly
# ============================================================================

VERSION 5.7 ;
MACRO pin_only_poly
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.062400 ;
    PORT
      LAYER GatPoly ;
        RECT 0.490 0.300 0.620 1.480 ;
    END
  END A
END pin_only_poly
END LIBRARY
