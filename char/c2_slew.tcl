#!/usr/bin/env tclsh
# ============================================================================
# c2_slew.tcl    constraint-2 margin of one footless cell against fall slew
# ============================================================================

package require Tcl 8.6

set osc_char [file dirname [file normalize [info script]]]
source [file join $osc_char corners.tcl]
source [file join $osc_char devices.tcl]
source [file join $osc_char events.tcl]
source [file join $osc_char libread.tcl]

namespace eval osc::c2 {
    variable threshold_ps  6.0
    variable slews         {20 50 100 150 200 300 400 600}
    variable load          5f
    variable cell          ""
    variable cells         [dict create]

    # timeline in ps
    variable p_fall        100
    variable value_rise    300
    variable p_rise        1000
    variable edge          50
    variable lead          100
    variable settle        400
    variable step          1

    # osc_footless_nand2_1
    dict set cells osc_footless_nand2_1 inputs {A B}

    # role  model  gate  channel  supply side
    dict set cells osc_footless_nand2_1 probes {
        dn_a_n  sg13_lv_nmos  A_N     {DN VSS}  VSS
        dn_b_n  sg13_lv_nmos  B_N     {DN VSS}  VSS
        dp_a    sg13_lv_nmos  A       {DP SN}   SN
        dp_b    sg13_lv_nmos  B       {SN VSS}  VSS
        tn_a_n  sg13_lv_pmos  PC_A_N  {TN VDD}  VDD
        tn_b_n  sg13_lv_pmos  PC_B_N  {DN TN}   TN
        tp_b    sg13_lv_pmos  PC_B    {TP VDD}  VDD
        tp_a    sg13_lv_pmos  PC_A    {DP TP}   TP
    }

    # node  pull-down  tree from VDD
    dict set cells osc_footless_nand2_1 networks {
        DN  {parallel dn_a_n dn_b_n}  {tn_a_n tn_b_n}
        DP  {series dp_a dp_b}        {tp_b tp_a}
    }

    # case  value (A B)  node  falling first  falling after the swept rail
    dict set cells osc_footless_nand2_1 cases {
        A_N  {0 1}  DN  {}  {}
        B_N  {1 0}  DN  {}  {}
        A    {1 1}  DP  B   {}
        B    {1 1}  DP  A   {}
    }

    # osc_footless_aoi21_1
    dict set cells osc_footless_aoi21_1 inputs {A1 A2 B1}

    # role  model  gate  channel  supply side
    dict set cells osc_footless_aoi21_1 probes {
        dn_a1_n  sg13_lv_nmos  A1_N     {SN VSS}   VSS
        dn_a2_n  sg13_lv_nmos  A2_N     {SN VSS}   VSS
        dn_b1_n  sg13_lv_nmos  B1_N     {DN SN}    SN
        dp_a1    sg13_lv_nmos  A1       {DP SP}    SP
        dp_a2    sg13_lv_nmos  A2       {SP VSS}   VSS
        dp_b1    sg13_lv_nmos  B1       {DP VSS}   VSS
        tn_a1_n  sg13_lv_pmos  PC_A1_N  {TN1 VDD}  VDD
        tn_a2_n  sg13_lv_pmos  PC_A2_N  {TN2 TN1}  TN1
        tn_b1_n  sg13_lv_pmos  PC_B1_N  {DN TN2}   TN2
        tp_a1    sg13_lv_pmos  PC_A1    {TP1 VDD}  VDD
        tp_a2    sg13_lv_pmos  PC_A2    {TP2 TP1}  TP1
        tp_b1    sg13_lv_pmos  PC_B1    {DP TP2}   TP2
    }

    # node  pull-down  tree from VDD
    dict set cells osc_footless_aoi21_1 networks {
        DN  {series {parallel dn_a1_n dn_a2_n} dn_b1_n}  {tn_a1_n tn_a2_n tn_b1_n}
        DP  {parallel {series dp_a1 dp_a2} dp_b1}        {tp_a1 tp_a2 tp_b1}
    }

    # A rail in series with the swept one falls after it, so that the swept
    # rail still ends the last conducting path.
    # case  value (A1 A2 B1)  node  falling first  falling after the swept rail
    dict set cells osc_footless_aoi21_1 cases {
        A1    {1 1 0}  DP  {}  A2
        A2    {1 1 0}  DP  {}  A1
        B1    {0 0 1}  DP  {}  {}
        A1_N  {0 1 0}  DN  {}  B1_N
        A2_N  {1 0 0}  DN  {}  B1_N
        B1_N  {0 0 0}  DN  {}  {A1_N A2_N}
    }
}

