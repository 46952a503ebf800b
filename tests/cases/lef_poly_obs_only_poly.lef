# ============================================================================
# lef_poly_obs_only_poly.lef    obstruction drawn only in poly
# ============================================================================

VERSION 5.7 ;
MACRO obs_only_poly
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.062400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 1.500 0.600 1.740 ;
    END
  END A
  OBS
      LAYER GatPoly ;
        RECT 0.490 0.300 0.620 0.480 ;
        RECT 0.490 3.080 0.620 3.260 ;
  END
END obs_only_poly
END LIBRARY
