#!/usr/bin/env tclsh
# ============================================================================
# c2_slew.tcl    constraint-2 margin of one footless NAND2 against fall slew
# ============================================================================

package require Tcl 8.6

set osc_char [file dirname [file normalize [info script]]]
source [file join $osc_char corners.tcl]
source [file join $osc_char devices.tcl]
source [file join $osc_char events.tcl]
source [file join $osc_char libread.tcl]

namespace eval osc::c2 {
    variable cell          osc_footless_nand2_1
    variable pin           A_N
    variable threshold_ps  6.0
    variable slews         {20 50 100 150 200 300 400 600}
    variable load          5f

    # timeline in ps
    variable p_fall        100
    variable value_rise    300
    variable p_rise        1000
    variable edge          50
    variable lead          100
    variable settle        400
    variable step          1

    # role  model  gate  channel  supply side  W um  L um
    variable probes {
        dn_a_n  sg13_lv_nmos  A_N     {dn VSS}  VSS  0.74  0.13
        dn_b_n  sg13_lv_nmos  B_N     {dn VSS}  VSS  0.74  0.13
        dp_a    sg13_lv_nmos  A       {dp sn}   sn   0.96  0.13
        dp_b    sg13_lv_nmos  B       {sn VSS}  VSS  0.96  0.13
        tn_a_n  sg13_lv_pmos  pc_a_n  {tn VDD}  VDD  0.60  0.13
        tn_b_n  sg13_lv_pmos  pc_b_n  {dn tn}   tn   0.60  0.13
        tp_b    sg13_lv_pmos  pc_b    {tp VDD}  VDD  0.60  0.13
        tp_a    sg13_lv_pmos  pc_a    {dp tp}   tp   0.60  0.13
    }

    # node  pull-down kind  pull-down roles  tree roles  nets saved
    variable networks {
        DN  {parallel  {dn_a_n dn_b_n}  {tn_a_n tn_b_n}  {dn tn pc_a_n pc_b_n}}
        DP  {series    {dp_a dp_b}      {tp_b tp_a}      {dp sn tp pc_a pc_b}}
    }

    # case  value (A B)  node  rail that falls first
    variable cases {
        A_N  {{0 1}  DN  {}}
        B_N  {{1 0}  DN  {}}
        A    {{1 1}  DP  B}
        B    {{1 1}  DP  A}
    }
}

