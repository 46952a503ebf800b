# ============================================================================
# core_count_generator_more.tcl    stand-in that emits one instance over
# ============================================================================

set instances {
    footless_fo4_stage01   osc_footless_nand2_1
    footless_fo4_load01_1  osc_footless_nand2_1
    footless_fo4_sep_data  osc_separator_1
    footed_fo4_stage01     osc_footed_nand2_1
    static_fo4_stage01     sg13g2_nand2_1
    static_fo4_tiehi01     sg13g2_tiehi
}
set counts {
    osc_footed_nand2_1     1
    osc_footless_nand2_1   1
    osc_separator_1        1
    sg13g2_nand2_1         1
    sg13g2_tiehi           1
}

switch -- [lindex $argv 0] {
    counts    { dict for {cell number} $counts { puts [format "%-24s %5d" $cell $number] } }
    instances { dict for {name cell} $instances { puts "$name $cell" } }
    default   { puts stderr "usage: counts | instances"; exit 1 }
}
