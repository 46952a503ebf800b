#!/usr/bin/env tclsh
# ============================================================================
# test_rail_bands.tcl    cases of the supply via band check
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root tech rail_bands.py]
set scratch [file join $root build test rail_bands]
set outline {189 4 0 0 3.36 7.56}

source [file join $root tests harness.tcl]

file delete -force $scratch
file mkdir $scratch

if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    record python_exe 0 "PYTHON_EXE is not set"
    finish
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A GDS written by KLayout from a dict of cell name to shapes, each shape
# {layer datatype x1 y1 x2 y2} in um or {text layer datatype string x y};
# an instance is {parent child x y}.
proc write_gds {name cells {instances {}}} {
    set path [file join $::scratch $name.gds]
    set code "import klayout.db as db\nl = db.Layout()\nl.dbu = 0.001\ncells = {}\n"
    dict for {cell shapes} $cells {
        append code "cells\['$cell'\] = c = l.create_cell('$cell')\n"
        foreach shape $shapes {
            if {[lindex $shape 0] eq "text"} {
                lassign $shape - layer datatype string x y
                append code "c.shapes(l.layer($layer, $datatype)).insert(db.DText('$string', db.DTrans($x, $y)))\n"
            } else {
                lassign $shape layer datatype x1 y1 x2 y2
                append code "c.shapes(l.layer($layer, $datatype)).insert(db.DBox($x1, $y1, $x2, $y2))\n"
            }
        }
    }
    foreach instance $instances {
        lassign $instance parent child x y
        append code "cells\['$parent'\].insert(db.DCellInstArray(cells\['$child'\].cell_index(), db.DTrans($x, $y)))\n"
    }
    append code "l.write('$path')\n"
    lassign [run_command [list $::env(PYTHON_EXE) -c $code]] status output
    if {$status != 0} {
        error "could not write $path: $output"
    }
    return $path
}

# one cell with the outline and the given shapes
proc write_cell {name shapes} {
    return [write_gds $name [dict create $name [linsert $shapes 0 $::outline]]]
}

proc run_script {arguments} {
    return [run_command [list $::env(PYTHON_EXE) $::script {*}$arguments]]
}

# exit status and a line of the output, matched as a whole
proc expect {name arguments status_wanted pattern} {
    lassign [run_script $arguments] status output
    set found [regexp -line -- "^$pattern\$" $output]
    record $name [expr {$status == $status_wanted && $found}] \
        "status $status, output: $output"
}

proc expect_clean {name shapes} {
    set gds [write_cell $name $shapes]
    expect $name [list $gds $name] 0 "rail-bands $name: clean"
}

# one shape in the bands, its line and the closing count
proc expect_dirty {name shapes line} {
    set gds [write_cell $name $shapes]
    lassign [run_script [list $gds $name]] status output
    set found [expr {[regexp -line -- "^rail-bands $name: $line\$" $output]
                  && [regexp -line -- "^rail-bands $name: 1 shapes in the bands\$" $output]}]
    record $name [expr {$status == 1 && $found}] "status $status, output: $output"
}

proc expect_error {name arguments pattern} {
    lassign [run_script $arguments] status output
    record $name [expr {$status != 0 && [regexp -line -- $pattern $output]}] \
        "status $status, output: $output"
}

# ----------------------------------------------------------------------------
# Band edges that pass
# ----------------------------------------------------------------------------

expect_clean metal2_at_band_edges {
    {10 0 0.60 0.355 0.80 3.425}
    {10 0 0.60 4.135 0.80 7.205}
    {10 2 0.60 0.355 0.80 3.425}
    {text 10 25 A 0.70 3.78}
}

expect_clean metal3_at_band_edges {
    {30 0 1.00 0.310 1.20 3.470}
    {30 0 1.00 4.090 1.20 7.250}
}

expect_clean metal4_and_metal5_at_band_edges {
    {50 0 1.00 0.355 1.20 3.425}
    {67 0 2.00 0.550 2.60 3.230}
    {67 0 2.00 4.330 2.60 7.010}
}

# ----------------------------------------------------------------------------
# Metal 0.001 inside each band
# ----------------------------------------------------------------------------

expect_dirty metal2_into_vdd_from_below {{10 0 0.60 0.355 0.80 3.426}} \
    {Metal2 10/0 box 0.600 0.355 0.800 3.426 within 0.355 of rail VDD 3.78}

expect_dirty metal2_into_vdd_from_above {{10 0 0.60 4.134 0.80 7.205}} \
    {Metal2 10/0 box 0.600 4.134 0.800 7.205 within 0.355 of rail VDD 3.78}

expect_dirty metal2_into_lower_vss {{10 0 0.60 0.354 0.80 3.425}} \
    {Metal2 10/0 box 0.600 0.354 0.800 3.425 within 0.355 of rail VSS 0.00}

