#!/usr/bin/env tclsh
# ============================================================================
# separator_sizing.tcl    separator sizes against both precharge constraints
# ============================================================================
#
# run from the project root once build/spice holds the schematic netlists
# and `signoff extract signoff/oscchain.toml` has written build/extracted:
#   tclsh benches/review/separator_sizing.tcl [jobs] [device|forward] [drawn]
# With drawn, the extracted osc_separator_1 replaces the sized separator.
# Decks and logs go to build/review/separator_sizing/.

package require Tcl 8.6

set root      [file normalize [file join [file dirname [info script]] .. ..]]
set work      [file join $root build review separator_sizing]
set netlist   [file join $root build extracted osc_footless_nand2_1.spice]
set schematic [file join $root build spice osc_footless_nand2_1.spice]
set kit       [file join $env(PDK_ROOT) ihp-sg13g2]
set jobs      [expr {$argc > 0 ? [lindex $argv 0] : 4}]
set mode      [expr {$argc > 1 ? [lindex $argv 1] : "forward"}]
if {$mode ni {device forward}} {
    error "event mode must be device or forward, not $mode"
}

# corner: model section, supply, temperature
set corners {
    tt {mos_tt 1.20  25}
    ss {mos_ss 1.08 125}
    ff {mos_ff 1.32 -40}
}
set fanouts       {1 4 8}
set pmos_widths   {0.15 0.22 0.30}
set nmos_widths   {0.30 0.60 0.96 1.92}
set drawn         [expr {$argc > 2 && [lindex $argv 2] eq "drawn"}]
if {$drawn} {
    set pmos_widths drawn
    set nmos_widths drawn
}
set p_edge        20e-12

# ----------------------------------------------------------------------------
# Probed devices of the stage under test
# ----------------------------------------------------------------------------

# The c2 bench's finder: each probe by its nets in the schematic netlist,
# then by those nets and the schematic's W and L in the extracted one.
source [file join $root char c2_slew.tcl]
osc::c2::select osc_footless_nand2_1
set device [osc::c2::find_probes $schematic $netlist]

