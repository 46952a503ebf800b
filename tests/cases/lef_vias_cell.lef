# ============================================================================
# lef_vias_cell.lef    a pin strap, a split strap and an obstruction strap
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO vias
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SITE DoubleSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.560 4.950 1.245 5.160 ;
        RECT 0.560 2.400 1.245 2.610 ;
      LAYER Metal2 ;
        RECT 0.955 4.955 1.245 5.155 ;
        RECT 1.000 2.605 1.200 4.955 ;
        RECT 0.955 2.405 1.245 2.605 ;
    END
  END P
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.500 0.700 1.700 1.000 ;
      LAYER Metal2 ;
        RECT 1.500 0.700 1.700 0.850 ;
        RECT 1.500 0.850 1.700 3.000 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.200 6.500 0.400 6.900 ;
      LAYER Metal2 ;
        RECT 0.200 6.500 0.400 7.000 ;
  END
END vias
END LIBRARY
