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
set schematic [file join $root build spice osc_footless_nand2_1.spice]
set aoi21_extracted [file join $root build extracted osc_footless_aoi21_1.spice]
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

set pull_down_a_n {dn_a_n sg13_lv_nmos A_N {DN VSS} VSS}
set stand_in      [file join $cases c2_devices_schematic.spice]

proc find_in {schematic netlist {probes ""}} {
    if {$probes eq ""} {
        set probes $::pull_down_a_n
    }
    return [osc::c2::find_devices [file join $::cases $schematic] [file join $::cases $netlist] \
                osc_footless_nand2_1 $probes]
}

expect_error finder_schematic_two_matches {^probe dn_a_n in the schematic netlist \S+c2_devices_schematic_two.spice: 2 devices match \(XMN_DN_A, XMN_DN_A2\), one expected: sg13_lv_nmos with gate A_N, channel DN-VSS$} {
    find_in c2_devices_schematic_two.spice c2_devices_schematic.spice
}

expect_error finder_schematic_no_match {^probe dn_a_n in the schematic netlist \S+c2_devices_schematic_none.spice: no device matches: sg13_lv_nmos with gate A_N, channel DN-VSS$} {
    find_in c2_devices_schematic_none.spice c2_devices_schematic.spice
}

expect_error finder_extracted_two_matches {^probe dn_a_n in the netlist \S+c2_devices_two.spice: 2 devices match \(X21, X30\), one expected: sg13_lv_nmos with gate A_N, channel DN-VSS, W 0.740 um, L 0.130 um$} {
    find_in c2_devices_schematic.spice c2_devices_two.spice
}

expect_error finder_extracted_no_match {^probe dn_a_n in the netlist \S+c2_devices_none.spice: no device matches: sg13_lv_nmos with gate A_N, channel DN-VSS, W 0.740 um, L 0.130 um$} {
    find_in c2_devices_schematic.spice c2_devices_none.spice
}

# A schematic resized to the width of the extracted stand-in finds its device
set resized [file join $scratch resized.spice]
write_file $resized [string map {"XMN_DN_A DN A_N VSS VSS sg13_lv_nmos w=0.74u" "XMN_DN_A DN A_N VSS VSS sg13_lv_nmos w=0.70u"} \
                         [read_text $stand_in]]
if {[catch {osc::c2::find_devices $resized [file join $cases c2_devices_none.spice] \
                osc_footless_nand2_1 $pull_down_a_n} found]} {
    record finder_follows_resize 0 $found
} else {
    set device [dict get $found dn_a_n]
    record finder_follows_resize [expr {
        [dict get $device name] eq "X21" && abs([dict get $device w] - 0.70e-6) < 1e-12
    }] $found
}

expect_error finder_two_roles_one_device {^probes dn_b_n and dn_b_n_again both find X11 in } {
    find_in c2_devices_schematic.spice c2_devices_two.spice {
        dn_b_n        sg13_lv_nmos  B_N  {DN VSS}  VSS
        dn_b_n_again  sg13_lv_nmos  B_N  {DN VSS}  VSS
    }
}

