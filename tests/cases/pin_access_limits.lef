# ============================================================================
# pin_access_limits.lef    pins at the limits of the pin-access check
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# two tracks at every placement, then 0.005 narrower
MACRO wide_bar_ok
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.000 1.765 1.210 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END wide_bar_ok

MACRO wide_bar_short
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.000 1.760 1.210 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END wide_bar_short

# two cuts on one track, then 0.005 lower
MACRO tall_block_ok
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.000 1.165 1.620 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END tall_block_ok

MACRO tall_block_short
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.000 1.165 1.615 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END tall_block_short

# side edge distance at 0.500 and 0.495
MACRO edge_left_ok
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 1.000 1.700 1.210 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END edge_left_ok

MACRO edge_left_short
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.495 1.000 1.700 1.210 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END edge_left_short

MACRO edge_right_ok
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.700 1.000 1.900 1.210 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END edge_right_ok

MACRO edge_right_short
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.700 1.000 1.905 1.210 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END edge_right_short

# good and short pin in both orders
MACRO worst_last
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN GOOD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 2.000 1.705 2.210 ;
    END
  END GOOD
  PIN POOR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.000 1.760 1.210 ;
    END
  END POOR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END worst_last

MACRO worst_first
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN POOR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.000 1.760 1.210 ;
    END
  END POOR
  PIN GOOD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 2.000 1.705 2.210 ;
    END
  END GOOD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END worst_first

# faults
MACRO no_metal1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.695 1.000 1.765 1.210 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END no_metal1

MACRO rails_only
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.800 2.400 2.000 3.000 ;
  END
END rails_only

END LIBRARY
