# ============================================================================
# run.tcl    run every test suite and sum the results
# ============================================================================

package require Tcl 8.6

set root   [file normalize [file join [file dirname [info script]] ..]]
set tclsh  [info nameofexecutable]
set suites {}
set checks {}

proc fail {message} {
    puts stderr "run: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

# A suite prints a closing line "N passed, N failed"; a check is one case
# judged by its exit status alone.
if {[llength $argv] % 2 != 0} {
    fail "option without a value: [lindex $argv end]"
}
foreach {option value} $argv {
    switch -- $option {
        -suite  { lappend suites [file normalize $value] }
        -check  { lappend checks [file normalize $value] }
        default { fail "usage: tclsh tests/run.tcl ?-suite FILE ...? ?-check FILE ...?" }
    }
}

# A suite that started this runner with the default list would start itself
# again without end, so the default list is refused inside a run.
if {[llength $argv] == 0} {
    if {[info exists env(OSC_TEST_RUN)]} {
        fail "the default suite list was asked for from inside a suite"
    }
    set suites [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
}
if {[llength $suites] + [llength $checks] == 0} {
    fail "no suites to run"
}
set env(OSC_TEST_RUN) 1
cd $root

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

# Run one file in its own tclsh; returns the exit status, stdout and stderr.
# Standard error goes to a temporary file so that the last line of standard
# output is the file's own closing line.
proc run_file {path} {
    global tclsh
    set errors [file tempfile error_path]
    set status 0
    if {[catch {exec $tclsh $path < /dev/null 2>@ $errors} output details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    seek $errors 0
    set error_text [read $errors]
    close $errors
    file delete $error_path
    return [list $status $output $error_text]
}

proc show_output {output error_text} {
    foreach line [split [string trimright "$output\n$error_text"] \n] {
        puts "    $line"
    }
}

proc report {verdict name detail seconds} {
    puts [format "%-4s  %-34s %-34s %6.1f s" $verdict $name $detail $seconds]
}

# ----------------------------------------------------------------------------
# Suites
# ----------------------------------------------------------------------------

set passed 0
set failed 0

foreach suite $suites {
    set name  [file tail $suite]
    if {![file isfile $suite]} {
        report FAIL $name "file not found" 0.0
        incr failed
        continue
    }
    set start [clock milliseconds]
    lassign [run_file $suite] status output error_text
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set last [lindex [split [string trimright $output] \n] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> suite_passed suite_failed]} {
        set verdict FAIL
        set detail  "no closing line, exit $status"
        incr failed
    } elseif {$suite_passed + $suite_failed == 0} {
        set verdict FAIL
        set detail  "no cases run, exit $status"
        incr failed
    } elseif {$status == 0 && $suite_failed > 0} {
        set verdict FAIL
        set detail  "$last, but exit 0"
        incr passed $suite_passed
        incr failed $suite_failed
    } elseif {$status != 0 && $suite_failed == 0} {
        set verdict FAIL
        set detail  "$last, but exit $status"
        incr passed $suite_passed
        incr failed
    } else {
        set verdict [expr {$status == 0 ? "PASS" : "FAIL"}]
        set detail  $last
        incr passed $suite_passed
        incr failed $suite_failed
    }

    report $verdict $name $detail $seconds
    if {$verdict eq "FAIL"} {
        show_output $output $error_text
    }
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

foreach check $checks {
    set name  [file tail $check]
    if {![file isfile $check]} {
        report FAIL $name "file not found" 0.0
        incr failed
        continue
    }
    set start [clock milliseconds]
    lassign [run_file $check] status output error_text
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    if {$status == 0} {
        report PASS $name "exit 0" $seconds
        incr passed
    } else {
        report FAIL $name "exit $status" $seconds
        show_output $output $error_text
        incr failed
    }
}

# ----------------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------------

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
