# ============================================================================
# lef_poly_unclosed_obs.lef    obstruction not closed by END
# ============================================================================

VERSION 5.7 ;
MACRO unclosed_obs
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
      LAYER GatPoly ;
        RECT 0.490 0.300 0.620 0.480 ;
      LAYER Metal1 ;
        RECT 0.220 2.000 0.380 3.000 ;
END unclosed_obs
END LIBRARY
