# ============================================================================
# pin_access_metal2.lef    Metal2 of other nets beside via1 landing points
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# strap of pin B across the bar of A, 0.210 and 0.205 from the last pad
MACRO strap_space_ok
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.000 2.400 1.210 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 2.400 1.765 2.610 ;
      LAYER Metal2 ;
        RECT 1.975 0.600 2.175 1.800 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.600 2.400 2.800 3.000 ;
  END
END strap_space_ok

MACRO strap_space_short
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.000 2.400 1.210 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 2.400 1.765 2.610 ;
      LAYER Metal2 ;
        RECT 1.970 0.600 2.170 1.800 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.600 2.400 2.800 3.000 ;
  END
END strap_space_short

# the same strap as part of pin A
MACRO own_strap
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.000 2.400 1.210 ;
      LAYER Metal2 ;
        RECT 1.970 0.600 2.170 1.800 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.600 2.400 2.800 3.000 ;
  END
END own_strap

# OBS strap across the bar, 0.210 and 0.205 from the last pad
MACRO obs_space_ok
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.000 2.400 1.210 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.600 2.400 2.800 3.000 ;
      LAYER Metal2 ;
        RECT 1.975 0.600 2.175 1.800 ;
  END
END obs_space_ok

MACRO obs_space_short
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.000 2.400 1.210 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.600 2.400 2.800 3.000 ;
      LAYER Metal2 ;
        RECT 1.970 0.600 2.170 1.800 ;
  END
END obs_space_short

# OBS corner diagonal to the last pad, 0.126 by 0.168 and 0.126 by 0.163
MACRO obs_corner_ok
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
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
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.600 2.400 2.800 3.000 ;
      LAYER Metal2 ;
        RECT 1.891 1.373 2.200 1.600 ;
  END
END obs_corner_ok

MACRO obs_corner_short
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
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
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.600 2.400 2.800 3.000 ;
      LAYER Metal2 ;
        RECT 1.891 1.368 2.200 1.600 ;
  END
END obs_corner_short

# OBS above the upper cut of a block, 0.210 and 0.205 away
MACRO obs_above_ok
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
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
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.600 2.400 2.800 3.000 ;
      LAYER Metal2 ;
        RECT 0.400 1.825 1.300 2.000 ;
  END
END obs_above_ok

MACRO obs_above_short
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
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
        RECT 0.000 3.560 3.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.600 2.400 2.800 3.000 ;
      LAYER Metal2 ;
        RECT 0.400 1.820 1.300 2.000 ;
  END
END obs_above_short

END LIBRARY
