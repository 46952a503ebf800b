# ============================================================================
# core_wires_no_edge.lef    a routing layer without EDGECAPACITANCE
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER GatPoly
  TYPE MASTERSLICE ;
END GatPoly

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.20 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00
  WIDTH 0.00        0.21    0.21
  WIDTH 0.39        0.21    0.24 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  CAPACITANCE CPERSQDIST 5.0E-05 ;
  EDGECAPACITANCE 4.5E-05 ;
END Metal2

LAYER Via2
  TYPE CUT ;
  WIDTH 0.19 ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.20 ;
  CAPACITANCE CPERSQDIST 2.5E-05 ;
END Metal3

Via Via2_case DEFAULT
  LAYER Metal2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via2_case

END LIBRARY
