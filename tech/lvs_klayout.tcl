#!/usr/bin/env tclsh
# ============================================================================
# lvs_klayout.tcl    kit KLayout LVS of one cell
# ============================================================================

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# deck limits, seconds
set time_limit     600
set kill_grace     30

# verdict lines of sg13g2.lvs
set match_line     "INFO : Congratulations! Netlists match."
set mismatch_line  "ERROR : Netlists don't match"

# cross-reference kinds of the .lvsdb
set kind_names     {N net P pin D device S subcircuit}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

# exit 1: the deck compared and reported a mismatch
# exit 2: no verdict could be reached
proc report_match {} {
    puts "lvs-klayout $::cell: match"
    exit 0
}

proc report_failure {status reason} {
    puts "lvs-klayout $::cell: MISMATCH ($reason)"
    exit $status
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

proc ends_with {line tail} {
    set length [string length $tail]
    return [expr {[string range $line end-[expr {$length - 1}] end] eq $tail}]
}

# run_lvs.py hands its switches to a shell without quoting, so a path
# with a space or a shell character is refused before the deck sees it.
proc shell_safe {path} {
    return [regexp {^[A-Za-z0-9_./+=-]+$} $path]
}

proc first_deck_error {console_path} {
    if {![file isfile $console_path]} {
        return "no console output"
    }
    set logged {}
    foreach line [read_lines $console_path] {
        if {[regexp {^ERROR: (?:In [^:]+: )?(.*)$} $line -> message]} {
            return [string trim $message]
        }
        if {$logged eq "" && [regexp {\| ERROR +\| (.*)$} $line -> message]} {
            set logged [string trim $message]
        }
    }
    if {$logged ne ""} {
        return $logged
    }
    return "no error message"
}

proc unescape_message {text} {
    return [string map {\\' ' \\\\ \\} $text]
}

# ----------------------------------------------------------------------------
# Cross-reference of the .lvsdb
# ----------------------------------------------------------------------------

proc read_cross_reference {path cell} {
    set top_status {}
    set unmatched  [dict create N 0 P 0 D 0 S 0 X 0]
    set errors     {}
    set warnings   {}
    set section    0
    set closed     0

    foreach line [read_lines $path] {
        # messages anywhere in the file
        if {[regexp {^\s*M\(([A-Z])\M(.*)$} $line -> severity body]} {
            set text $body
            regexp {B\('((?:[^'\\]|\\.)*)'\)} $body -> text
            set text [unescape_message $text]
            switch -- $severity {
                E {lappend errors $text}
                W {lappend warnings $text}
            }
            continue
        }

        # cross-reference section only
        if {!$section} {
            if {$line eq "Z("} {
                set section 1
            }
            continue
        }
        if {$closed} {
            continue
        }
        set item [string trim $line]
        if {$item eq ""} {
            continue
        }

        if {$line eq ")"} {
            set closed 1
            continue
        }
        if {$item in {"Z(" "L(" ")"}} {
            continue
        }

        # circuit pairs
        if {[regexp {^X\((\S+) (\S+) (\S+)$} $item -> layout schematic status]} {
            if {$status ni {1 0 X W S}} {
                error "unknown circuit status in line '$item'"
            }
            if {$layout eq $cell && [string equal -nocase $schematic $cell]} {
                set top_status $status
            }
            if {$status ne "1"} {
                dict incr unmatched X
            }
            continue
        }

        # net, pin, device and subcircuit pairs
        if {[regexp {^([NPDS])\((\S+) (\S+) (\S+)\)$} $item -> kind first second status]} {
            if {$status ni {1 0 X W S}} {
                error "unknown status in line '$item'"
            }
            if {$status ne "1"} {
                dict incr unmatched $kind
            }
            continue
        }
        error "unparsed line '$item'"
    }

    if {!$section} {
        error "no cross-reference section"
    }
    if {!$closed} {
        error "cross-reference section is cut short"
    }
    if {$top_status eq ""} {
        error "no cross-reference of circuit $cell"
    }
    return [dict create top $top_status unmatched $unmatched \
                errors $errors warnings $warnings]
}

proc describe_difference {xref} {
    set errors [dict get $xref errors]
    if {[llength $errors] > 0} {
        set text [lindex $errors 0]
        if {[llength $errors] > 1} {
            append text " and [expr {[llength $errors] - 1}] more"
        }
        return $text
    }
    set parts {}
    foreach {kind name} $::kind_names {
        set count [dict get $xref unmatched $kind]
        if {$count == 1} {
            lappend parts "1 $name"
        } elseif {$count > 1} {
            lappend parts "$count ${name}s"
        }
    }
    if {[llength $parts] == 0} {
        return "no unmatched element listed"
    }
    return "[join $parts {, }] unmatched"
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh lvs_klayout.tcl CELL GDS NETLIST RUNDIR"
    exit 2
}
lassign $argv cell gds netlist run_dir

if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
    report_failure 2 "cell name '$cell' is not a plain identifier"
}

if {[info exists env(LVS_KLAYOUT_TIME_LIMIT)]} {
    set time_limit $env(LVS_KLAYOUT_TIME_LIMIT)
    if {![regexp {^[1-9][0-9]{0,4}$} $time_limit]} {
        report_failure 2 "LVS_KLAYOUT_TIME_LIMIT '$time_limit' is not a count of seconds"
    }
}

# ----------------------------------------------------------------------------
# Tools and inputs
# ----------------------------------------------------------------------------

# kit deck
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    report_failure 2 "PDK_ROOT is not set"
}
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
if {![file isfile $deck]} {
    report_failure 2 "kit LVS deck not found at $deck"
}

