#!/usr/bin/env tclsh
# ============================================================================
# test_core_limits.tcl    cases of the core limit and wire-load judges
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set limits  [file join $root die limits_judge.tcl]
set wires   [file join $root die wires_judge.tcl]
set cases   [file join $root tests cases]
set scratch [file join $root build test core_limits]
set liberty [file join $cases core_limits_tt.lib]
set tech    [file join $cases core_wires_tech.lef]

source [file join $root tests harness.tcl]
source $wires

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# The script must raise an error whose message matches pattern.
proc expect_error {name pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        record $name 0 "no error, returned '$message'"
    } elseif {![regexp -- $pattern $message]} {
        record $name 0 "message '$message' does not match '$pattern'"
    } else {
        record $name 1
    }
}

proc case {name} {
    return [file join $::cases $name]
}

# Judge one tt dump; returns the exit status and the output.
proc judge_dump {dump {library ""}} {
    if {$library eq ""} {
        set library $::liberty
    }
    return [run_command [list [info nameofexecutable] $::limits -out [file join $::scratch limits] \
        -corner tt -lib $library -dump $dump]]
}

# A command must exit with the given status and print a line matching
# every pattern.
proc expect_run {name wanted patterns result} {
    lassign $result status output
    if {$status != $wanted} {
        record $name 0 "exit $status, expected $wanted: [string trim $output]"
        return
    }
    set lines [split $output \n]
    foreach pattern $patterns {
        if {[lsearch -regexp $lines $pattern] < 0} {
            record $name 0 "no line matches '$pattern' in: [string trim $output]"
            return
        }
    }
    record $name 1
}

proc near {value wanted} {
    return [expr {abs($value - $wanted) < 1e-9}]
}

# ----------------------------------------------------------------------------
# Limits just inside and just past
# ----------------------------------------------------------------------------

expect_run limits_just_inside 0 {
    {^limits: ok, 0 violations}
    {^tt  constant      0 footless inputs held by OpenSTA, slew not judged$}
    {^tt  footless_fo4  rise slew least slack      0.1 ps at footless_fo4_stage01/A }
    {^tt  footless_fo4  fall slew least slack      0.1 ps at footless_fo4_stage01/A_N }
    {^tt  footless_fo4  load      least slack     0.01 fF at footless_fo4_sep_data/X }
} [judge_dump [case core_limits_inside.dump]]

expect_run limits_slew_just_past 1 {
    {^error: corner tt: footless_fo4_stage01/A_N fall slew 600.1 ps over its max_transition 600.0 ps$}
    {^limits: FAIL, 1 violations}
} [judge_dump [case core_limits_slew_past.dump]]

expect_run limits_load_just_past 1 {
    {^error: corner tt: footless_fo4_stage01/Y load 40.01 fF on net footless_fo4_y01 over its max_capacitance 40.00 fF$}
    {^limits: FAIL, 1 violations}
} [judge_dump [case core_limits_load_past.dump]]

set report [file join $scratch limits limits.rpt]
if {![file isfile $report]} {
    record limits_report_written 0 "no $report"
} else {
    set handle [open $report r]
    set text [read $handle]
    close $handle
    record limits_report_written [regexp {Violations: 1\ncorner tt: footless_fo4_stage01/Y load 40.01 fF} $text] \
        "the report does not list the violation"
}

# ----------------------------------------------------------------------------
# Least slack in both orders
# ----------------------------------------------------------------------------

foreach order {ab ba} {
    expect_run limits_least_slack_$order 0 {
        {^tt  footless_fo4  rise slew least slack    100.0 ps at footless_fo4_stage01/A }
        {^tt  footless_fo4  fall slew least slack    400.0 ps at footless_fo4_stage02/A }
        {^tt  footless_fo4  load      least slack     5.00 fF at footless_fo4_stage01/Y }
        {^tt  footless_fo8  rise slew least slack    250.0 ps at footless_fo8_stage04/B }
        {^tt  footless_fo8  fall slew least slack    350.0 ps at footless_fo8_stage03/B }
        {^tt  footless_fo8  load      least slack     2.00 fF at footless_fo8_sep_side02/X }
    } [judge_dump [case core_limits_order_$order.dump]]
}

# ----------------------------------------------------------------------------
# Constant footless inputs
# ----------------------------------------------------------------------------

# OpenSTA lists the constant B_N at 650 ps, and the judge must not
foreach order {ab ba} {
    set result [judge_dump [case core_limits_constant_past_$order.dump]]
    expect_run limits_constant_past_$order 0 {
        {^tt  constant      2 footless inputs held by OpenSTA, slew not judged \(footless_fo4 2; greatest slew OpenSTA computes there 650.0 ps\)$}
        {^tt  footless_fo4  rise slew least slack      0.1 ps at footless_fo4_stage01/A }
        {^limits: ok, 0 violations}
    } $result
}

