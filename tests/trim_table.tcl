#!/usr/bin/env tclsh
# ============================================================================
# trim_table.tcl    cut an ngspice wrdata table down to a test case
# ============================================================================

package require Tcl 8.6

proc fail {message} {
    puts stderr "trim_table: $message"
    exit 1
}

if {[llength $argv] != 6} {
    fail "usage: tclsh tests/trim_table.tcl INPUT OUTPUT COLUMNS WINDOWS_PS SPACING_PS NOTE"
}
lassign $argv input output columns windows spacing note

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

set channel [open $input r]
set names [regexp -all -inline {\S+} [gets $channel]]
if {[lindex $names 0] ne "time"} {
    fail "$input does not start with a time column"
}
# COLUMNS pairs each column kept with the name it takes in the output.
if {[llength $columns] % 2 != 0} {
    fail "COLUMNS must pair each input column with its output name"
}
set indices {0}
set renamed {time}
foreach {column name} $columns {
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        fail "no column $column in $input"
    }
    lappend indices $index
    lappend renamed $name
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Every row inside a window is kept; outside the windows a row is kept when
# it lies at least the spacing after the last kept one.
set kept  [list [join $renamed "  "]]
set last  -Inf
while {[gets $channel line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    set time [expr {[lindex $fields 0] * 1e12}]
    set inside 0
    foreach {start end} $windows {
        if {$time >= $start && $time <= $end} {
            set inside 1
        }
    }
    if {!$inside && $time - $last < $spacing} {
        continue
    }
    set last $time
    lappend kept [join [lmap index $indices {lindex $fields $index}] "  "]
}
close $channel

set channel [open $output w]
foreach line [split $note \n] {
    puts $channel "# $line"
}
puts $channel [join $kept \n]
close $channel
