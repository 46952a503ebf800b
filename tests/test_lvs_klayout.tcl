#!/usr/bin/env tclsh
# ============================================================================
# test_lvs_klayout.tcl    cases of the KLayout LVS runner
# ============================================================================

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root     [file dirname [file dirname [file normalize [info script]]]]
set runner   [file join $root tech lvs_klayout.tcl]
set cases    [file join $root tests cases]
set work     [file join $root build tests lvs_klayout]
set cell     sg13g2_inv_1
set gds      [file join $work $cell.gds]
set netlist  [file join $work $cell.cdl]

source [file join $root tests harness.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc kit_path {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args]
}

# A case passes only on the expected exit status together with a verdict
# line whose text matches the pattern, so a failure for another reason
# (a missing fixture, say) is not taken for the failure under test.
proc run_case {name expected_status pattern arguments {overrides {}}} {
    lassign [run_command [list [info nameofexecutable] $::runner {*}$arguments] $overrides] \
        status output
    set last [lindex [split [string trimright $output \n] \n] end]
    if {![regexp "^lvs-klayout $::cell: (.*)\$" $last -> verdict]} {
        record $name 0 "no verdict line, status $status: $last"
        return
    }
    if {$status != $expected_status} {
        record $name 0 "status $status, expected $expected_status: $verdict"
        return
    }
    if {![regexp -- $pattern $verdict]} {
        record $name 0 "verdict '$verdict' does not match '$pattern'"
        return
    }
    record $name 1
}

# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

set write_cell {
import sys
import klayout.db as db

library, cell_name, target = sys.argv[1:4]
layout = db.Layout()
layout.read(library)
cell = layout.cell(cell_name)
if cell is None:
    sys.exit(f"cell {cell_name} not found in {library}")
options = db.SaveLayoutOptions()
options.format = "GDS2"
options.select_cell(cell.cell_index())
layout.write(target, options)
}

proc extract_subcircuit {path name} {
    set block {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        if {!$inside && [regexp -nocase "^\\.SUBCKT\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend block $line
            if {[regexp -nocase {^\.ENDS\M} $line]} {
                return "[join $block \n]\n"
            }
        }
    }
    error "no complete subcircuit $name in $path"
}

file delete -force $work
file mkdir $work

# kit layout
if {[catch {
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    set library [kit_path libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    exec $env(PYTHON_EXE) -c $write_cell $library $cell $gds 2>@1
    if {![file isfile $gds]} {
        error "no GDS written"
    }
} message]} {
    record fixture_gds 0 $message
}

# kit subcircuit
if {[catch {
    set library [kit_path libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    write_file $netlist [extract_subcircuit $library $cell]
} message]} {
    record fixture_netlist 0 $message
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

run_case match_kit_inverter 0 {^match$} \
    [list $cell $gds $netlist [file join $work match]]

run_case mismatch_pmos_width 1 {^MISMATCH \(netlists do not match: .*\m1 device\M} \
    [list $cell $gds [file join $cases lvs_inv_wrong_width.cdl] [file join $work width]]

run_case mismatch_swapped_pins 1 {^MISMATCH \(netlists do not match: Port mismatch} \
    [list $cell $gds [file join $cases lvs_inv_swapped_pins.cdl] [file join $work swapped]]

run_case missing_gds 2 {^MISMATCH \(GDS not found: } \
    [list $cell [file join $work absent.gds] $netlist [file join $work no_gds]]

run_case missing_netlist 2 {^MISMATCH \(netlist not found: } \
    [list $cell $gds [file join $work absent.cdl] [file join $work no_netlist]]

run_case garbled_netlist 2 {^MISMATCH \(deck exited with status [0-9]+: .*Netlist::read} \
    [list $cell $gds [file join $cases lvs_garbled.cdl] [file join $work garbled]]

run_case netlist_without_top_cell 2 "^MISMATCH \\(deck exited with status \[0-9\]+: Can't find a schematic counterpart for the top cell $cell" \
    [list $cell $gds [file join $cases lvs_no_topcell.cdl] [file join $work no_top_cell]]

run_case time_limit_exceeded 2 {^MISMATCH \(deck timed out after 1 s\)$} \
    [list $cell $gds $netlist [file join $work time_limit]] \
    {LVS_KLAYOUT_TIME_LIMIT 1}

run_case missing_python 2 {^MISMATCH \(PYTHON_EXE is not set\)$} \
    [list $cell $gds $netlist [file join $work no_python]] \
    {PYTHON_EXE ""}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

finish
