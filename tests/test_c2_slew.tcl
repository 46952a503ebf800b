#!/usr/bin/env tclsh
# ============================================================================
# test_c2_slew.tcl    cases of the constraint-2 slew bench and its readers
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root      [file dirname [file dirname [file normalize [info script]]]]
set script    [file join $root char c2_slew.tcl]
set cases     [file join $root tests cases]
set scratch   [file join $root build test c2_slew]
set extracted [file join $root build extracted osc_footless_nand2_1.spice]
set waveform  [file join $cases c2_slew_limit_tt.txt]
set sweep     [file join $cases c2_slew_sweep_tt.txt]
set liberty   [file join $root build views lib oscchain_tt.lib]
set tclsh     [info nameofexecutable]
set threshold 6.0

source [file join $root tests harness.tcl]
source $script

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

# A command must exit non-zero with a message that matches pattern.
proc expect_exit {name pattern command {environment {}}} {
    lassign [run_command $command $environment] status output
    set output [string trim $output]
    if {$status == 0} {
        record $name 0 "exit 0, expected a failure: $output"
    } elseif {![regexp -- $pattern $output]} {
        record $name 0 "exit $status, message '$output' does not match '$pattern'"
    } else {
        record $name 1
    }
}

proc near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance}]
}

proc ps {seconds} {
    return [expr {$seconds * 1e12}]
}