expect_dirty metal2_into_upper_vss {{10 0 0.60 4.135 0.80 7.206}} \
    {Metal2 10/0 box 0.600 4.135 0.800 7.206 within 0.355 of rail VSS 7.56}

expect_dirty metal2_pin_in_band {{10 2 0.60 3.50 0.80 3.70}} \
    {Metal2 10/2 box 0.600 3.500 0.800 3.700 within 0.355 of rail VDD 3.78}

expect_dirty metal3_into_lower_vss {{30 0 1.00 0.309 1.20 3.470}} \
    {Metal3 30/0 box 1.000 0.309 1.200 3.470 within 0.310 of rail VSS 0.00}

expect_dirty metal3_into_vdd {{30 0 1.00 0.310 1.20 3.471}} \
    {Metal3 30/0 box 1.000 0.310 1.200 3.471 within 0.310 of rail VDD 3.78}

expect_dirty metal4_into_vdd {{50 0 1.00 4.134 1.20 7.205}} \
    {Metal4 50/0 box 1.000 4.134 1.200 7.205 within 0.355 of rail VDD 3.78}

expect_dirty metal5_at_0.54 {{67 0 2.00 0.54 2.60 3.23}} \
    {Metal5 67/0 box 2.000 0.540 2.600 3.230 within 0.550 of rail VSS 0.00}

expect_dirty via2_cut_in_band {{29 0 1.00 3.60 1.19 3.79}} \
    {Via2 29/0 box 1.000 3.600 1.190 3.790 within 0.355 of rail VDD 3.78}

expect_dirty strap_across_all_rails {{10 0 0.60 -0.10 0.80 7.66}} \
    {Metal2 10/0 box 0.600 -0.100 0.800 7.660 within 0.355 of rail VSS 0.00 and VDD 3.78 and VSS 7.56}

expect_dirty topmetal1_clear_of_bands {{126 0 1.00 1.50 2.00 2.00}} \
    {TopMetal1 126/0 box 1.000 1.500 2.000 2.000 on a layer no cell may draw}

expect_dirty topvia2_clear_of_bands {{133 0 1.00 1.50 1.42 1.92}} \
    {TopVia2 133/0 box 1.000 1.500 1.420 1.920 on a layer no cell may draw}

# a strap drawn in a subcell at an offset
set gds [write_gds nested [dict create nested [list $outline] strap {{10 0 0 0 0.20 1.00}}] \
    {{nested strap 0.60 3.00}}]
expect strap_in_subcell [list $gds nested] 1 \
    {rail-bands nested: Metal2 10/0 box 0.600 3.000 0.800 4.000 within 0.355 of rail VDD 3.78}

# ----------------------------------------------------------------------------
# Several cells in one call
# ----------------------------------------------------------------------------

set pair [write_gds pair [dict create \
    good  [list $outline {10 0 0.60 0.355 0.80 3.425}] \
    bad   [list $outline {10 0 0.60 2.000 0.80 3.500}]]]

foreach {name arguments} [list \
        clean_then_dirty [list $pair good $pair bad] \
        dirty_then_clean [list $pair bad $pair good]] {
    lassign [run_script $arguments] status output
    set named [expr {[regexp -line {^rail-bands bad: 1 shapes in the bands$} $output]
                  && [regexp -line {^rail-bands good: clean$} $output]}]
    record $name [expr {$status == 1 && $named}] "status $status, output: $output"
}

# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

set missing [file join $scratch none.gds]
expect_error missing_gds [list $missing none] "rail-bands none: error: cannot read $missing"

expect_error missing_cell [list $pair other] "rail-bands other: error: $pair has no cell other"

set gds [write_gds no_outline [dict create no_outline {{10 0 0.60 0.355 0.80 3.425}}]]
expect_error missing_outline [list $gds no_outline] {error: no_outline has no cell outline on layer 189/4}

set gds [write_gds short [dict create short {{189 4 0 0 3.36 7.20}}]]
expect_error outline_too_short [list $gds short] {error: the outline of short spans y 0.000 to 7.200}

set gds [write_gds raised [dict create raised {{189 4 0 0.10 3.36 7.66}}]]
expect_error outline_off_origin [list $gds raised] {error: the outline of raised spans y 0.100 to 7.660}

set garbled [file join $scratch garbled.gds]
write_text $garbled "HEADER 600\nBGNLIB\n"
expect_error garbled_gds [list $garbled garbled] "rail-bands garbled: error: $garbled is not a GDS file"

set truncated [file join $scratch truncated.gds]
set channel [open $pair rb]
set bytes [read $channel]
close $channel
set channel [open $truncated wb]
puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $channel
expect_error truncated_gds [list $truncated good] "rail-bands good: error: cannot read $truncated"

expect_error clean_then_missing [list $pair good $missing none] "rail-bands none: error: cannot read"

expect_error odd_arguments [list $pair good $pair] {rail-bands: usage}
expect_error one_argument  [list $pair] {rail-bands: usage}
expect_error no_arguments  {} {rail-bands: usage}

finish
