# ============================================================================
# core_count_library_no_macro.lef    library LEF without a cell
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

END LIBRARY
