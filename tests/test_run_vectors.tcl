# ============================================================================
# test_run_vectors.tcl    failure cases of tests/run_vectors.tcl
# ============================================================================

package require Tcl 8.6

set root    [file normalize [file join [file dirname [info script]] ..]]
set deck    [file join $root tests cases footless_nand2_vectors.sp]
set scratch [file join $root build test run_vectors]
set tclsh   [info nameofexecutable]
set failures 0
set passes   0
source [file join $root tests harness.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a copy of the deck with each old text replaced by its new text, and
# fail the test when an old text is not in the deck.
proc deck_variant {name replacements} {
    global deck scratch failures
    set text [read_file $deck]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            puts "FAIL  $name: deck has no text {$old}"
            incr failures
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $scratch $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run the runner at tt with options and environment changes; compare the exit
# status with the expected one. Returns the output.
proc check {name options expected {environment {}}} {
    global root tclsh scratch failures passes
    lassign [run_command [list $tclsh [file join $root tests run_vectors.tcl] -corners tt \
        -work [file join $scratch $name] {*}$options] $environment] status output

    set last [lindex [split [string trim $output] \n] end]
    foreach line [split $output \n] {
        if {[string match "run_vectors:*" $line]} {
            set last $line
            break
        }
    }
    if {($expected == 0) == ($status == 0)} {
        incr passes
        puts [format "PASS  %-22s %s" $name $last]
    } else {
        puts [format "FAIL  %-22s exit %s, expected %s: %s" $name $status $expected $last]
        incr failures
    }
    return $output
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# nominal run and the largest deviation it measured
check nominal {} 0
set worst 0.0
set values 0
foreach line [split [read_file [file join $scratch nominal tt ngspice.out]] \n] {
    if {[regexp {^value \d\d .* worst = (\S+) ok = 1$} $line -> deviation]} {
        set worst [expr {max($worst, $deviation)}]
        incr values
    }
}
if {$values != 4 || $worst <= 0.0} {
    puts "FAIL  nominal run gave $values values, largest deviation $worst"
    incr failures
}

# limit just under and just over the largest deviation
set path [deck_variant limit_under [list {let limit  = 0.1} "let limit  = [expr {$worst * 0.999}]"]]
check limit_under [list -deck $path] 1
set path [deck_variant limit_over [list {let limit  = 0.1} "let limit  = [expr {$worst * 1.001}]"]]
check limit_over [list -deck $path] 0

# wrong value: the B rails swapped at the sources
set path [deck_variant rails_swapped {{VB   b   0} {VB   b_n 0} {VBN  b_n 0} {VBN  b   0}}]
check rails_swapped [list -deck $path] 1

# missing inputs and results
check deck_missing [list -deck [file join $scratch nokit.sp]] 1
set path [deck_variant value_missing {{foreach value 00 01 10 11} {foreach value 00 01 10}}]
check value_missing [list -deck $path] 1
set path [deck_variant delay_missing {{fall = 2 targ} {fall = 5 targ}}]
check delay_missing [list -deck $path] 1

# garbled deck and output
set path [deck_variant level_garbled {{y_eval = $&y_eval} {y_eval = x$&y_eval}}]
check level_garbled [list -deck $path] 1
set path [deck_variant flag_garbled {{ok = $&ok} {ok = $&ok$&ok}}]
check flag_garbled [list -deck $path] 1
set path [deck_variant corner_line_missing {{.temp 25} {.temp 27}}]
check corner_line_missing [list -deck $path] 1
set path [deck_variant include_line_changed {{../../spice/osc_footless_nand2_1.spice} {../../spice/nokit.spice}}]
check include_line_changed [list -deck $path] 1
set path [deck_variant ngspice_error {{vdd 0 osc_footless_nand2_1} {vdd 0 nokit_cell}}]
check ngspice_error [list -deck $path] 1

# tools and set-up
check ngspice_missing {} 1 [list PATH [file join $scratch nokit_bin]]
check pdk_root_unset {} 1 [list PDK_ROOT -unset]
check corner_unknown {-corners nokit} 1

puts "$passes passed, $failures failed"
if {$failures > 0} {
    exit 1
}
