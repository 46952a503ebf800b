# ============================================================================
# events.tcl    device events and c2 margin from ngspice tables
# ============================================================================

package require Tcl 8.6

namespace eval osc::events {
    variable number_pattern {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# A wrdata table written with wr_singlescale and wr_vecnames: one header
# line of names starting with time, then one row of numbers per time point.
# Lines starting with # before the header are notes and are skipped.
proc osc::events::read {path} {
    variable number_pattern
    if {![file isfile $path]} {
        error "table not found: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set names {}
    set rows  {}
    set number 0
    foreach line [split [string map {\r {}} $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            if {[string index [lindex $fields 0] 0] eq "#"} {
                continue
            }
            if {[lindex $fields 0] ne "time"} {
                error "line $number of $path: header expected, starting with time, found '[lindex $fields 0]'"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "line $number of $path: a column name appears twice"
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "line $number of $path: [llength $fields] fields where [llength $names] belong"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "line $number of $path: not a number: '$field'"
            }
        }
        lappend rows $fields
    }
    if {[llength $names] == 0} {
        error "empty table: $path"
    }
    if {[llength $rows] < 2} {
        error "table $path holds [llength $rows] data rows, at least 2 needed"
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        dict set columns $name [lmap row $rows {expr {double([lindex $row $index])}}]
        incr index
    }
    set previous -Inf
    foreach time [dict get $columns time] {
        if {$time < $previous} {
            error "table $path: time runs backwards at $time s"
        }
        set previous $time
    }
    return [dict create path $path names $names columns $columns]
}

proc osc::events::column {table name} {
    if {![dict exists $table columns $name]} {
        error "no column $name in [dict get $table path]"
    }
    return [dict get $table columns $name]
}

# ----------------------------------------------------------------------------
# Overdrive
# ----------------------------------------------------------------------------

# Device dict keys: name, type (nmos or pmos), gate, supply and node (the
# columns of the gate, of the channel terminal on the supply side of its
# network and of the other one), vgs and vth (the device's own reading),
# and for a device on an inner node, clamp (the column of its network's
# rail).

proc osc::events::check_vth {table device values} {
    foreach value $values {
        if {$value < 0} {
            error "[dict get $device name]: negative vth $value in [dict get $table path]; a threshold magnitude is expected"
        }
    }
}

# Supply-side terminal of an inner-node device, clamped at its network's
# rail: an inner node that coupling pushes past the rail would otherwise
# move the device's event with it.
proc osc::events::clamped {table device supply} {
    if {![dict exists $device clamp]} {
        return $supply
    }
    set rail [column $table [dict get $device clamp]]
    if {[dict get $device type] eq "nmos"} {
        return [lmap value $supply limit $rail {expr {max($value, $limit)}}]
    }
    return [lmap value $supply limit $rail {expr {min($value, $limit)}}]
}

# Overdrive against the supply-side terminal. While the device is reversed
# the last vth read in forward orientation stands in for the reading, since
# PSP then reports vth from the node-side terminal. The orientation is that
# of the terminals themselves, before any clamp.
proc osc::events::overdrive {table device} {
    set type   [dict get $device type]
    if {$type ni {nmos pmos}} {
        error "[dict get $device name]: type '$type' is neither nmos nor pmos"
    }
    set gate   [column $table [dict get $device gate]]
    set supply [column $table [dict get $device supply]]
    set node   [column $table [dict get $device node]]
    set vth    [column $table [dict get $device vth]]
    set rail   [clamped $table $device $supply]
    check_vth $table $device $vth

    set held   ""
    set result {}
    foreach vg $gate vs $supply vr $rail vn $node vt $vth {
        set forward [expr {$type eq "nmos" ? $vn >= $vs : $vn <= $vs}]
        if {$forward} {
            set held $vt
        } elseif {$held eq ""} {
            error "[dict get $device name] is reversed from the first row of [dict get $table path], so no forward vth can be held"
        }
        if {$type eq "nmos"} {
            lappend result [expr {$vg - $vr - $held}]
        } else {
            lappend result [expr {$vr - $vg - $held}]
        }
    }
    return $result
}

# The device's own reading. PSP reports vgs from whichever terminal is the
# source at the moment, as source minus gate for a PMOS, and vth as a
# positive magnitude for both types.
proc osc::events::reading {table device} {
    set vgs [column $table [dict get $device vgs]]
    set vth [column $table [dict get $device vth]]
    check_vth $table $device $vth
    return [lmap a $vgs b $vth {expr {$a - $b}}]
}

proc osc::events::series {table device method} {
    switch -- $method {
        supply  { return [overdrive $table $device] }
        device  { return [reading $table $device] }
        default { error "unknown reading '$method' (supply or device)" }
    }
}

# ----------------------------------------------------------------------------
# Crossings and intervals
# ----------------------------------------------------------------------------

proc osc::events::value_at {times values time} {
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$k - 1}]]
            set v0 [lindex $values [expr {$k - 1}]]
            set v1 [lindex $values $k]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "time $time lies past the table"
}

