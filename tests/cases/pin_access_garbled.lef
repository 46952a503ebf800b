# ============================================================================
# pin_access_garbled.lef    short RECTs and misspellings in pins and OBS
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rect_three_numbers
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
        RECT 0.515 1.000 1.585 ;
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
END rect_three_numbers

MACRO misspelled_statement
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTON INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 1.000 1.585 1.210 ;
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
END misspelled_statement

MACRO obs_rect_three_numbers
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
        RECT 0.515 1.000 1.585 1.210 ;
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
      LAYER Metal2 ;
        RECT 1.800 0.600 2.000 ;
  END
END obs_rect_three_numbers

MACRO obs_misspelled_statement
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
        RECT 0.515 1.000 1.585 1.210 ;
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
      LAYER Metal2 ;
        RCT 1.800 0.600 2.000 1.800 ;
  END
END obs_misspelled_statement

END LIBRARY