set report [file join $scratch limits limits.rpt]
if {[catch {open $report r} handle]} {
    record limits_constant_report 0 "no $report"
} else {
    set text [read $handle]
    close $handle
    record limits_constant_report [expr {
        [regexp -line {^footless_fo4_stage01/B_N +0 footless_fo4_side01_n +650\.0 +95\.0 +600\.0$} $text]
        && [regexp -line {^footless_fo4_load01_1/B_N +0 footless_fo4_side01_n +320\.0 +40\.0 +600\.0$} $text]
        && [regexp -line {^footless_fo4_stage01/B_N +650\.0 against 600\.0$} $text]
        && [regexp -line {^footless_fo4_side01_n +footless_fo4_sep_side01/X_N +23\.00 +3\.00 +26\.00 +40\.00 +14\.00 +2$} $text]
        && ![regexp -line {^footless_fo4_stage01/B_N +650\.0 +95\.0 +600\.0 +-50\.0$} $text]}] \
        "the report does not set the constant pins apart"
}

expect_run limits_constant_without_slew 0 {
    {^tt  constant      1 footless inputs held by OpenSTA, slew not judged \(footless_fo4 1; greatest slew OpenSTA computes there 0.0 ps\)$}
    {^limits: ok, 0 violations}
} [judge_dump [case core_limits_constant_zero.dump]]

expect_run limits_real_edge_just_past 1 {
    {^error: corner tt: footless_fo4_stage01/B rise slew 600.1 ps over its max_transition 600.0 ps$}
    {^limits: FAIL, 1 violations}
} [judge_dump [case core_limits_real_b_past.dump]]

expect_run limits_no_slew_not_constant 2 {
    {^error: footless_fo4_load01_1/B_N has a zero slew and is not held constant; OpenSTA did not time it$}
} [judge_dump [case core_limits_unheld_no_slew.dump]]

expect_run limits_constant_unknown_pin 2 {
    {^error: the constant list names footless_fo4_stage07/B_N, which is no footless input of the ODB$}
} [judge_dump [case core_limits_constant_unknown.dump]]

expect_run limits_constant_real_edge 2 {
    {^error: OpenSTA holds footless_fo4_stage01/B at 0; the core ties only B_N of osc_footless_nand2_1, at 0$}
} [judge_dump [case core_limits_constant_on_b.dump]]

expect_run limits_constant_count 2 {
    {^error: .*core_limits_constant_count.dump lists 2 constant pins but counts 3$}
} [judge_dump [case core_limits_constant_count.dump]]

expect_run limits_no_ties_line 2 {
    {^error: .*core_limits_no_ties.dump has no ties line$}
} [judge_dump [case core_limits_no_ties.dump]]

expect_run limits_constant_other_net 2 {
    {^error: constant pins sit on net footless_fo4_side09_n, which has no load line$}
} [judge_dump [case core_limits_constant_other_net.dump]]

expect_run limits_constant_load_just_past 1 {
    {^error: corner tt: footless_fo4_sep_side01/X_N load 40.01 fF on net footless_fo4_side01_n over its max_capacitance 40.00 fF$}
    {^limits: FAIL, 1 violations}
} [judge_dump [case core_limits_constant_load_past.dump]]

# ----------------------------------------------------------------------------
# AOI21 inputs and the separators that drive them
# ----------------------------------------------------------------------------

expect_run limits_aoi21_just_inside 0 {
    {^limits: ok, 0 violations}
    {^tt  aoi21         rise slew least slack      0.1 ps at aoi21_gate/A1 }
    {^tt  aoi21         fall slew least slack      0.1 ps at aoi21_gate/B1_N }
    {^tt  aoi21         load      least slack     0.01 fF at aoi21_sep_b1/X }
    {^tt  footless_fo4  rise slew least slack    150.0 ps at footless_fo4_stage01/A }
    {^tt  footless_fo4  load      least slack    14.00 fF at footless_fo4_sep_data/X_N }
} [judge_dump [case core_limits_aoi21_inside.dump]]

expect_run limits_aoi21_slew_just_past 1 {
    {^error: corner tt: aoi21_gate/B1 rise slew 600.1 ps over its max_transition 600.0 ps$}
    {^limits: FAIL, 1 violations}
} [judge_dump [case core_limits_aoi21_slew_past.dump]]

expect_run limits_aoi21_load_just_past 1 {
    {^error: corner tt: aoi21_sep_a2/X_N load 40.01 fF on net aoi21_sep_a2_x_n over its max_capacitance 40.00 fF$}
    {^limits: FAIL, 1 violations}
} [judge_dump [case core_limits_aoi21_load_past.dump]]

foreach order {ab ba} {
    expect_run limits_aoi21_least_slack_$order 0 {
        {^tt  aoi21         rise slew least slack    100.0 ps at aoi21_gate/A1 }
        {^tt  aoi21         fall slew least slack    120.0 ps at aoi21_gate/B1_N }
        {^tt  aoi21         load      least slack     2.00 fF at aoi21_sep_a1/X }
    } [judge_dump [case core_limits_aoi21_order_$order.dump]]
}

# no tie drives the AOI21, so a constant there is an error
expect_run limits_aoi21_constant 2 {
    {^error: OpenSTA holds aoi21_gate/B1_N at 0; the core ties only B_N of osc_footless_nand2_1, at 0$}
} [judge_dump [case core_limits_aoi21_constant.dump]]

