# ============================================================================
# dont_touch.tcl    hold every core instance and net as generated
# ============================================================================

# Load gates drive nothing, so dead-logic removal and repair would take or
# rebuild them; the chains must reach routing exactly as die/core.tcl wrote them.
set block [ord::get_db_block]

# supply pins first, since global connection passes dont_touch instances by
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# instances and signal nets
foreach inst [$block getInsts] {
    $inst setDoNotTouch 1
}
foreach net [$block getNets] {
    if {[$net getSigType] eq "SIGNAL"} {
        $net setDoNotTouch 1
    }
}
puts "dont_touch: [llength [$block getInsts]] instances, signal nets of [llength [$block getNets]] nets"