# top-level node of a net of the stage under test
proc node {net} {
    switch -- [string toupper $net] {
        VSS     {return 0}
        VDD     {return v(vdd)}
        A - A_N - B - B_N {return v([string tolower $net])}
        default {return v(x1.[string tolower $net])}
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc overdrive {probe} {
    set found [dict get $::device $probe]
    return "@n.x1.[string tolower [dict get $found name]].n[dict get $found model]"
}

proc deck {corner fanout wp wn} {
    lassign [dict get $::corners $corner] section vdd temp
    set wire [expr {1.0 + 0.5 * $fanout}]
    set edge $::p_edge
    set text "* separator sizing, $corner FO$fanout, PMOS $wp NMOS $wn\n"
    append text ".lib cornerMOSlv.lib $section\n"
    append text ".param vdd = $vdd\n.temp $temp\n.option noinit\n"
    append text ".include $::netlist\n\n"
    set separator separator
    if {$::drawn} {
        set separator osc_separator_1
        append text ".include [file join $::root build extracted osc_separator_1.spice]\n"
    }

    append text ".subckt separator a a_n p x x_n vdd vss\n"
    append text "XPX  x   p a   vdd sg13_lv_pmos w=${wp}u l=0.13u\n"
    append text "XPXN x_n p a_n vdd sg13_lv_pmos w=${wp}u l=0.13u\n"
    append text "XNX  x   p vss vss sg13_lv_nmos w=${wn}u l=0.13u\n"
    append text "XNXN x_n p vss vss sg13_lv_nmos w=${wn}u l=0.13u\n"
    append text ".ends\n\n"

    append text "XSA ia ia_n p a a_n vdd 0 $separator\n"
    append text "XSB ib ib_n p b b_n vdd 0 $separator\n"
    for {set k 1} {$k <= $fanout} {incr k} {
        append text "X$k a a_n b b_n p y$k y_n$k vdd 0 osc_footless_nand2_1\n"
    }
    foreach rail {a a_n b b_n} {
        append text "CW_$rail $rail 0 ${wire}f\n"
    }
    append text "CY y1 0 5f\nCYN y_n1 0 5f\n\n"

    # value 11 in the first cycle, 00 in the second
    set r $edge
    append text "VDD vdd 0 {vdd}\n"
    append text "VP p 0 PWL(0 {vdd} 1n {vdd} [expr {1e-9 + $r}] 0 3n 0 [expr {3e-9 + $r}] {vdd}"
    append text " 5n {vdd} [expr {5e-9 + $r}] 0 7n 0 [expr {7e-9 + $r}] {vdd})\n"
    foreach {node first last} {ia 0.3n 3.5n ib 0.3n 3.5n ia_n 4.0n 7.5n ib_n 4.0n 7.5n} {
        append text "V$node $node 0 PWL(0 0 $first 0 [expr {[scan $first %fn] * 1e-9 + 50e-12}] {vdd}"
        append text " $last {vdd} [expr {[scan $last %fn] * 1e-9 + 50e-12}] 0)\n"
    }

    append text "\n.control\nset num_threads = 1\nsave"
    foreach probe [dict keys $::device] {
        append text " [overdrive $probe]\[vgs\] [overdrive $probe]\[vth\]"
    }
    append text " v(a) v(b) v(a_n) v(b_n) v(p) v(vdd)"
    append text " v(x1.sn) v(x1.tp) v(x1.tn) v(x1.pc_a) v(x1.pc_b) v(x1.pc_a_n) v(x1.pc_b_n)\n"
    append text "tran 1p 8n 0 2p\n"
    # device: vgs as the model reports it, from whichever terminal is the
    # source at the moment; forward: from the terminal on the supply side
    set mode $::mode
    foreach probe [dict keys $::device] {
        set base   [overdrive $probe]
        set gate   [dict get $::device $probe gate]
        set source [dict get $::device $probe supply]
        if {$mode eq "device"} {
            append text "let ov_$probe = $base\[vgs\] - $base\[vth\]\n"
        } elseif {[dict get $::device $probe model] eq "sg13_lv_pmos"} {
            append text "let ov_$probe = [node $source] - [node $gate] - $base\[vth\]\n"
        } else {
            append text "let ov_$probe = [node $gate] - [node $source] - $base\[vth\]\n"
        }
        append text "meas tran vth_$probe find $base\[vth\] at = 0.5n\n"
    }

    # edges: P falls at 1 and 5 ns, rises at 3 and 7 ns
    foreach {cycle fall rise} {dp 1n 3n dn 5n 7n} {
        if {$cycle eq "dp"} {
            set pulldown {dp_a dp_b}
            set tree     {tp_b tp_a}
        } else {
            set pulldown {dn_a_n dn_b_n}
            set tree     {tn_a_n tn_b_n}
        }
        foreach probe $pulldown {
            append text "meas tran on_$probe when ov_$probe = 0 rise = 1 td = $fall\n"
            append text "meas tran off_$probe when ov_$probe = 0 fall = 1 td = $rise\n"
        }
        foreach probe $tree {
            append text "meas tran off_$probe when ov_$probe = 0 fall = 1 td = $fall\n"
            append text "meas tran on_$probe when ov_$probe = 0 rise = 1 td = $rise\n"
        }
    }
    append text [string map {@ $} {
* series node DP: pull-down starts at the later NMOS, stops at the earlier
let dp_start = max(on_dp_a, on_dp_b)
let dp_stop  = min(off_dp_a, off_dp_b)
* parallel node DN: pull-down starts at the earlier NMOS, stops at the later
let dn_start = min(on_dn_a_n, on_dn_b_n)
let dn_stop  = max(off_dn_a_n, off_dn_b_n)
* trees: stop at the earlier PMOS, start at the later
let tp_stop  = min(off_tp_a, off_tp_b)
let tp_start = max(on_tp_a, on_tp_b)
let tn_stop  = min(off_tn_a_n, off_tn_b_n)
let tn_start = max(on_tn_a_n, on_tn_b_n)
let c1_dp_ps = (dp_start - tp_stop) / 1p
let c2_dp_ps = (tp_start - dp_stop) / 1p
let c1_dn_ps = (dn_start - tn_stop) / 1p
let c2_dn_ps = (tn_start - dn_stop) / 1p
echo c1_dp_ps = @&c1_dp_ps
echo c2_dp_ps = @&c2_dp_ps
echo c1_dn_ps = @&c1_dn_ps
echo c2_dn_ps = @&c2_dn_ps
meas tran a_rise trig v(p) val = HALF fall = 1 targ v(a) val = HALF rise = 1
meas tran a_fall trig v(p) val = HALF rise = 1 targ v(a) val = HALF fall = 1
.endc
.end
}]
    return [string map [list HALF [expr {$vdd / 2.0}]] $text]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

file mkdir $work
set cases {}
foreach corner [dict keys $corners] {
    foreach fanout $fanouts {
        foreach wp $pmos_widths {
            foreach wn $nmos_widths {
                set name ${mode}_${corner}_fo${fanout}_p${wp}_n${wn}
                set folder [file join $work $name]
                file mkdir $folder
                file copy -force [file join $kit libs.tech ngspice .spiceinit] $folder
                set handle [open [file join $folder deck.sp] w]
                puts -nonewline $handle [deck $corner $fanout $wp $wn]
                close $handle
                lappend cases $name
            }
        }
    }
}

# fixed job count, one ngspice thread each
set env(PDK) ihp-sg13g2
set running [dict create]
set results [dict create]
proc collect {name channel} {
    global running results
    if {[gets $channel line] >= 0} {
        if {[regexp {^(c[12]_d[np]_ps|vth_\S+|a_rise|a_fall)\s*=\s*(\S+)} $line -> key value]} {
            dict set results $name $key $value
        }
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set results $name error [string range $message 0 200]
    }
    dict unset running $name
    set ::done 1
}

set queue $cases
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $jobs} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set folder [file join $work $name]
        set channel [open "|sh -c {cd $folder && ngspice -b deck.sp > log.txt 2>&1; cat log.txt}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $name $channel]
        dict set running $name $channel
    }
    vwait ::done
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

puts [format "%-32s %9s %9s %9s %9s %9s %9s" case c1_dp c2_dp c1_dn c2_dn p_to_a a_fall]
foreach name $cases {
    set row [dict get $results $name]
    set line [format %-32s $name]
    foreach key {c1_dp_ps c2_dp_ps c1_dn_ps c2_dn_ps} {
        set value [expr {[dict exists $row $key] ? [dict get $row $key] : "-"}]
        if {[string is double -strict $value]} {
            set value [format %.1f $value]
        }
        append line [format " %9s" $value]
    }
    foreach key {a_rise a_fall} {
        set value [expr {[dict exists $row $key] ? [dict get $row $key] : "-"}]
        if {[string is double -strict $value]} {
            set value [format %.1f [expr {$value * 1e12}]]
        }
        append line [format " %9s" $value]
    }
    foreach key [dict keys $row vth_*] {
        if {abs([dict get $row $key]) < 0.1} {
            append line " (probe $key reads [dict get $row $key])"
        }
    }
    if {[dict exists $row error]} {
        append line " error"
    }
    puts $line
}