expect_error finder_supply_off_channel {^probe dn_a_n: supply side SN is not a net of its channel \{DN VSS\}$} {
    find_in c2_devices_schematic.spice c2_devices_two.spice {dn_a_n sg13_lv_nmos A_N {DN VSS} SN}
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

record finder_ports [expr {
    [osc::devices::ports $stand_in osc_footless_nand2_1] eq {A A_N B B_N P Y Y_N VDD VSS}
}] [osc::devices::ports $stand_in osc_footless_nand2_1]

# Every probe of a cell found on the nets of its table, each on its own device
proc check_found {cell schematic netlist} {
    osc::c2::select $cell
    set found [osc::c2::find_probes $schematic $netlist]
    set drawn [osc::devices::read $schematic $cell]
    set problems {}
    foreach {role model gate channel supply} [osc::c2::get probes] {
        set device [dict get $found $role]
        set reference [osc::devices::find $drawn $model $gate $channel]
        if {[dict get $device w] != [dict get $reference w] || [dict get $device l] != [dict get $reference l]} {
            lappend problems "$role: size of [dict get $device name] is not that of [dict get $reference name]"
        }
        if {![string equal -nocase [dict get $device supply] $supply]} {
            lappend problems "$role: supply side [dict get $device supply]"
        }
    }
    set names [lmap {role device} $found {dict get $device name}]
    if {[llength [lsort -unique $names]] != [llength [osc::c2::get probes]] / 5} {
        lappend problems "roles share devices: $names"
    }
    return $problems
}

proc record_found {name cell schematic netlist} {
    if {![file isfile $netlist]} {
        record $name 0 "no netlist $netlist"
    } elseif {[catch {check_found $cell $schematic $netlist} problems]} {
        record $name 0 $problems
    } else {
        record $name [expr {[llength $problems] == 0}] [join $problems "; "]
    }
}

record_found finder_nand2_netlists osc_footless_nand2_1 $schematic $extracted

# The AOI21's schematic netlist, written here from its current schematic
set aoi21_schematic [file join $scratch spice osc_footless_aoi21_1.spice]
lassign [run_command [list $tclsh [file join $root tech netlist.tcl] osc_footless_aoi21_1 \
                          [file join $scratch spice]]] status output
if {$status != 0} {
    record finder_aoi21_schematic 0 "tech/netlist.tcl failed: $output"
} else {
    record_found finder_aoi21_schematic osc_footless_aoi21_1 $aoi21_schematic $aoi21_schematic
}
record_found finder_aoi21_extracted osc_footless_aoi21_1 $aoi21_schematic $aoi21_extracted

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
# Inner nodes clamped at the rail
# ----------------------------------------------------------------------------

# n1 on the inner node s and p1 on the inner node t, with and without the
# clamp at their rails
proc clamp_network {clamp} {
    set n1 [dict create name n1 type nmos gate v(a) supply v(s) node v(x) vgs vgs_n vth vth_n]
    set p1 [dict create name p1 type pmos gate v(pc) supply v(t) node v(x) vgs vgs_p vth vth_p]
    if {$clamp} {
        dict set n1 clamp v(vss)
        dict set p1 clamp v(vdd)
    }
    return [dict create node X p v(p) vdd v(vdd) pull_down [list series $n1] tree [list $p1]]
}

proc clamp_events {name clamp} {
    set table [osc::events::read [file join $::cases c2_table_clamp_$name.txt]]
    return [osc::events::c2 $table [clamp_network $clamp] supply]
}

set clamped   [clamp_events past 1]
set unclamped [clamp_events past 0]
record e2_clamp_moves_events_past_rail [expr {
    [near [ps [dict get $clamped stop]]    [expr {200 + 100 * 0.4 / 0.6}] 1e-6] &&
    [near [ps [dict get $unclamped stop]]  [expr {200 + 100 * 0.5 / 0.6}] 1e-6] &&
    [near [ps [dict get $clamped start]]   250.0 1e-6] &&
    [near [ps [dict get $unclamped start]] 225.0 1e-6]}] "clamped $clamped, unclamped $unclamped"

set clamped   [clamp_events inside 1]
set unclamped [clamp_events inside 0]
record e2_clamp_still_inside_rail [expr {
    [dict get $clamped stop] == [dict get $unclamped stop] &&
    [dict get $clamped start] == [dict get $unclamped start] &&
    [near [ps [dict get $clamped stop]]  [expr {200 + 100 * 0.399 / 0.6}] 1e-6] &&
    [near [ps [dict get $clamped start]] [expr {200 + 100 * 0.201 / 0.4}] 1e-6]}] \
    "clamped $clamped, unclamped $unclamped"

# Inner-node devices of both cells carry the clamp, devices on a rail none
proc clamps {cell} {
    osc::c2::select $cell
    set found [dict create]
    foreach {role model gate channel supply} [osc::c2::get probes] {
        set node [lindex $channel [expr {[string equal -nocase [lindex $channel 0] $supply] ? 1 : 0}]]
        dict set found $role [dict create name X$role model $model gate $gate supply $supply node $node]
    }
    set result {}
    foreach role [dict keys $found] {
        set device [osc::c2::event_device [lindex [osc::c2::case_names] 0] $found $role]
        if {[dict exists $device clamp]} {
            lappend result "$role [dict get $device supply] [dict get $device clamp]"
        }
    }
    return $result
}

set nand2 [clamps osc_footless_nand2_1]
set aoi21 [clamps osc_footless_aoi21_1]
set nand2_inner {
    {dp_a v(xa_n.sn) v(vss)} {tn_b_n v(xa_n.tn) v(vdd)} {tp_a v(xa_n.tp) v(vdd)}
}
set aoi21_inner {
    {dn_b1_n v(xa1.sn) v(vss)} {dp_a1 v(xa1.sp) v(vss)}
    {tn_a2_n v(xa1.tn1) v(vdd)} {tn_b1_n v(xa1.tn2) v(vdd)}
    {tp_a2 v(xa1.tp1) v(vdd)} {tp_b1 v(xa1.tp2) v(vdd)}
}
record e2_inner_devices_of_both_cells [expr {
    $nand2 eq [list {*}$nand2_inner] && $aoi21 eq [list {*}$aoi21_inner]}] "nand2 $nand2; aoi21 $aoi21"

# ----------------------------------------------------------------------------
# Series-parallel networks
# ----------------------------------------------------------------------------

# A synthetic table of three NMOS n1 to n3 on vss whose gates fall from
# 1.2 V to 0 over 120 ps from the given times, so that each turns off 80 ps
# later, and one PMOS p1 that turns on at 740 ps.
proc ramp {time from} {
    if {$time <= $from} {
        return 1.2
    }
    return [expr {max(0.0, 1.2 * (1.0 - ($time - $from) / 120.0))}]
}

proc network_table {name falls} {
    set path [file join $::scratch network_$name.txt]
    set lines [list "# synthetic table: gates of n1 n2 n3 falling from $falls ps" \
                   "time v(p) v(vdd) v(vss) v(x) v(pc) v(g1) v(g2) v(g3) vth_n vth_p"]
    for {set time 0} {$time <= 1000} {incr time 10} {
        set p [expr {min(1.2, 1.2 * $time / 100.0)}]
        set row [list [expr {$time * 1e-12}] $p 1.2 0.0 0.05 [ramp $time 700]]
        foreach from $falls {
            lappend row [ramp $time $from]
        }
        lappend lines [join [concat $row 0.4 0.4] " "]
    }
    write_file $path "[join $lines \n]\n"
    return [osc::events::read $path]
}

proc network_device {index} {
    return [dict create name n$index type nmos gate v(g$index) supply v(vss) node v(x) \
                vgs vth_n vth vth_n]
}

proc shape {structure} {
    return [dict create node X p v(p) vdd v(vdd) pull_down $structure \
                tree [list [dict create name p1 type pmos gate v(pc) supply v(vdd) node v(x) \
                                vgs vth_p vth vth_p]]]
}

set n1 [network_device 1]
set n2 [network_device 2]
set n3 [network_device 3]
set series_in_parallel [shape [list parallel [list series $n1 $n2] $n3]]
set parallel_in_series [shape [list series [list parallel $n1 $n2] $n3]]

# name  structure  falls of n1 n2 n3  stop in ps  deciding device
foreach {name network falls stop by} [list \
    branch_last           $series_in_parallel  {320 420 220}  400  n1 \
    branch_last_swapped   $series_in_parallel  {420 320 220}  400  n2 \
    single_last           $series_in_parallel  {220 270 370}  450  n3 \
    series_device_first   $parallel_in_series  {320 420 220}  300  n3 \
    parallel_group_first  $parallel_in_series  {220 270 370}  350  n2 \
    parallel_swapped      $parallel_in_series  {270 220 370}  350  n1] {
    set events [osc::events::c2 [network_table $name $falls] $network]
    record structure_$name [expr {
        [near [ps [dict get $events stop]] $stop 1e-6] &&
        [dict get $events stop_by] eq $by &&
        [near [ps [dict get $events start]] 740.0 1e-6] &&
        [dict get $events start_by] eq "p1"}] $events
}

# The flat form gives the numbers of the structure it stands for
set table [network_table flat {320 420 220}]
set flat  [osc::events::c2 $table [dict create node X kind series pull_down [list $n1 $n2] \
               tree [dict get $series_in_parallel tree] p v(p) vdd v(vdd)]]
set tree  [osc::events::c2 $table [shape [list series $n1 $n2]]]
record structure_flat_series_same [expr {$flat eq $tree && [near [ps [dict get $flat stop]] 400.0 1e-6]}] \
    "flat $flat, structure $tree"

expect_error structure_unknown_kind {^network kind 'both' is neither parallel nor series$} {
    osc::events::c2 $table [shape [list both [list series $n1 $n2] $n3]]
}

expect_error structure_device_twice {^device n1 appears twice in one network$} {
    osc::events::c2 $table [shape [list parallel [list series $n1 $n2] $n1]]
}

expect_error structure_garbled_item {^garbled network item: } {
    osc::events::c2 $table [shape [list parallel [list series $n1 $n2] {n3 nmos}]]
}

expect_error structure_empty_group {^a series group holds no device$} {
    osc::events::c2 $table [shape [list parallel series $n3]]
}

# ----------------------------------------------------------------------------
# Cases of each cell
# ----------------------------------------------------------------------------

# Rail levels of a value, with rails listed as low forced to 0.
proc levels {value low} {
    set result [dict create]
    foreach rail [osc::c2::rails] {
        dict set result $rail [expr {$rail in $low ? 0 : [osc::c2::level $value $rail]}]
    }
    return $result
}

proc conducts {structure levels} {
    set results [lmap item [lrange $structure 1 end] {
        if {[lindex $item 0] in {parallel series}} {
            conducts $item $levels
        } else {
            dict get $levels [string toupper [dict get [osc::c2::probe_of $item] gate]]
        }
    }]
    if {[lindex $structure 0] eq "parallel"} {
        return [expr {1 in $results}]
    }
    return [expr {0 ni $results}]
}

# Outputs of each cell from its function: DN discharges when Y rises, DP
# when Y_N rises.
proc discharges {cell node value} {
    if {$cell eq "osc_footless_nand2_1"} {
        lassign $value a b
        set y_n [expr {$a && $b}]
    } else {
        lassign $value a1 a2 b1
        set y_n [expr {($a1 && $a2) || $b1}]
    }
    return [expr {$node eq "DP" ? $y_n : !$y_n}]
}

# In each case the node discharges; where no rail falls first, the swept
# rail's fall ends the last conducting path while the rails that fall
# after it are still high and the other rails have fallen.
foreach cell {osc_footless_nand2_1 osc_footless_aoi21_1} {
    osc::c2::select $cell
    set problems {}
    foreach {case value node first late} [osc::c2::get cases] {
        lassign [osc::c2::network_entry $node] pull_down
        if {![conducts $pull_down [levels $value {}]] || ![discharges $cell $node $value]} {
            lappend problems "$case: $node does not discharge at {$value}"
            continue
        }
        if {[llength $first] > 0} {
            continue
        }
        set others [lmap rail [osc::c2::rails] {
            if {$rail eq $case || $rail in $late} continue
            set rail
        }]
        if {![conducts $pull_down [levels $value $others]]} {
            lappend problems "$case: no path through $case alone"
        }
        if {[conducts $pull_down [levels $value [concat $others $case]]]} {
            lappend problems "$case: a path conducts without $case"
        }
    }
    record cases_[string map {osc_footless_ "" _1 ""} $cell] [expr {[llength $problems] == 0}] \
        [join $problems "; "]
}

osc::c2::select osc_footless_aoi21_1
set names  [osc::c2::case_names]
set values [lmap {case value node first late} [osc::c2::get cases] {set value}]
record cases_aoi21_every_rail_and_value [expr {
    [lsort $names] eq [lsort [osc::c2::rails]] && {1 0 0} in $values && {0 0 1} in $values}] \
    "cases $names, values $values"

osc::c2::select osc_footless_nand2_1
record cases_nand2_kept [expr {
    [list {*}[osc::c2::get cases]] eq {A_N {0 1} DN {} {} B_N {1 0} DN {} {} A {1 1} DP B {} B {1 1} DP A {}}}] \
    [osc::c2::get cases]

dict set osc::c2::cells osc_footless_test [dict replace [dict get $osc::c2::cells osc_footless_nand2_1] \
    cases {A {0 1} DP {} {}}]
expect_error cases_low_swept_rail {^case A: rail A is low in value \{0 1\}$} {
    osc::c2::select osc_footless_test
}
dict set osc::c2::cells osc_footless_test [dict replace [dict get $osc::c2::cells osc_footless_nand2_1] \
    cases {A_N {0 1} DN {} B_N}]
expect_error cases_low_late_rail {^case A_N: rail B_N is low in value \{0 1\}$} {
    osc::c2::select osc_footless_test
}
dict unset osc::c2::cells osc_footless_test

expect_error cases_unknown_cell {^unknown cell osc_nokit_1 } {
    osc::c2::select osc_nokit_1
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

osc::c2::select osc_footless_aoi21_1
set late  [osc::c2::rail_source A1 A2]
set same  [osc::c2::rail_source A1 B1_N]
set swept [osc::c2::rail_source A1 A1]
record deck_rail_after_swept_rail [expr {
    $late  eq "VA2_OF_A1  a2_of_a1  vss  PWL(0 0 300p 0 383.333p {vdd} {1150p + slew_a1 / 0.6} {vdd} {1233.33p + slew_a1 / 0.6} 0)" &&
    $same  eq "VB1_N_OF_A1  b1_n_of_a1  vss  PWL(0 0 300p 0 383.333p {vdd} 1150p {vdd} 1233.33p 0)" &&
    $swept eq "VA1_OF_A1  a1_of_a1  vss  PWL(0 0 300p 0 383.333p {vdd} 1150p {vdd} {1150p + slew_a1 / 0.6} 0)"}] \
    "$late; $same; $swept"

set ports {VSS VDD Y_N Y P B1_N B1 A2_N A2 A1_N A1}
record deck_pins_in_netlist_order [expr {
    [osc::c2::pins B1 $ports] eq {vss vdd y_n_of_b1 y_of_b1 p b1_n_of_b1 b1_of_b1 a2_n_of_b1 a2_of_b1 a1_n_of_b1 a1_of_b1}}] \
    [osc::c2::pins B1 $ports]

expect_error deck_ports_of_other_cell {^the bench drives the ports A1 A1_N A2 A2_N B1 B1_N P Y Y_N VDD VSS of osc_footless_aoi21_1, and the netlist gives it A A_N B B_N P Y Y_N VDD VSS$} {
    osc::c2::pins A1 {A A_N B B_N P Y Y_N VDD VSS}
}

osc::c2::select osc_footless_nand2_1
set first [osc::c2::rail_source A B]
record deck_nand2_rail_falling_first [expr {
    $first eq "VB_OF_A  b_of_a  vss  PWL(0 0 300p 0 383.333p {vdd} 1050p {vdd} 1133.33p 0)"}] $first

# ----------------------------------------------------------------------------
# Event reader on the saved waveform
# ----------------------------------------------------------------------------

# Role names stand for the devices in the saved table, so the case does not
# depend on Magic's device numbering.
proc saved_device {role type gate supply node {clamp ""}} {
    set device [dict create name $role type $type gate v($gate) supply v($supply) \
                    node v($node) vgs "$role\[vgs\]" vth "$role\[vth\]"]
    if {$clamp ne ""} {
        dict set device clamp v($clamp)
    }
    return $device
}

# node DP of the AOI21 in case B1
set saved_network [dict create node DP p v(p) vdd v(vdd) \
    pull_down [list parallel \
                   [list series [saved_device dp_a1 nmos a1 sp  dp  vss] \
                                [saved_device dp_a2 nmos a2 vss sp]] \
                   [saved_device dp_b1 nmos b1 vss dp]] \
    tree      [list [saved_device tp_a1 pmos pc_a1 vdd tp1] \
                    [saved_device tp_a2 pmos pc_a2 tp1 tp2 vdd] \
                    [saved_device tp_b1 pmos pc_b1 tp2 dp  vdd]]]

set table   [osc::events::read $waveform]
set times   [osc::events::column $table time]
set edge    [osc::events::rise $table v(p) v(vdd)]
set stop    [osc::events::pull_down_stop $table $saved_network $edge supply]
set reading [osc::events::pull_down_stop $table $saved_network $edge device]

# The test's own crossing: v(b1) through v(vss) plus the vth of the last
# row before the crossing in which dp stood at or above vss.
proc own_stop {table} {
    set times [osc::events::column $table time]
    set gate  [osc::events::column $table v(b1)]
    set vss   [osc::events::column $table v(vss)]
    set node  [osc::events::column $table v(dp)]
    set vth   [osc::events::column $table dp_b1\[vth\]]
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
set dp_stop  [osc::events::value_at $times [osc::events::column $table v(dp)] $stop]
set dp_least [tcl::mathfunc::min {*}[osc::events::column $table v(dp)]]
record a1_event_at_overdrive_crossing [expr {
    $own ne "" && [near [ps $stop] [ps $own] 0.05] &&
    $dp_stop < -0.005 && [ps $reading] - [ps $stop] > 2.0}] [format \
    "event %.2f ps, own crossing %s ps, device reading %.2f ps, dp %.4f V at the event, least dp %.4f V" \
    [ps $stop] [expr {$own eq "" ? "none" : [format %.2f [ps $own]]}] [ps $reading] $dp_stop $dp_least]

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
expect_error a1_tree_never_on_when_cut {^the tree of DP never conducts after P rises .*\(no event\)$} {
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

proc rail_limit {name {cell osc_footless_nand2_1} {pin A_N}} {
    return [osc::c2::max_transition [file join $::cases $name] $cell $pin]
}

record liberty_stand_in_ns [expr {[rail_limit c2_liberty_standin.lib] == 300.0}] ""

record liberty_in_ps [expr {[rail_limit c2_liberty_ps.lib] == 450.0}] ""

expect_error liberty_value_on_other_pins_only {pin A_N of osc_footless_nand2_1 has no max_transition$} {
    rail_limit c2_liberty_other_pin.lib
}

expect_error liberty_other_thresholds {slew_lower_threshold_pct_fall is 10.0; the bench reads max_transition as the 20-80 % time$} {
    rail_limit c2_liberty_thresholds.lib
}

expect_error liberty_other_cell {c2_liberty_standin.lib: no cell osc_footless_aoi21_1$} {
    rail_limit c2_liberty_standin.lib osc_footless_aoi21_1 A1
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set sweep_command [list $tclsh $script sweep --cell osc_footless_nand2_1 --schematic $stand_in]

expect_exit command_unknown_option {^c2_slew: unknown option bogus; usage: } [list $tclsh $script bogus value]

expect_exit command_signoff_without_cell {^c2_slew: --cell is missing; usage: } [list $tclsh $script]

expect_exit command_sweep_without_cell {^c2_slew: --cell is missing; usage: tclsh char/c2_slew.tcl sweep} \
    [list $tclsh $script sweep --netlist $extracted --schematic $schematic --corner tt --dir $scratch]

expect_exit command_sweep_without_schematic {^c2_slew: --schematic is missing; usage: } \
    [list $tclsh $script sweep --cell osc_footless_nand2_1 --netlist $extracted --corner tt --dir $scratch]

expect_exit command_sweep_unknown_cell {^c2_slew: unknown cell osc_nokit_1 } \
    [list $tclsh $script sweep --cell osc_nokit_1 --netlist $extracted --schematic $schematic \
         --corner tt --dir $scratch]

set signoff_environment [list \
    SIGNOFF_NETLIST $extracted SIGNOFF_HEADER [file join $scratch header.spice] \
    SIGNOFF_DIR $scratch SIGNOFF_CORNER absent SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25]

expect_exit command_signoff_without_liberty {^c2_slew: Liberty not found: views/lib/oscchain_absent.lib$} \
    [list $tclsh $script --cell osc_footless_nand2_1] $signoff_environment

# Sign-off starts in the project root, so the schematic netlist is read from
# build/spice of the working folder.
cd $scratch
expect_exit command_signoff_without_schematic {^c2_slew: netlist not found: build/spice/osc_footless_nand2_1.spice$} \
    [list $tclsh $script --cell osc_footless_nand2_1] $signoff_environment
cd $root

expect_exit command_signoff_outside_signoff {^c2_slew: SIGNOFF_NETLIST is not set} \
    [list $tclsh $script --cell osc_footless_nand2_1] {SIGNOFF_NETLIST -unset}

expect_exit command_two_matching_devices {^c2_slew: probe dn_a_n in the netlist \S+: 2 devices match \(X21, X30\)} \
    [concat $sweep_command --netlist [file join $cases c2_devices_two.spice] \
         --corner tt --dir [file join $scratch two]]

expect_exit command_unknown_corner {^c2_slew: unknown corner nokit } \
    [concat $sweep_command --netlist $extracted --corner nokit --dir [file join $scratch nokit]]

# A stand-in ngspice that stops at once must fail the run
set fake_bin [file join $scratch bin]
file mkdir $fake_bin
write_file [file join $fake_bin ngspice] "#!/bin/sh\necho 'stand-in ngspice stops'\nexit 1\n"
file attributes [file join $fake_bin ngspice] -permissions 0755
expect_exit command_ngspice_stops {^c2_slew: ngspice ended before the commands} \
    [concat $sweep_command --netlist $extracted --dir [file join $scratch fake] --corner tt \
         --slews {{100 200}}] [list PATH "$fake_bin:$env(PATH)"]

# ----------------------------------------------------------------------------
# Second calculation at the limit slew
# ----------------------------------------------------------------------------

set limit_cell osc_footless_aoi21_1
set limit_pin  B1
set table_end  600.0

# saved sweep margins and tree devices
proc read_sweep {path} {
    if {![file isfile $path]} {
        error "saved sweep not found: $path"
    }
    set margins [dict create]
    set starts  [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^point (\S+) (\S+) (\S+)$} $line -> slew case margin]} {
            if {![string is double -strict $slew] || ![string is double -strict $margin]} {
                error "garbled line in the saved sweep: '$line'"
            }
            dict set margins [expr {double($slew)}] $case $margin
        } elseif {[regexp {^events (\S+) (\S+) stop \S+ start (\S+)$} $line -> slew case start]} {
            dict set starts [expr {double($slew)}] $case $start
        }
    }
    if {[dict size $margins] == 0} {
        error "the saved sweep $path holds no points"
    }
    return [dict create margins $margins starts $starts]
}

# nearest sweep point within 0.5 ps
proc point_at {points slew} {
    set best ""
    foreach point [dict keys $points] {
        set distance [expr {abs($point - $slew)}]
        if {$distance <= 0.5 && ($best eq "" || $distance < abs($best - $slew))} {
            set best $point
        }
    }
    if {$best eq ""} {
        error "the saved sweep has no point within 0.5 ps of $slew ps"
    }
    return [dict get $points $best]
}

# 20-80 % fall time of a rail
proc fall_slew {table column} {
    set times [osc::events::column $table time]
    set rail  [osc::events::column $table $column]
    set vdd   [osc::events::column $table v(vdd)]
    set found [dict create]
    foreach fraction {0.8 0.2} {
        dict set found $fraction ""
        for {set k 1} {$k < [llength $times]} {incr k} {
            set v0 [expr {[lindex $rail $k-1] - $fraction * [lindex $vdd $k-1]}]
            set v1 [expr {[lindex $rail $k] - $fraction * [lindex $vdd $k]}]
            if {$v0 > 0 && $v1 <= 0} {
                set t0 [lindex $times $k-1]
                dict set found $fraction [expr {$t0 + $v0 * ([lindex $times $k] - $t0) / ($v0 - $v1)}]
            }
        }
        if {[dict get $found $fraction] eq ""} {
            error "$column never falls through [expr {round($fraction * 100)}] % of VDD in the saved waveform"
        }
    }
    return [expr {([dict get $found 0.2] - [dict get $found 0.8]) * 1e12}]
}

# A separate reader of node DP in case B1: each device's overdrive from its
# gate, the terminal on its supply side and its own vth, held while the
# device is reversed, with the inner nodes sp held at or above VSS and tp1
# and tp2 at or below VDD. The pull-down stops when dp_b1 last turns off,
# with the series branch of dp_a1 and dp_a2 off throughout, and the tree
# starts when the last of its three PMOS turns on.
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

    # role  gate  supply  node  sign  rail of the inner node
    foreach {role gate supply node sign rail} {
        dp_a1  a1     sp   dp    1  vss
        dp_a2  a2     vss  sp    1  {}
        dp_b1  b1     vss  dp    1  {}
        tp_a1  pc_a1  vdd  tp1  -1  {}
        tp_a2  pc_a2  tp1  tp2  -1  vdd
        tp_b1  pc_b1  tp2  dp   -1  vdd
    } {
        set vth_column [osc::events::column $table $role\[vth\]]
        set rail_column [osc::events::column $table v([expr {$rail eq "" ? $supply : $rail}])]
        set held [expr {abs([lindex $vth_column 0])}]
        set overdrive {}
        foreach g [osc::events::column $table v($gate)] s [osc::events::column $table v($supply)] \
                n [osc::events::column $table v($node)] vth $vth_column limit $rail_column {
            # forward: vth read afresh
            if {$sign * ($n - $s) >= 0} {
                set held [expr {abs($vth)}]
            }
            if {$rail ne "" && $sign * ($s - $limit) < 0} {
                set s $limit
            }
            lappend overdrive [expr {$sign * ($g - $s) - $held}]
        }
        dict set overdrives $role $overdrive

        # crossings after the P edge
        set ups   [expr {[lindex $overdrive $edge] > 0 ? [list $from] : {}}]
        set downs {}
        for {set k 1} {$k < [llength $times]} {incr k} {
            set v0 [lindex $overdrive $k-1]
            set v1 [lindex $overdrive $k]
            if {[lindex $times $k-1] < $from || ($v0 > 0) == ($v1 > 0)} {
                continue
            }
            set t0 [lindex $times $k-1]
            set t [expr {$t0 + $v0 * ([lindex $times $k] - $t0) / ($v0 - $v1)}]
            if {$v1 > 0} {
                lappend ups $t
            } else {
                lappend downs $t
            }
        }
        dict set events $role [list $ups $downs]
    }

    foreach a [lrange [dict get $overdrives dp_a1] $edge end] b [lrange [dict get $overdrives dp_a2] $edge end] {
        if {$a > 0 && $b > 0} {
            error "the series branch of dp_a1 and dp_a2 conducts after P rises in the saved waveform"
        }
    }
    set stop [lindex [dict get $events dp_b1] 1 end]
    if {$stop eq ""} {
        error "dp_b1 never turns off after P rises in the saved waveform"
    }
    set start    ""
    set start_by ""
    foreach role {tp_a1 tp_a2 tp_b1} {
        lassign [dict get $events $role] ups downs
        if {[llength $ups] == 0} {
            error "$role never turns on after P rises in the saved waveform"
        }
        if {$start eq "" || [lindex $ups 0] > $start} {
            set start    [lindex $ups 0]
            set start_by $role
        }
    }
    # tree devices turning off again
    foreach role {tp_a1 tp_a2 tp_b1} {
        foreach down [lindex [dict get $events $role] 1] {
            if {$down > [lindex [dict get $events $role] 0 0] && $down < $start} {
                error [format "%s turns off again at %.2f ps, before the tree starts" $role [ps $down]]
            }
        }
    }
    return [dict create margin [expr {($start - $stop) * 1e12}] stop $stop start $start start_by $start_by]
}

# second calculation of one waveform
proc second_calculation {waveform sweep liberty} {
    if {![file isfile $waveform]} {
        error "saved waveform not found: $waveform"
    }
    set limit [osc::c2::max_transition $liberty $::limit_cell $::limit_pin]
    if {![regexp -line {^# (\S+), case (\S+) .*fall slew (\S+) ps} [read_text $waveform] -> cell case slew]} {
        error "the saved waveform names no cell, case and slew"
    }
    if {$cell ne $::limit_cell || $case ne $::limit_pin} {
        error "the saved waveform is of case $case of $cell, and the limit is that of pin $::limit_pin of $::limit_cell"
    }
    if {abs($slew - $limit) > 0.5} {
        error "the saved waveform is at $slew ps and the Liberty's max_transition is $limit ps"
    }
    set table    [osc::events::read $waveform]
    set measured [fall_slew $table v([string tolower $case])]
    if {abs($measured - $limit) > 0.5} {
        error [format "rail %s falls in %.1f ps in the saved waveform and the Liberty's max_transition is %g ps" \
                   $case $measured $limit]
    }

    set saved [read_sweep $sweep]
    set here  [point_at [dict get $saved margins] $limit]
    set least [lindex [lsort -real -stride 2 -index 1 $here] 0]
    if {$least ne $case} {
        error "case $least, not $case, holds the least margin of the saved sweep at $limit ps"
    }
    set bench  [dict get $here $case]
    set change [expr {min(abs([dict get [point_at [dict get $saved margins] [expr {$limit / 2.0}]] $case] - $bench),
                          abs([dict get [point_at [dict get $saved margins] [expr {$limit * 2.0}]] $case] - $bench))}]
    set separate [separate_margin $table]
    return [dict create limit $limit bench $bench window [expr {$change / 2.0}] \
                bench_start_by [dict get [point_at [dict get $saved starts] $limit] $case] \
                margin [dict get $separate margin] start_by [dict get $separate start_by]]
}

# problems of one result
proc judge {result} {
    set margin [dict get $result margin]
    set bench  [dict get $result bench]
    set window [dict get $result window]
    set problems {}
    if {abs($margin - $bench) >= $window} {
        lappend problems [format "the separate read and the bench differ by %.2f ps, outside the window" \
                              [expr {abs($margin - $bench)}]]
    }
    if {$margin < $::threshold} {
        lappend problems "the separate read is below $::threshold ps"
    }
    if {abs([dict get $result limit] - $::table_end) > 1.0 && abs($margin - $::threshold) >= $window} {
        lappend problems "the limit is not tight"
    }
    if {[dict get $result start_by] ne [dict get $result bench_start_by]} {
        lappend problems "the tree starts at [dict get $result start_by], in the bench at [dict get $result bench_start_by]"
    }
    return $problems
}

proc describe {result} {
    return [format "separate read %.2f ps, bench %.2f ps, window +-%.2f ps, limit %g ps, tree started by %s" \
                [dict get $result margin] [dict get $result bench] [dict get $result window] \
                [dict get $result limit] [dict get $result start_by]]
}

if {[catch {second_calculation $waveform $sweep $liberty} result]} {
    record second_calculation_at_max_transition 0 $result
} else {
    set problems [judge $result]
    record second_calculation_at_max_transition [expr {[llength $problems] == 0}] \
        "[describe $result]; [join $problems {; }]"
    puts "  [describe $result]"
}

# judge just inside and past each limit
set base [dict create limit 551.0 bench 6.0 window 2.0 margin 6.0 start_by tp_b1 bench_start_by tp_b1]
# name  changes  problem expected
foreach {name changes expected} {
    agrees_above         {margin 7.0 bench 5.01}               {}
    differs_above        {margin 7.0 bench 4.99}               differ
    agrees_below         {bench 7.99}                          {}
    differs_below        {bench 8.01}                          differ
    holds_at_threshold   {}                                    {}
    below_threshold      {margin 5.99 bench 5.99}              below
    tight_inside         {margin 7.99 bench 7.99}              {}
    tight_past           {margin 8.01 bench 8.01}              tight
    table_end_not_tight  {margin 20.0 bench 20.0 limit 600.0}  {}
    other_tree_device    {start_by tp_a1}                      {tree starts}
} {
    set problems [judge [dict merge $base $changes]]
    if {$expected eq ""} {
        record judge_$name [expr {[llength $problems] == 0}] [join $problems "; "]
    } else {
        record judge_$name [expr {[llength $problems] == 1 && [string match "*$expected*" [lindex $problems 0]]}] \
            "problems: [join $problems {; }]"
    }
}

# table copy with one column rewritten
proc rewrite {source target column command} {
    set table  [osc::events::read $source]
    set values [{*}$command $table [osc::events::column $table $column]]
    set index  [lsearch -exact [dict get $table names] $column]
    set row    0
    set lines  {}
    foreach line [split [string trimright [read_text $source] \n] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string is double -strict [lindex $fields 0]]} {
            lset fields $index [format %.7e [lindex $values $row]]
            set line [join $fields "  "]
            incr row
        }
        lappend lines $line
    }
    write_file $target "[join $lines \n]\n"
    return $target
}

# column delayed by a time in ps
proc shifted {shift table values} {
    set times [osc::events::column $table time]
    return [lmap time $times {
        set earlier [expr {$time - $shift * 1e-12}]
        if {$earlier <= [lindex $times 0]} {
            lindex $values 0
        } elseif {$earlier >= [lindex $times end]} {
            lindex $values end
        } else {
            osc::events::value_at $times $values $earlier
        }
    }]
}

proc constant {level table values} {
    return [lmap value $values {set level}]
}

# rail falling from 1150 ps
proc ramp_rail {slew table values} {
    set end [expr {1150.0 + $slew / 0.6}]
    return [lmap time [osc::events::column $table time] value $values {
        set t [expr {$time * 1e12}]
        expr {$t <= 1150.0 ? $value : ($t >= $end ? 0.0 : 1.2 * ($end - $t) / ($end - 1150.0))}
    }]
}

proc edited {name map} {
    set target [file join $::scratch $name]
    write_file $target [string map $map [read_text $::waveform]]
    return $target
}

# other slews, cases and inputs
set moved [file join $scratch liberty_moved.lib]
if {[file isfile $liberty]} {
    write_file $moved [regsub -all {max_transition : [0-9.]+;} [read_text $liberty] {max_transition : 0.6000;}]
}
expect_error second_liberty_moved {^the saved waveform is at 551 ps and the Liberty's max_transition is 600.0 ps$} {
    second_calculation $waveform $sweep $moved
}

expect_error second_header_other_slew {^the saved waveform is at 600 ps and the Liberty's max_transition is 551.0 ps$} {
    second_calculation [edited header_600.txt {"fall slew 551 ps" "fall slew 600 ps"}] $sweep $liberty
}

expect_error second_rail_other_slew {^rail B1 falls in 600.0 ps in the saved waveform and the Liberty's max_transition is 551 ps$} {
    second_calculation [rewrite $waveform [file join $scratch rail_600.txt] v(b1) {ramp_rail 600.0}] $sweep $liberty
}

expect_error second_header_just_past {^the saved waveform is at 551.6 ps and the Liberty's max_transition is 551.0 ps$} {
    second_calculation [edited header_551.6.txt {"fall slew 551 ps" "fall slew 551.6 ps"}] $sweep $liberty
}

expect_error second_rail_just_past {^rail B1 falls in 551.6 ps in the saved waveform and the Liberty's max_transition is 551 ps$} {
    second_calculation [rewrite $waveform [file join $scratch rail_551.6.txt] v(b1) {ramp_rail 551.6}] $sweep $liberty
}

set inside [rewrite $waveform [file join $scratch rail_551.4.txt] v(b1) {ramp_rail 551.4}]
record second_rail_just_inside [expr {![catch {second_calculation $inside $sweep $liberty} result]}] $result

expect_error second_other_case {^the saved waveform is of case A1 of osc_footless_aoi21_1, and the limit is that of pin B1 of osc_footless_aoi21_1$} {
    second_calculation [edited case_a1.txt {"case B1 " "case A1 "}] $sweep $liberty
}

expect_error second_missing_waveform {^saved waveform not found: } {
    second_calculation [file join $scratch absent.txt] $sweep $liberty
}

set garbled [edited garbled.txt {}]
set lines [split [read_text $garbled] \n]
set index [lsearch -regexp $lines {^1\.716}]
lset lines $index [regsub {(\S+)$} [lindex $lines $index] {4.0O00000e-01}]
write_file $garbled [join $lines \n]
expect_error second_garbled_waveform {^line \d+ of .*garbled.txt: not a number: '4.0O00000e-01'$} {
    second_calculation $garbled $sweep $liberty
}

set other_least [file join $scratch sweep_a1_least.txt]
write_file $other_least [string map {"point 551 A1 434.25" "point 551 A1 5.00"} [read_text $sweep]]
expect_error second_other_case_least {^case A1, not B1, holds the least margin of the saved sweep at 551.0 ps$} {
    second_calculation $waveform $other_least $liberty
}

set garbled_sweep [file join $scratch sweep_garbled.txt]
write_file $garbled_sweep [string map {"point 551 B1 6.03" "point 551 B1 6.O3"} [read_text $sweep]]
expect_error second_sweep_garbled {^garbled line in the saved sweep: 'point 551 B1 6.O3'$} {
    second_calculation $waveform $garbled_sweep $liberty
}

expect_error second_sweep_missing {^saved sweep not found: } {
    second_calculation $waveform [file join $scratch absent_sweep.txt] $liberty
}

# tree gate 20 ps later and earlier
foreach {name shift} {tree_later 20.0 tree_earlier -20.0} {
    set moved_tree [rewrite $waveform [file join $scratch $name.txt] v(pc_b1) [list shifted $shift]]
    if {[catch {second_calculation $moved_tree $sweep $liberty} result]} {
        record second_$name 0 $result
    } else {
        set problems [judge $result]
        record second_$name [expr {[lsearch -glob $problems "*differ*"] >= 0}] \
            "[describe $result]; problems: [join $problems {; }]"
    }
}

# last tree device in both orders
set late_a1 [osc::events::read [rewrite $waveform [file join $scratch tp_a1_late.txt] v(pc_a1) {shifted 700.0}]]
if {[catch {list [separate_margin [osc::events::read $waveform]] [separate_margin $late_a1]} both]} {
    record separate_last_tree_device 0 $both
} else {
    lassign $both saved late
    record separate_last_tree_device [expr {
        [dict get $saved start_by] eq "tp_b1" && [dict get $late start_by] eq "tp_a1" &&
        [dict get $late start] > [dict get $saved start] + 20e-12 &&
        [dict get $late stop] == [dict get $saved stop]}] "saved $saved; tp_a1 late $late"
}

expect_error separate_series_branch_on {^the series branch of dp_a1 and dp_a2 conducts after P rises} {
    set on [rewrite $waveform [file join $scratch a1_high.txt] v(a1) {constant 1.2}]
    separate_margin [osc::events::read [rewrite $on [file join $scratch a1_a2_high.txt] v(a2) {constant 1.2}]]
}

expect_error separate_pull_down_never_off {^dp_b1 never turns off after P rises} {
    separate_margin [osc::events::read [rewrite $waveform [file join $scratch b1_high.txt] v(b1) {constant 1.2}]]
}

finish