# programs
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    report_failure 2 "PYTHON_EXE is not set"
}
set python [auto_execok $env(PYTHON_EXE)]
if {$python eq ""} {
    report_failure 2 "PYTHON_EXE '$env(PYTHON_EXE)' is not an executable"
}

set timeout [auto_execok timeout]
if {$timeout eq ""} {
    report_failure 2 "timeout command not found"
}

# cell files
if {![file isfile $gds]} {
    report_failure 2 "GDS not found: $gds"
}
if {![file isfile $netlist]} {
    report_failure 2 "netlist not found: $netlist"
}

set gds     [file normalize $gds]
set netlist [file normalize $netlist]
set run_dir [file normalize $run_dir]
foreach path [list $deck $gds $netlist $run_dir] {
    if {![shell_safe $path]} {
        report_failure 2 "path '$path' holds a space or shell character"
    }
}

# The deck names its log and database after the GDS file name up to the
# first dot, and reads a layout only when the path holds .gds or .oas.
set base [lindex [split [file tail $gds] .] 0]
if {$base eq "" || ![regexp {\.(gds|gds2|oas)$} [string tolower $gds]]} {
    report_failure 2 "GDS file name '[file tail $gds]' is not NAME.gds"
}

# ----------------------------------------------------------------------------
# Run directory
# ----------------------------------------------------------------------------

if {[catch {file mkdir $run_dir} message]} {
    report_failure 2 "cannot make run directory: $message"
}

set console_path  [file join $run_dir run_lvs.out]
set log_path      [file join $run_dir $base.log]
set database_path [file join $run_dir $base.lvsdb]

# stale results
set stale [list $console_path $log_path $database_path \
               [file join $run_dir ${base}_extracted.cir]]
lappend stale {*}[glob -nocomplain -directory $run_dir lvs_run_*.log]
file delete -force -- {*}$stale

# ----------------------------------------------------------------------------
# Deck run
# ----------------------------------------------------------------------------

# Flat mode puts every shape of the cell into one circuit, so the compare
# is one circuit against one subcircuit whatever cells the layout writer
# nests inside; deep mode saves time only on large hierarchical layouts.
set env(NO_COLOR) 1
set command [list $timeout --kill-after=$kill_grace $time_limit {*}$python $deck \
                 --layout=$gds \
                 --netlist=$netlist \
                 --topcell=$cell \
                 --run_dir=$run_dir \
                 --run_mode=flat]

set exit_status 0
if {[catch {exec {*}$command >& $console_path} message options]} {
    set error_code [dict get $options -errorcode]
    switch -- [lindex $error_code 0] {
        CHILDSTATUS {
            set exit_status [lindex $error_code 2]
        }
        CHILDKILLED {
            report_failure 2 "deck killed by [lindex $error_code 2]"
        }
        default {
            report_failure 2 "deck could not be started: $message"
        }
    }
}

if {$exit_status == 124} {
    report_failure 2 "deck timed out after $time_limit s"
}
if {$exit_status == 137} {
    report_failure 2 "deck timed out after $time_limit s or was killed, status 137"
}
if {$exit_status != 0} {
    report_failure 2 "deck exited with status $exit_status: [first_deck_error $console_path]"
}

# ----------------------------------------------------------------------------
# Log verdict
# ----------------------------------------------------------------------------

if {![file isfile $log_path]} {
    report_failure 2 "deck wrote no log $log_path"
}

set match_count    0
set mismatch_count 0
foreach line [read_lines $log_path] {
    if {[ends_with $line $match_line]} {
        incr match_count
    }
    if {[ends_with $line $mismatch_line]} {
        incr mismatch_count
    }
}

if {$match_count + $mismatch_count != 1} {
    report_failure 2 "deck log holds $match_count match and $mismatch_count mismatch verdicts"
}

# ----------------------------------------------------------------------------
# Database check
# ----------------------------------------------------------------------------

if {$mismatch_count == 1} {
    set detail "no lvsdb written"
    if {[file isfile $database_path]} {
        if {[catch {read_cross_reference $database_path $cell} xref]} {
            set detail "lvsdb not read: $xref"
        } else {
            set detail [describe_difference $xref]
        }
    }
    report_failure 1 "netlists do not match: $detail"
}

if {![file isfile $database_path]} {
    report_failure 2 "deck reported a match but wrote no lvsdb"
}
if {[catch {read_cross_reference $database_path $cell} xref]} {
    report_failure 2 "deck reported a match but the lvsdb was not read: $xref"
}

set error_count     [llength [dict get $xref errors]]
set warning_count   [llength [dict get $xref warnings]]
set unmatched_count [tcl::mathop::+ {*}[dict values [dict get $xref unmatched]]]
if {[dict get $xref top] ne "1" || $unmatched_count > 0} {
    report_failure 2 "deck reported a match but the lvsdb lists [describe_difference $xref]"
}
if {$error_count > 0 || $warning_count > 0} {
    report_failure 2 "deck reported a match but the lvsdb holds $error_count errors and $warning_count warnings"
}

report_match