expect_run limits_aoi21_other_pin 2 {
    {^error: aoi21_gate/B_N \(osc_footless_aoi21_1\) is not a footless input$}
} [judge_dump [case core_limits_aoi21_other_pin.dump]]

expect_run limits_aoi21_not_in_liberty 2 {
    {^error: cell osc_footless_aoi21_1 is in no Liberty file given$}
} [judge_dump [case core_limits_aoi21_inside.dump] [case core_limits_nand2_only.lib]]

# the inputs and ties a run of the committed generator must show
set probe [file join $scratch expected_counts.tcl]
set handle [open $probe w]
puts $handle [list source $limits]
puts $handle {puts [osc::limits::expected_counts]}
close $handle
lassign [run_command [list [info nameofexecutable] $probe]] status output
record limits_expected_counts [expr {$status == 0 && $output eq "inputs 966 one 300 zero 270"}] \
    "exit $status: $output"

# ----------------------------------------------------------------------------
# OpenSTA's own rows
# ----------------------------------------------------------------------------

expect_run limits_other_violation 1 {
    {^error: corner tt: OpenSTA max_capacitance violation at footless_p_root/X, 310.00 fF against 300.00 fF$}
} [judge_dump [case core_limits_other.dump]]

expect_run limits_opensta_disagrees 2 {
    {^error: OpenSTA finds max_slew 610.0 against 600.0 at footless_fo4_stage02/A, the judge 200.0 against 600.0$}
} [judge_dump [case core_limits_disagree.dump]]

expect_run limits_opensta_unlisted 2 {
    {^error: OpenSTA does not list footless_fo4_stage01/A_N}
} [judge_dump [case core_limits_unlisted.dump]]

expect_run limits_opensta_count 2 {
    {^error: OpenSTA counts 2 max_slew violations but lists 1$}
} [judge_dump [case core_limits_count.dump]]

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

expect_run limits_missing_dump 2 {
    {^error: no dump .*absent.dump$}
} [judge_dump [file join $scratch absent.dump]]

expect_run limits_missing_liberty 2 {
    {^error: no Liberty file .*absent.lib$}
} [judge_dump [case core_limits_inside.dump] [file join $scratch absent.lib]]

expect_run limits_missing_odb 2 {
    {^error: no ODB file .*absent.odb$}
} [run_command [list [info nameofexecutable] $limits -odb [file join $scratch absent.odb] \
    -spef [case core_wires_good.spef] -sdc [case core_wires_good.spef] -out $scratch \
    -corner tt -lib $liberty]]

expect_run limits_garbled_line 2 {
    {^error: .*core_limits_garbled.dump line 7: garbled line: slew footless_fo4_stage01/B }
} [judge_dump [case core_limits_garbled.dump]]

expect_run limits_garbled_report 2 {
    {^error: report line 5: garbled: footless_fo4_stage01/A_N }
} [judge_dump [case core_limits_report_garbled.dump]]

expect_run limits_truncated_dump 2 {
    {^error: .*core_limits_truncated.dump ends without its end line$}
} [judge_dump [case core_limits_truncated.dump]]

expect_run limits_empty_result 2 {
    {^error: .*core_limits_empty.dump lists no footless input$}
} [judge_dump [case core_limits_empty.dump]]

expect_run limits_zero_slew 2 {
    {^error: footless_fo4_stage02/A has a zero slew and is not held constant; OpenSTA did not time it$}
} [judge_dump [case core_limits_zero_slew.dump]]

expect_run limits_pin_without_transition 2 {
    {^error: pin osc_footless_nand2_1/B_N has no max_transition in the Liberty$}
} [judge_dump [case core_limits_inside.dump] [case core_limits_no_transition.lib]]

expect_run limits_pin_without_capacitance 2 {
    {^error: pin osc_footless_nand2_1/Y has no max_capacitance in the Liberty$}
} [judge_dump [case core_limits_inside.dump] [case core_limits_no_capacitance.lib]]

expect_run limits_two_drivers 2 {
    {^error: net footless_fo4_y01 has 2 drivers, one expected$}
} [judge_dump [case core_limits_two_drivers.dump]]

expect_run limits_no_wire 2 {
    {^error: net footless_fo4_y01 has no wire capacitance}
} [judge_dump [case core_limits_no_wire.dump]]

expect_run limits_wrong_corner 2 {
    {^error: .*core_limits_inside.dump is of corner tt, not ss$}
} [run_command [list [info nameofexecutable] $limits -out $scratch \
    -corner ss -lib $liberty -dump [case core_limits_inside.dump]]]

# ----------------------------------------------------------------------------
# Wire load: readers
# ----------------------------------------------------------------------------

set units [osc::wires::read_lef $tech]
record wires_lef_unit_capacitance [expr {[lsort [dict keys $units]] eq {Metal2 Metal3}
    && [near [dict get $units Metal2 per_um] 0.1] && [near [dict get $units Metal3 per_um] 0.1]}] \
    "read $units"

expect_error wires_lef_without_edge {routing layer Metal3 has no EDGECAPACITANCE} {
    osc::wires::read_lef [case core_wires_no_edge.lef]
}

