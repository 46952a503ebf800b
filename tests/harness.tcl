# ============================================================================
# harness.tcl    case counters and closing line of a suite
# ============================================================================

set passed 0
set failed 0

proc record {name ok {detail ""}} {
    if {$ok} {
        puts "PASS $name"
        incr ::passed
    } else {
        puts "FAIL $name: $detail"
        incr ::failed
    }
}

proc finish {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0 ? 1 : 0}]
}
