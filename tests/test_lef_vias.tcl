#!/usr/bin/env tclsh
# ============================================================================
# test_lef_vias.tcl    cases of the Via1 step of the LEF views
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root tech lef_vias.py]
set cases   [file join $root tests cases]
set scratch [file join $root build test lef_vias]
set lef     [file join $cases lef_vias_cell.lef]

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

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A GDS of one cell with Via1 (19/0) boxes in um, written by KLayout.
proc write_gds {name cell boxes} {
    set path [file join $::scratch $name.gds]
    set code "import klayout.db as db, sys\nl = db.Layout()\nl.dbu = 0.001\nc = l.create_cell('$cell')\nv = l.layer(19, 0)\n"
    foreach box $boxes {
        append code "c.shapes(v).insert(db.DBox([join $box {, }]))\n"
    }
    append code "l.write('$path')\n"
    lassign [run_command [list $::env(PYTHON_EXE) -c $code]] status output
    if {$status != 0} {
        error "could not write $path: $output"
    }
    return $path
}

proc run_script {arguments} {
    return [run_command [list $::env(PYTHON_EXE) $::script {*}$arguments]]
}

# Via1 RECT lines of the PIN or OBS group that ends at the given END line
proc group_cuts {text opening} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines $opening]
    set cuts {}
    set in_cut 0
    foreach line [lrange $lines $start end] {
        if {[regexp {^\s*END(\s|$)} $line]} {
            break
        }
        if {[regexp {^\s*LAYER (\S+)} $line -> layer]} {
            set in_cut [expr {$layer eq "Via1"}]
        } elseif {$in_cut && [regexp {^\s*RECT (.*) ;} $line -> numbers]} {
            lappend cuts $numbers
        }
    }
    return $cuts
}

proc expect_error {name arguments pattern} {
    lassign [run_script $arguments] status output
    record $name [expr {$status != 0 && [regexp -- $pattern $output]}] \
        "status $status, output: $output"
}

# ----------------------------------------------------------------------------
# Cuts land in their own group
# ----------------------------------------------------------------------------

set pin_cuts   {{1.005 2.410 1.195 2.600} {1.005 4.960 1.195 5.150}}
set split_cut  {1.505 0.755 1.695 0.945}
set obs_cut    {0.205 6.615 0.395 6.805}
set gds [write_gds nominal vias [concat $pin_cuts [list $split_cut $obs_cut]]]
set out [file join $scratch nominal.lef]
lassign [run_script [list $lef $gds $out]] status output
record nominal_runs [expr {$status == 0}] $output
if {$status == 0} {
    set text [read_text $out]
    record pin_gets_its_cuts \
        [expr {[group_cuts $text {^\s*PIN P}] eq $pin_cuts}] [group_cuts $text {^\s*PIN P}]
    record cut_across_two_rects_of_one_pin \
        [expr {[group_cuts $text {^\s*PIN Y}] eq [list $split_cut]}] [group_cuts $text {^\s*PIN Y}]
    record obstruction_gets_its_cut \
        [expr {[group_cuts $text {^\s*OBS}] eq [list $obs_cut]}] [group_cuts $text {^\s*OBS}]
    record ground_gets_none [expr {[group_cuts $text {^\s*PIN VSS}] eq {}}]
    set input [read_text $lef]
    set stripped [regsub -all {(?n)^\s*LAYER Via1 ;\n(\s*RECT [^\n]*\n)+} $text {}]
    record nothing_else_changes [expr {$stripped eq $input}]
}

# ----------------------------------------------------------------------------
# Cuts that fit no group
# ----------------------------------------------------------------------------

# just off the end of the P strap: 0.01 um of the cut outside Metal2
set gds [write_gds off_strap vias {{1.005 5.150 1.195 5.340}}]
expect_error cut_just_off_the_strap [list $lef $gds [file join $scratch off.lef]] \
    {lies in no port or obstruction}

# Metal2 over it but no Metal1 below
set gds [write_gds no_metal1 vias {{1.505 2.000 1.695 2.190}}]
expect_error cut_without_metal1 [list $lef $gds [file join $scratch no_metal1.lef]] \
    {lies in no port or obstruction}

# a cut that is not a box
set gds [write_gds two_boxes vias {{1.005 2.410 1.195 2.600} {1.105 2.500 1.245 2.605}}]
expect_error cut_not_a_box [list $lef $gds [file join $scratch not_box.lef]] {is not a box}

# ----------------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------------

set gds [write_gds other_cell other {{1.005 2.410 1.195 2.600}}]
expect_error gds_without_the_cell [list $lef $gds [file join $scratch other.lef]] {has no cell vias}

expect_error missing_gds [list $lef [file join $scratch none.gds] [file join $scratch none.lef]] \
    {cannot read}

expect_error missing_lef [list [file join $scratch none.lef] $gds [file join $scratch x.lef]] \
    {cannot read}

set garbled [file join $scratch garbled.lef]
write_text $garbled [string map {"RECT 0.955 4.955 1.245 5.155 ;" "RECT 0.955 4.955 1.245 ;"} \
    [read_text $lef]]
set gds [write_gds garbled vias $pin_cuts]
expect_error garbled_rect [list $garbled $gds [file join $scratch g.lef]] {unreadable RECT}

set twice [file join $scratch twice.lef]
write_text $twice [string map {"LAYER Metal2 ;\n        RECT 0.955 4.955" "LAYER Via1 ;\n        RECT 1.005 4.960 1.195 5.150 ;\n      LAYER Metal2 ;\n        RECT 0.955 4.955"} \
    [read_text $lef]]
expect_error already_has_cuts [list $twice $gds [file join $scratch t.lef]] {already holds Via1}

expect_error no_arguments {} {usage}

finish