expect_error wires_lef_missing {^no tech LEF } {
    osc::wires::read_lef [file join $scratch absent.lef]
}

set totals [osc::wires::read_spef [case core_wires_good.spef]]
record wires_spef_totals [expr {[dict size $totals] == 4
    && [near [dict get $totals footless_fo4_y01_n total] 5.0]
    && [near [dict get $totals footless_fo4_y01_n coupling] 0.5]
    && [near [dict get $totals static_fo4_y01 total] 1.0]
    && [near [dict get $totals static_fo4_y01 coupling] 0.0]}] "read $totals"

expect_error wires_spef_garbled {core_wires_garbled.spef line 49: garbled line: 2 \*2:3$} {
    osc::wires::read_spef [case core_wires_garbled.spef]
}

expect_error wires_spef_pin_capacitance {does not state PIN_CAP NONE} {
    osc::wires::read_spef [case core_wires_pin_cap.spef]
}

expect_error wires_spef_sum {net footless_fo4_y02 totals 0.0045, its capacitors add up to 0.004} {
    osc::wires::read_spef [case core_wires_sum.spef]
}

expect_error wires_spef_missing {^no SPEF } {
    osc::wires::read_spef [file join $scratch absent.spef]
}

set lengths [osc::wires::read_dump [case core_wires_good.dump]]
record wires_dump_lengths [expr {[dict size $lengths] == 5
    && [dict get $lengths footless_fo4_y01 lengths] eq {Metal2 20.000 Metal3 10.000}
    && [dict get $lengths footless_fo4_load01_1_y lengths] eq {}}] "read $lengths"

expect_error wires_dump_garbled {core_wires_garbled.dump line 3: garbled line: net footless_fo4_y01_n } {
    osc::wires::read_dump [case core_wires_garbled.dump]
}

expect_error wires_dump_truncated {ends without its end line} {
    osc::wires::read_dump [case core_wires_truncated.dump]
}

set chain_nets [osc::wires::chain_nets]
record wires_chain_nets [expr {[llength $chain_nets] == 963
    && [lindex $chain_nets 0] eq {stage footless 4 footless_fo4_y01}
    && [lindex $chain_nets 1] eq {stage footless 4 footless_fo4_y01_n}
    && [lindex $chain_nets end] eq {clk_leaf footed 8 footed_fo8_clk_20}}] \
    "[llength $chain_nets] nets from [lindex $chain_nets 0] to [lindex $chain_nets end]"

# every group of every chain and of the AOI21 test, from die/core.tcl
set sizes [dict create]
foreach item $chain_nets {
    dict incr sizes [lrange $item 0 2]
}
record wires_chain_groups [expr {$sizes eq [dict create \
    {stage footless 4} 38 {stage footless 8} 38 {stage footed 4} 38 {stage footed 8} 38 \
    {stage static 4} 19 {stage static 8} 19 {data footless 4} 2 {data footless 8} 2 \
    {data aoi21 1} 6 {output footless 4} 2 {output footless 8} 2 {output footed 4} 2 \
    {output footed 8} 2 {output static 4} 1 {output static 8} 1 {output aoi21 1} 2 \
    {side footless 4} 160 {side footless 8} 320 {p_leaf footless 4} 80 {p_leaf footless 8} 160 \
    {p_leaf aoi21 1} 1 {clk_leaf footed 4} 10 {clk_leaf footed 8} 20]}] \
    "groups $sizes"
record wires_chain_group_members [expr {
    [lsearch -exact $chain_nets {data footless 8 footless_fo8_y00_n}] >= 0
    && [lsearch -exact $chain_nets {output footed 4 footed_fo4_y_n}] >= 0
    && [lsearch -exact $chain_nets {output static 8 static_fo8_y}] >= 0
    && [lsearch -exact $chain_nets {side footless 8 footless_fo8_side80_n}] >= 0
    && [lsearch -exact $chain_nets {p_leaf footless 4 footless_fo4_p_40}] >= 0
    && [lsearch -exact $chain_nets {clk_leaf footed 4 footed_fo4_clk_10}] >= 0
    && [lsearch -exact $chain_nets {data aoi21 1 aoi21_sep_b1_x_n}] >= 0
    && [lsearch -exact $chain_nets {output aoi21 1 aoi21_y_n}] >= 0
    && [lsearch -exact $chain_nets {p_leaf aoi21 1 aoi21_p_01}] >= 0}] \
    "chain nets lack a member of a new group"

# ----------------------------------------------------------------------------
# Wire load: ground part of each net
# ----------------------------------------------------------------------------

set some_nets {
    {stage footless 4 footless_fo4_y01}
    {stage footless 4 footless_fo4_y01_n}
    {stage footless 4 footless_fo4_y02}
    {stage static   4 static_fo4_y01}
}

proc entries_of {dump {spef ""} {nets ""}} {
    set spef_totals [expr {$spef eq "" ? $::totals : [osc::wires::read_spef [case $spef]]}]
    if {$nets eq ""} {
        set nets $::some_nets
    }
    return [osc::wires::judge $nets $spef_totals [osc::wires::read_dump [case $dump]] $::units]
}

