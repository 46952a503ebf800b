# ============================================================================
# core_count_block.def    six-instance core placed on kit rows
# ============================================================================

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN oscchain_core ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 52800 52920 ) ;

ROW ROW_0 CoreSite 2400 3780 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 2400 7560 FS DO 100 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 2400 11340 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 2400 15120 FS DO 100 BY 1 STEP 480 0 ;
ROW ROW_4 CoreSite 2400 18900 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_5 CoreSite 2400 22680 FS DO 100 BY 1 STEP 480 0 ;
ROW ROW_6 CoreSite 2400 26460 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_7 CoreSite 2400 30240 FS DO 100 BY 1 STEP 480 0 ;
ROW ROW_8 CoreSite 2400 34020 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_9 CoreSite 2400 37800 FS DO 100 BY 1 STEP 480 0 ;
ROW ROW_10 CoreSite 2400 41580 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_11 CoreSite 2400 45360 FS DO 100 BY 1 STEP 480 0 ;

COMPONENTS 6 ;
  - footless_fo4_stage01 osc_footless_nand2_1 + PLACED ( 2400 3780 ) N ;
  - footless_fo4_load01_1 osc_footless_nand2_1 + PLACED ( 9600 11340 ) FS ;
  - footless_fo4_sep_data osc_separator_1 + PLACED ( 2400 18900 ) N ;
  - footed_fo4_stage01 osc_footed_nand2_1 + PLACED ( 16800 41580 ) FS ;
  - static_fo4_stage01 sg13g2_nand2_1 + PLACED ( 2400 7560 ) FS ;
  - static_fo4_tiehi01 sg13g2_tiehi + PLACED ( 4800 7560 ) FS ;
END COMPONENTS

END DESIGN
