#!/usr/bin/env tclsh
# ============================================================================
# core_wires_full.tcl    every chain net as SPEF and dump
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
set short_group  {footed 8}
set short_length 14.800

set header "Written by tests/cases/core_wires_full.tcl"

# ----------------------------------------------------------------------------
# SPEF
# ----------------------------------------------------------------------------

proc partner {net} {
    return [expr {[string match *_n $net] ? [string range $net 0 end-2] : "${net}_n"}]
}

set lines [list \
    "// $header: every chain net, 2 fF to ground, 1 fF between the rails of a pair" \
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
foreach item [osc::wires::chain_nets] {
    lassign $item style fanout net
    regexp {^(.*)_y([0-9]+)(_n)?$} $net -> chain stage rail
    set driver   ${chain}_stage$stage
    set receiver ${chain}_stage[format %02d [expr {[scan $stage %d] + 1}]]
    set pins [expr {$rail eq "" ? {Y A} : {Y_N A_N}}]
    set dual [expr {$style in $osc::wires::dual_rail}]
    set total [expr {$dual ? $ground + $coupling : $ground}]
    lappend lines "*D_NET $net $total" \
        "*CONN" \
        "*I $driver:[lindex $pins 0] O" \
        "*I $receiver:[lindex $pins 1] I" \
        "*CAP" \
        "1 $net:1 $ground"
    if {$dual} {
        lappend lines "2 $net:1 [partner $net]:1 $coupling"
    }
    lappend lines "*RES" \
        "1 $driver:[lindex $pins 0] $net:1 10.0" \
        "*END" \
        ""
}
set handle [open [file join $folder core_wires_full.spef] w]
puts -nonewline $handle [join $lines \n]
close $handle

# ----------------------------------------------------------------------------
# Dumps
# ----------------------------------------------------------------------------

# The short group's nets stay inside the window one by one while their
# mean total comes to 2.03 times their mean LEF figure.
foreach {name short comment} [list \
    core_wires_full.dump           0 "every net 20 um" \
    core_wires_full_group_off.dump 1 "footed fo8 nets $short_length um, the rest 20 um"] {
    set lines [list "# $header: $comment"]
    foreach item [osc::wires::chain_nets] {
        lassign $item style fanout net
        set um [expr {$short && "$style $fanout" eq $short_group ? $short_length : $length}]
        lappend lines [format "net %s vias 2 Metal2 %.3f" $net $um]
    }
    lappend lines "end [llength [osc::wires::chain_nets]]"
    set handle [open [file join $folder $name] w]
    puts $handle [join $lines \n]
    close $handle
}