proc entry_of {entries net} {
    foreach entry $entries {
        if {[dict get $entry net] eq $net} {
            return $entry
        }
    }
    error "no entry of $net"
}

proc group_of {groups kind style fanout} {
    foreach group $groups {
        if {[dict get $group kind] eq $kind && [dict get $group style] eq $style
            && [dict get $group fanout] == $fanout} {
            return $group
        }
    }
    error "no group $kind $style $fanout"
}

proc brief {entries} {
    return [lmap entry $entries {
        list [dict get $entry net] [format %.4f [dict get $entry ground_ratio]] \
            [format %.4f [dict get $entry total_ratio]] [dict get $entry inside]
    }]
}

proc ratio_near {entry key wanted} {
    return [expr {abs([dict get $entry $key] - $wanted) < 1e-4}]
}

# every net inside the window
proc all_inside {entries} {
    return [expr {[lsearch -exact [lmap entry $entries {dict get $entry inside}] 0] < 0}]
}

set entries [entries_of core_wires_good.dump]
record wires_ratios [expr {[near [dict get [entry_of $entries footless_fo4_y01] ground_ratio] [expr {2.5 / 3.0}]]
    && [near [dict get [entry_of $entries footless_fo4_y01] total_ratio] 1.0]
    && [near [dict get [entry_of $entries footless_fo4_y01_n] ground_ratio] 1.125]
    && [near [dict get [entry_of $entries footless_fo4_y01_n] total_ratio] 1.25]
    && [near [dict get [entry_of $entries footless_fo4_y02] ground_ratio] 1.6]
    && [near [dict get [entry_of $entries static_fo4_y01] ground_ratio] 1.25]
    && [all_inside $entries]}] "ratios [brief $entries]"

set entry [entry_of [entries_of core_wires_off_by_two.dump] footless_fo4_y02]
record wires_off_by_two [expr {[near [dict get $entry ground_ratio] 2.0] && ![dict get $entry inside]}] \
    "entry $entry"

set entry [entry_of [entries_of core_wires_off_by_half.dump] footless_fo4_y02]
record wires_off_by_half [expr {[near [dict get $entry ground_ratio] 0.5] && ![dict get $entry inside]}] \
    "entry $entry"

set entry [entry_of [entries_of core_wires_ground_past_high.dump] footless_fo4_y01]
record wires_ground_just_past_high [expr {[ratio_near $entry ground_ratio 2.0200]
    && ![dict get $entry inside]}] "entry $entry"

# the total alone, at 0.594, would pass
set entry [entry_of [entries_of core_wires_ground_past_low.dump] footless_fo4_y01]
record wires_ground_just_past_low [expr {[ratio_near $entry ground_ratio 0.4950]
    && [ratio_near $entry total_ratio 0.5940] && ![dict get $entry inside]}] "entry $entry"

set entries [entries_of core_wires_near_bounds.dump]
record wires_ground_just_inside_bounds [expr {[all_inside $entries]
    && [ratio_near [entry_of $entries footless_fo4_y01] ground_ratio 1.9800]
    && [ratio_near [entry_of $entries footless_fo4_y01_n] ground_ratio 0.5050]}] \
    "ratios [brief $entries]"

# the total alone, at 2.2, would fail
set coupled_nets {
    {stage footed 4 footed_fo4_y01}
    {stage footed 4 footed_fo4_y01_n}
    {stage footed 4 footed_fo4_y02}
}
set entries [entries_of core_wires_coupled.dump core_wires_coupled.spef $coupled_nets]
set entry   [entry_of $entries footed_fo4_y01]
set group   [group_of [osc::wires::groups $entries] stage footed 4]
record wires_heavy_coupling_passes [expr {[ratio_near $entry total_ratio 2.2]
    && [ratio_near $entry ground_ratio 1.1] && [near [dict get $entry coupling] 2.2]
    && [all_inside $entries] && [ratio_near $group ratio 1.55] && [dict get $group inside]
    && [osc::wires::violations $entries [osc::wires::groups $entries]] eq {}}] \
    "ratios [brief $entries], group $group"

set entries [entries_of core_wires_ground_past_high.dump]
set lines   [osc::wires::violations $entries [osc::wires::groups $entries]]
record wires_net_violation_line [expr {$lines eq [list "net footless_fo4_y01: ground 2.500 fF (total 3.000 less coupling 0.500), second calculation 1.238 fF, ratio 2.020 outside 0.5 to 2.0"]}] \
    "lines $lines"

expect_error wires_missing_net {^net footless_fo4_y02 is not in the SPEF$} {
    osc::wires::judge $some_nets [osc::wires::read_spef [case core_wires_missing_net.spef]] \
        $lengths $units
}

expect_error wires_unknown_layer {runs on TopMetal2, which has no capacitance in the tech LEF} {
    osc::wires::judge $some_nets $totals [osc::wires::read_dump [case core_wires_unknown_layer.dump]] $units
}

expect_error wires_net_without_length {^net footless_fo4_load01_1_y has no routed length$} {
    osc::wires::judge {{stage footless 4 footless_fo4_load01_1_y}} \
        [dict create footless_fo4_load01_1_y {total 1.0 coupling 0.0}] $lengths $units
}

