#!/usr/bin/env tclsh
# ============================================================================
# datasheet.tcl    arc delays at one point, beside kit cells
# ============================================================================
#
# tclsh char/datasheet.tcl LIBERTY KIT_LIBERTY ?SLEW_NS LOAD_PF?
# Prints an RST list-table of every arc of the library's cells and of
# sg13g2_nand2_1 and sg13g2_a21oi_1 from the kit's Liberty, read at one slew
# and load.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here libread.tcl]
source [file join $here liberty.tcl]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

if {[llength $argv] ni {2 4}} {
    fail "usage: tclsh char/datasheet.tcl LIBERTY KIT_LIBERTY ?SLEW_NS LOAD_PF?"
}
lassign $argv own kit slew load
if {$slew eq ""} {
    set slew 0.05
    set load 0.01
}
foreach value [list $slew $load] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "slew and load must be numbers above zero"
    }
}

# One row per timing group and edge: cell, arc, condition, delay, slew (ps).
proc rows_of {library cells} {
    global slew load
    set rows {}
    foreach cell $cells {
        set group [osc::libread::child $library cell $cell]
        foreach pin [osc::libread::children $group pin] {
            foreach timing [osc::libread::children $pin timing] {
                set related [osc::libread::attribute $timing related_pin]
                set when [expr {[osc::libread::has $timing when] ? [osc::libread::attribute $timing when] : "any"}]
                foreach edge {rise fall} {
                    set delays [osc::libread::children $timing cell_$edge]
                    set slews [osc::libread::children $timing ${edge}_transition]
                    if {[llength $delays] != 1 || [llength $slews] != 1} {
                        continue
                    }
                    set values {}
                    foreach table [list [lindex $delays 0] [lindex $slews 0]] {
                        lassign [osc::libread::table $library $table] index1 index2 table_rows
                        lappend values [expr {1000 * [osc::liberty::interpolate $index1 $index2 $table_rows $slew $load]}]
                    }
                    lappend rows [list $cell "$related to [dict get $pin name] $edge" $when {*}$values]
                }
            }
        }
    }
    return $rows
}

if {[catch {
    set library [osc::libread::load $own]
    set cells [lmap cell [osc::libread::children $library cell] {dict get $cell name}]
    set rows [rows_of $library $cells]
    set kit_library [osc::libread::load $kit]
    lappend rows {*}[rows_of $kit_library {sg13g2_nand2_1 sg13g2_a21oi_1}]
} message]} {
    fail $message
}

puts ".. list-table::"
puts "   :header-rows: 1\n"
puts "   * - Cell\n     - Arc\n     - Condition\n     - Delay (ps)\n     - Slew (ps)"
foreach row $rows {
    lassign $row cell arc when delay output_slew
    puts "   * - $cell\n     - $arc\n     - ``$when``\n     - [format %.1f $delay]\n     - [format %.1f $output_slew]"
}
