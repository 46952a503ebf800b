#!/usr/bin/env tclsh
# ============================================================================
# core_wires_full.tcl    every chain and AOI21 net as SPEF and dump
# ============================================================================
#
# tclsh tests/cases/core_wires_full.tcl FOLDER

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root die wires_judge.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/core_wires_full.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]
file mkdir $folder

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

# Every net has 2 fF to ground. A rail of a dual-rail pair couples 1 fF to
# its partner, so those groups total 1.5 times the LEF figure.
set ground       0.002
set coupling     0.001
set length       20.000
set short_length 14.800
set lost_pair    footless_fo8_y05
set lost_side    footless_fo8_side17
set lost_aoi21   aoi21_sep_b1_x

set header "Written by tests/cases/core_wires_full.tcl"
set nets   [osc::wires::chain_nets]

# ----------------------------------------------------------------------------
# SPEF
# ----------------------------------------------------------------------------

proc partner {net} {
    return [expr {[string match *_n $net] ? [string range $net 0 end-2] : "${net}_n"}]
}

# Driver and receiver pins of a net as *CONN lines
proc connections {kind net} {
    set rail [expr {[string match *_n $net] ? "_N" : ""}]
    set true_net [expr {$rail eq "" ? $net : [string range $net 0 end-2]}]

    # AOI21 test
    if {[regexp {^aoi21_sep_([a-z0-9]+)_x$} $true_net -> input]} {
        return [list "*I aoi21_sep_$input:X$rail O" "*I aoi21_gate:[string toupper $input]$rail I"]
    }
    if {$true_net eq "aoi21_y"} {
        return [list "*I aoi21_gate:Y$rail O" "*P $net O"]
    }

    switch -- $kind {
        stage {
            regexp {^(.*)_y([0-9]+)$} $true_net -> chain stage
            set next [format %02d [expr {[scan $stage %d] + 1}]]
            return [list "*I ${chain}_stage$stage:Y$rail O" "*I ${chain}_stage$next:A$rail I"]
        }
        data {
            regexp {^(.*)_y00$} $true_net -> chain
            return [list "*I ${chain}_sep_data:X$rail O" "*I ${chain}_stage01:A$rail I"]
        }
        output {
            regexp {^(.*)_y$} $true_net -> chain
            return [list "*I ${chain}_stage20:Y$rail O" "*P $net O"]
        }
        side {
            regexp {^(.*)_side([0-9]+)$} $true_net -> chain group
            return [list "*I ${chain}_sep_side$group:X$rail O"]
        }
        p_leaf {
            return [list "*I [string map {_p_ _pleaf_} $net]:X O"]
        }
        clk_leaf {
            return [list "*I [string map {_clk_ _clkleaf_} $net]:X O"]
        }
    }
    error "no connections for kind $kind"
}

# SPEF of every chain and AOI21 net; the coupling of the nets in lost goes
# to ground
proc spef {comment lost} {
    global ground coupling header nets
    set lines [list \
        "// $header: $comment" \
        {*SPEF "ieee 1481-1999"} \
        {*DESIGN "oscchain_core"} \
        {*VENDOR "The OpenROAD Project"} \
        {*PROGRAM "OpenROAD"} \
        {*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER []} \
        {*T_UNIT 1 NS} \
        {*C_UNIT 1 PF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} \
        ""]
    foreach item $nets {
        lassign $item kind style fanout net
        set conns [connections $kind $net]
        set dual [expr {$style in $osc::wires::dual_rail && $kind in $osc::wires::paired}]
        set total [expr {$dual ? $ground + $coupling : $ground}]
        lappend lines "*D_NET $net $total" "*CONN" {*}$conns "*CAP"
        if {$dual && ($lost eq "all" || $net in $lost)} {
            lappend lines "1 $net:1 $total"
        } else {
            lappend lines "1 $net:1 $ground"
            if {$dual} {
                lappend lines "2 $net:1 [partner $net]:1 $coupling"
            }
        }
        set driver [lindex [lindex $conns 0] 1]
        lappend lines "*RES" "1 $driver $net:1 10.0" "*END" ""
    }
    return [join $lines \n]
}

foreach {name comment lost} [list \
    core_wires_full.spef \
        "every chain and AOI21 net, 2 fF to ground, 1 fF between the rails of a pair" {} \
    core_wires_full_uncoupled.spef \
        "every chain and AOI21 net, its coupling put to ground" all \
    core_wires_full_one_pair.spef \
        "every chain and AOI21 net, the coupling of $lost_pair and its rail put to ground" \
        [list $lost_pair ${lost_pair}_n] \
    core_wires_full_side_pair.spef \
        "every chain and AOI21 net, the coupling of $lost_side and its rail put to ground" \
        [list $lost_side ${lost_side}_n] \
    core_wires_full_aoi21_pair.spef \
        "every chain and AOI21 net, the coupling of $lost_aoi21 and its rail put to ground" \
        [list $lost_aoi21 ${lost_aoi21}_n]] {
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle [spef $comment $lost]
    close $handle
}

# ----------------------------------------------------------------------------
# Dumps
# ----------------------------------------------------------------------------

# The short group's nets stay inside the window one by one while their
# mean total comes to 2.03 times their mean LEF figure.
foreach {name short comment} [list \
    core_wires_full.dump           {}                  "every net 20 um" \
    core_wires_full_group_off.dump {stage footed 8}    "stage footed fo8 nets $short_length um, the rest 20 um" \
    core_wires_full_side_off.dump  {side footless 4}   "side footless fo4 nets $short_length um, the rest 20 um" \
    core_wires_full_aoi21_off.dump {data aoi21 1}      "data aoi21 fo1 nets $short_length um, the rest 20 um"] {
    set lines [list "# $header: $comment"]
    foreach item $nets {
        lassign $item kind style fanout net
        set um [expr {[list $kind $style $fanout] eq $short ? $short_length : $length}]
        lappend lines [format "net %s vias 2 Metal2 %.3f" $net $um]
    }
    lappend lines "end [llength $nets]"
    set handle [open [file join $folder $name] w]
    puts $handle [join $lines \n]
    close $handle
}