expect_error wires_zero_second_calculation {^net footless_fo4_y01 has a second calculation of zero$} {
    osc::wires::judge {{stage footless 4 footless_fo4_y01}} $totals $lengths \
        [dict create Metal2 {per_um 0.0} Metal3 {per_um 0.0}]
}

# least and greatest of 3.0, 5.0 and 4.0 fF in both orders
set entries [osc::wires::judge $some_nets $totals $lengths $units]
foreach {order list} [list forward $entries backward [lreverse $entries]] {
    set table [osc::wires::statistics $list total]
    set row [lsearch -inline -index 1 $table footless]
    record wires_statistics_$order [expr {[lrange $row 0 2] eq {stage footless 4}
        && [lindex $row 3] == 3 && [near [lindex $row 4] 4.0]
        && [near [lindex $row 5] 3.0] && [near [lindex $row 6] 5.0]}] "row $row"
}

# ----------------------------------------------------------------------------
# Wire load: mean total of each group
# ----------------------------------------------------------------------------

# footless fo4 totals 12 fF over three nets
foreach {name dump wanted inside} {
    wires_group_off_by_two        core_wires_group_off_by_two.dump  2.0000 0
    wires_group_just_past_high    core_wires_group_past_high.dump   2.0202 0
    wires_group_just_inside_high  core_wires_group_inside_high.dump 1.9802 1
    wires_group_just_past_low     core_wires_group_past_low.dump    0.4950 0
    wires_group_just_inside_low   core_wires_group_inside_low.dump  0.5050 1
} {
    set entries [entries_of $dump]
    set group   [group_of [osc::wires::groups $entries] stage footless 4]
    record $name [expr {[ratio_near $group ratio $wanted] && [dict get $group inside] == $inside
        && [near [dict get $group total] 4.0] && [dict get $group count] == 3}] "group $group"
}

# every net passes, and the group alone fails
set entries [entries_of core_wires_group_past_high.dump]
set lines   [osc::wires::violations $entries [osc::wires::groups $entries]]
record wires_group_violation_line [expr {[all_inside $entries] && $lines eq [list "group stage footless fo4: mean total 4.000 fF, mean second calculation 1.980 fF, ratio 2.020 outside 0.5 to 2.0"]}] \
    "lines $lines, ratios [brief $entries]"

# ----------------------------------------------------------------------------
# Wire load: command line
# ----------------------------------------------------------------------------

proc judge_wires {spef dump folder} {
    return [run_command [list [info nameofexecutable] $::wires -spef [case $spef] -lef $::tech \
        -dump [case $dump] -out [file join $::scratch $folder]]]
}

expect_run wires_command_missing_spef 2 {
    {^error: no SPEF file .*absent.spef$}
} [run_command [list [info nameofexecutable] $wires -spef [file join $scratch absent.spef] \
    -lef $tech -dump [case core_wires_good.dump] -out $scratch]]

expect_run wires_command_two_sources 2 {
    {^error: give one of -odb and -dump}
} [run_command [list [info nameofexecutable] $wires -spef [case core_wires_good.spef] \
    -lef $tech -dump [case core_wires_good.dump] -odb [case core_wires_good.dump] -out $scratch]]

expect_run wires_command_net_missing 2 {
    {^error: net footless_fo4_y02 is not in the SPEF$}
} [judge_wires core_wires_missing_net.spef core_wires_good.dump missing]

expect_run wires_command_sum 2 {
    {^error: .*core_wires_sum.spef: net footless_fo4_y02 totals 0.0045, its capacitors add up to 0.004$}
} [judge_wires core_wires_sum.spef core_wires_full.dump sum]

expect_run wires_command_sum_coupling 2 {
    {^error: .*core_wires_sum_coupling.spef: net footless_fo4_y01 totals 0.0025, its capacitors add up to 0.003$}
} [judge_wires core_wires_sum_coupling.spef core_wires_full.dump sum_coupling]

set result [judge_wires core_wires_full.spef core_wires_full.dump full]
expect_run wires_command_full 0 {
    {^wires stage    footless fo4  38 nets, mean 3.00 fF, least 3.00 fF, greatest 3.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.500$}
    {^wires stage    static   fo8  19 nets, mean 2.00 fF, least 2.00 fF, greatest 2.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.000$}
    {^wires data     footless fo8   2 nets, mean 3.00 fF, least 3.00 fF, greatest 3.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.500$}
    {^wires output   static   fo4   1 nets, mean 2.00 fF, least 2.00 fF, greatest 2.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.000$}
    {^wires side     footless fo8 320 nets, mean 3.00 fF, least 3.00 fF, greatest 3.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.500$}
    {^wires p_leaf   footless fo4  80 nets, mean 2.00 fF, least 2.00 fF, greatest 2.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.000$}
    {^wires clk_leaf footed   fo8  20 nets, mean 2.00 fF, least 2.00 fF, greatest 2.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.000$}
    {^wires data     aoi21    fo1   6 nets, mean 3.00 fF, least 3.00 fF, greatest 3.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.500$}
    {^wires output   aoi21    fo1   2 nets, mean 3.00 fF, least 3.00 fF, greatest 3.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.500$}
    {^wires p_leaf   aoi21    fo1   1 nets, mean 2.00 fF, least 2.00 fF, greatest 2.00 fF, ground ratio 1.000 to 1.000, group total ratio 1.000$}
    {^wires pairs 326 dual-rail pairs, 0 with no coupling, least pair coupling 2.000 fF; 0 rails with no coupling of their own$}
    {^wires: ok, 963 nets in 23 groups, ground ratio 1.000 to 1.000, group total ratio 1.000 to 1.500; report }
} $result
record wires_command_full_quiet [expr {![string match *error:* [lindex $result 1]]}] [lindex $result 1]

