# ============================================================================
# lef_poly_obs_only_poly_expected.lef    obstruction case after the poly is dropped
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
END obs_only_poly
END LIBRARY
