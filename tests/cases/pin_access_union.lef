# ============================================================================
# pin_access_union.lef    pins drawn as several Metal1 rectangles
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# one bar as three touching strips, then 0.005 narrower
MACRO split_bar_ok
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
        RECT 0.695 1.180 1.765 1.210 ;
        RECT 0.670 1.020 1.765 1.180 ;
        RECT 0.695 1.000 1.765 1.020 ;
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
END split_bar_ok

MACRO split_bar_short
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
        RECT 0.695 1.180 1.760 1.210 ;
        RECT 0.670 1.020 1.760 1.180 ;
        RECT 0.695 1.000 1.760 1.020 ;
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
END split_bar_short

# one block as three touching strips, then 0.005 lower
MACRO split_block_ok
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
        RECT 0.515 1.400 1.165 1.620 ;
        RECT 0.515 1.200 1.165 1.400 ;
        RECT 0.515 1.000 1.165 1.200 ;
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
END split_block_ok

MACRO split_block_short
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
        RECT 0.515 1.400 1.165 1.615 ;
        RECT 0.515 1.200 1.165 1.400 ;
        RECT 0.515 1.000 1.165 1.200 ;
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
END split_block_short

# L of two overlapping rectangles, each too low for a pad, then the
# upright 0.015 lower
MACRO overlap_l_ok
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
        RECT 0.500 1.000 1.900 1.200 ;
        RECT 0.850 1.100 1.900 1.300 ;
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
END overlap_l_ok

MACRO overlap_l_short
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
        RECT 0.500 1.000 1.900 1.200 ;
        RECT 0.850 1.100 1.900 1.285 ;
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
END overlap_l_short

# the split bar and two columns with a 0.005 gap, and the columns touching
MACRO gap_bar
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
        RECT 0.695 1.105 1.765 1.210 ;
        RECT 0.695 1.000 1.765 1.100 ;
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
END gap_bar

MACRO gap_columns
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
        RECT 0.600 1.000 0.800 2.000 ;
        RECT 0.805 1.000 1.005 2.000 ;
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
END gap_columns

MACRO touching_columns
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
        RECT 0.600 1.000 0.800 2.000 ;
        RECT 0.800 1.000 1.000 2.000 ;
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
END touching_columns

END LIBRARY