set report [file join $scratch full wires.rpt]
if {[catch {open $report r} handle]} {
    record wires_report_written 0 "no $report"
} else {
    set text [read $handle]
    close $handle
    record wires_report_written [expr {
        [regexp -line {^stage +footed +8 +1\.000 +1\.000 +1\.000 +0 +33% +1\.500 +ok$} $text]
        && [regexp -line {^side +footless +4 +160 +3\.00 +3\.00 +3\.00 +20\.0$} $text]
        && [regexp -line {^clk_leaf +footed +4 +1\.000 +1\.000 +1\.000 +0 +0% +1\.000 +ok$} $text]
        && [regexp -line {^output +footed +8 +1 +2\.000 +2\.000 +0 +0 +ok$} $text]
        && [regexp -line {^The stage 20 and AOI21 outputs also drive the set_load of their output port in STA, which is not in the SPEF} $text]
        && [regexp -line {^data +aoi21 +1 +6 +3\.00 +3\.00 +3\.00 +20\.0$} $text]
        && [regexp -line {^data +aoi21_sep_a2_x_n +20\.00 +2 +3\.000 +1\.000 +2\.000 +2\.000 +1\.000 +1\.500  Metal2 20\.000$} $text]
        && [regexp -line {^stage +footed_fo8_y01_n +20\.00 +2 +3\.000 +1\.000 +2\.000 +2\.000 +1\.000 +1\.500  Metal2 20\.000$} $text]
        && [regexp -line {^p_leaf +footless_fo8_p_80 +20\.00 +2 +2\.000 +0\.000 +2\.000 +2\.000 +1\.000 +1\.000  Metal2 20\.000$} $text]}] \
        "the report lacks a group row, the output note or a net row"
}

set result [judge_wires core_wires_full.spef core_wires_full_group_off.dump group_off]
expect_run wires_command_group_off 1 {
    {^error: group stage footed fo8: mean total 3.000 fF, mean second calculation 1.480 fF, ratio 2.027 outside 0.5 to 2.0$}
    {^wires stage    footed   fo8  38 nets, mean 3.00 fF, least 3.00 fF, greatest 3.00 fF, ground ratio 1.351 to 1.351, group total ratio 2.027$}
    {^wires: FAIL, 963 nets in 23 groups, }
} $result
record wires_command_group_off_alone [expr {[regexp -all -line {^error:} [lindex $result 1]] == 1}] \
    [lindex $result 1]

set result [judge_wires core_wires_full.spef core_wires_full_side_off.dump side_off]
expect_run wires_command_side_group_off 1 {
    {^error: group side footless fo4: mean total 3.000 fF, mean second calculation 1.480 fF, ratio 2.027 outside 0.5 to 2.0$}
    {^wires: FAIL, 963 nets in 23 groups, }
} $result
record wires_command_side_group_off_alone [expr {[regexp -all -line {^error:} [lindex $result 1]] == 1}] \
    [lindex $result 1]

set result [judge_wires core_wires_full.spef core_wires_full_aoi21_off.dump aoi21_off]
expect_run wires_command_aoi21_group_off 1 {
    {^error: group data aoi21 fo1: mean total 3.000 fF, mean second calculation 1.480 fF, ratio 2.027 outside 0.5 to 2.0$}
    {^wires: FAIL, 963 nets in 23 groups, }
} $result
record wires_command_aoi21_group_off_alone [expr {[regexp -all -line {^error:} [lindex $result 1]] == 1}] \
    [lindex $result 1]

# ----------------------------------------------------------------------------
# Wire load: coupling of the rail pairs
# ----------------------------------------------------------------------------

# a SPEF with every coupling put to ground passes each ratio alone
set result [judge_wires core_wires_full_uncoupled.spef core_wires_full.dump uncoupled]
expect_run wires_command_uncoupled 1 {
    {^error: pair footless_fo4_y01 and footless_fo4_y01_n: no coupling capacitance in the SPEF on either rail$}
    {^error: pair footed_fo8_y and footed_fo8_y_n: no coupling capacitance in the SPEF on either rail$}
    {^error: group side footless fo4: no coupling capacitance in the SPEF on any of its rail pairs$}
    {^error: group side footless fo8: no coupling capacitance in the SPEF on any of its rail pairs$}
    {^error: pair aoi21_sep_a1_x and aoi21_sep_a1_x_n: no coupling capacitance in the SPEF on either rail$}
    {^error: pair aoi21_y and aoi21_y_n: no coupling capacitance in the SPEF on either rail$}
    {^wires pairs 326 dual-rail pairs, 326 with no coupling, least pair coupling 0.000 fF; 652 rails with no coupling of their own$}
    {^wires: FAIL, 963 nets in 23 groups, }
} $result
record wires_command_uncoupled_pairs_only [expr {[regexp -all -line {^error:} [lindex $result 1]] == 88
    && [regexp -all -line {^error: pair } [lindex $result 1]] == 86
    && [regexp -all -line {^error: group side } [lindex $result 1]] == 2}] [lindex $result 1]

