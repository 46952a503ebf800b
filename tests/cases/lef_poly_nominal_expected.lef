# ============================================================================
# lef_poly_nominal_expected.lef    nominal case after the poly is dropped
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CellKind STRING ;
END PROPERTYDEFINITIONS

MACRO nominal
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.124800 ;
    ANTENNAGATEAREA 0.124800 LAYER GatPoly ;
    ANTENNADIFFAREA 0.102000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.560 1.500 1.020 1.740 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.464400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.300 0.500 1.460 3.060 ;
      LAYER Metal2 ;
        RECT 1.280 0.600 1.480 2.960 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.220 0.500 0.380 1.200 ;
  END
END nominal

END LIBRARY