proc osc::c2::fail {message} {
    puts stderr "c2_slew: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

proc osc::c2::tag {case} {
    return [string tolower $case]
}

proc osc::c2::rail_node {case rail} {
    return "[string tolower $rail]_of_[tag $case]"
}

# Column of a cell net in the table of one case.
proc osc::c2::net_column {case net} {
    switch -- [string toupper $net] {
        A - A_N - B - B_N { return "v([rail_node $case $net])" }
        VDD               { return "v(vdd)" }
        VSS               { return "v(vss)" }
        P                 { return "v(p)" }
        default           { return "v(x[tag $case].[string tolower $net])" }
    }
}

proc osc::c2::probe {case device model quantity} {
    return "@n.x[tag $case].[string tolower $device].n$model\[$quantity\]"
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Role name to the one matching device of the netlist.
proc osc::c2::find_probes {netlist} {
    variable cell
    variable probes
    set devices [osc::devices::read $netlist $cell]
    set found   [dict create]
    foreach {role model gate channel supply width length} $probes {
        set device [osc::devices::find $devices $model $gate $channel \
                        [expr {$width * 1e-6}] [expr {$length * 1e-6}]]
        set node [lindex $channel [expr {[string equal -nocase [lindex $channel 0] $supply] ? 1 : 0}]]
        dict set found $role [dict create name [dict get $device name] model $model \
                                  gate $gate supply $supply node $node]
    }
    return $found
}

# Event network of one case, with every device in table columns.
proc osc::c2::network {case found} {
    variable cases
    variable networks
    set node [lindex [dict get $cases $case] 1]
    lassign [dict get $networks $node] kind pull_down tree
    set result [dict create node "$node ($case)" kind $kind p v(p) vdd v(vdd)]
    foreach group {pull_down tree} {
        set devices {}
        foreach role [set $group] {
            set probe [dict get $found $role]
            set model [dict get $probe model]
            lappend devices [dict create \
                name   "$role [dict get $probe name]" \
                type   [expr {[string match *nmos $model] ? "nmos" : "pmos"}] \
                gate   [net_column $case [dict get $probe gate]] \
                supply [net_column $case [dict get $probe supply]] \
                node   [net_column $case [dict get $probe node]] \
                vgs    [probe $case [dict get $probe name] $model vgs] \
                vth    [probe $case [dict get $probe name] $model vth]]
        }
        dict set result $group $devices
    }
    return $result
}

proc osc::c2::saved {found} {
    variable cases
    variable networks
    set vectors {v(p) v(vdd) v(vss)}
    dict for {case entry} $cases {
        lassign $entry value node
        lassign [dict get $networks $node] kind pull_down tree nets
        foreach rail {A A_N B B_N} {
            lappend vectors [net_column $case $rail]
        }
        foreach net $nets {
            lappend vectors [net_column $case $net]
        }
        foreach role [concat $pull_down $tree] {
            set probe [dict get $found $role]
            foreach quantity {vgs vth} {
                lappend vectors [probe $case [dict get $probe name] [dict get $probe model] $quantity]
            }
        }
    }
    return $vectors
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc osc::c2::ps {value} {
    return "[format %.6g $value]p"
}

# Rail waveform of one case: low, swept, falling first, or falling with the
# swept rail at 50 ps.
proc osc::c2::rail_source {case rail} {
    variable cases
    variable value_rise
    variable p_rise
    variable edge
    variable lead
    lassign [dict get $cases $case] value node first
    lassign $value a b
    set high [dict get [dict create A $a A_N [expr {!$a}] B $b B_N [expr {!$b}]] $rail]
    set name "V[string toupper [rail_node $case $rail]]"
    set node [rail_node $case $rail]
    if {!$high} {
        return "$name  $node  vss  0"
    }
    set ramp   [expr {$edge / 0.6}]
    set rise   [list 0 0 [ps $value_rise] 0 [ps [expr {$value_rise + $ramp}]] {{vdd}}]
    set p_high [expr {$p_rise + $edge}]
    set fall   [expr {$p_high + $lead}]
    if {$rail eq $case} {
        set tail [list [ps $fall] {{vdd}} "{[ps $fall] + slew / 0.6}" 0]
    } elseif {$rail eq $first} {
        set tail [list [ps $p_high] {{vdd}} [ps [expr {$p_high + $ramp}]] 0]
    } else {
        set tail [list [ps $fall] {{vdd}} [ps [expr {$fall + $ramp}]] 0]
    }
    return "$name  $node  vss  PWL([join [concat $rise $tail] { }])"
}

proc osc::c2::deck {header netlist slew} {
    variable cell
    variable cases
    variable load
    variable p_fall
    variable p_rise
    variable edge
    set lines [list "* c2_slew: constraint 2 of $cell against the rail fall slew" \
                   ".include $header" ".include $netlist" \
                   ".param slew=[ps $slew]" "" \
                   "VDD  vdd  0  {vdd}" "VSS  vss  0  0" \
                   "VP   p    vss  PWL(0 {vdd} [ps $p_fall] {vdd} [ps [expr {$p_fall + $edge}]] 0 [ps $p_rise] 0 [ps [expr {$p_rise + $edge}]] {vdd})"]
    dict for {case entry} $cases {
        set pins [lmap rail {A A_N B B_N} {rail_node $case $rail}]
        lappend lines "" "X[string toupper [tag $case]]  [join $pins]  p  y_of_[tag $case]  y_n_of_[tag $case]  vdd  vss  $cell"
        lappend lines "CY_[string toupper [tag $case]]   y_of_[tag $case]    vss  $load"
        lappend lines "CYN_[string toupper [tag $case]]  y_n_of_[tag $case]  vss  $load"
        foreach rail {A A_N B B_N} {
            lappend lines [rail_source $case $rail]
        }
    }
    lappend lines "" ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# One ngspice process in pipe mode serves every point of a run; each batch
# of commands ends with an echoed marker.
proc osc::c2::start {directory header netlist slew} {
    variable channel
    variable log
    variable marker 0
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $directory
    set deck_path [file join $directory c2_slew.sp]
    set handle [open $deck_path w]
    puts -nonewline $handle [deck $header $netlist $slew]
    close $handle

    set log [open [file join $directory ngspice.log] w]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $directory
    set channel [open "|ngspice -p c2_slew.sp 2>@1" r+]
    cd $here
    fconfigure $channel -buffering line
    ask {"set num_threads = 1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"}
}

proc osc::c2::ask {commands} {
    variable channel
    variable log
    variable marker
    incr marker
    set tag "c2_slew_marker_$marker"
    set ended "ngspice ended before the commands {[join $commands {; }]} were done"
    if {[catch {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo $tag"
    }]} {
        error "$ended (see ngspice.log)"
    }
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        if {$line eq $tag} {
            foreach line $lines {
                if {[regexp -nocase {error|too small|aborted|no such vector|not found} $line]} {
                    flush $log
                    error "ngspice: [string trim $line]"
                }
            }
            return $lines
        }
        lappend lines $line
    }
    flush $log
    error "$ended (see ngspice.log)"
}

proc osc::c2::stop {} {
    variable channel
    variable log
    catch {
        puts $channel quit
        flush $channel
        while {[gets $channel line] >= 0} {
            puts $log $line
        }
    }
    catch {close $channel}
    close $log
}

# One transient at a slew, written to its own table.
proc osc::c2::simulate {directory slew vectors} {
    variable p_rise
    variable edge
    variable lead
    variable settle
    variable step
    set table [file join $directory [format "point_%g.txt" $slew]]
    file delete $table
    set stop  [expr {$p_rise + $edge + $lead + $slew / 0.6 + $settle}]
    # Device quantities are written only when saved, and wrdata of an
    # unsaved one repeats its last value without a warning. alterparam
    # loads the circuit again and drops the save list, so it is given anew.
    if {[catch {
        ask [list "alterparam slew=[ps $slew]" "reset" "save [join $vectors]" \
                  "tran [ps $step] [ps $stop] 0 [ps $step]" \
                  "wrdata [file tail $table] [join $vectors]"]
    } message]} {
        error "at slew $slew ps: $message"
    }
    if {![file isfile $table]} {
        error "ngspice wrote no table at slew $slew ps"
    }
    return $table
}

# ----------------------------------------------------------------------------
# Margins and limit
# ----------------------------------------------------------------------------

proc osc::c2::margins {table found method} {
    variable cases
    set data   [osc::events::read $table]
    foreach name [dict get $data names] {
        if {[string match @* $name] &&
            [llength [lsort -unique [osc::events::column $data $name]]] < 2} {
            error "$table: $name holds one value throughout, so it was not saved"
        }
    }
    set result [dict create]
    foreach case [dict keys $cases] {
        set events [osc::events::c2 $data [network $case $found] $method]
        dict set result $case [dict get $events margin_ps]
    }
    return $result
}

# Least margin over the cases as {case margin}.
proc osc::c2::least {margins} {
    if {[dict size $margins] == 0} {
        error "no case margins to choose from"
    }
    set worst ""
    dict for {case margin} $margins {
        if {![string is double -strict $margin]} {
            error "margin of case $case is not a number: '$margin'"
        }
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $case $margin]
        }
    }
    return $worst
}

# Slew at which the least margin falls to the threshold, as {low high
# reason}. The sweep points run first; bisection then halves the first
# bracket to 1 ps (reason c2). A margin that holds at the last slew gives
# that slew (reason table). The command prefix evaluate returns the least
# margin at a slew.
proc osc::c2::limit {slews evaluate threshold} {
    if {[llength $slews] < 2} {
        error "at least two sweep slews are needed"
    }
    set values {}
    set previous -Inf
    foreach slew $slews {
        if {![string is double -strict $slew] || $slew <= $previous} {
            error "sweep slews must be numbers in rising order: $slews"
        }
        set previous $slew
        lappend values [{*}$evaluate $slew]
    }
    set first [lindex $values 0]
    set last  [lindex $values end]
    if {$first < $threshold} {
        error [format "least c2 %.2f ps at the first slew %g ps is already below %.1f ps" \
                   $first [lindex $slews 0] $threshold]
    }
    # The table range ends at the last slew, so a margin that still holds
    # there leaves the table's end as the limit.
    if {$last >= $threshold} {
        return [list [lindex $slews end] [lindex $slews end] table]
    }
    set index [lsearch -exact [lmap value $values {expr {$value < $threshold}}] 1]
    set low   [lindex $slews [expr {$index - 1}]]
    set high  [lindex $slews $index]
    foreach slew [lrange $slews $index end] value [lrange $values $index end] {
        if {$value >= $threshold} {
            puts stderr [format "c2_slew: note: least c2 is back at %.2f ps at %g ps, past the limit" \
                             $value $slew]
        }
    }
    while {$high - $low > 1.0} {
        set middle [expr {round(($low + $high) / 2.0)}]
        if {$middle <= $low || $middle >= $high} {
            set middle [expr {($low + $high) / 2.0}]
        }
        if {[{*}$evaluate $middle] >= $threshold} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high c2]
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# max_transition of the pin in ps, taken as the 20-80 % fall time.
proc osc::c2::max_transition {path} {
    variable cell
    variable pin
    if {![file isfile $path]} {
        error "Liberty not found: $path"
    }
    set library [osc::libread::load $path]
    set unit [expr {[osc::libread::has $library time_unit] ? [osc::libread::attribute $library time_unit] : ""}]
    if {$unit eq ""} {
        set scale 1000.0
    } elseif {[regexp {^(\d+)(ns|ps)$} $unit -> count prefix]} {
        set scale [expr {$count * ($prefix eq "ns" ? 1000.0 : 1.0)}]
    } else {
        error "$path: time_unit '$unit' is not read"
    }
    foreach {name wanted} {slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80
                           slew_derate_from_library 1} {
        if {![osc::libread::has $library $name]} {
            continue
        }
        set value [osc::libread::attribute $library $name]
        if {![string is double -strict $value] || $value != $wanted} {
            error "$path: $name is $value; the bench reads max_transition as the 20-80 % time"
        }
    }

    set cells [osc::libread::children $library cell $cell]
    if {[llength $cells] != 1} {
        error "$path: no cell $cell"
    }
    set pins [osc::libread::children [lindex $cells 0] pin $pin]
    if {[llength $pins] != 1} {
        error "$path: cell $cell has no pin $pin"
    }
    if {![osc::libread::has [lindex $pins 0] max_transition]} {
        error "$path: pin $pin of $cell has no max_transition"
    }
    set value [osc::libread::attribute [lindex $pins 0] max_transition]
    if {![string is double -strict $value] || $value <= 0} {
        error "$path: max_transition '$value' of pin $pin is not a positive number"
    }
    return [expr {$value * $scale}]
}

# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

proc osc::c2::run_point {directory found vectors method slew} {
    set table   [simulate $directory $slew $vectors]
    set margins [margins $table $found $method]
    dict for {case margin} $margins {
        puts [format "point %g %s %.2f" $slew $case $margin]
    }
    flush stdout
    return [lindex [least $margins] 1]
}

proc osc::c2::sweep {arguments} {
    variable slews
    variable threshold_ps
    set options [dict create --slews $slews --reading supply]
    if {[llength $arguments] % 2 != 0} {
        fail "option without a value: [lindex $arguments end]"
    }
    foreach {option value} $arguments {
        if {$option ni {--netlist --corner --dir --slews --reading}} {
            fail "unknown option $option"
        }
        dict set options $option $value
    }
    foreach option {--netlist --corner --dir} {
        if {![dict exists $options $option]} {
            fail "usage: tclsh char/c2_slew.tcl sweep --netlist FILE --corner tt|ss --dir DIR ?--slews LIST? ?--reading supply|device?"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set corner    [dict get $options --corner]
    set directory [file normalize [dict get $options --dir]]
    set netlist   [file normalize [dict get $options --netlist]]
    set method    [dict get $options --reading]
    if {$method ni {supply device}} {
        fail "--reading is supply or device, not '$method'"
    }
    if {[catch {
        set found [find_probes $netlist]
        set text  [osc::corners::header [osc::corners::get $corner]]
    } message]} {
        fail $message
    }
    file mkdir $directory
    set header [file join $directory header.spice]
    set handle [open $header w]
    puts -nonewline $handle $text
    close $handle

    if {[catch {
        start $directory $header $netlist [lindex [dict get $options --slews] 0]
        set vectors [saved $found]
        set bracket [limit [dict get $options --slews] \
                         [list osc::c2::run_point $directory $found $vectors $method] $threshold_ps]
    } message]} {
        catch stop
        fail $message
    }
    stop
    lassign $bracket low high reason
    puts [format "limit_slew_ps = %g" $low]
    if {$reason eq "table"} {
        puts [format "least c2 holds %.1f ps up to the last slew %g ps, the end of the table" \
                  $threshold_ps $low]
    } else {
        puts [format "bisection ended between %g and %g ps" $low $high]
    }
}

proc osc::c2::signoff {} {
    variable cell
    variable pin
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; without arguments the bench runs under signoff"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set liberty [file join views lib oscchain_$::env(SIGNOFF_CORNER).lib]
    if {[catch {
        set slew  [max_transition $liberty]
        set found [find_probes $::env(SIGNOFF_NETLIST)]
        set directory [file normalize $::env(SIGNOFF_DIR)]
        start $directory [file normalize $::env(SIGNOFF_HEADER)] \
            [file normalize $::env(SIGNOFF_NETLIST)] $slew
        set vectors [saved $found]
        set table [simulate $directory $slew $vectors]
        set margins [margins $table $found supply]
    } message]} {
        catch stop
        fail $message
    }
    stop
    dict for {case margin} $margins {
        puts [format "case %s c2 %.2f ps" $case $margin]
    }
    puts [format "c2_margin_ps = %.2f" [lindex [least $margins] 1]]
    puts [format "slew_ps = %g" $slew]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        osc::c2::signoff
    } elseif {[lindex $argv 0] eq "sweep"} {
        osc::c2::sweep [lrange $argv 1 end]
    } else {
        osc::c2::fail "usage: tclsh char/c2_slew.tcl sweep --netlist FILE --corner tt|ss --dir DIR ?--slews LIST?, or no arguments under signoff"
    }
}
