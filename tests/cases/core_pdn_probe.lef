# ============================================================================
# core_pdn_probe.lef    double-height probes with one off-centre Metal2 bar
# ============================================================================

# The oscchain cells are symmetric about their middle rail, so a wrong
# mirror would not move their Metal2 at a rail. The bar of core_pdn_probe
# ends 0.20 um below the Metal2 of a stack on the top rail, near the left
# edge, and each orientation brings it to another corner of the cell; the
# bar of core_pdn_probe_clear ends 0.22 um below.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO core_pdn_probe
  CLASS CORE ;
  FOREIGN core_pdn_probe ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 9.600 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal2 ;
        RECT 0.500 6.965 0.700 7.215 ;
  END
END core_pdn_probe

MACRO core_pdn_probe_clear
  CLASS CORE ;
  FOREIGN core_pdn_probe_clear ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 9.600 7.780 ;
    END
  END VSS
  OBS
      LAYER Metal2 ;
        RECT 0.500 6.945 0.700 7.195 ;
  END
END core_pdn_probe_clear

END LIBRARY
