# ============================================================================
# test_char.tcl    cases of the characteriser and the Verilog timing view
# ============================================================================

package require Tcl 8.6

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases]
set scratch [file join $root build test char]
set tclsh   [info nameofexecutable]

source [file join $root tests harness.tcl]
source [file join $root char corners.tcl]
source [file join $root char cells.tcl]
source [file join $root char deck.tcl]
source [file join $root char liberty.tcl]
source [file join $root char libread.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A script that must raise an error whose message holds the given words.
proc expect_error {name script words} {
    if {![catch {uplevel #0 $script} message]} {
        record $name 0 "no error"
    } elseif {![string match *$words* $message]} {
        record $name 0 "message: $message"
    } else {
        record $name 1
    }
}

proc close_to {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}]
}

# Run the characteriser; it must fail with "char:" and the given words.
proc expect_char_failure {name arguments words {environment {}}} {
    lassign [run_command [list $::tclsh [file join $::root char char.tcl] {*}$arguments] $environment] \
        status output
    if {$status == 0} {
        record $name 0 "exit 0"
    } elseif {![string match "*char: *$words*" $output]} {
        record $name 0 "output: [string range $output 0 400]"
    } else {
        record $name 1
    }
}

# A result log of four points and two side states, as ngspice echoes it.
proc arc_log {{skip ""} {replace {}}} {
    set lines {}
    for {set point 0} {$point < 4} {incr point} {
        for {set state 1} {$state <= 2} {incr state} {
            set delay [expr {(50 + 10 * $point + $state) * 1e-12}]
            set line "result $point $state $delay 1.0E-9 1.03E-9 -7.0E-15 -3.1E-15 2.0E-10 -2.9E-10"
            if {"$point $state" eq $skip} {
                continue
            }
            if {[dict exists $replace "$point $state"]} {
                set line [dict get $replace "$point $state"]
            }
            lappend lines $line
        }
    }
    lappend lines "done 4"
    return [join $lines \n]
}

set slews {20e-12 300e-12}
set loads {1e-15 80e-15}

# ----------------------------------------------------------------------------
# Sign-off vectors
# ----------------------------------------------------------------------------

# The footless vectors of the sign-off configuration must be the
# characteriser's blocks, or an arc's side state leaves sign-off's sequences.
set text [read_file [file join $root signoff oscchain.toml]]
if {![regexp {name\s*=\s*"osc_footless_nand2_1"\s*\nvectors\s*=\s*\[([^\]]*)\]} $text -> body]} {
    record vectors_match_signoff 0 "no vectors of osc_footless_nand2_1 in signoff/oscchain.toml"
} else {
    set configured [regexp -all -inline {"[^"]*"} $body]
    set configured [lmap item $configured {string trim $item \"}]
    set expected [osc::cells::vectors osc_footless_nand2_1]
    record vectors_match_signoff [expr {$configured eq $expected}] \
        "configured [llength $configured] steps, characteriser [llength $expected]"
}

# Every side state of every arc must end on its related pin.
set problems {}
foreach cell [osc::cells::names] {
    foreach arc [osc::cells::get $cell arcs] {
        foreach history [dict get $arc states] {
            if {![dict exists [lindex $history end] [dict get $arc related]]} {
                lappend problems "$cell [dict get $arc related]"
            }
        }
    }
}
record side_states_end_on_related_pin [expr {[llength $problems] == 0}] [join $problems ", "]

# ----------------------------------------------------------------------------
# Table limits
# ----------------------------------------------------------------------------

set index1 {0.02 0.06 0.15}
set index2 {0.001 0.01}
set rows   {{1.0 2.0} {3.0 4.0} {5.0 6.0}}

record interpolate_grid_point [close_to [osc::liberty::interpolate $index1 $index2 $rows 0.06 0.01] 4.0]
record interpolate_between \
    [close_to [osc::liberty::interpolate $index1 $index2 $rows 0.04 0.0055] 2.5]
record interpolate_first_corner [close_to [osc::liberty::interpolate $index1 $index2 $rows 0.02 0.001] 1.0]
record interpolate_last_corner [close_to [osc::liberty::interpolate $index1 $index2 $rows 0.15 0.01] 6.0]
expect_error slew_just_past_last_index \
    {osc::liberty::interpolate $index1 $index2 $rows 0.1501 0.005} "outside the index"
expect_error slew_just_before_first_index \
    {osc::liberty::interpolate $index1 $index2 $rows 0.0199 0.005} "outside the index"
expect_error load_just_past_last_index \
    {osc::liberty::interpolate $index1 $index2 $rows 0.05 0.01001} "outside the index"
expect_error load_just_before_first_index \
    {osc::liberty::interpolate $index1 $index2 $rows 0.05 0.00099} "outside the index"

# max_capacitance: slew rows rising with load
set slew_rows {{0.010 0.030} {0.020 0.040} {0.030 0.050}}
record load_at_between [close_to [osc::liberty::load_at $index1 $index2 $slew_rows 0.06 0.030] 0.0055]
record load_at_never_reached [close_to [osc::liberty::load_at $index1 $index2 $slew_rows 0.06 0.5] 0.01]
expect_error load_at_first_load_too_slow \
    {osc::liberty::load_at $index1 $index2 $slew_rows 0.06 0.015} "smallest load"

# ----------------------------------------------------------------------------
# max_capacitance from both edges
# ----------------------------------------------------------------------------

# A timing group whose slew at the 600 ps input rises linearly from 100 ps
# at 1 fF to the given end slews at 80 fF; an empty end leaves that edge out.
proc edge_group {rise_end fall_end} {
    set group [dict create related A index1 {20e-12 600e-12} index2 {1e-15 80e-15}]
    foreach edge {rise fall} end [list $rise_end $fall_end] {
        if {$end ne ""} {
            dict set group $edge [dict create slew [list {50e-12 50e-12} [list 100e-12 $end]]]
        }
    }
    return $group
}

# The load at which such a group's slew reaches 600 ps.
proc crossing {end} {
    return [expr {1e-15 + (600e-12 - 100e-12) / ($end - 100e-12) * 79e-15}]
}

proc expect_least_load {name groups load edge} {
    if {[catch {osc::liberty::least_load $groups 600e-12} found]} {
        record $name 0 $found
        return
    }
    lassign $found got_load got_edge
    record $name [expr {[close_to $got_load $load] && $got_edge eq $edge}] \
        [format "%.3f fF from %s, expected %.3f fF from %s" \
            [expr {$got_load * 1e15}] $got_edge [expr {$load * 1e15}] $edge]
}

expect_least_load least_load_rising_only [list [edge_group 1100e-12 350e-12]] [crossing 1100e-12] rise
expect_least_load least_load_falling_only [list [edge_group 350e-12 1100e-12]] [crossing 1100e-12] fall
expect_least_load least_load_rising_lesser [list [edge_group 2100e-12 1100e-12]] [crossing 2100e-12] rise
expect_least_load least_load_falling_lesser [list [edge_group 1100e-12 2100e-12]] [crossing 2100e-12] fall
expect_least_load least_load_neither [list [edge_group 599.9e-12 350e-12]] 80e-15 none
expect_least_load least_load_rising_just_past [list [edge_group 600.1e-12 350e-12]] [crossing 600.1e-12] rise
expect_least_load least_load_falling_just_past [list [edge_group 350e-12 600.1e-12]] [crossing 600.1e-12] fall
expect_least_load least_load_groups_lesser_first \
    [list [edge_group 2100e-12 350e-12] [edge_group 1100e-12 350e-12]] [crossing 2100e-12] rise
expect_least_load least_load_groups_lesser_second \
    [list [edge_group 1100e-12 350e-12] [edge_group 2100e-12 350e-12]] [crossing 2100e-12] rise
expect_least_load least_load_edges_in_two_groups \
    [list [edge_group 1100e-12 ""] [edge_group "" 2100e-12]] [crossing 2100e-12] fall
expect_error least_load_no_rising_arc \
    {osc::liberty::least_load [list [edge_group "" 1100e-12]] 600e-12} "no rising arc"
expect_error least_load_no_falling_arc \
    {osc::liberty::least_load [list [edge_group 1100e-12 ""]] 600e-12} "no falling arc"
expect_error least_load_no_groups {osc::liberty::least_load {} 600e-12} "no rising arc"
expect_error least_load_first_load_too_slow \
    {osc::liberty::least_load [list [dict replace [edge_group 1100e-12 350e-12] \
        rise {slew {{50e-12 50e-12} {700e-12 900e-12}}}]] 600e-12} "smallest load"

# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

set fast {40e-12 10e-12}
set slow {60e-12 12e-12}
record slowest_second_of_two \
    [expr {[lindex [osc::deck::slowest [dict create 1 $fast 2 $slow]] 0] == 2}]
record slowest_first_of_two \
    [expr {[lindex [osc::deck::slowest [dict create 1 $slow 2 $fast]] 0] == 1}]
record slowest_keeps_its_slew \
    [expr {[lindex [osc::deck::slowest [dict create 1 $fast 2 $slow]] 1 1] == 12e-12}]
expect_error slowest_of_none {osc::deck::slowest {}} "no side state"

# ----------------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------------

set results [osc::deck::read_arc [arc_log] 4 2 5e-9 $slews $loads]
record read_arc_all_points [expr {[dict size $results] == 4}]
record read_arc_delay [close_to [lindex [dict get $results 3 2] 0] 82e-12]
record read_arc_slew [close_to [lindex [dict get $results 0 1] 1] 30e-12 1e-6]
expect_error read_arc_missing_line \
    {osc::deck::read_arc [arc_log "2 1"] 4 2 5e-9 $slews $loads} "no result for point 2, side state 1"
expect_error read_arc_failed_measure {
    osc::deck::read_arc "Error: &d2: no such variable.\n[arc_log "" {{1 2} {result 1 2}}]" \
        4 2 5e-9 $slews $loads
} "ngspice: Error"
expect_error read_arc_failed_measure_line {
    osc::deck::read_arc " meas tran d1 trig v(a_1) val=0.6 rise=1 failed!\n[arc_log]" \
        4 2 5e-9 $slews $loads
} "failed"
expect_error read_arc_garbled_value \
    {osc::deck::read_arc [arc_log "" {{0 1} {result 0 1 5E-11 1.0E-9 x -7.0E-15 -3.1E-15 2E-10 -2.9E-10}}] \
        4 2 5e-9 $slews $loads} "garbled result line"
expect_error read_arc_short_line \
    {osc::deck::read_arc [arc_log "" {{0 1} {result 0 1 5E-11 1.0E-9}}] 4 2 5e-9 $slews $loads} \
    "garbled result line"
expect_error read_arc_stopped_early \
    {osc::deck::read_arc [string map {"done 4" ""} [arc_log]] 4 2 5e-9 $slews $loads} \
    "stopped before the last table point"
expect_error read_arc_twice \
    {osc::deck::read_arc "[arc_log]\nresult 0 1 5E-11 1E-9 1.03E-9 -7E-15 -3E-15 2E-10 -2E-10" \
        4 2 5e-9 $slews $loads} "two results"
expect_error read_arc_flat_output \
    {osc::deck::read_arc [arc_log "" {{0 1} {result 0 1 5E-11 1.0E-9 1.0E-9 -7.0E-15 -3.1E-15 2E-10 -2.9E-10}}] \
        4 2 5e-9 $slews $loads} "output slew of zero"

set charges "charge A 1 -3.0E-15\ncharge A 0 2.4E-15\ncharge P 0 6.0E-15\ndone 3"
set values [osc::deck::read_capacitance $charges 3 1.2 {A P}]
record read_capacitance_largest [close_to [dict get $values A] 2.5e-15]
expect_error read_capacitance_missing_pin \
    {osc::deck::read_capacitance $charges 3 1.2 {A P B}} "no edge of pin B"
expect_error read_capacitance_garbled \
    {osc::deck::read_capacitance [string map {-3.0E-15 -3.0Q-15} $charges] 3 1.2 {A P}} \
    "garbled charge line"
expect_error read_capacitance_missing_line \
    {osc::deck::read_capacitance [string map {"done 3" "done 4"} $charges] 4 1.2 {A P}} \
    "3 charge lines for 4 edges"

set powers "power 1 3.6E-10\npower 2 2.2E-10\ndone 2"
record read_leakage_order [expr {[osc::deck::read_leakage $powers 2] eq {3.6E-10 2.2E-10}}]
expect_error read_leakage_missing \
    {osc::deck::read_leakage "power 1 3.6E-10\ndone 2" 2} "no power for leakage state 2"
expect_error read_leakage_garbled \
    {osc::deck::read_leakage "power 1 3.6E-10 W\npower 2 1E-10\ndone 2" 2} "garbled power line"

set levels "level 1 y_1 1.2\nlevel 1 x1.dn 1.55E-06\ndone 2"
record read_levels_all [expr {[dict get [osc::deck::read_levels $levels 2] x1.dn] == 1.55E-06}]
expect_error read_levels_missing \
    {osc::deck::read_levels "level 1 y_1 1.2\ndone 2" 2} "1 net levels for 2 probes"
expect_error read_levels_garbled \
    {osc::deck::read_levels [string map {1.55E-06 1.55E-0x} $levels] 2} "garbled level line"
expect_error read_levels_stopped_early \
    {osc::deck::read_levels "level 1 y_1 1.2" 1} "stopped before the last net"

set netlist [file join $scratch nets.spice]
write_file $netlist ".subckt osc_separator_1 A A_N P X X_N VDD VSS\nX0 X P A VDD sg13_lv_pmos w=0.15u l=0.13u\nX1 inner P VSS VSS sg13_lv_nmos w=0.96u l=0.13u\nCw0 inner X 1e-17\n.ends\n"
record internal_nets_found [expr {[osc::deck::internal_nets $netlist osc_separator_1] eq {inner}}]
expect_error internal_nets_no_subcircuit \
    {osc::deck::internal_nets $netlist osc_footed_nand2_1} "no subcircuit osc_footed_nand2_1"

# ----------------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------------

set corner [osc::corners::get tt]
set delay_rows {{0.05e-9 0.20e-9} {0.08e-9 0.25e-9}}
set slew_rows  {{0.02e-9 0.15e-9} {0.04e-9 0.16e-9}}
set energy     {{7e-15 9e-15} {8e-15 10e-15}}
set library [dict create name oscchain_test corner $corner generator "tests/test_char.tcl" cells [dict create \
    osc_separator_1 [dict create area 25.4016 \
        inputs [dict create A {capacitance 3.3e-15 max_transition 0.25e-9} P {capacitance 5.1e-15}] \
        leakage [list {when {P & !A} value 66e-12} {when {!P & A} value 27e-12} {when {!P & !A} value 0}] \
        outputs [dict create X [dict create function {A & !P} max_capacitance 20e-15 \
            timing [list [dict create related A sense positive_unate when !P \
                index1 {20e-12 300e-12} index2 {1e-15 80e-15} \
                rise [dict create delay $delay_rows slew $slew_rows]]] \
            power [list [dict create related A index1 {20e-12 300e-12} index2 {1e-15 80e-15} rise $energy]]]]]]]
set text [osc::liberty::write $library]
write_file [file join $scratch test.lib] $text
set parsed [osc::libread::load [file join $scratch test.lib]]
set cell [osc::libread::child $parsed cell osc_separator_1]
set timing [lindex [osc::libread::children [osc::libread::child $cell pin X] timing] 0]
lassign [osc::libread::table $parsed [lindex [osc::libread::children $timing cell_rise] 0]] first second table
record liberty_round_trip_delay [close_to [lindex $table 1 0] 0.08 1e-6]
record liberty_round_trip_index [close_to [lindex $first 1] 0.3 1e-6]
record liberty_max_transition \
    [close_to [osc::libread::attribute [osc::libread::child $cell pin A] max_transition] 0.25 1e-6]
record liberty_leakage_mean \
    [close_to [osc::libread::attribute $cell cell_leakage_power] 31.0 1e-6]
record liberty_names_generator [string match "*Generated by tests/test_char.tcl*" $text]
expect_error liberty_unclosed_group \
    {osc::libread::load [file join $cases char_liberty_unclosed.lib]} "never closes"
expect_error liberty_attribute_without_value \
    {osc::libread::load [file join $cases char_liberty_no_value.lib]} "has no value"
expect_error liberty_missing_file \
    {osc::libread::load [file join $cases nokit.lib]} "no Liberty file"

# ----------------------------------------------------------------------------
# Verilog timing view
# ----------------------------------------------------------------------------

set view [file join $scratch osc_separator_1.v]
lassign [run_command [list $tclsh [file join $root tech verilog_view.tcl] osc_separator_1 $view \
    [file join $scratch test.lib]]] status output
if {$status != 0} {
    record verilog_specify_from_liberty 0 $output
} else {
    # 50 ps lies a tenth of the way from 20 to 300 ps, 10 fF 9/79 of the way
    set u [expr {30.0 / 280.0}]
    set v [expr {9.0 / 79.0}]
    set expected [expr {(1 - $u) * (1 - $v) * 0.05 + (1 - $u) * $v * 0.20 + $u * (1 - $v) * 0.08 + $u * $v * 0.25}]
    set line [format "(A => X) = (%.3f, %.3f);" $expected $expected]
    record verilog_specify_from_liberty [string match "*$line*" [read_file $view]] "no line $line"
}
lassign [run_command [list $tclsh [file join $root tech verilog_view.tcl] osc_footed_nand2_1 $view \
    [file join $scratch test.lib]]] status output
record verilog_cell_missing_from_liberty [expr {$status != 0 && [string match "*holds no cell*" $output]}] $output
lassign [run_command [list $tclsh [file join $root tech verilog_view.tcl] osc_separator_1 $view \
    [file join $cases char_liberty_unclosed.lib]]] status output
record verilog_garbled_liberty [expr {$status != 0 && [string match "*never closes*" $output]}] $output

# ----------------------------------------------------------------------------
# Characteriser inputs
# ----------------------------------------------------------------------------

set empty [file join $scratch empty]
file mkdir $empty
expect_char_failure no_extracted_netlist [list -netlists $empty -work [file join $scratch work]] \
    "no extracted netlist"
expect_char_failure slew_past_table_range [list -slews {20e-12 601e-12} -work [file join $scratch work]] \
    "outside the table range"
expect_char_failure slew_before_table_range [list -slews {19e-12 600e-12} -work [file join $scratch work]] \
    "outside the table range"
expect_char_failure load_past_table_range [list -loads {1e-15 81e-15} -work [file join $scratch work]] \
    "outside the table range"
expect_char_failure load_before_table_range [list -loads {0.9e-15 80e-15} -work [file join $scratch work]] \
    "outside the table range"
expect_char_failure unknown_corner [list -corners {tt nokit} -work [file join $scratch work]] \
    "unknown corner nokit"
expect_char_failure no_jobs [list -jobs 0 -work [file join $scratch work]] "-jobs"
expect_char_failure limit_past_table_range \
    [list -cells osc_footless_nand2_1 -corners tt -limit 700e-12 -work [file join $scratch work]] \
    "outside the table range"

# ngspice that stops on a model error, and one that crashes
expect_char_failure ngspice_model_error \
    [list -cells osc_separator_1 -corners tt -limit 300e-12 -netlists [file join $cases char_nokit_model] \
        -lef [file join $root views lef] -work [file join $scratch model]] "nokit_"
set fake [file join $scratch fake]
write_file [file join $fake ngspice] "#!/bin/sh\nkill -SEGV \$\$\n"
file attributes [file join $fake ngspice] -permissions 0755
expect_char_failure ngspice_crash \
    [list -cells osc_separator_1 -corners tt -limit 300e-12 -work [file join $scratch crash]] \
    "the run failed" [list PATH "$fake:$env(PATH)"]

finish
