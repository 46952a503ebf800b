# ============================================================================
# lef_poly_unclosed_port.lef    port not closed by END
# ============================================================================

VERSION 5.7 ;
MACRO unclosed_port
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.490 0.300 0.620 1.480 ;
      LAYER Metal1 ;
        RECT 0.220 1.500 0.600 1.740 ;
  END A
END unclosed_port
END LIBRARY