# one stage pair without coupling fails alone
set result [judge_wires core_wires_full_one_pair.spef core_wires_full.dump one_pair]
expect_run wires_command_one_pair_uncoupled 1 {
    {^error: pair footless_fo8_y05 and footless_fo8_y05_n: no coupling capacitance in the SPEF on either rail$}
    {^wires pairs 326 dual-rail pairs, 1 with no coupling, least pair coupling 0.000 fF; 2 rails with no coupling of their own$}
} $result
record wires_command_one_pair_alone [expr {[regexp -all -line {^error:} [lindex $result 1]] == 1}] \
    [lindex $result 1]

# one side pair without coupling passes, since its group carries some
set result [judge_wires core_wires_full_side_pair.spef core_wires_full.dump side_pair]
expect_run wires_command_side_pair_uncoupled 0 {
    {^wires pairs 326 dual-rail pairs, 1 with no coupling, least pair coupling 0.000 fF; 2 rails with no coupling of their own$}
    {^wires: ok, 963 nets in 23 groups, }
} $result

# an AOI21 input pair is judged alone, as a data pair is
set result [judge_wires core_wires_full_aoi21_pair.spef core_wires_full.dump aoi21_pair]
expect_run wires_command_aoi21_pair_uncoupled 1 {
    {^error: pair aoi21_sep_b1_x and aoi21_sep_b1_x_n: no coupling capacitance in the SPEF on either rail$}
    {^wires pairs 326 dual-rail pairs, 1 with no coupling, least pair coupling 0.000 fF; 2 rails with no coupling of their own$}
    {^wires: FAIL, 963 nets in 23 groups, }
} $result
record wires_command_aoi21_pair_alone [expr {[regexp -all -line {^error:} [lindex $result 1]] == 1}] \
    [lindex $result 1]

proc rail {kind net coupling} {
    return [dict create kind $kind style footless fanout 4 net $net coupling $coupling]
}

# one rail without coupling passes, both fail
set pairs [osc::wires::pairs [list [rail stage footless_fo4_y01 0.5] [rail stage footless_fo4_y01_n 0.0] \
    [rail stage footless_fo4_y02 0.0] [rail stage footless_fo4_y02_n 0.0] \
    [rail p_leaf footless_fo4_p_01 0.0]]]
record wires_pair_one_rail [expr {[llength $pairs] == 2
    && [osc::wires::pair_violations $pairs] eq [list "pair footless_fo4_y02 and footless_fo4_y02_n: no coupling capacitance in the SPEF on either rail"]}] \
    "pairs $pairs"

expect_error wires_pair_missing_rail {^net footless_fo4_side01 has no rail footless_fo4_side01_n among the chain nets$} {
    osc::wires::pairs [list [rail side footless_fo4_side01 1.0]]
}

# least and greatest pair coupling of 0.5, 2.0 and 1.0 fF in both orders
set rails [list [rail side footless_fo4_side01 0.5] [rail side footless_fo4_side01_n 0.0] \
    [rail side footless_fo4_side02 1.0] [rail side footless_fo4_side02_n 1.0] \
    [rail side footless_fo4_side03 0.25] [rail side footless_fo4_side03_n 0.75]]
foreach {order list} [list forward $rails backward [lreverse $rails]] {
    set table [osc::wires::pair_statistics [osc::wires::pairs $list]]
    set row [lindex $table 0]
    record wires_pair_statistics_$order [expr {[llength $table] == 1
        && [lrange $row 0 3] eq {side footless 4 3} && [near [lindex $row 4] 0.5]
        && [near [lindex $row 5] 2.0] && [lrange $row 6 7] eq {0 1}}] "table $table"
}

# committed full-size cases match their generator
set generated [file join $scratch generated]
set result [run_command [list [info nameofexecutable] [case core_wires_full.tcl] $generated]]
set same [expr {[lindex $result 0] == 0}]
foreach name {core_wires_full.spef core_wires_full_uncoupled.spef core_wires_full_one_pair.spef
              core_wires_full_side_pair.spef core_wires_full_aoi21_pair.spef core_wires_full.dump
              core_wires_full_group_off.dump core_wires_full_side_off.dump core_wires_full_aoi21_off.dump} {
    if {$same && [catch {
        set committed [open [case $name] r]
        set fresh     [open [file join $generated $name] r]
        set same [expr {[read $committed] eq [read $fresh]}]
        close $committed
        close $fresh
    }]} {
        set same 0
    }
}
record wires_full_cases_current $same "[lindex $result 1]"

finish
