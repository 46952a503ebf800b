# ============================================================================
# run_vectors.tcl    footless NAND2 vector run at each corner
# ============================================================================

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
set cell osc_footless_nand2_1

# model section, supply (V) and temperature (C) per corner
array set corner_settings {
    tt  {mos_tt 1.20 25}
    ss  {mos_ss 1.08 125}
}

set deck     [file join $root tests cases footless_nand2_vectors.sp]
set corners  {tt ss}
set work_dir [file join $root build vectors]

proc fail {message} {
    puts stderr "run_vectors: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

if {[llength $argv] % 2 != 0} {
    fail "option without a value: [lindex $argv end]"
}
foreach {option value} $argv {
    switch -- $option {
        -deck    { set deck [file normalize $value] }
        -corners { set corners $value }
        -work    { set work_dir [file normalize $value] }
        default  { fail "usage: tclsh tests/run_vectors.tcl ?-deck FILE? ?-corners LIST? ?-work DIR?" }
    }
}
foreach corner $corners {
    if {![info exists corner_settings($corner)]} {
        fail "unknown corner $corner"
    }
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

if {[auto_execok ngspice] eq ""} {
    fail "ngspice not found on PATH"
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set or not a folder"
}
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file isfile $spiceinit]} {
    fail "kit .spiceinit not found: $spiceinit"
}
if {![file isfile $deck]} {
    fail "deck not found: $deck"
}
set handle [open $deck r]
set deck_text [read $handle]
close $handle

# schematic netlist
if {[catch {exec [info nameofexecutable] [file join $root tech netlist.tcl] \
                $cell [file join $root build spice] 2>@1} output]} {
    fail "netlist step failed\n$output"
}

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

# Replace the one line of the deck that matches pattern, or fail.
proc replace_line {text pattern line} {
    set count [regexp -all -line -- $pattern $text]
    if {$count != 1} {
        fail "deck holds $count lines matching {$pattern}, expected 1"
    }
    regsub -line -- $pattern $text $line text
    return $text
}

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Read the ngspice output of one corner into the array named results.
# Returns a list of problems, empty when every value is present and right.
proc parse_output {output results_name} {
    global number
    upvar 1 $results_name results
    set problems {}

    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {\merror\M|\mfailed\M|\mabort} $line]} {
            lappend problems "ngspice: $line"
            continue
        }
        switch -- [lindex [split $line] 0] {
            value {
                set pattern "^value (00|01|10|11) y_eval = ($number) yn_eval = ($number) y_precharge = ($number) yn_precharge = ($number) worst = ($number) ok = (0|1)$"
                if {![regexp $pattern $line -> value y_eval yn_eval y_pre yn_pre worst ok]} {
                    lappend problems "unparsed line: $line"
                } elseif {[info exists results(value,$value)]} {
                    lappend problems "value $value printed twice"
                } else {
                    set results(value,$value) [list $y_eval $yn_eval $y_pre $yn_pre $worst $ok]
                }
            }
            delay {
                set pattern "^delay yn_rise_ps = ($number) yn_fall_ps = ($number)$"
                if {![regexp $pattern $line -> rise fall]} {
                    lappend problems "unparsed line: $line"
                } else {
                    set results(delay) [list $rise $fall]
                }
            }
            end {
                if {![regexp "^end supply = ($number)$" $line -> supply]} {
                    lappend problems "unparsed line: $line"
                } else {
                    set results(supply) $supply
                }
            }
        }
    }

    foreach value {00 01 10 11} {
        if {![info exists results(value,$value)]} {
            lappend problems "value $value missing"
        } elseif {[lindex $results(value,$value) end] != 1} {
            lappend problems "value $value wrong"
        }
    }
    foreach key {delay supply} {
        if {![info exists results($key)]} {
            lappend problems "$key line missing"
        }
    }
    return $problems
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set env(PDK) ihp-sg13g2
set failures 0

foreach corner $corners {
    lassign $corner_settings($corner) section supply temperature
    set run_dir [file join $work_dir $corner]
    file delete -force $run_dir
    file mkdir $run_dir
    file copy $spiceinit $run_dir

    set text $deck_text
    set text [replace_line $text {^\.lib cornerMOSlv\.lib mos_tt$} ".lib cornerMOSlv.lib $section"]
    set text [replace_line $text {^\.param vdd = 1\.20$} ".param vdd = $supply"]
    set text [replace_line $text {^\.temp 25$} ".temp $temperature"]
    set text [replace_line $text {^\.include \.\./\.\./spice/osc_footless_nand2_1\.spice$} \
                  ".include [file join $root build spice $cell.spice]"]
    set run_deck [file join $run_dir [file tail $deck]]
    set handle [open $run_deck w]
    puts -nonewline $handle $text
    close $handle

    set previous [pwd]
    cd $run_dir
    set status [catch {exec ngspice -b [file tail $run_deck] 2>@1} output]
    cd $previous
    set handle [open [file join $run_dir ngspice.out] w]
    puts $handle $output
    close $handle

    array unset results
    set problems [parse_output $output results]
    if {$status != 0} {
        lappend problems "ngspice exited with an error"
    }

    # results table
    puts [format "%-3s %-5s %9s %9s %9s %9s %11s  %s" \
              $corner value y_eval yn_eval y_pre yn_pre worst result]
    foreach value {00 01 10 11} {
        if {[info exists results(value,$value)]} {
            lassign $results(value,$value) y_eval yn_eval y_pre yn_pre worst ok
            puts [format "%-3s %-5s %9.4f %9.4f %9.4f %9.4f %11.3e  %s" \
                      $corner $value $y_eval $yn_eval $y_pre $yn_pre $worst \
                      [expr {$ok == 1 ? "ok" : "WRONG"}]]
        }
    }
    if {[info exists results(delay)]} {
        lassign $results(delay) rise fall
        puts [format "%-3s Y_N rise %.1f ps, fall %.1f ps (from the A rail at 50 %%)" \
                  $corner $rise $fall]
    }

    if {[llength $problems] > 0} {
        incr failures
        foreach problem $problems {
            puts stderr "run_vectors: $corner: $problem"
        }
    }
}

if {$failures > 0} {
    puts "FAIL"
    exit 1
}
puts "PASS"
