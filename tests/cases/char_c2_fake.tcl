# ============================================================================
# char_c2_fake.tcl    stand-in c2 bench that prints a given limit
# ============================================================================

# Test input of tests/test_char.tcl. OSC_C2_LIMITS maps CORNER/CELL to the
# text printed after "limit_slew_ps = "; a key it lacks prints no limit.

proc fail {message} {
    puts stderr "c2_fake: $message"
    exit 1
}

if {[lindex $argv 0] ne "sweep" || [llength $argv] % 2 != 1} {
    fail "usage: sweep --cell CELL --netlist FILE --schematic FILE --corner C --dir DIR"
}
set options [dict create {*}[lrange $argv 1 end]]
foreach option {--cell --netlist --schematic --corner --dir} {
    if {![dict exists $options $option]} {
        fail "no $option"
    }
}
foreach option {--netlist --schematic} {
    if {![file isfile [dict get $options $option]]} {
        fail "no file [dict get $options $option]"
    }
}
if {![file isdirectory [dict get $options --dir]]} {
    fail "no folder [dict get $options --dir]"
}

# arguments as given
set handle [open [file join [dict get $options --dir] arguments.txt] w]
puts $handle [lrange $argv 1 end]
close $handle

set key [dict get $options --corner]/[dict get $options --cell]
if {[info exists env(OSC_C2_LIMITS)] && [dict exists $env(OSC_C2_LIMITS) $key]} {
    puts "limit_slew_ps = [dict get $env(OSC_C2_LIMITS) $key]"
}