proc read_text {path} {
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

# ----------------------------------------------------------------------------
# Device finder
# ----------------------------------------------------------------------------

set pull_down_a_n {sg13_lv_nmos A_N {dn VSS} 0.74e-6 0.13e-6}

expect_error finder_no_match {^no device matches: sg13_lv_nmos with gate A_N, channel dn-VSS} {
    set devices [osc::devices::read [file join $cases c2_devices_none.spice] osc_footless_nand2_1]
    osc::devices::find $devices {*}$pull_down_a_n
}

expect_error finder_two_matches {^2 devices match \(X21, X30\), one expected} {
    set devices [osc::devices::read [file join $cases c2_devices_two.spice] osc_footless_nand2_1]
    osc::devices::find $devices {*}$pull_down_a_n
}

expect_error finder_garbled_line {^line 5: garbled device line, 3 nets where 4 belong} {
    osc::devices::read [file join $cases c2_devices_garbled.spice] osc_footless_nand2_1
}

expect_error finder_missing_subcircuit {^subcircuit osc_footless_nand2_1 not found in } {
    osc::devices::read [file join $cases c2_devices_other_cell.spice] osc_footless_nand2_1
}

expect_error finder_missing_file {^netlist not found: } {
    osc::devices::read [file join $scratch absent.spice] osc_footless_nand2_1
}

# The netlist that make extracted, so that the case follows the current layout
if {![file isfile $extracted]} {
    record finder_extracted_netlist 0 "no extracted netlist $extracted; make extracted writes it"
} else {
    set devices [osc::devices::read $extracted osc_footless_nand2_1]
    set problems {}
    set names {}
    foreach {role model gate channel supply width length} $osc::c2::probes {
        if {[catch {osc::devices::find $devices $model $gate $channel \
                        [expr {$width * 1e-6}] [expr {$length * 1e-6}]} device]} {
            lappend problems "$role: $device"
            continue
        }
        set pair [lsort [list [string tolower [dict get $device drain]] \
                              [string tolower [dict get $device source]]]]
        if {$pair ne [lsort [string tolower $channel]] ||
            ![string equal -nocase [dict get $device gate] $gate] ||
            [dict get $device model] ne $model} {
            lappend problems "$role: found [dict get $device name] on the wrong nets"
        }
        lappend names [dict get $device name]
    }
    if {[llength $problems] == 0 && [llength [lsort -unique $names]] != 8} {
        lappend problems "the eight roles share devices: $names"
    }
    record finder_extracted_netlist [expr {[llength $problems] == 0}] [join $problems "; "]
}

# ----------------------------------------------------------------------------
# Event reader on small tables
# ----------------------------------------------------------------------------

set small_network [dict create node X kind parallel p v(p) vdd v(vdd) \
    pull_down [list [dict create name n1 type nmos gate v(a) supply v(vss) node v(x) \
                         vgs vgs_n vth vth_n]] \
    tree      [list [dict create name p1 type pmos gate v(pc) supply v(vdd) node v(x) \
                         vgs vgs_p vth vth_p]]]

proc small {name {method supply}} {
    set table [osc::events::read [file join $::cases c2_table_$name.txt]]
    return [osc::events::c2 $table $::small_network $method]
}

set events [small good]
record events_interpolated [expr {
    [near [ps [dict get $events edge]] 50.0 1e-6] &&
    [near [ps [dict get $events stop]] [expr {200 + 100 * 0.4 / 0.6}] 1e-6] &&
    [near [ps [dict get $events start]] 250.0 1e-6] &&
    [near [dict get $events margin_ps] [expr {250 - 200 - 100 * 0.4 / 0.6}] 1e-6]}] $events

# n1 reversed from the P edge on: the forward vth of 0.4 V is held
set supply [small held supply]
set device [small held device]
record events_held_vth [expr {
    [near [ps [dict get $supply stop]] [expr {200 + 100 * 0.4 / 0.6}] 1e-6] &&
    [near [ps [dict get $device stop]] 300.0 1e-6]}] "supply $supply, device $device"

expect_error events_missing_column {^no column vth_p in .*c2_table_no_vth_p.txt$} {
    small no_vth_p
}

expect_error events_garbled_line {^line 5 of .*c2_table_garbled.txt: not a number: '1.0O00000e\+00'$} {
    small garbled
}

expect_error events_empty_table {^empty table: .*c2_table_empty.txt$} {
    small empty
}

expect_error events_pull_down_never_off {^the pull-down of X never turns off .*\(no event\)$} {
    small stays_on
}

expect_error events_tree_never_on {^the tree of X never conducts after P rises .*\(no event\)$} {
    small tree_off
}

set header_only [file join $scratch header_only.txt]
write_file $header_only " time v(p) v(vdd)\n"
expect_error events_header_only {^table .* holds 0 data rows, at least 2 needed$} {
    osc::events::read $header_only
}

set short_row [file join $scratch short_row.txt]
write_file $short_row " time v(p)\n 0 0\n 1e-10\n"
expect_error events_short_row {^line 3 of .*: 1 fields where 2 belong$} {
    osc::events::read $short_row
}

# ----------------------------------------------------------------------------
# Event reader on the saved waveform
# ----------------------------------------------------------------------------

# Role names stand for the devices in the saved table, so the case does not
# depend on Magic's device numbering.
proc saved_device {role type gate supply node} {
    return [dict create name $role type $type gate v($gate) supply v($supply) \
                node v($node) vgs "$role\[vgs\]" vth "$role\[vth\]"]
}

set saved_network [dict create node DN kind parallel p v(p) vdd v(vdd) \
    pull_down [list [saved_device dn_a_n nmos a_n vss dn] \
                    [saved_device dn_b_n nmos b_n vss dn]] \
    tree      [list [saved_device tn_a_n pmos pc_a_n vdd tn] \
                    [saved_device tn_b_n pmos pc_b_n tn dn]]]

set table   [osc::events::read $waveform]
set times   [osc::events::column $table time]
set edge    [osc::events::rise $table v(p) v(vdd)]
set stop    [osc::events::pull_down_stop $table $saved_network $edge supply]
set reading [osc::events::pull_down_stop $table $saved_network $edge device]

# The test's own crossing: v(b_n) through v(vss) plus the vth of the last
# row before the crossing in which dn stood at or above vss.
proc own_stop {table} {
    set times [osc::events::column $table time]
    set gate  [osc::events::column $table v(b_n)]
    set vss   [osc::events::column $table v(vss)]
    set node  [osc::events::column $table v(dn)]
    set vth   [osc::events::column $table dn_b_n\[vth\]]
    set held  ""
    set found ""
    for {set k 0} {$k < [llength $times] - 1} {incr k} {
        if {[lindex $node $k] >= [lindex $vss $k]} {
            set held [lindex $vth $k]
        }
        set v0 [expr {[lindex $gate $k] - [lindex $vss $k] - $held}]
        set j  [expr {$k + 1}]
        set h1 [expr {[lindex $node $j] >= [lindex $vss $j] ? [lindex $vth $j] : $held}]
        set v1 [expr {[lindex $gate $j] - [lindex $vss $j] - $h1}]
        if {$v0 > 0 && $v1 <= 0} {
            set t0 [lindex $times $k]
            set t1 [lindex $times $j]
            set found [expr {$t0 + $v0 * ($t1 - $t0) / ($v0 - $v1)}]
        }
    }
    return $found
}

set own      [own_stop $table]
set dn_stop  [osc::events::value_at $times [osc::events::column $table v(dn)] $stop]
set dn_least [tcl::mathfunc::min {*}[osc::events::column $table v(dn)]]
record a1_event_at_overdrive_crossing [expr {
    $own ne "" && [near [ps $stop] [ps $own] 0.05] &&
    $dn_stop < -0.005 && [ps $reading] - [ps $stop] > 2.0}] [format \
    "event %.2f ps, own crossing %s ps, device reading %.2f ps, dn %.4f V at the event, least dn %.4f V" \
    [ps $stop] [expr {$own eq "" ? "none" : [format %.2f [ps $own]]}] [ps $reading] $dn_stop $dn_least]

# cut before the tree starts: the tree never conducts
set lines [split [string trim [read_text $waveform]] \n]
set cut   [file join $scratch cut_before_tree.txt]
set kept  {}
foreach line $lines {
    set first [lindex [regexp -all -inline {\S+} $line] 0]
    if {[string is double -strict $first] && $first > $stop + 2e-12} {
        break
    }
    lappend kept $line
}
write_file $cut "[join $kept \n]\n"
expect_error a1_tree_never_on_when_cut {^the tree of DN never conducts after P rises .*\(no event\)$} {
    osc::events::tree_start [osc::events::read $cut] $saved_network $edge supply
}

# ----------------------------------------------------------------------------
# Least of cases and bisection limits
# ----------------------------------------------------------------------------

set first [osc::c2::least {A_N 12.5 B_N 7.25 A 180.0 B 190.0}]
set other [osc::c2::least {A_N 7.25 B_N 12.5 A 180.0 B 190.0}]
record least_of_cases_both_orders [expr {$first eq {B_N 7.25} && $other eq {A_N 7.25}}] \
    "$first / $other"

expect_error least_of_no_cases {^no case margins to choose from$} {
    osc::c2::least {}
}

# A stand-in for the bench: the least margin falls by 0.1 ps per ps of slew
# and crosses the threshold at the given slew.
proc falling {crossing slew} {
    return [expr {$::threshold + 0.1 * ($crossing - $slew)}]
}

set bracket [osc::c2::limit {20 50 100 400 800} {falling 237.3} $threshold]
lassign $bracket low high
record limit_bisection_to_1ps [expr {$low <= 237.3 && $high > 237.3 && $high - $low <= 1.0}] $bracket

expect_error limit_below_at_first_slew {^least c2 5.99 ps at the first slew 20 ps is already below 6.0 ps$} {
    osc::c2::limit {20 50 100} {falling 19.9} $threshold
}

set bracket [osc::c2::limit {20 400 800} {falling 800.1} $threshold]
record limit_table_end_when_margin_holds [expr {$bracket eq {800 800 table}}] $bracket

set bracket [osc::c2::limit {20 400 800} {falling 799.9} $threshold]
record limit_just_inside_last_slew [expr {[lindex $bracket 2] eq "c2" && [lindex $bracket 1] == 800}] $bracket

expect_error limit_unordered_slews {^sweep slews must be numbers in rising order} {
    osc::c2::limit {20 100 50} {falling 60} $threshold
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

record liberty_stand_in_ns [expr {
    [osc::c2::max_transition [file join $cases c2_liberty_standin.lib]] == 300.0}] ""

record liberty_in_ps [expr {
    [osc::c2::max_transition [file join $cases c2_liberty_ps.lib]] == 450.0}] ""

expect_error liberty_value_on_other_pins_only {pin A_N of osc_footless_nand2_1 has no max_transition$} {
    osc::c2::max_transition [file join $cases c2_liberty_other_pin.lib]
}

expect_error liberty_other_thresholds {slew_lower_threshold_pct_fall is 10.0; the bench reads max_transition as the 20-80 % time$} {
    osc::c2::max_transition [file join $cases c2_liberty_thresholds.lib]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

expect_exit command_usage {^c2_slew: usage: } [list $tclsh $script bogus]

expect_exit command_sweep_options {^c2_slew: usage: tclsh char/c2_slew.tcl sweep} \
    [list $tclsh $script sweep --corner tt]

set signoff_environment [list \
    SIGNOFF_NETLIST $extracted SIGNOFF_HEADER [file join $scratch header.spice] \
    SIGNOFF_DIR $scratch SIGNOFF_CORNER absent SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25]

expect_exit command_signoff_without_liberty {^c2_slew: Liberty not found: views/lib/oscchain_absent.lib$} \
    [list $tclsh $script] $signoff_environment

expect_exit command_signoff_outside_signoff {^c2_slew: SIGNOFF_NETLIST is not set} \
    [list $tclsh $script] {SIGNOFF_NETLIST -unset}

expect_exit command_two_matching_devices {^c2_slew: 2 devices match \(X21, X30\)} \
    [list $tclsh $script sweep --netlist [file join $cases c2_devices_two.spice] \
         --corner tt --dir [file join $scratch two]]

expect_exit command_unknown_corner {^c2_slew: unknown corner nokit } \
    [list $tclsh $script sweep --netlist $extracted --corner nokit --dir [file join $scratch nokit]]

# A stand-in ngspice that stops at once must fail the run
set fake_bin [file join $scratch bin]
file mkdir $fake_bin
write_file [file join $fake_bin ngspice] "#!/bin/sh\necho 'stand-in ngspice stops'\nexit 1\n"
file attributes [file join $fake_bin ngspice] -permissions 0755
expect_exit command_ngspice_stops {^c2_slew: ngspice ended before the commands} \
    [list $tclsh $script sweep --netlist $extracted --corner tt --dir [file join $scratch fake] \
         --slews "100 200"] [list PATH "$fake_bin:$env(PATH)"]

# ----------------------------------------------------------------------------
# Second calculation at the limit slew
# ----------------------------------------------------------------------------

# Saved sweep: the least margin of each case at each slew.
proc read_sweep {path} {
    set margins [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^point (\S+) (\S+) (\S+)$} $line -> slew case margin]} {
            dict set margins [expr {double($slew)}] $case $margin
        }
    }
    return $margins
}