proc osc::c2::fail {message} {
    puts stderr "c2_slew: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

proc osc::c2::get {key} {
    variable cell
    variable cells
    if {$cell eq ""} {
        error "no cell selected"
    }
    return [dict get $cells $cell $key]
}

proc osc::c2::rails {} {
    return [concat {*}[lmap input [get inputs] {list $input ${input}_N}]]
}

proc osc::c2::case_names {} {
    return [lmap {case value node first late} [get cases] {set case}]
}

# entry of one case
proc osc::c2::case_entry {name} {
    foreach {case value node first late} [get cases] {
        if {$case eq $name} {
            return [list $value $node $first $late]
        }
    }
    error "no case $name"
}

# entry of one network
proc osc::c2::network_entry {name} {
    foreach {node pull_down tree} [get networks] {
        if {$node eq $name} {
            return [list $pull_down $tree]
        }
    }
    error "no network $name"
}

# rail level in a value
proc osc::c2::level {value rail} {
    set index [lsearch -exact [get inputs] [regsub {_N$} $rail {}]]
    if {$index < 0} {
        error "$rail is no rail of [get inputs]"
    }
    set bit [lindex $value $index]
    return [expr {[string match *_N $rail] ? !$bit : $bit}]
}

proc osc::c2::probe_of {role} {
    foreach {name model gate channel supply} [get probes] {
        if {$name eq $role} {
            return [dict create model $model gate $gate channel $channel supply $supply]
        }
    }
    error "no probe $role"
}

# pull-down roles in order
proc osc::c2::roles {structure} {
    set result {}
    foreach item [lrange $structure 1 end] {
        if {[lindex $item 0] in {parallel series}} {
            lappend result {*}[roles $item]
        } else {
            lappend result $item
        }
    }
    return $result
}

# device of the swept rail
proc osc::c2::swept_role {case} {
    set node [lindex [case_entry $case] 1]
    lassign [network_entry $node] pull_down
    foreach role [roles $pull_down] {
        if {[string equal -nocase [dict get [probe_of $role] gate] $case]} {
            return $role
        }
    }
    error "case $case: no pull-down device of $node has the gate $case"
}

# cell selection and table checks
proc osc::c2::select {name} {
    variable cell
    variable cells
    if {![dict exists $cells $name]} {
        error "unknown cell $name (known: [join [dict keys $cells] {, }])"
    }
    set cell $name
    set rails [rails]
    foreach {node pull_down tree} [get networks] {
        foreach role [concat [roles $pull_down] $tree] {
            probe_of $role
        }
    }
    foreach {case value node first late} [get cases] {
        if {[llength $value] != [llength [get inputs]]} {
            error "case $case: value {$value} is not one bit for each of [get inputs]"
        }
        network_entry $node
        foreach rail [concat $case $first $late] {
            if {$rail ni $rails} {
                error "case $case: $rail is no rail of $name"
            }
            if {![level $value $rail]} {
                error "case $case: rail $rail is low in value {$value}"
            }
        }
        swept_role $case
    }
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

proc osc::c2::slew_parameter {case} {
    return "slew_[tag $case]"
}

# Column of a cell net in the table of one case.
proc osc::c2::net_column {case net} {
    set upper [string toupper $net]
    if {$upper in [rails]} {
        return "v([rail_node $case $upper])"
    }
    switch -- $upper {
        VDD     { return "v(vdd)" }
        VSS     { return "v(vss)" }
        P       { return "v(p)" }
        default { return "v(x[tag $case].[string tolower $net])" }
    }
}

proc osc::c2::probe {case device model quantity} {
    return "@n.x[tag $case].[string tolower $device].n$model\[$quantity\]"
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Role name to the one matching device of the netlist. Each probe is found
# by its nets in the schematic netlist, whose W and L the device of the
# netlist must then match as well.
proc osc::c2::find_devices {schematic netlist name probes} {
    set drawn   [osc::devices::read $schematic $name]
    set devices [osc::devices::read $netlist $name]
    set found   [dict create]
    set owners  [dict create]
    foreach {role model gate channel supply} $probes {
        if {[llength $channel] != 2 || [lsearch -exact -nocase $channel $supply] < 0} {
            error "probe $role: supply side $supply is not a net of its channel {$channel}"
        }
        if {[catch {osc::devices::find $drawn $model $gate $channel} reference]} {
            error "probe $role in the schematic netlist $schematic: $reference"
        }
        set w [dict get $reference w]
        set l [dict get $reference l]
        if {[catch {osc::devices::find $devices $model $gate $channel $w $l} device]} {
            error "probe $role in the netlist $netlist: $device"
        }
        set device_name [dict get $device name]
        if {[dict exists $owners $device_name]} {
            error "probes [dict get $owners $device_name] and $role both find $device_name in $netlist"
        }
        dict set owners $device_name $role
        set node [lindex $channel [expr {[string equal -nocase [lindex $channel 0] $supply] ? 1 : 0}]]
        dict set found $role [dict create name $device_name model $model gate $gate \
                                  supply $supply node $node w $w l $l]
    }
    return $found
}

proc osc::c2::find_probes {schematic netlist} {
    variable cell
    return [find_devices $schematic $netlist $cell [get probes]]
}

# Event device of one role in a case. A device whose supply side is an
# inner node is read against that node clamped at its network's rail.
proc osc::c2::event_device {case found role} {
    set probe [dict get $found $role]
    set model [dict get $probe model]
    set type  [expr {[string match *nmos $model] ? "nmos" : "pmos"}]
    set device [dict create \
        name   "$role [dict get $probe name]" \
        type   $type \
        gate   [net_column $case [dict get $probe gate]] \
        supply [net_column $case [dict get $probe supply]] \
        node   [net_column $case [dict get $probe node]] \
        vgs    [probe $case [dict get $probe name] $model vgs] \
        vth    [probe $case [dict get $probe name] $model vth]]
    if {[string toupper [dict get $probe supply]] ni {VDD VSS}} {
        dict set device clamp [expr {$type eq "nmos" ? "v(vss)" : "v(vdd)"}]
    }
    return $device
}

proc osc::c2::event_structure {case found structure} {
    return [list [lindex $structure 0] {*}[lmap item [lrange $structure 1 end] {
        if {[lindex $item 0] in {parallel series}} {
            event_structure $case $found $item
        } else {
            event_device $case $found $item
        }
    }]]
}

# Event network of one case, with every device in table columns.
proc osc::c2::network {case found} {
    set node [lindex [case_entry $case] 1]
    lassign [network_entry $node] pull_down tree
    return [dict create node "$node ($case)" p v(p) vdd v(vdd) \
                pull_down [event_structure $case $found $pull_down] \
                tree      [lmap role $tree {event_device $case $found $role}]]
}

proc osc::c2::saved {found} {
    set vectors {v(p) v(vdd) v(vss)}
    foreach {case value node first late} [get cases] {
        foreach rail [rails] {
            lappend vectors [net_column $case $rail]
        }
        lassign [network_entry $node] pull_down tree
        foreach role [concat [roles $pull_down] $tree] {
            set device [event_device $case $found $role]
            foreach key {gate supply node vgs vth} {
                lappend vectors [dict get $device $key]
            }
        }
    }
    return [lsort -unique $vectors]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc osc::c2::ps {value} {
    return "[format %.6g $value]p"
}

# Rail waveform of one case: low, swept, falling first, falling after the
# swept rail has reached 0, or falling with the swept rail at 50 ps.
proc osc::c2::rail_source {case rail} {
    variable value_rise
    variable p_rise
    variable edge
    variable lead
    lassign [case_entry $case] value node first late
    set name "V[string toupper [rail_node $case $rail]]"
    set node [rail_node $case $rail]
    if {![level $value $rail]} {
        return "$name  $node  vss  0"
    }
    set ramp   [expr {$edge / 0.6}]
    set slew   [slew_parameter $case]
    set rise   [list 0 0 [ps $value_rise] 0 [ps [expr {$value_rise + $ramp}]] {{vdd}}]
    set p_high [expr {$p_rise + $edge}]
    set fall   [expr {$p_high + $lead}]
    if {$rail eq $case} {
        set tail [list [ps $fall] {{vdd}} "{[ps $fall] + $slew / 0.6}" 0]
    } elseif {$rail in $first} {
        set tail [list [ps $p_high] {{vdd}} [ps [expr {$p_high + $ramp}]] 0]
    } elseif {$rail in $late} {
        set tail [list "{[ps $fall] + $slew / 0.6}" {{vdd}} \
                      "{[ps [expr {$fall + $ramp}]] + $slew / 0.6}" 0]
    } else {
        set tail [list [ps $fall] {{vdd}} [ps [expr {$fall + $ramp}]] 0]
    }
    return "$name  $node  vss  PWL([join [concat $rise $tail] { }])"
}

# instance nodes in port order
proc osc::c2::pins {case ports} {
    variable cell
    set known [concat [rails] P Y Y_N VDD VSS]
    if {[lsort [string toupper $ports]] ne [lsort $known]} {
        error "the bench drives the ports [join $known { }] of $cell, and the netlist gives it [join $ports { }]"
    }
    return [lmap port [string toupper $ports] {
        switch -- $port {
            P       { set port p }
            Y       { set port y_of_[tag $case] }
            Y_N     { set port y_n_of_[tag $case] }
            VDD     { set port vdd }
            VSS     { set port vss }
            default { rail_node $case $port }
        }
    }]
}

proc osc::c2::deck {header netlist slews} {
    variable cell
    variable load
    variable p_fall
    variable p_rise
    variable edge
    set ports [osc::devices::ports $netlist $cell]
    set lines [list "* c2_slew: constraint 2 of $cell against the rail fall slew" \
                   ".include $header" ".include $netlist" ""]
    foreach case [case_names] {
        lappend lines ".param [slew_parameter $case]=[ps [dict get $slews $case]]"
    }
    lappend lines "" "VDD  vdd  0  {vdd}" "VSS  vss  0  0" \
        "VP   p    vss  PWL(0 {vdd} [ps $p_fall] {vdd} [ps [expr {$p_fall + $edge}]] 0 [ps $p_rise] 0 [ps [expr {$p_rise + $edge}]] {vdd})"
    foreach case [case_names] {
        set upper [string toupper [tag $case]]
        lappend lines "" "X$upper  [join [pins $case $ports]]  $cell"
        lappend lines "CY_$upper   y_of_[tag $case]    vss  $load"
        lappend lines "CYN_$upper  y_n_of_[tag $case]  vss  $load"
        foreach rail [rails] {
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
proc osc::c2::start {directory header netlist slews} {
    variable channel
    variable log
    variable marker 0
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $directory
    set deck_path [file join $directory c2_slew.sp]
    set text [deck $header $netlist $slews]
    set handle [open $deck_path w]
    puts -nonewline $handle $text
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

# one transient, one table
proc osc::c2::simulate {directory label slews vectors} {
    variable p_rise
    variable edge
    variable lead
    variable settle
    variable step
    set table [file join $directory "point_$label.txt"]
    file delete $table
    set longest [tcl::mathfunc::max {*}[dict values $slews]]
    set stop    [expr {$p_rise + $edge + $lead + $longest / 0.6 + $settle}]
    set commands {}
    dict for {case slew} $slews {
        lappend commands "alterparam [slew_parameter $case]=[ps $slew]"
    }
    # Device quantities are written only when saved, and wrdata of an
    # unsaved one repeats its last value without a warning. alterparam
    # loads the circuit again and drops the save list, so it is given anew.
    lappend commands "reset" "save [join $vectors]" \
        "tran [ps $step] [ps $stop] 0 [ps $step]" \
        "wrdata [file tail $table] [join $vectors]"
    if {[catch {ask $commands} message]} {
        error "at point $label: $message"
    }
    if {![file isfile $table]} {
        error "ngspice wrote no table at point $label"
    }
    return $table
}

proc osc::c2::uniform {slew} {
    return [dict create {*}[concat {*}[lmap case [case_names] {list $case $slew}]]]
}

# ----------------------------------------------------------------------------
# Margins and limit
# ----------------------------------------------------------------------------

# Events of every case as case to the events dict of osc::events::c2. A
# case with no rail falling first must end its last conducting path at
# the swept rail's device, or it does not measure that rail.
proc osc::c2::margins {table found method} {
    set data [osc::events::read $table]
    foreach name [dict get $data names] {
        if {[string match @* $name] &&
            [llength [lsort -unique [osc::events::column $data $name]]] < 2} {
            error "$table: $name holds one value throughout, so it was not saved"
        }
    }
    set result [dict create]
    foreach {case value node first late} [get cases] {
        set events [osc::events::c2 $data [network $case $found] $method]
        set roles  [lmap name [dict get $events stop_by] {lindex $name 0}]
        if {[llength $first] == 0 && [swept_role $case] ni $roles} {
            error [format "case %s: the pull-down stop at %.2f ps came from %s, not from the swept rail's %s" \
                       $case [expr {[dict get $events stop] * 1e12}] [join $roles {, }] [swept_role $case]]
        }
        dict set result $case $events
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

# max_transition of a pin in ps, taken as the 20-80 % fall time.
proc osc::c2::max_transition {path cell pin} {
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

proc osc::c2::usage {} {
    return "usage: tclsh char/c2_slew.tcl sweep --cell CELL --netlist FILE --schematic FILE --corner tt|ss --dir DIR ?--slews LIST? ?--reading supply|device?, or --cell CELL under signoff"
}

# command options
proc osc::c2::options {arguments allowed required defaults} {
    set options $defaults
    if {[llength $arguments] % 2 != 0} {
        fail "option without a value: [lindex $arguments end]"
    }
    foreach {option value} $arguments {
        if {$option ni $allowed} {
            fail "unknown option $option; [usage]"
        }
        dict set options $option $value
    }
    foreach option $required {
        if {![dict exists $options $option]} {
            fail "$option is missing; [usage]"
        }
    }
    return $options
}

proc osc::c2::run_point {directory found vectors method slew} {
    set table   [simulate $directory [format %g $slew] [uniform $slew] $vectors]
    set events  [margins $table $found $method]
    set margins [dict create]
    dict for {case entry} $events {
        dict set margins $case [dict get $entry margin_ps]
        puts [format "point %g %s %.2f" $slew $case [dict get $entry margin_ps]]
        puts [format "events %g %s stop %s start %s" $slew $case \
                  [join [lmap name [dict get $entry stop_by] {lindex $name 0}] ,] \
                  [join [lmap name [dict get $entry start_by] {lindex $name 0}] ,]]
    }
    flush stdout
    return [lindex [least $margins] 1]
}

proc osc::c2::sweep {arguments} {
    variable slews
    variable threshold_ps
    set options [options $arguments {--cell --netlist --schematic --corner --dir --slews --reading} \
                     {--cell --netlist --schematic --corner --dir} \
                     [dict create --slews $slews --reading supply]]
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set corner    [dict get $options --corner]
    set directory [file normalize [dict get $options --dir]]
    set netlist   [file normalize [dict get $options --netlist]]
    set schematic [file normalize [dict get $options --schematic]]
    set method    [dict get $options --reading]
    if {$method ni {supply device}} {
        fail "--reading is supply or device, not '$method'"
    }
    if {[catch {
        select [dict get $options --cell]
        set found [find_probes $schematic $netlist]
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
        start $directory $header $netlist [uniform [lindex [dict get $options --slews] 0]]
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

# each case at its rail's limit
proc osc::c2::signoff {arguments} {
    set options [options $arguments {--cell} {--cell} {}]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; without sweep the bench runs under signoff"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set name [dict get $options --cell]
    set liberty   [file join views lib oscchain_$::env(SIGNOFF_CORNER).lib]
    set schematic [file join build spice $name.spice]
    if {[catch {
        select $name
        set found [find_probes $schematic $::env(SIGNOFF_NETLIST)]
        set slews [dict create]
        foreach case [case_names] {
            dict set slews $case [max_transition $liberty $name $case]
        }
        set directory [file normalize $::env(SIGNOFF_DIR)]
        start $directory [file normalize $::env(SIGNOFF_HEADER)] \
            [file normalize $::env(SIGNOFF_NETLIST)] $slews
        set vectors [saved $found]
        set table [simulate $directory max_transition $slews $vectors]
        set events [margins $table $found supply]
    } message]} {
        catch stop
        fail $message
    }
    stop
    set margins [dict create]
    dict for {case entry} $events {
        dict set margins $case [dict get $entry margin_ps]
        puts [format "case %s c2 %.2f ps at a fall slew of %g ps" \
                  $case [dict get $entry margin_ps] [dict get $slews $case]]
    }
    puts [format "c2_margin_ps = %.2f" [lindex [least $margins] 1]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "sweep"} {
        osc::c2::sweep [lrange $argv 1 end]
    } elseif {[llength $argv] == 0} {
        osc::c2::fail "--cell is missing; [osc::c2::usage]"
    } else {
        osc::c2::signoff $argv
    }
}
