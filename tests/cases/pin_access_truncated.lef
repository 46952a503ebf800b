# ============================================================================
# pin_access_truncated.lef    file ending inside a macro
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO truncated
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
