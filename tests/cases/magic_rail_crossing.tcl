# ============================================================================
# magic_rail_crossing.tcl    one rail crossing on a bare frame
# ============================================================================

# x, width and low of each crossing come from OSC_CROSSING
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tech template.tcl]

osc::begin rail_crossing_case 2.88
osc::frame
foreach {x width low} $env(OSC_CROSSING) {
    osc::rail_crossing $x $width $low
}

# tap contacts left at the six site centres
select top cell
set taps 0
for {set site 0} {$site < 6} {incr site} {
    set x [expr {0.24 + 0.48 * $site}]
    box [osc::um [expr {$x - 0.02}]] 3.76um [osc::um [expr {$x + 0.02}]] 3.80um
    select clear
    select area nsc
    if {[llength [lindex [what -list] 0]] > 0} {
        incr taps
    }
}
puts "crossing drawn, $taps tap contacts left of 6"
