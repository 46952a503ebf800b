# ============================================================================
# magic_rail_crossing.tcl    one rail crossing on a bare frame
# ============================================================================

# x, width and low of the crossing come from OSC_CROSSING
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tech template.tcl]

osc::begin rail_crossing_case 1.44
osc::frame
osc::rail_crossing {*}$env(OSC_CROSSING)

# the contact at the crossing is gone and its neighbours stay
select top cell
set taps 0
foreach x {0.24 0.72 1.20} {
    box [osc::um [expr {$x - 0.02}]] 3.76um [osc::um [expr {$x + 0.02}]] 3.80um
    select clear
    select area nsc
    if {[llength [lindex [what -list] 0]] > 0} {
        incr taps
    }
}
puts "crossing drawn, $taps tap contacts left of 3"
