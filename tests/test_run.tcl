# ============================================================================
# test_run.tcl    cases of the test runner tests/run.tcl
# ============================================================================

package require Tcl 8.6

set root    [file normalize [file join [file dirname [info script]] ..]]
set runner  [file join $root tests run.tcl]
set cases   [file join $root tests cases]
set scratch [file join $root build test run]
set tclsh   [info nameofexecutable]

source [file join $root tests harness.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

# Run the runner with arguments and environment changes. The case passes on
# the expected exit status, the expected last line (none when empty) and the
# per-suite verdicts in order.
proc check {name arguments expected totals verdicts {environment {}}} {
    global runner tclsh
    lassign [run_command [list $tclsh $runner {*}$arguments] $environment] status output

    set lines [split [string trimright $output] \n]
    set last  [lindex $lines end]
    set found {}
    foreach line $lines {
        if {[regexp {^(PASS|FAIL)  (\S+)} $line -> verdict suite]} {
            lappend found "$verdict $suite"
        }
    }
    set totals_line [regexp {^\d+ passed, \d+ failed$} $last]

    if {($expected == 0) != ($status == 0)} {
        record $name 0 "exit $status, expected $expected: $last"
    } elseif {$totals ne "" && $last ne $totals} {
        record $name 0 "last line {$last}, expected {$totals}"
    } elseif {$totals eq "" && $totals_line} {
        record $name 0 "totals line {$last} printed, none expected"
    } elseif {$found ne $verdicts} {
        record $name 0 "verdicts {$found}, expected {$verdicts}"
    } else {
        record $name 1
    }
}

proc fixture {name} {
    return [file join $::cases runner_$name.tcl]
}

# ----------------------------------------------------------------------------
# Suites
# ----------------------------------------------------------------------------

check suite_pass [list -suite [fixture pass]] \
    0 "3 passed, 0 failed" {{PASS runner_pass.tcl}}
check suite_fail [list -suite [fixture fail]] \
    1 "2 passed, 1 failed" {{FAIL runner_fail.tcl}}
check suite_no_closing_line [list -suite [fixture no_closing_line]] \
    1 "0 passed, 1 failed" {{FAIL runner_no_closing_line.tcl}}
check suite_failures_exit_zero [list -suite [fixture failures_exit_zero]] \
    1 "1 passed, 2 failed" {{FAIL runner_failures_exit_zero.tcl}}
check suite_exit_without_failures [list -suite [fixture exit_without_failures]] \
    1 "3 passed, 1 failed" {{FAIL runner_exit_without_failures.tcl}}
check suite_garbled_closing_line [list -suite [fixture garbled_closing_line]] \
    1 "0 passed, 1 failed" {{FAIL runner_garbled_closing_line.tcl}}
check suite_closing_line_not_last [list -suite [fixture closing_line_not_last]] \
    1 "0 passed, 1 failed" {{FAIL runner_closing_line_not_last.tcl}}
check suite_no_cases [list -suite [fixture no_cases]] \
    1 "0 passed, 1 failed" {{FAIL runner_no_cases.tcl}}
check suite_stderr_tail [list -suite [fixture stderr_tail]] \
    0 "3 passed, 0 failed" {{PASS runner_stderr_tail.tcl}}
check suite_missing [list -suite [fixture nokit]] \
    1 "0 passed, 1 failed" {{FAIL runner_nokit.tcl}}
check suites_summed [list -suite [fixture pass] -suite [fixture fail] -suite [fixture pass]] \
    1 "8 passed, 1 failed" {{PASS runner_pass.tcl} {FAIL runner_fail.tcl} {PASS runner_pass.tcl}}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check check_pass [list -check [fixture pass]] \
    0 "1 passed, 0 failed" {{PASS runner_pass.tcl}}
check check_fail [list -check [fixture fail]] \
    1 "0 passed, 1 failed" {{FAIL runner_fail.tcl}}
check check_missing [list -check [fixture nokit]] \
    1 "0 passed, 1 failed" {{FAIL runner_nokit.tcl}}
check suite_and_check [list -suite [fixture pass] -check [fixture pass]] \
    0 "4 passed, 0 failed" {{PASS runner_pass.tcl} {PASS runner_pass.tcl}}

# ----------------------------------------------------------------------------
# Default list
# ----------------------------------------------------------------------------

# A copy of the runner in a tree of fixtures, so that its default list holds
# fixtures only and cannot reach this suite.
set tree [file join $scratch tree]
file mkdir [file join $tree tests]
file copy [file join $root tests run.tcl] [file join $tree tests]
file copy [fixture pass] [file join $tree tests test_b.tcl]
file copy [fixture fail] [file join $tree tests test_a.tcl]
file copy [fixture pass] [file join $tree tests other_pass.tcl]
set runner [file join $tree tests run.tcl]

check default_list {} \
    1 "5 passed, 1 failed" {{FAIL test_a.tcl} {PASS test_b.tcl}} \
    {OSC_TEST_RUN -unset}
check default_list_inside_run {} \
    1 "" {} {OSC_TEST_RUN 1}

set runner [file join $root tests run.tcl]

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

check option_unknown {-nokit x} 1 "" {}
check option_without_value [list -suite] 1 "" {}

finish