# Zero crossings after a time, by linear interpolation between saved
# points, as {time up} or {time down}. Positive is conducting.
proc osc::events::crossings {times values from} {
    set result {}
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set t0 [lindex $times [expr {$k - 1}]]
        set t1 [lindex $times $k]
        if {$t1 <= $from || $t1 == $t0} {
            continue
        }
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        if {($v0 > 0) == ($v1 > 0)} {
            continue
        }
        set time [expr {$t0 + (0.0 - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$time <= $from} {
            continue
        }
        lappend result [list $time [expr {$v1 > 0 ? "up" : "down"}]]
    }
    return $result
}

# Conducting intervals {start end} after a time; an interval still open at
# the last row ends at the last time.
proc osc::events::intervals {times values from} {
    set last  [lindex $times end]
    if {$from >= $last} {
        error "the window start $from s lies at or past the end of the table"
    }
    set start [expr {[value_at $times $values $from] > 0 ? $from : ""}]
    set result {}
    foreach crossing [crossings $times $values $from] {
        lassign $crossing time direction
        if {$direction eq "up"} {
            set start $time
        } elseif {$start ne ""} {
            if {$time > $start} {
                lappend result [list $start $time]
            }
            set start ""
        }
    }
    if {$start ne "" && $last > $start} {
        lappend result [list $start $last]
    }
    return $result
}

proc osc::events::union {lists} {
    set all [lsort -real -index 0 [concat {*}$lists]]
    set result {}
    foreach interval $all {
        lassign $interval start end
        if {[llength $result] > 0 && $start <= [lindex $result end 1]} {
            if {$end > [lindex $result end 1]} {
                lset result end 1 $end
            }
        } else {
            lappend result $interval
        }
    }
    return $result
}

proc osc::events::intersection {lists} {
    set result [lindex $lists 0]
    foreach other [lrange $lists 1 end] {
        set next {}
        foreach a $result {
            foreach b $other {
                set start [expr {max([lindex $a 0], [lindex $b 0])}]
                set end   [expr {min([lindex $a 1], [lindex $b 1])}]
                if {$end > $start} {
                    lappend next [list $start $end]
                }
            }
        }
        set result [lsort -real -index 0 $next]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

proc osc::events::device_intervals {table devices from method} {
    set times [column $table time]
    return [lmap device $devices {
        intervals $times [series $table $device $method] $from
    }]
}

# A pull-down structure is {parallel ITEM ...} or {series ITEM ...}, where
# each item is a device dict or a structure of its own. The flat form of a
# network, with kind parallel or series and a list of devices, is one level
# of it.
proc osc::events::structure {network} {
    if {[dict exists $network kind]} {
        return [list [dict get $network kind] {*}[dict get $network pull_down]]
    }
    return [dict get $network pull_down]
}

proc osc::events::branch {item} {
    return [expr {[lindex $item 0] in {parallel series}}]
}

# devices of a structure
proc osc::events::leaves {structure} {
    set kind [lindex $structure 0]
    if {$kind ni {parallel series}} {
        error "network kind '$kind' is neither parallel nor series"
    }
    if {[llength $structure] < 2} {
        error "a $kind group holds no device"
    }
    set result {}
    foreach item [lrange $structure 1 end] {
        if {[branch $item]} {
            lappend result {*}[leaves $item]
        } elseif {[llength $item] % 2 != 0 || ![dict exists $item name]} {
            error "garbled network item: $item"
        } else {
            lappend result $item
        }
    }
    return $result
}

# Conducting paths of a structure from the intervals of its devices by
# name: a parallel group conducts while any item does, a series group
# while every item does.
proc osc::events::paths {structure intervals} {
    set lists [lmap item [lrange $structure 1 end] {
        if {[branch $item]} {
            paths $item $intervals
        } else {
            dict get $intervals [dict get $item name]
        }
    }]
    if {[lindex $structure 0] eq "parallel"} {
        return [union $lists]
    }
    return [intersection $lists]
}

# devices ending or starting an event
proc osc::events::deciders {intervals index time} {
    set result {}
    dict for {name list} $intervals {
        foreach interval $list {
            if {[lindex $interval $index] == $time} {
                lappend result $name
                break
            }
        }
    }
    return $result
}

proc osc::events::named_intervals {table devices from method} {
    set result [dict create]
    foreach device $devices list [device_intervals $table $devices $from $method] {
        set name [dict get $device name]
        if {[dict exists $result $name]} {
            error "device $name appears twice in one network"
        }
        dict set result $name $list
    }
    return $result
}

# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

# Last time the signal rises through half of the level column.
proc osc::events::rise {table signal level} {
    set times  [column $table time]
    set values [lmap v [column $table $signal] l [column $table $level] {expr {$v - 0.5 * $l}}]
    set ups    [lsearch -all -inline -index 1 [crossings $times $values -Inf] up]
    if {[llength $ups] == 0} {
        error "$signal never rises through half of $level in [dict get $table path]"
    }
    return [lindex $ups end 0]
}

# The pull-down stops when its last conducting path ends, as {time devices}
# with the devices whose turn-off ended it.
proc osc::events::pull_down_events {table network from method} {
    set node      [dict get $network node]
    set structure [structure $network]
    set intervals [named_intervals $table [leaves $structure] $from $method]
    set paths     [paths $structure $intervals]
    if {[llength $paths] == 0} {
        error "the pull-down of $node never conducts after P rises in [dict get $table path] (no event)"
    }
    set stop [lindex $paths end 1]
    if {$stop >= [lindex [column $table time] end]} {
        error "the pull-down of $node never turns off in [dict get $table path] (no event)"
    }
    return [list $stop [deciders $intervals 1 $stop]]
}

proc osc::events::pull_down_stop {table network from method} {
    return [lindex [pull_down_events $table $network $from $method] 0]
}

# The tree starts when its last PMOS turns on, the first moment after P
# rises at which every device of the series tree conducts; as {time
# devices} with the devices whose turn-on started it.
proc osc::events::tree_events {table network from method} {
    set node      [dict get $network node]
    set intervals [named_intervals $table [dict get $network tree] $from $method]
    set paths     [intersection [dict values $intervals]]
    if {[llength $paths] == 0} {
        error "the tree of $node never conducts after P rises in [dict get $table path] (no event)"
    }
    set start [lindex $paths 0 0]
    if {$start <= $from} {
        error "the tree of $node already conducts as P rises in [dict get $table path]"
    }
    return [list $start [deciders $intervals 0 $start]]
}

proc osc::events::tree_start {table network from method} {
    return [lindex [tree_events $table $network $from $method] 0]
}

# Network dict keys: node, pull_down (a structure, or a device list with
# kind), tree (device dicts in series), p and vdd (columns). The result
# holds the P edge, both events with their deciding devices and the margin.
proc osc::events::c2 {table network {method supply}} {
    set from [rise $table [dict get $network p] [dict get $network vdd]]
    lassign [pull_down_events $table $network $from $method] stop stopped_by
    lassign [tree_events $table $network $from $method] start started_by
    return [dict create edge $from stop $stop stop_by $stopped_by \
                start $start start_by $started_by \
                margin_ps [expr {($start - $stop) * 1e12}]]
}
