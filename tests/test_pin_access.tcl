#!/usr/bin/env tclsh
# ============================================================================
# test_pin_access.tcl    cases of the pin-access measurement
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root tech pin_access.tcl]
set cases   [file join $root tests cases]
set limits  [file join $cases pin_access_limits.lef]
set garbled [file join $cases pin_access_garbled.lef]
set union   [file join $cases pin_access_union.lef]
set metal2  [file join $cases pin_access_metal2.lef]

source [file join $root tests harness.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc run_script {arguments} {
    return [run_command [list [info nameofexecutable] $::script {*}$arguments]]
}

# A case passes on the expected exit status when every expected line is
# present word for word and the last line matches the closing pattern.
proc run_case {name expected_status closing lines arguments} {
    lassign [run_script $arguments] status output
    set output_lines [split [string trimright $output \n] \n]
    set last [lindex $output_lines end]
    if {$status != $expected_status} {
        record $name 0 "status $status, expected $expected_status: $last"
        return
    }
    if {![regexp -- $closing $last]} {
        record $name 0 "closing line '$last' does not match '$closing'"
        return
    }
    foreach line $lines {
        if {$line ni $output_lines} {
            record $name 0 "no line '$line'"
            return
        }
    }
    record $name 1
}

# ----------------------------------------------------------------------------
# Landing points
# ----------------------------------------------------------------------------

run_case wide_bar_two_tracks 0 {^pin-access wide_bar_ok: ok } \
    {{PIN A least 2 most 2 edge 0.635} {pin A: ok}} \
    [list $limits wide_bar_ok]

run_case wide_bar_narrower_by_5nm 1 {^pin-access wide_bar_short: short } \
    {{PIN A least 1 most 2 edge 0.640} {pin A: short (least 1 below 2)}} \
    [list $limits wide_bar_short]

run_case tall_block_two_cuts 0 {^pin-access tall_block_ok: ok } \
    {{PIN A least 2 most 2 edge 0.515} {pin A: ok}} \
    [list $limits tall_block_ok]

run_case tall_block_lower_by_5nm 1 {^pin-access tall_block_short: short } \
    {{PIN A least 1 most 1 edge 0.515} {pin A: short (least 1 below 2)}} \
    [list $limits tall_block_short]

# ----------------------------------------------------------------------------
# Several rectangles
# ----------------------------------------------------------------------------

run_case split_bar_two_tracks 0 {^pin-access split_bar_ok: ok } \
    {{PIN A least 2 most 2 edge 0.635} {pin A: ok}} \
    [list $union split_bar_ok]

run_case split_bar_narrower_by_5nm 1 {^pin-access split_bar_short: short } \
    {{PIN A least 1 most 2 edge 0.640} {pin A: short (least 1 below 2)}} \
    [list $union split_bar_short]

run_case split_block_two_cuts 0 {^pin-access split_block_ok: ok } \
    {{PIN A least 2 most 2 edge 0.515} {pin A: ok}} \
    [list $union split_block_ok]

run_case split_block_lower_by_5nm 1 {^pin-access split_block_short: short } \
    {{PIN A least 1 most 1 edge 0.515} {pin A: short (least 1 below 2)}} \
    [list $union split_block_short]

run_case overlap_l_two_tracks 0 {^pin-access overlap_l_ok: ok } \
    {{PIN A least 2 most 2 edge 0.500} {pin A: ok}} \
    [list $union overlap_l_ok]

run_case overlap_l_lower_by_15nm 1 {^pin-access overlap_l_short: short } \
    {{PIN A least 1 most 2 edge 0.500} {pin A: short (least 1 below 2)}} \
    [list $union overlap_l_short]

run_case gap_bar_none 1 {^pin-access gap_bar: short } \
    {{PIN A least 0 most 0 edge 0.635} {pin A: short (least 0 below 2)}} \
    [list $union gap_bar]

run_case gap_columns_none 1 {^pin-access gap_columns: short } \
    {{PIN A least 0 most 0 edge 0.600} {pin A: short (least 0 below 2)}} \
    [list $union gap_columns]

run_case touching_columns_two_cuts 1 {^pin-access touching_columns: short } \
    {{PIN A least 0 most 2 edge 0.600} {pin A: short (least 0 below 2)}} \
    [list $union touching_columns]

# ----------------------------------------------------------------------------
# Metal2 beside the pad
# ----------------------------------------------------------------------------

run_case strap_at_space 0 {^pin-access strap_space_ok: ok } \
    {{PIN A least 2 most 2 edge 0.695} {PIN B least 2 most 2 edge 0.695} {pin A: ok}} \
    [list $metal2 strap_space_ok]

run_case strap_inside_space_by_5nm 1 {^pin-access strap_space_short: short \(least 1 at A, } \
    {{PIN A least 1 most 2 edge 0.695} {PIN B least 2 most 2 edge 0.695}
     {pin A: short (least 1 below 2)} {pin B: ok}} \
    [list $metal2 strap_space_short]

run_case own_strap_not_blocking 0 {^pin-access own_strap: ok } \
    {{PIN A least 3 most 4 edge 0.695} {pin A: ok}} \
    [list $metal2 own_strap]

run_case obs_strap_at_space 0 {^pin-access obs_space_ok: ok } \
    {{PIN A least 2 most 2 edge 0.695} {pin A: ok}} \
    [list $metal2 obs_space_ok]

run_case obs_strap_inside_space_by_5nm 1 {^pin-access obs_space_short: short } \
    {{PIN A least 1 most 2 edge 0.695} {pin A: short (least 1 below 2)}} \
    [list $metal2 obs_space_short]

run_case obs_corner_at_space 0 {^pin-access obs_corner_ok: ok } \
    {{PIN A least 2 most 2 edge 0.695} {pin A: ok}} \
    [list $metal2 obs_corner_ok]

run_case obs_corner_inside_space 1 {^pin-access obs_corner_short: short } \
    {{PIN A least 1 most 2 edge 0.695} {pin A: short (least 1 below 2)}} \
    [list $metal2 obs_corner_short]

run_case obs_above_at_space 0 {^pin-access obs_above_ok: ok } \
    {{PIN A least 2 most 2 edge 0.515} {pin A: ok}} \
    [list $metal2 obs_above_ok]

run_case obs_above_inside_space_by_5nm 1 {^pin-access obs_above_short: short } \
    {{PIN A least 1 most 1 edge 0.515} {pin A: short (least 1 below 2)}} \
    [list $metal2 obs_above_short]

# ----------------------------------------------------------------------------
# Edge distance
# ----------------------------------------------------------------------------

run_case left_edge_at_limit 0 {^pin-access edge_left_ok: ok } \
    {{PIN A least 2 most 3 edge 0.500} {pin A: ok}} \
    [list $limits edge_left_ok]

run_case left_edge_past_limit 1 {^pin-access edge_left_short: short } \
    {{PIN A least 2 most 3 edge 0.495} {pin A: short (edge 0.495 below 0.500)}} \
    [list $limits edge_left_short]

run_case right_edge_at_limit 0 {^pin-access edge_right_ok: ok } \
    {{PIN A least 2 most 3 edge 0.500} {pin A: ok}} \
    [list $limits edge_right_ok]

run_case right_edge_past_limit 1 {^pin-access edge_right_short: short } \
    {{PIN A least 2 most 3 edge 0.495} {pin A: short (edge 0.495 below 0.500)}} \
    [list $limits edge_right_short]

# ----------------------------------------------------------------------------
# Worst pin
# ----------------------------------------------------------------------------

foreach order {worst_last worst_first} {
    run_case short_pin_$order 1 \
        "^pin-access $order: short \\(least 1 at POOR, edge 0.635 at GOOD\\)\$" \
        {{PIN GOOD least 2 most 2 edge 0.635} {PIN POOR least 1 most 2 edge 0.640}
         {pin GOOD: ok} {pin POOR: short (least 1 below 2)}} \
        [list $limits $order]
}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

run_case missing_file 2 {^pin-access wide_bar_ok: error \(LEF not found: } {} \
    [list [file join $cases pin_access_absent.lef] wide_bar_ok]

run_case garbled_rect 2 {^pin-access rect_three_numbers: error \(not a number: ;\)$} {} \
    [list $garbled rect_three_numbers]

run_case garbled_statement 2 {^pin-access misspelled_statement: error \(unhandled statement 'DIRECTON' in pin A\)$} {} \
    [list $garbled misspelled_statement]

run_case garbled_obs_rect 2 {^pin-access obs_rect_three_numbers: error \(not a number: ;\)$} {} \
    [list $garbled obs_rect_three_numbers]

run_case garbled_obs_statement 2 {^pin-access obs_misspelled_statement: error \(unhandled statement 'RCT' in OBS\)$} {} \
    [list $garbled obs_misspelled_statement]

run_case truncated_file 2 {^pin-access truncated: error \(end of file inside MACRO truncated\)$} {} \
    [list [file join $cases pin_access_truncated.lef] truncated]

run_case missing_macro 2 {^pin-access absent_cell: error \(no MACRO absent_cell in } {} \
    [list $limits absent_cell]

run_case pin_without_metal1 2 {^pin-access no_metal1: error \(pin A has no Metal1 rectangle\)$} {} \
    [list $limits no_metal1]

run_case rails_only 2 {^pin-access rails_only: error \(no signal pins in MACRO rails_only\)$} {} \
    [list $limits rails_only]

run_case missing_cell_argument 2 {^pin-access \?: error \(usage: } {} \
    [list $limits]

# ----------------------------------------------------------------------------
# Real cells
# ----------------------------------------------------------------------------

# Kit LEF syntax (NETEXPR, ANTENNAMODEL, PROPERTY). Expected counts from the
# rectangles: Y takes Via1_YY only in its 0.83-1.09 column (centres 0.935 to
# 0.985, offset 0.12 alone, 5 cuts over 1.06-3.16); A and B hold one cut at one
# offset each; edges are 1.92 - 1.60 and 0.33.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    record kit_nand2_1 0 "PDK_ROOT is not set"
} else {
    run_case kit_nand2_1 1 {^pin-access sg13g2_nand2_1: short \(least 0 at Y, edge 0.320 at Y\)$} \
        {{PIN Y least 0 most 5 edge 0.320} {PIN A least 0 most 1 edge 0.320}
         {PIN B least 0 most 1 edge 0.330}} \
        [list [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] \
              sg13g2_nand2_1]
}

# every committed cell view is measured; shortfalls stand on the pending list
set views [lsort [glob -nocomplain -directory [file join $root views lef] osc_*.lef]]
record project_views_found [expr {[llength $views] > 0}] "no views/lef/osc_*.lef"
foreach view $views {
    set name [file rootname [file tail $view]]
    lassign [run_script [list $view $name]] status output
    set last [lindex [split [string trimright $output \n] \n] end]
    record project_cell_measured_$name \
        [expr {$status in {0 1} && [regexp "^pin-access $name: (ok|short) " $last]}] \
        "status $status: $last"
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

finish