proc margin_at {margins slew case} {
    foreach point [dict keys $margins] {
        if {abs($point - $slew) <= 1.0} {
            return [dict get $margins $point $case]
        }
    }
    error "the saved sweep has no point within 1 ps of $slew ps"
}

# A separate reader of node DN: each device's overdrive from its gate, the
# terminal on its supply side and its own vth, held while the device is
# reversed; the pull-down stops when the last of its two NMOS turns off,
# and the tree starts when the later of its two PMOS turns on.
proc separate_margin {table} {
    set times [osc::events::column $table time]
    set p     [osc::events::column $table v(p)]
    set vdd   [osc::events::column $table v(vdd)]
    set edge  ""
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $p $k] > 0.5 * [lindex $vdd $k] && [lindex $p $k-1] <= 0.5 * [lindex $vdd $k]} {
            set edge $k
        }
    }
    if {$edge eq ""} {
        error "P never rises in the saved waveform"
    }
    set from [lindex $times $edge]
    foreach {role gate supply node sign} {
        dn_a_n a_n    vss dn  1
        dn_b_n b_n    vss dn  1
        tn_a_n pc_a_n vdd tn -1
        tn_b_n pc_b_n tn  dn -1
    } {
        set vth_column [osc::events::column $table $role\[vth\]]
        set held [lindex $vth_column 0]
        set overdrive {}
        foreach g [osc::events::column $table v($gate)] s [osc::events::column $table v($supply)] \
                n [osc::events::column $table v($node)] vth $vth_column {
            # reversed: the node side beyond the supply side
            if {$sign * ($n - $s) >= 0} {
                set held [expr {abs($vth)}]
            }
            lappend overdrive [expr {$sign * ($g - $s) - $held}]
        }
        set last_down ""
        # a device already on at the P edge starts there
        set first_up [expr {[lindex $overdrive $edge] > 0 ? $from : ""}]
        for {set k 1} {$k < [llength $times]} {incr k} {
            set v0 [lindex $overdrive $k-1]
            set v1 [lindex $overdrive $k]
            if {[lindex $times $k-1] < $from || ($v0 > 0) == ($v1 > 0)} {
                continue
            }
            set t0 [lindex $times $k-1]
            set t [expr {$t0 + $v0 * ([lindex $times $k] - $t0) / ($v0 - $v1)}]
            if {$v1 > 0} {
                if {$first_up eq ""} {
                    set first_up $t
                }
            } else {
                set last_down $t
            }
        }
        dict set events $role [list $first_up $last_down]
    }
    # a pull-down device that never turns off after P rises was never on
    set stops {}
    foreach role {dn_a_n dn_b_n} {
        if {[lindex [dict get $events $role] 1] ne ""} {
            lappend stops [lindex [dict get $events $role] 1]
        }
    }
    set starts [list [lindex [dict get $events tn_a_n] 0] [lindex [dict get $events tn_b_n] 0]]
    if {[llength $stops] == 0 || "" in $starts} {
        error "the separate reader found stops {$stops} and starts {$starts}"
    }
    return [expr {([tcl::mathfunc::max {*}$starts] - [tcl::mathfunc::max {*}$stops]) * 1e12}]
}

