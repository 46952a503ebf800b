#!/usr/bin/env tclsh
# ============================================================================
# test_core_connect.tcl    cases of the core connectivity check
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root      [file dirname [file dirname [file normalize [info script]]]]
set script    [file join $root die connect.tcl]
set generator [file join $root die core.tcl]
set cases     [file join $root tests cases]
set faults    [file join $root tests faults]
set scratch   [file join $root build test core_connect]

set small     [file join $cases core_connect_small.tcl]
set nominal   [file join $cases core_connect_netlist.v]

source [file join $root tests harness.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set nominal_text [read_file $nominal]

# Run a check on a netlist with its report in the case's own folder. The
# case passes on the expected exit status when every expected line is
# present word for word.
proc run_case {name expected_status lines netlist {runner ""}} {
    if {$runner eq ""} {
        set runner $::small
    }
    set arguments [list -netlist $netlist -report [file join $::scratch $name]]
    lassign [run_command [list [info nameofexecutable] $runner {*}$arguments]] status output
    set output_lines [split [string trimright $output \n] \n]
    if {$status != $expected_status} {
        record $name 0 "status $status, expected $expected_status:\
            [lsearch -all -inline -glob $output_lines error:*] [lindex $output_lines end]"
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

# A run that cannot be judged: exit 2 and an error line matching pattern
proc run_refusal {name pattern arguments {runner ""}} {
    if {$runner eq ""} {
        set runner $::small
    }
    lassign [run_command [list [info nameofexecutable] $runner {*}$arguments]] status output
    set error_lines [lsearch -all -inline -glob [split $output \n] "error: *"]
    if {$status != 2} {
        record $name 0 "status $status, expected 2: [lindex [split $output \n] end]"
    } elseif {[lsearch -regexp $error_lines $pattern] < 0} {
        record $name 0 "no error line matching '$pattern': $error_lines"
    } else {
        record $name 1
    }
}

# The nominal netlist with each old text, found exactly once, replaced; ""
# after a failed case when a text is not found once.
proc variant {name substitutions} {
    set text $::nominal_text
    foreach {old new} $substitutions {
        set count [regexp -all -- "***=$old" $text]
        if {$count != 1} {
            record $name 0 "the nominal netlist holds '$old' $count times, not once"
            return ""
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $name.v]
    write_file $path $text
    return $path
}

# A failing variant: every error line listed and their exact number
proc run_variant {name substitutions errors} {
    set path [variant $name $substitutions]
    if {$path eq ""} {
        return
    }
    set lines [lmap line $errors {string cat "error: " $line}]
    set count [llength $errors]
    lappend lines "connect: FAIL, $count [expr {$count == 1 ? "error" : "errors"}]"
    run_case $name 1 $lines $path
}

# ----------------------------------------------------------------------------
# Nominal small core
# ----------------------------------------------------------------------------

# The P tree names its greatest leaf before its least, the CLK tree its
# least before its greatest.
run_case nominal 0 [list \
    "connect: module oscchain_core, 103 instances (3 without signal pins), 152 signal nets, 1 assigned net" \
    "Chains of 3 stages, gates: footless_fo2 6, footless_fo3 9, footed_fo2 6, footed_fo3 9, static_fo2 6, static_fo3 9" \
    "Stage output rails judged: 30" \
    "Side separators: 8 feeding 15 footless gates, at most 2 each" \
    "AOI21 test: aoi21_gate fed by aoi21_sep_a1, aoi21_sep_a2, aoi21_sep_b1, 6 input rails judged, P net aoi21_p_01" \
    "P tree: root footless_p_root, 2 branches, 9 leaves; leaf fan-out least 2 (footless_fo3_pleaf_05), greatest 4 (aoi21_pleaf_01)" \
    "CLK tree: root footed_clk_root, 0 branches, 4 leaves; leaf fan-out least 2 (footed_fo2_clkleaf_01), greatest 5 (footed_fo3_clkleaf_01)" \
    "connect: pass"] \
    $nominal

set leaves_path [file join $scratch nominal leaves.txt]
set leaf_lines  [expr {[file isfile $leaves_path] ? [split [read_file $leaves_path] \n] : {}}]
record nominal_leaves_listed \
    [expr {[format "%-5s %-28s %-28s %7d" P footless_fo3_pleaf_03 footless_p_branch02 3] in $leaf_lines
        && [format "%-5s %-28s %-28s %7d" CLK footed_fo3_clkleaf_02 footed_clk_root 4] in $leaf_lines
        && [format "%-5s %-28s %-28s %7d" P aoi21_pleaf_01 footless_p_branch02 4] in $leaf_lines
        && [llength [lsearch -all -regexp $leaf_lines {^(P|CLK) }]] == 13}] \
    "leaves.txt does not list the 13 leaves with their fan-out"

set report_path [file join $scratch nominal connect.txt]
record nominal_report_written \
    [expr {[file isfile $report_path]
        && [lindex [split [string trim [read_file $report_path]] \n] end] eq "connect: pass"}] \
    "no connect.txt ending in 'connect: pass'"

set path [variant rail_through_assign [list \
    ".Y(footless_fo3_y02), .Y_N(footless_fo3_y02_n));" \
    ".Y(footless_fo3_y02_a), .Y_N(footless_fo3_y02_n));\n assign footless_fo3_y02 = footless_fo3_y02_a;"]]
if {$path ne ""} {
    run_case rail_through_assign 0 [list \
        "connect: module oscchain_core, 103 instances (3 without signal pins), 152 signal nets, 2 assigned nets" \
        "connect: pass"] $path
}

# ----------------------------------------------------------------------------
# Chain rails
# ----------------------------------------------------------------------------

# stage 1 drives N+1 inputs and stage 2 N-1
run_variant load_on_previous_stage [list \
    "footless_fo3_load02_1 (.A(footless_fo3_y02), .A_N(footless_fo3_y02_n)" \
    "footless_fo3_load02_1 (.A(footless_fo3_y01), .A_N(footless_fo3_y01_n)"] [list \
    "footless_fo3_stage01 pin Y drives 4 A pins of footless_fo3 gates on net footless_fo3_y01, expected 3" \
    "footless_fo3_stage01 pin Y_N drives 4 A_N pins of footless_fo3 gates on net footless_fo3_y01_n, expected 3" \
    "footless_fo3_stage02 pin Y drives 2 A pins of footless_fo3 gates on net footless_fo3_y02, expected 3" \
    "footless_fo3_stage02 pin Y_N drives 2 A_N pins of footless_fo3 gates on net footless_fo3_y02_n, expected 3" \
    "footless_fo3_load02_1 pin A: driven by footless_fo3_stage01 pin Y (osc_footless_nand2_1) on net footless_fo3_y01, expected footless_fo3_stage02 pin Y" \
    "footless_fo3_load02_1 pin A_N: driven by footless_fo3_stage01 pin Y_N (osc_footless_nand2_1) on net footless_fo3_y01_n, expected footless_fo3_stage02 pin Y_N"]

# the last stage with N gate inputs beside its port
run_variant last_stage_extra_load [list \
    "static_fo3_load02_2 (.A(static_fo3_y02)" "static_fo3_load02_2 (.A(static_fo3_y)"] [list \
    "static_fo3_stage02 pin Y drives 2 A pins of static_fo3 gates on net static_fo3_y02, expected 3" \
    "static_fo3_load02_2 pin A: driven by static_fo3_stage03 pin Y (sg13g2_nand2_1) on net static_fo3_y, expected static_fo3_stage02 pin Y" \
    "static_fo3_stage03 pin Y drives 3 A pins of static_fo3 gates on net static_fo3_y, expected 2"]

run_variant rails_swapped [list \
    "footed_fo2_stage02 (.A(footed_fo2_y01),\n    .A_N(footed_fo2_y01_n)" \
    "footed_fo2_stage02 (.A(footed_fo2_y01_n),\n    .A_N(footed_fo2_y01)"] [list \
    "footed_fo2_stage01 pin Y drives footed_fo2_stage02 pin A_N (osc_footed_nand2_1) on net footed_fo2_y01, expected only pins A of footed_fo2 gates" \
    "footed_fo2_stage01 pin Y drives 1 A pins of footed_fo2 gates on net footed_fo2_y01, expected 2" \
    "footed_fo2_stage01 pin Y_N drives footed_fo2_stage02 pin A (osc_footed_nand2_1) on net footed_fo2_y01_n, expected only pins A_N of footed_fo2 gates" \
    "footed_fo2_stage01 pin Y_N drives 1 A_N pins of footed_fo2 gates on net footed_fo2_y01_n, expected 2" \
    "footed_fo2_stage02 pin A: driven by footed_fo2_stage01 pin Y_N (osc_footed_nand2_1) on net footed_fo2_y01_n, expected footed_fo2_stage01 pin Y" \
    "footed_fo2_stage02 pin A_N: driven by footed_fo2_stage01 pin Y (osc_footed_nand2_1) on net footed_fo2_y01, expected footed_fo2_stage01 pin Y_N"]

run_variant load_on_other_chain [list \
    "static_fo2_load02_1 (.A(static_fo2_y02)" "static_fo2_load02_1 (.A(static_fo3_y02)"] [list \
    "static_fo2_stage02 pin Y drives 1 A pins of static_fo2 gates on net static_fo2_y02, expected 2" \
    "static_fo2_load02_1 pin A: driven by static_fo3_stage02 pin Y (sg13g2_nand2_1) on net static_fo3_y02, expected static_fo2_stage02 pin Y" \
    "static_fo3_stage02 pin Y drives static_fo2_load02_1 pin A (sg13g2_nand2_1) on net static_fo3_y02, expected only pins A of static_fo3 gates"]

run_variant load_output_used [list \
    "static_fo3_stage03 (.A(static_fo3_y02)" "static_fo3_stage03 (.A(static_fo3_load02_2_y)"] [list \
    "static_fo3_stage02 pin Y drives 2 A pins of static_fo3 gates on net static_fo3_y02, expected 3" \
    "static_fo3_load02_2 pin Y drives static_fo3_stage03 pin A on net static_fo3_load02_2_y, a load gate output drives nothing" \
    "static_fo3_stage03 pin A: driven by static_fo3_load02_2 pin Y (sg13g2_nand2_1) on net static_fo3_load02_2_y, expected static_fo3_stage02 pin Y"]

run_variant port_not_driven [list "assign static_fo2_y = static_fo2_y03;" ""] [list \
    "port static_fo2_y: net static_fo2_y has no driver, expected static_fo2_stage03 pin Y" \
    "static_fo2_stage03 pin Y drives no port on net static_fo2_y03, expected port static_fo2_y"]

run_variant two_drivers [list \
    "footed_fo3_load03_2 (.A(footed_fo3_y), .A_N(footed_fo3_y_n), .B(footed_fo3_tie02_hi), .B_N(footed_fo3_tie02_lo), .CLK(footed_fo3_clk_02), .Y(footed_fo3_load03_2_y)" \
    "footed_fo3_load03_2 (.A(footed_fo3_y), .A_N(footed_fo3_y_n), .B(footed_fo3_tie02_hi), .B_N(footed_fo3_tie02_lo), .CLK(footed_fo3_clk_02), .Y(footed_fo3_y)"] [list \
    "net footed_fo3_y has 2 drivers: footed_fo3_stage03 pin Y, footed_fo3_load03_2 pin Y" \
    "footed_fo3_load03_2 pin Y drives footed_fo3_load03_1 pin A on net footed_fo3_y, a load gate output drives nothing" \
    "footed_fo3_load03_2 pin Y drives footed_fo3_load03_2 pin A on net footed_fo3_y, a load gate output drives nothing" \
    "footed_fo3_load03_2 pin Y drives port footed_fo3_y on net footed_fo3_y, a load gate output drives nothing"]

run_variant stage_output_open [list \
    ".Y(footless_fo2_y02), .Y_N(footless_fo2_y02_n));" ".Y(), .Y_N(footless_fo2_y02_n));"] [list \
    "footless_fo2_stage02 pin Y is not connected" \
    "footless_fo2_load02_1 pin A: net footless_fo2_y02 has no driver, expected footless_fo2_stage02 pin Y" \
    "footless_fo2_stage03 pin A: net footless_fo2_y02 has no driver, expected footless_fo2_stage02 pin Y"]

run_variant input_open [list \
    "static_fo2_stage02 (.A(static_fo2_y01), .B(static_fo2_tie01_hi)" \
    "static_fo2_stage02 (.A(static_fo2_y01), .B()"] [list \
    "static_fo2_stage02 pin B is not connected"]

run_variant input_left_out [list \
    "footed_fo3_load01_1 (.A(footed_fo3_y01), .A_N(footed_fo3_y01_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo), .CLK(footed_fo3_clk_01)," \
    "footed_fo3_load01_1 (.A(footed_fo3_y01), .A_N(footed_fo3_y01_n), .B(footed_fo3_tie01_hi), .B_N(footed_fo3_tie01_lo),"] [list \
    "footed_fo3_load01_1 pin CLK is not connected"]

# ----------------------------------------------------------------------------
# Footless side inputs and separators
# ----------------------------------------------------------------------------

# one gate past the two of a side separator
run_variant separator_three_gates [list \
    ".B(footless_fo3_side05), .B_N(footless_fo3_side05_n), .P(footless_fo3_p_05), .Y(footless_fo3_load03_2_y)" \
    ".B(footless_fo3_side04), .B_N(footless_fo3_side04_n), .P(footless_fo3_p_04), .Y(footless_fo3_load03_2_y)"] [list \
    "footless_fo3_sep_side04 feeds 3 footless gates (footless_fo3_stage03, footless_fo3_load03_1, footless_fo3_load03_2), at most 2" \
    "footless_fo3_sep_side05 feeds no footless gate"]

run_variant side_from_tie [list \
    "footless_fo2_load02_1 (.A(footless_fo2_y02), .A_N(footless_fo2_y02_n), .B(footless_fo2_side02)" \
    "footless_fo2_load02_1 (.A(footless_fo2_y02), .A_N(footless_fo2_y02_n), .B(footless_fo2_side02_hi)"] [list \
    "footless_fo2_load02_1 pin B: driven by footless_fo2_tiehi02 pin L_HI (sg13g2_tiehi) on net footless_fo2_side02_hi, expected a side separator pin X"]

run_variant side_from_port [list \
    "footless_fo3_load01_1 (.A(footless_fo3_y01), .A_N(footless_fo3_y01_n), .B(footless_fo3_side01)" \
    "footless_fo3_load01_1 (.A(footless_fo3_y01), .A_N(footless_fo3_y01_n), .B(d_footless)"] [list \
    "port d_footless drives footless_fo3_load01_1 pin B (osc_footless_nand2_1), expected only footless_fo2_sep_data pin A, footless_fo3_sep_data pin A" \
    "footless_fo3_load01_1 pin B: driven by port d_footless on net d_footless, expected a side separator pin X"]

run_variant side_from_data_separator [list \
    "footless_fo2_load01_1 (.A(footless_fo2_y01), .A_N(footless_fo2_y01_n), .B(footless_fo2_side01), .B_N(footless_fo2_side01_n)" \
    "footless_fo2_load01_1 (.A(footless_fo2_y01), .A_N(footless_fo2_y01_n), .B(footless_fo2_y00), .B_N(footless_fo2_y00_n)"] [list \
    "footless_fo2_sep_data pin X drives footless_fo2_load01_1 pin B (osc_footless_nand2_1) on net footless_fo2_y00; the data separator feeds footless_fo2_stage01 only" \
    "footless_fo2_sep_data pin X_N drives footless_fo2_load01_1 pin B_N (osc_footless_nand2_1) on net footless_fo2_y00_n; the data separator feeds footless_fo2_stage01 only" \
    "footless_fo2_load01_1 pin B: driven by footless_fo2_sep_data pin X (osc_separator_1) on net footless_fo2_y00, expected a side separator pin X"]

run_variant side_pair_split [list \
    "footless_fo3_load02_2 (.A(footless_fo3_y02), .A_N(footless_fo3_y02_n), .B(footless_fo3_side03), .B_N(footless_fo3_side03_n)" \
    "footless_fo3_load02_2 (.A(footless_fo3_y02), .A_N(footless_fo3_y02_n), .B(footless_fo3_side03), .B_N(footless_fo3_side04_n)"] [list \
    "footless_fo3_load02_2 pin B_N: driven by footless_fo3_sep_side04 pin X_N (osc_separator_1) on net footless_fo3_side04_n, expected footless_fo3_sep_side03 pin X_N" \
    "footless_fo3_sep_side04 feeds 3 footless gates (footless_fo3_stage03, footless_fo3_load03_1, footless_fo3_load02_2), at most 2" \
    "footless_fo3_load02_2 pin P is on net footless_fo3_p_03, its separator footless_fo3_sep_side04 pin P on net footless_fo3_p_04; a separator and the gates it feeds share one P net"]

run_variant separator_on_other_leaf [list \
    "footless_fo2_sep_side02 (.A(footless_fo2_side02_hi), .A_N(footless_fo2_side02_lo), .P(footless_fo2_p_02)" \
    "footless_fo2_sep_side02 (.A(footless_fo2_side02_hi), .A_N(footless_fo2_side02_lo), .P(footless_fo2_p_03)"] [list \
    "footless_fo2_stage02 pin P is on net footless_fo2_p_02, its separator footless_fo2_sep_side02 pin P on net footless_fo2_p_03; a separator and the gates it feeds share one P net" \
    "footless_fo2_load02_1 pin P is on net footless_fo2_p_02, its separator footless_fo2_sep_side02 pin P on net footless_fo2_p_03; a separator and the gates it feeds share one P net"]

run_variant gate_on_other_leaf [list \
    ".B_N(footless_fo3_side02_n), .P(footless_fo3_p_02), .Y(footless_fo3_load01_2_y)" \
    ".B_N(footless_fo3_side02_n), .P(footless_fo3_p_01), .Y(footless_fo3_load01_2_y)"] [list \
    "footless_fo3_load01_2 pin P is on net footless_fo3_p_01, its separator footless_fo3_sep_side02 pin P on net footless_fo3_p_02; a separator and the gates it feeds share one P net"]

run_variant data_separator_on_other_leaf [list \
    "footless_fo3_sep_data (.A(d_footless), .A_N(d_footless_n), .P(footless_fo3_p_01)" \
    "footless_fo3_sep_data (.A(d_footless), .A_N(d_footless_n), .P(footless_fo3_p_02)"] [list \
    "footless_fo3_stage01 pin P is on net footless_fo3_p_01, its separator footless_fo3_sep_data pin P on net footless_fo3_p_02; a separator and the gates it feeds share one P net"]

run_variant data_separator_feeds_load [list \
    "footless_fo3_load01_1 (.A(footless_fo3_y01), .A_N(footless_fo3_y01_n)" \
    "footless_fo3_load01_1 (.A(footless_fo3_y00), .A_N(footless_fo3_y00_n)"] [list \
    "footless_fo3_stage01 pin Y drives 2 A pins of footless_fo3 gates on net footless_fo3_y01, expected 3" \
    "footless_fo3_stage01 pin Y_N drives 2 A_N pins of footless_fo3 gates on net footless_fo3_y01_n, expected 3" \
    "footless_fo3_load01_1 pin A: driven by footless_fo3_sep_data pin X (osc_separator_1) on net footless_fo3_y00, expected footless_fo3_stage01 pin Y" \
    "footless_fo3_load01_1 pin A_N: driven by footless_fo3_sep_data pin X_N (osc_separator_1) on net footless_fo3_y00_n, expected footless_fo3_stage01 pin Y_N" \
    "footless_fo3_sep_data pin X drives footless_fo3_load01_1 pin A (osc_footless_nand2_1) on net footless_fo3_y00; the data separator feeds footless_fo3_stage01 only" \
    "footless_fo3_sep_data pin X_N drives footless_fo3_load01_1 pin A_N (osc_footless_nand2_1) on net footless_fo3_y00_n; the data separator feeds footless_fo3_stage01 only"]

run_variant data_ports_swapped [list \
    "footless_fo2_sep_data (.A(d_footless), .A_N(d_footless_n)" \
    "footless_fo2_sep_data (.A(d_footless_n), .A_N(d_footless)"] [list \
    "port d_footless drives footless_fo2_sep_data pin A_N (osc_separator_1), expected only footless_fo2_sep_data pin A, footless_fo3_sep_data pin A" \
    "port d_footless_n drives footless_fo2_sep_data pin A (osc_separator_1), expected only footless_fo2_sep_data pin A_N, footless_fo3_sep_data pin A_N" \
    "footless_fo2_sep_data pin A: driven by port d_footless_n on net d_footless_n, expected port d_footless" \
    "footless_fo2_sep_data pin A_N: driven by port d_footless on net d_footless, expected port d_footless_n"]

run_variant separator_from_tielo [list \
    "footless_fo2_sep_side03 (.A(footless_fo2_side03_hi)" \
    "footless_fo2_sep_side03 (.A(footless_fo2_side03_lo)"] [list \
    "footless_fo2_sep_side03 pin A: driven by footless_fo2_tielo03 pin L_LO (sg13g2_tielo) on net footless_fo2_side03_lo, expected a sg13g2_tiehi pin L_HI"]

run_variant separator_from_port [list \
    "footless_fo3_sep_side05 (.A(footless_fo3_side05_hi), .A_N(footless_fo3_side05_lo)" \
    "footless_fo3_sep_side05 (.A(footless_fo3_side05_hi), .A_N(d_footless_n)"] [list \
    "port d_footless_n drives footless_fo3_sep_side05 pin A_N (osc_separator_1), expected only footless_fo2_sep_data pin A_N, footless_fo3_sep_data pin A_N" \
    "footless_fo3_sep_side05 pin A_N: driven by port d_footless_n on net d_footless_n, expected a sg13g2_tielo pin L_LO"]

# ----------------------------------------------------------------------------
# AOI21 test
# ----------------------------------------------------------------------------

# A1 and B1 are the only inputs whose swap changes the function.
# A1 and B1 swapped at the gate, by a netlist edit here and by a generator
# fault below, both ways seen from each separator and from the gate
set aoi21_swap_messages [list \
    "aoi21_sep_a1 pin X drives aoi21_gate pin B1 (osc_footless_aoi21_1) on net aoi21_sep_a1_x, expected only aoi21_gate pin A1" \
    "aoi21_sep_a1 pin X_N drives aoi21_gate pin B1_N (osc_footless_aoi21_1) on net aoi21_sep_a1_x_n, expected only aoi21_gate pin A1_N" \
    "aoi21_sep_b1 pin X drives aoi21_gate pin A1 (osc_footless_aoi21_1) on net aoi21_sep_b1_x, expected only aoi21_gate pin B1" \
    "aoi21_sep_b1 pin X_N drives aoi21_gate pin A1_N (osc_footless_aoi21_1) on net aoi21_sep_b1_x_n, expected only aoi21_gate pin B1_N" \
    "aoi21_gate pin A1: driven by aoi21_sep_b1 pin X (osc_separator_1) on net aoi21_sep_b1_x, expected aoi21_sep_a1 pin X" \
    "aoi21_gate pin A1_N: driven by aoi21_sep_b1 pin X_N (osc_separator_1) on net aoi21_sep_b1_x_n, expected aoi21_sep_a1 pin X_N" \
    "aoi21_gate pin B1: driven by aoi21_sep_a1 pin X (osc_separator_1) on net aoi21_sep_a1_x, expected aoi21_sep_b1 pin X" \
    "aoi21_gate pin B1_N: driven by aoi21_sep_a1 pin X_N (osc_separator_1) on net aoi21_sep_a1_x_n, expected aoi21_sep_b1 pin X_N"]

run_variant aoi21_a1_b1_swapped [list \
    "aoi21_gate (.A1(aoi21_sep_a1_x),\n    .A1_N(aoi21_sep_a1_x_n)" \
    "aoi21_gate (.A1(aoi21_sep_b1_x),\n    .A1_N(aoi21_sep_b1_x_n)" \
    "    .B1(aoi21_sep_b1_x),\n    .B1_N(aoi21_sep_b1_x_n)," \
    "    .B1(aoi21_sep_a1_x),\n    .B1_N(aoi21_sep_a1_x_n),"] $aoi21_swap_messages

run_variant aoi21_ports_swapped [list \
    "aoi21_sep_a1 (.A(aoi21_a1)" "aoi21_sep_a1 (.A(aoi21_b1)" \
    "aoi21_sep_b1 (.A(aoi21_b1)" "aoi21_sep_b1 (.A(aoi21_a1)"] [list \
    "port aoi21_a1 drives aoi21_sep_b1 pin A (osc_separator_1), expected only aoi21_sep_a1 pin A" \
    "port aoi21_b1 drives aoi21_sep_a1 pin A (osc_separator_1), expected only aoi21_sep_b1 pin A" \
    "aoi21_sep_a1 pin A: driven by port aoi21_b1 on net aoi21_b1, expected port aoi21_a1" \
    "aoi21_sep_b1 pin A: driven by port aoi21_a1 on net aoi21_a1, expected port aoi21_b1"]

run_variant aoi21_rails_swapped [list \
    "    .A2(aoi21_sep_a2_x),\n    .A2_N(aoi21_sep_a2_x_n)," \
    "    .A2(aoi21_sep_a2_x_n),\n    .A2_N(aoi21_sep_a2_x),"] [list \
    "aoi21_sep_a2 pin X drives aoi21_gate pin A2_N (osc_footless_aoi21_1) on net aoi21_sep_a2_x, expected only aoi21_gate pin A2" \
    "aoi21_sep_a2 pin X_N drives aoi21_gate pin A2 (osc_footless_aoi21_1) on net aoi21_sep_a2_x_n, expected only aoi21_gate pin A2_N" \
    "aoi21_gate pin A2: driven by aoi21_sep_a2 pin X_N (osc_separator_1) on net aoi21_sep_a2_x_n, expected aoi21_sep_a2 pin X" \
    "aoi21_gate pin A2_N: driven by aoi21_sep_a2 pin X (osc_separator_1) on net aoi21_sep_a2_x, expected aoi21_sep_a2 pin X_N"]

run_variant aoi21_rail_from_tie [list \
    "    .B1_N(aoi21_sep_b1_x_n)," "    .B1_N(footless_fo2_side01_lo),"] [list \
    "aoi21_gate pin B1_N: driven by footless_fo2_tielo01 pin L_LO (sg13g2_tielo) on net footless_fo2_side01_lo, expected aoi21_sep_b1 pin X_N"]

run_variant aoi21_rail_from_constant [list \
    "    .A2(aoi21_sep_a2_x)," "    .A2(1'b0),"] [list \
    "aoi21_gate pin A2: driven by constant 1'b0 on net 1'b0, expected aoi21_sep_a2 pin X"]

run_variant aoi21_rail_from_port [list \
    "    .B1(aoi21_sep_b1_x)," "    .B1(aoi21_b1),"] [list \
    "port aoi21_b1 drives aoi21_gate pin B1 (osc_footless_aoi21_1), expected only aoi21_sep_b1 pin A" \
    "aoi21_gate pin B1: driven by port aoi21_b1 on net aoi21_b1, expected aoi21_sep_b1 pin X"]

run_variant aoi21_rail_from_chain [list \
    "aoi21_gate (.A1(aoi21_sep_a1_x)," "aoi21_gate (.A1(footless_fo3_load03_2_y),"] [list \
    "footless_fo3_load03_2 pin Y drives aoi21_gate pin A1 on net footless_fo3_load03_2_y, a load gate output drives nothing" \
    "aoi21_gate pin A1: driven by footless_fo3_load03_2 pin Y (osc_footless_nand2_1) on net footless_fo3_load03_2_y, expected aoi21_sep_a1 pin X"]

run_variant aoi21_separator_feeds_chain [list \
    "footless_fo2_load02_1 (.A(footless_fo2_y02), .A_N(footless_fo2_y02_n), .B(footless_fo2_side02)" \
    "footless_fo2_load02_1 (.A(footless_fo2_y02), .A_N(footless_fo2_y02_n), .B(aoi21_sep_a1_x)"] [list \
    "footless_fo2_load02_1 pin B: driven by aoi21_sep_a1 pin X (osc_separator_1) on net aoi21_sep_a1_x, expected a side separator pin X" \
    "aoi21_sep_a1 pin X drives footless_fo2_load02_1 pin B (osc_footless_nand2_1) on net aoi21_sep_a1_x, expected only aoi21_gate pin A1"]

run_variant aoi21_separator_on_other_leaf [list \
    "aoi21_sep_a2 (.A(aoi21_a2), .A_N(aoi21_a2_n), .P(aoi21_p_01)" \
    "aoi21_sep_a2 (.A(aoi21_a2), .A_N(aoi21_a2_n), .P(footless_fo3_p_05)"] [list \
    "aoi21_gate pin P is on net aoi21_p_01, its separator aoi21_sep_a2 pin P on net footless_fo3_p_05; a separator and the gates it feeds share one P net"]

run_variant aoi21_gate_on_other_leaf [list \
    "    .P(aoi21_p_01),\n    .VDD(VDD)," "    .P(footless_fo2_p_03),\n    .VDD(VDD),"] [list \
    "aoi21_gate pin P is on net footless_fo2_p_03, its separator aoi21_sep_a1 pin P on net aoi21_p_01; a separator and the gates it feeds share one P net" \
    "aoi21_gate pin P is on net footless_fo2_p_03, its separator aoi21_sep_a2 pin P on net aoi21_p_01; a separator and the gates it feeds share one P net" \
    "aoi21_gate pin P is on net footless_fo2_p_03, its separator aoi21_sep_b1 pin P on net aoi21_p_01; a separator and the gates it feeds share one P net"]

run_variant aoi21_gate_on_root [list \
    "    .P(aoi21_p_01),\n    .VDD(VDD)," "    .P(footless_p_root_x),\n    .VDD(VDD),"] [list \
    "P tree: root footless_p_root pin X drives aoi21_gate pin P (osc_footless_aoi21_1), expected buffers only" \
    "aoi21_gate pin P is on net footless_p_root_x, its separator aoi21_sep_a1 pin P on net aoi21_p_01; a separator and the gates it feeds share one P net" \
    "aoi21_gate pin P is on net footless_p_root_x, its separator aoi21_sep_a2 pin P on net aoi21_p_01; a separator and the gates it feeds share one P net" \
    "aoi21_gate pin P is on net footless_p_root_x, its separator aoi21_sep_b1 pin P on net aoi21_p_01; a separator and the gates it feeds share one P net" \
    "aoi21_gate pin P: driven by footless_p_root pin X (sg13g2_buf_16) on net footless_p_root_x, expected a leaf of the P tree"]

run_variant aoi21_outputs_swapped [list \
    "    .Y(aoi21_y),\n    .Y_N(aoi21_y_n));" "    .Y(aoi21_y_n),\n    .Y_N(aoi21_y));"] [list \
    "port aoi21_y: driven by aoi21_gate pin Y_N (osc_footless_aoi21_1) on net aoi21_y, expected aoi21_gate pin Y" \
    "port aoi21_y_n: driven by aoi21_gate pin Y (osc_footless_aoi21_1) on net aoi21_y_n, expected aoi21_gate pin Y_N" \
    "aoi21_gate pin Y drives port aoi21_y_n on net aoi21_y_n, expected only port aoi21_y" \
    "aoi21_gate pin Y_N drives port aoi21_y on net aoi21_y, expected only port aoi21_y_n"]

run_variant aoi21_output_open [list \
    "    .Y(aoi21_y),\n    .Y_N(aoi21_y_n));" "    .Y(),\n    .Y_N(aoi21_y_n));"] [list \
    "port aoi21_y: net aoi21_y has no driver, expected aoi21_gate pin Y" \
    "aoi21_gate pin Y is not connected"]

run_variant aoi21_gate_missing [list \
    " osc_footless_aoi21_1 aoi21_gate (" " osc_footless_aoi21_1 nokit_gate ("] [list \
    "nokit_gate (osc_footless_aoi21_1) is not the AOI21 test gate aoi21_gate" \
    "AOI21 test: instance aoi21_gate (osc_footless_aoi21_1) is missing" \
    "port aoi21_y: driven by nokit_gate pin Y (osc_footless_aoi21_1) on net aoi21_y, expected aoi21_gate pin Y" \
    "port aoi21_y_n: driven by nokit_gate pin Y_N (osc_footless_aoi21_1) on net aoi21_y_n, expected aoi21_gate pin Y_N" \
    "aoi21_sep_a1 pin X drives nokit_gate pin A1 (osc_footless_aoi21_1) on net aoi21_sep_a1_x, expected only aoi21_gate pin A1" \
    "aoi21_sep_a1 pin X_N drives nokit_gate pin A1_N (osc_footless_aoi21_1) on net aoi21_sep_a1_x_n, expected only aoi21_gate pin A1_N" \
    "aoi21_sep_a2 pin X drives nokit_gate pin A2 (osc_footless_aoi21_1) on net aoi21_sep_a2_x, expected only aoi21_gate pin A2" \
    "aoi21_sep_a2 pin X_N drives nokit_gate pin A2_N (osc_footless_aoi21_1) on net aoi21_sep_a2_x_n, expected only aoi21_gate pin A2_N" \
    "aoi21_sep_b1 pin X drives nokit_gate pin B1 (osc_footless_aoi21_1) on net aoi21_sep_b1_x, expected only aoi21_gate pin B1" \
    "aoi21_sep_b1 pin X_N drives nokit_gate pin B1_N (osc_footless_aoi21_1) on net aoi21_sep_b1_x_n, expected only aoi21_gate pin B1_N"]

run_variant aoi21_gate_other_cell [list \
    " osc_footless_aoi21_1 aoi21_gate (" " osc_footless_nand2_1 aoi21_gate ("] [list \
    "aoi21_gate pin A1: osc_footless_nand2_1 has no pin A1" \
    "aoi21_gate pin A1_N: osc_footless_nand2_1 has no pin A1_N" \
    "aoi21_gate pin A2: osc_footless_nand2_1 has no pin A2" \
    "aoi21_gate pin A2_N: osc_footless_nand2_1 has no pin A2_N" \
    "aoi21_gate pin B1: osc_footless_nand2_1 has no pin B1" \
    "aoi21_gate pin B1_N: osc_footless_nand2_1 has no pin B1_N" \
    "aoi21_gate (osc_footless_nand2_1) is not a stage or load gate of any chain" \
    "AOI21 test: instance aoi21_gate is osc_footless_nand2_1, expected osc_footless_aoi21_1"]

run_variant aoi21_separator_missing [list \
    " osc_separator_1 aoi21_sep_a2 (.A(aoi21_a2), .A_N(aoi21_a2_n), .P(aoi21_p_01), .X(aoi21_sep_a2_x), .X_N(aoi21_sep_a2_x_n));\n" \
    ""] [list \
    "AOI21 test: instance aoi21_sep_a2 (osc_separator_1) is missing" \
    "aoi21_gate pin A2: net aoi21_sep_a2_x has no driver, expected aoi21_sep_a2 pin X" \
    "aoi21_gate pin A2_N: net aoi21_sep_a2_x_n has no driver, expected aoi21_sep_a2 pin X_N"]

run_variant aoi21_gate_extra [list \
    " // fill and decap cells\n" \
    " // fill and decap cells\n osc_footless_aoi21_1 nokit_spare (.P(aoi21_p_01));\n"] [list \
    "nokit_spare (osc_footless_aoi21_1) is not the AOI21 test gate aoi21_gate"]

run_variant aoi21_port_missing [list \
    "    aoi21_b1_n,\n" "" " input aoi21_b1_n;\n" ""] [list \
    "port aoi21_b1_n (input) is missing" \
    "aoi21_sep_b1 pin A_N: net aoi21_b1_n has no driver, expected port aoi21_b1_n"]

# ----------------------------------------------------------------------------
# Footed and static side inputs
# ----------------------------------------------------------------------------

run_variant footed_b_from_tielo [list \
    "footed_fo3_stage02 (.A(footed_fo3_y01), .A_N(footed_fo3_y01_n), .B(footed_fo3_tie01_hi)" \
    "footed_fo3_stage02 (.A(footed_fo3_y01), .A_N(footed_fo3_y01_n), .B(footed_fo3_tie01_lo)"] [list \
    "footed_fo3_stage02 pin B: driven by footed_fo3_tielo01 pin L_LO (sg13g2_tielo) on net footed_fo3_tie01_lo, expected a sg13g2_tiehi pin L_HI"]

run_variant footed_b_n_from_port [list \
    ".B_N(footed_fo3_tie02_lo)" ".B_N(d_footed_n)"] [list \
    "port d_footed_n drives footed_fo3_load03_2 pin B_N (osc_footed_nand2_1), expected only footed_fo2_stage01 pin A_N, footed_fo3_stage01 pin A_N" \
    "footed_fo3_load03_2 pin B_N: driven by port d_footed_n on net d_footed_n, expected a sg13g2_tielo pin L_LO"]

run_variant static_b_constant [list \
    "static_fo3_load01_2 (.A(\\static_fo3_y01\[0\] ), .B(static_fo3_tie01_hi)" \
    "static_fo3_load01_2 (.A(\\static_fo3_y01\[0\] ), .B(1'b1)"] [list \
    "static_fo3_load01_2 pin B: driven by constant 1'b1 on net 1'b1, expected a sg13g2_tiehi pin L_HI"]

# ----------------------------------------------------------------------------
# Buffer trees
# ----------------------------------------------------------------------------

run_variant clk_from_root [list \
    ".CLK(footed_fo3_clk_02), .Y(footed_fo3_load03_1_y)" \
    ".CLK(footed_clk_root_x), .Y(footed_fo3_load03_1_y)"] [list \
    "CLK tree: root footed_clk_root pin X drives footed_fo3_load03_1 pin CLK (osc_footed_nand2_1), expected buffers only" \
    "footed_fo3_load03_1 pin CLK: driven by footed_clk_root pin X (sg13g2_buf_16) on net footed_clk_root_x, expected a leaf of the CLK tree"]

run_variant clk_from_p_leaf [list \
    "    .CLK(footed_fo2_clk_01),\n    .VDD(VDD),\n    .VSS(VSS),\n    .Y()," \
    "    .CLK(footless_fo2_p_02),\n    .VDD(VDD),\n    .VSS(VSS),\n    .Y(),"] [list \
    "P tree: leaf footless_fo2_pleaf_02 pin X drives footed_fo2_load01_1 pin CLK (osc_footed_nand2_1), expected P pins of osc_footless_nand2_1, osc_separator_1 and osc_footless_aoi21_1" \
    "footed_fo2_load01_1 pin CLK: driven by footless_fo2_pleaf_02 pin X (sg13g2_buf_4) on net footless_fo2_p_02, expected a leaf of the CLK tree"]

run_variant leaf_under_leaf [list \
    "footless_fo3_pleaf_05 (.A(footless_p_branch02_x)" \
    "footless_fo3_pleaf_05 (.A(footless_fo3_p_04)"] [list \
    "P tree: footless_fo3_pleaf_05 pin A is driven by leaf footless_fo3_pleaf_04, expected a branch or the root" \
    "footless_fo3_sep_side05 pin P: driven by footless_fo3_pleaf_05 pin X (sg13g2_buf_4) on net footless_fo3_p_05, expected a leaf of the P tree" \
    "footless_fo3_load03_2 pin P: driven by footless_fo3_pleaf_05 pin X (sg13g2_buf_4) on net footless_fo3_p_05, expected a leaf of the P tree"]

run_variant branch_on_port [list \
    "footless_p_branch02 (.A(footless_p_root_x)" "footless_p_branch02 (.A(p_footless)"] [list \
    "P tree: port p_footless drives footless_p_root pin A (sg13g2_buf_16), footless_p_branch02 pin A (sg13g2_buf_8), expected the A pin of one root buffer"]

run_variant root_off_port [list \
    "footed_clk_root (.A(clk_footed)" "footed_clk_root (.A(d_footed)"] [list \
    "port d_footed drives footed_clk_root pin A (sg13g2_buf_16), expected only footed_fo2_stage01 pin A, footed_fo3_stage01 pin A" \
    "CLK tree: port clk_footed drives nothing, expected the A pin of one root buffer"]

run_variant leaf_output_open [list \
    "footed_fo3_clkleaf_02 (.A(footed_clk_root_x), .X(footed_fo3_clk_02))" \
    "footed_fo3_clkleaf_02 (.A(footed_clk_root_x), .X())"] [list \
    "CLK tree: leaf footed_fo3_clkleaf_02 drives no CLK pins of osc_footed_nand2_1" \
    "footed_fo3_load02_2 pin CLK: driven by nothing on net footed_fo3_clk_02, expected a leaf of the CLK tree" \
    "footed_fo3_stage03 pin CLK: driven by nothing on net footed_fo3_clk_02, expected a leaf of the CLK tree" \
    "footed_fo3_load03_1 pin CLK: driven by nothing on net footed_fo3_clk_02, expected a leaf of the CLK tree" \
    "footed_fo3_load03_2 pin CLK: driven by nothing on net footed_fo3_clk_02, expected a leaf of the CLK tree"]

# ----------------------------------------------------------------------------
# Instances, cells and ports
# ----------------------------------------------------------------------------

run_variant gate_missing [list \
    " sg13g2_nand2_1 static_fo3_load02_1 (.A(static_fo3_y02), .B(static_fo3_tie01_hi), .Y(static_fo3_load02_1_y));\n" \
    ""] [list \
    "static_fo3: instance static_fo3_load02_1 (sg13g2_nand2_1) is missing" \
    "static_fo3_stage02 pin Y drives 2 A pins of static_fo3 gates on net static_fo3_y02, expected 3"]

run_variant gate_extra [list \
    " sg13g2_nand2_1 static_fo3_load03_2 (.A(static_fo3_y), .B(static_fo3_tie01_hi));" \
    " sg13g2_nand2_1 static_fo3_load03_2 (.A(static_fo3_y), .B(static_fo3_tie01_hi));\n sg13g2_nand2_1 static_fo3_load03_3 (.A(static_fo3_y), .B(static_fo3_tie01_hi));"] [list \
    "static_fo3_load03_3 (sg13g2_nand2_1) is not a stage or load gate of any chain" \
    "static_fo3_stage03 pin Y drives static_fo3_load03_3 pin A (sg13g2_nand2_1) on net static_fo3_y, expected only pins A of static_fo3 gates"]

run_variant gate_other_cell [list \
    " sg13g2_nand2_1 static_fo2_load01_1 (" " sg13g2_nand2_2 static_fo2_load01_1 ("] [list \
    "static_fo2_load01_1 pin A: sg13g2_nand2_2 is not a cell of the core, and its pin is on net static_fo2_y01" \
    "static_fo2_load01_1 pin B: sg13g2_nand2_2 is not a cell of the core, and its pin is on net static_fo2_tie01_hi" \
    "static_fo2_load01_1 pin Y: sg13g2_nand2_2 is not a cell of the core, and its pin is on net static_fo2_load01_1_y" \
    "static_fo2: instance static_fo2_load01_1 is sg13g2_nand2_2, expected sg13g2_nand2_1" \
    "static_fo2_stage01 pin Y drives static_fo2_load01_1 pin A (sg13g2_nand2_2) on net static_fo2_y01, expected only pins A of static_fo2 gates" \
    "static_fo2_stage01 pin Y drives 1 A pins of static_fo2 gates on net static_fo2_y01, expected 2"]

run_variant antenna_on_rail [list \
    " // fill and decap cells\n" \
    " // fill and decap cells\n sg13g2_antennanp ANTENNA_1 (.A(footless_fo2_y02));\n"] [list \
    "ANTENNA_1 pin A: sg13g2_antennanp is not a cell of the core, and its pin is on net footless_fo2_y02" \
    "footless_fo2_stage02 pin Y drives ANTENNA_1 pin A (sg13g2_antennanp) on net footless_fo2_y02, expected only pins A of footless_fo2 gates"]

run_variant pin_unknown [list \
    "static_fo2_load01_1 (.A(static_fo2_y01)," "static_fo2_load01_1 (.A(static_fo2_y01), .C(static_fo2_tie01_hi),"] [list \
    "static_fo2_load01_1 pin C: sg13g2_nand2_1 has no pin C"]

run_variant supply_on_signal [list \
    "footed_fo2_tiehi01 (.L_HI(footed_fo2_tie01_hi),\n    .VDD(VDD)" \
    "footed_fo2_tiehi01 (.L_HI(footed_fo2_tie01_hi),\n    .VDD(footed_fo2_tie01_hi)"] [list \
    "footed_fo2_tiehi01 pin VDD is on net footed_fo2_tie01_hi, which also carries signal pins"]

run_variant port_missing [list \
    "    static_fo2_y,\n    static_fo3_y);" "    static_fo2_y);" \
    " output static_fo3_y;\n" ""] [list \
    "port static_fo3_y (output) is missing" \
    "static_fo3_stage03 pin Y drives no port on net static_fo3_y, expected port static_fo3_y"]

run_variant port_extra [list \
    "    aoi21_y_n,\n    clk_footed," "    aoi21_y_n,\n    clk_footed, nokit_spare," \
    " input clk_footed;\n" " input clk_footed;\n input nokit_spare;\n"] [list \
    "port nokit_spare (input) is not a port of the core"]

# ----------------------------------------------------------------------------
# Missing and garbled netlists
# ----------------------------------------------------------------------------

proc arguments_for {name netlist} {
    return [list -netlist $netlist -report [file join $::scratch $name]]
}

proc refused_variant {name pattern substitutions} {
    set path [variant $name $substitutions]
    if {$path ne ""} {
        run_refusal $name $pattern [arguments_for $name $path]
    }
}

foreach {name pattern} {
    truncated   {ends inside a statement or a module}
    positional  {unparsed statement \(positional or garbled connection in static_fo4_stage01\)}
} {
    run_refusal $name $pattern [arguments_for $name [file join $cases core_connect_$name.v]]
}

refused_variant comment_open {comment not closed} [list \
    "a ; inside this comment. */" "a ; inside this comment."]
refused_variant two_modules {2 modules} [list "endmodule\n" "endmodule\nmodule nokit;\nendmodule\n"]
refused_variant concatenation {is not a net or a constant} [list \
    ".B(static_fo2_tie01_hi), .Y(static_fo2_y01)" ".B(static_fo2_tie01_hi), .Y({static_fo2_y01, static_fo2_y02})"]
refused_variant behaviour {'always' in a structural netlist} [list \
    " assign static_fo2_y = static_fo2_y03;" " always @(d_static) x = 1;"]
refused_variant vector_port {vector port} [list " input d_static;" " input \[1:0\] d_static;"]
refused_variant pin_twice {pin A of static_fo3_stage02 connected twice} [list \
    "static_fo3_stage02 (.A(\\static_fo3_y01\[0\] )," \
    "static_fo3_stage02 (.A(\\static_fo3_y01\[0\] ), .A(static_fo3_y02),"]
refused_variant instance_twice {instance static_fo3_stage02 twice} [list \
    " sg13g2_nand2_1 static_fo3_load02_1 (" " sg13g2_nand2_1 static_fo3_stage02 ("]
refused_variant unparsed_line {unparsed statement} [list " wire VDD;" " wire VDD;\n nokit = 1;"]

set no_instances [file join $scratch no_instances.v]
write_file $no_instances "module oscchain_core (d_static);\n input d_static;\nendmodule\n"
run_refusal no_instances {holds no cell instances} [arguments_for no_instances $no_instances]

set comments_only [file join $scratch comments_only.v]
write_file $comments_only "// no module here\n/* nor here */\n"
run_refusal no_module {no module} [arguments_for no_module $comments_only]

set zero_bytes [file join $scratch zero_bytes.v]
write_file $zero_bytes ""
run_refusal zero_bytes {netlist is empty} [arguments_for zero_bytes $zero_bytes]

set blank [file join $scratch blank.v]
write_file $blank "\n   \n\t\n"
run_refusal blank {netlist is empty} [arguments_for blank $blank]

set missing [file join $scratch nokit_missing.v]
run_refusal netlist_missing {netlist not found} [arguments_for netlist_missing $missing] $script
run_refusal no_arguments {no -netlist} {} $script
run_refusal no_report {no -report} [list -netlist $nominal] $script
run_refusal no_value {-report without a value} [list -netlist $nominal -report] $script
run_refusal unknown_option {unknown argument -nokit} \
    [concat [arguments_for unknown_option $nominal] -nokit x] $script
run_refusal given_twice {-netlist given twice} \
    [concat [arguments_for given_twice $nominal] -netlist $nominal] $script

# the full chain numbers fail the small netlist without refusing it, and
# errors past the first 200 go to the report only
run_case small_netlist_on_full_plan 1 [list \
    "error: port footless_fo4_y (output) is missing" \
    "error: footless_fo4: instance footless_fo4_stage01 (osc_footless_nand2_1) is missing" \
    "connect: 645 more errors in [file join $scratch small_netlist_on_full_plan connect.txt]" \
    "connect: FAIL, 845 errors"] \
    $nominal $script

set report_path [file join $scratch small_netlist_on_full_plan connect.txt]
set report_lines [expr {[file isfile $report_path] ? [split [read_file $report_path] \n] : {}}]
record full_report_holds_every_error \
    [expr {[llength [lsearch -all -glob $report_lines "error: *"]] == 845}] \
    "connect.txt holds [llength [lsearch -all -glob $report_lines "error: *"]] error lines, not 845"

# ----------------------------------------------------------------------------
# Committed netlist and planted generator bugs
# ----------------------------------------------------------------------------

run_case committed_core 0 [list \
    "Chains of 20 stages, gates: footless_fo4 80, footless_fo8 160, footed_fo4 80, footed_fo8 160, static_fo4 80, static_fo8 160" \
    "Stage output rails judged: 200" \
    "Side separators: 240 feeding 240 footless gates, at most 1 each" \
    "AOI21 test: aoi21_gate fed by aoi21_sep_a1, aoi21_sep_a2, aoi21_sep_b1, 6 input rails judged, P net aoi21_p_01" \
    "P tree: root footless_p_root, 31 branches, 241 leaves; leaf fan-out least 2 (footless_fo4_pleaf_02), greatest 4 (aoi21_pleaf_01)" \
    "CLK tree: root footed_clk_root, 4 branches, 30 leaves; leaf fan-out least 8 (footed_fo4_clkleaf_01), greatest 8 (footed_fo4_clkleaf_01)" \
    "connect: pass"] \
    [file join $root die core.v] $script

set fresh [file join $scratch fresh_core.v]
lassign [run_command [list [info nameofexecutable] $generator verilog $fresh]] status output
record fresh_netlist_written [expr {$status == 0 && [file isfile $fresh]}] \
    "verilog of die/core.tcl: exit $status $output"
run_case fresh_core 0 [list "connect: pass"] $fresh $script

lassign [run_command [list [info nameofexecutable] $generator instances]] status committed_instances
lassign [run_command [list [info nameofexecutable] $generator counts]] status committed_counts

# Patch a copy of the generator, write its netlist and run the check on it.
proc run_fault {name errors} {
    global generator scratch faults committed_instances committed_counts
    set copy [file join $scratch fault_$name]
    file mkdir [file join $copy die]
    file copy -force $generator [file join $copy die core.tcl]
    set patched [file join $copy die core.tcl]
    lassign [run_command [list patch -p1 -d $copy -i [file join $faults core_$name.patch]]] \
        status output
    record fault_${name}_applies [expr {$status == 0}] "patch exit $status: $output"
    if {$status != 0} {
        return
    }

    # the counts and instances stay as committed
    lassign [run_command [list [info nameofexecutable] $patched instances]] status instances
    lassign [run_command [list [info nameofexecutable] $patched counts]] status counts
    record fault_${name}_keeps_counts \
        [expr {$instances eq $committed_instances && $counts eq $committed_counts}] \
        "the patched copy lists other instances or counts"

    set netlist [file join $copy core.v]
    lassign [run_command [list [info nameofexecutable] $patched verilog $netlist]] status output
    if {$status != 0 || ![file isfile $netlist]} {
        record fault_$name 0 "verilog of the patched copy: exit $status $output"
        return
    }
    set lines [lmap line $errors {string cat "error: " $line}]
    set count [llength $errors]
    lappend lines "connect: FAIL, $count [expr {$count == 1 ? "error" : "errors"}]"
    run_case fault_$name 1 $lines $netlist $::script
}

run_fault side_p_leaf [list \
    "footless_fo8_load01_6 pin P is on net footless_fo8_p_07, its separator footless_fo8_sep_side07 pin P on net footless_fo8_p_08; a separator and the gates it feeds share one P net"]

run_fault load_previous_stage [list \
    "footed_fo4_stage04 pin Y drives 5 A pins of footed_fo4 gates on net footed_fo4_y04, expected 4" \
    "footed_fo4_stage04 pin Y_N drives 5 A_N pins of footed_fo4 gates on net footed_fo4_y04_n, expected 4" \
    "footed_fo4_stage05 pin Y drives 3 A pins of footed_fo4 gates on net footed_fo4_y05, expected 4" \
    "footed_fo4_stage05 pin Y_N drives 3 A_N pins of footed_fo4 gates on net footed_fo4_y05_n, expected 4" \
    "footed_fo4_load05_2 pin A: driven by footed_fo4_stage04 pin Y (osc_footed_nand2_1) on net footed_fo4_y04, expected footed_fo4_stage05 pin Y" \
    "footed_fo4_load05_2 pin A_N: driven by footed_fo4_stage04 pin Y_N (osc_footed_nand2_1) on net footed_fo4_y04_n, expected footed_fo4_stage05 pin Y_N"]

run_fault side_from_tie [list \
    "footless_fo4_stage10 pin B: driven by footless_fo4_tiehi37 pin L_HI (sg13g2_tiehi) on net footless_fo4_side37_hi, expected a side separator pin X"]

run_fault aoi21_swap $aoi21_swap_messages

run_fault aoi21_tie [list \
    "aoi21_gate pin B1_N: driven by footless_fo8_tielo160 pin L_LO (sg13g2_tielo) on net footless_fo8_side160_lo, expected aoi21_sep_b1 pin X_N"]

run_fault aoi21_p_leaf [list \
    "aoi21_gate pin P is on net footless_fo8_p_160, its separator aoi21_sep_a1 pin P on net aoi21_p_01; a separator and the gates it feeds share one P net" \
    "aoi21_gate pin P is on net footless_fo8_p_160, its separator aoi21_sep_a2 pin P on net aoi21_p_01; a separator and the gates it feeds share one P net" \
    "aoi21_gate pin P is on net footless_fo8_p_160, its separator aoi21_sep_b1 pin P on net aoi21_p_01; a separator and the gates it feeds share one P net"]

finish
