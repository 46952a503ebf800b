# ============================================================================
# core_connect_small.tcl    connectivity check at three stages, fan-out 2, 3
# ============================================================================

# The small netlists of the connectivity cases hold 3 stages at fan-outs 2
# and 3 with up to two gates a side separator, so this runner sets those
# numbers after loading the check and then runs it as the command line would.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    die connect.tcl]

set osc::connect::stages  3
set osc::connect::fanouts {2 3}
set osc::connect::side_gates 2

if {[catch {osc::connect::main $argv} message]} {
    osc::connect::stop "internal: $message"
}