# The footless limit of the Liberty, the saved waveform at that slew read
# apart from the bench, and the bench's own margins at half and double it.
if {[catch {
    set limit [osc::c2::max_transition $liberty]
    set table_end 600.0
    set note [read_text $waveform]
    if {![regexp -line {^# .*case (\S+) .*fall slew (\S+) ps} $note -> case slew]} {
        error "the saved waveform names no case and slew"
    }
    if {abs($slew - $limit) > 1.0} {
        error "the saved waveform is at $slew ps and the Liberty's max_transition is $limit ps"
    }
    set margins [read_sweep $sweep]
    set bench [margin_at $margins $limit $case]
    set change [expr {min(abs([margin_at $margins [expr {$limit / 2.0}] $case] - $bench),
                          abs([margin_at $margins [expr {$limit * 2.0}] $case] - $bench))}]
    set window [expr {$change / 2.0}]
    set margin [separate_margin [osc::events::read $waveform]]
} message]} {
    record second_calculation_at_max_transition 0 $message
} else {
    set agrees [expr {abs($margin - $bench) < $window}]
    set holds [expr {$margin >= $threshold}]
    set tight [expr {abs($limit - $table_end) <= 1.0 || abs($margin - $threshold) < $window}]
    record second_calculation_at_max_transition [expr {$agrees && $holds && $tight}] \
        [format "separate read %.2f ps, bench %.2f ps, window +-%.2f ps, limit %g ps" \
             $margin $bench $window $limit]
}

finish
