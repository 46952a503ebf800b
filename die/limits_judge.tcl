#!/usr/bin/env tclsh
# ============================================================================
# limits_judge.tcl    footless slew and load limits of the routed core
# ============================================================================
#
# tclsh die/limits_judge.tcl -odb ODB -spef SPEF -sdc SDC -out FOLDER
#     -corner tt -lib LIB ?-lib LIB ...? ?-corner ss -lib LIB ...?
# tclsh die/limits_judge.tcl -out FOLDER -corner tt -lib LIB ... -dump DUMP ...

package require Tcl 8.6

namespace eval osc::limits {
    variable root            [file dirname [file dirname [file normalize [info script]]]]
    variable footless_inputs {
        osc_footless_nand2_1  {A A_N B B_N}
        osc_footless_aoi21_1  {A1 A1_N A2 A2_N B1 B1_N}
    }
    variable dump_script     die/limits.tcl

    # the one input the core ties, and its value
    variable tied_cell       osc_footless_nand2_1
    variable tied_input      B_N
    variable tied_value      0

    # report_check_types prints 4 digits in ns and pF
    variable slew_tolerance  0.1
    variable load_tolerance  0.1
}

source [file join $osc::limits::root char libread.tcl]

# ----------------------------------------------------------------------------
# Liberty limits
# ----------------------------------------------------------------------------

proc osc::limits::time_scale {path library} {
    if {![osc::libread::has $library time_unit]} {
        error "$path: no time_unit"
    }
    set unit [osc::libread::attribute $library time_unit]
    if {![regexp {^(\d+)(ns|ps)$} $unit -> count prefix]} {
        error "$path: time_unit '$unit' is not read"
    }
    return [expr {$count * ($prefix eq "ns" ? 1000.0 : 1.0)}]
}

proc osc::limits::load_scale {path library} {
    if {![osc::libread::has $library capacitive_load_unit]} {
        error "$path: no capacitive_load_unit"
    }
    lassign [osc::libread::attribute $library capacitive_load_unit] count prefix
    set prefix [string tolower $prefix]
    if {![string is double -strict $count] || $prefix ni {pf ff}} {
        error "$path: capacitive_load_unit '$count $prefix' is not read"
    }
    return [expr {$count * ($prefix eq "pf" ? 1000.0 : 1.0)}]
}

# Slew thresholds and derate of a library, which give max_transition its meaning
proc osc::limits::slew_basis {path library} {
    set basis {}
    foreach name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                  slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
                  slew_derate_from_library} {
        if {![osc::libread::has $library $name]} {
            error "$path: no $name"
        }
        lappend basis $name [osc::libread::attribute $library $name]
    }
    return $basis
}

# Returns a dict cell -> pin -> {max_transition ps max_capacitance fF}, the
# limits a pin states itself; a library default does not count.
proc osc::limits::read_limits {paths} {
    if {[llength $paths] == 0} {
        error "no Liberty file given"
    }
    set limits [dict create]
    set sources [dict create]
    set first_basis ""
    foreach path $paths {
        if {![file isfile $path]} {
            error "no Liberty file $path"
        }
        if {[catch {osc::libread::load $path} library]} {
            error "$path: $library"
        }
        set time [time_scale $path $library]
        set load [load_scale $path $library]
        set basis [slew_basis $path $library]
        if {$first_basis eq ""} {
            set first_basis $basis
            set first_path $path
        } elseif {$basis ne $first_basis} {
            error "$path measures slews on {$basis}, $first_path on {$first_basis}"
        }
        foreach cell [osc::libread::children $library cell] {
            set name [dict get $cell name]
            if {[dict exists $sources $name]} {
                error "cell $name is in both [dict get $sources $name] and $path"
            }
            dict set sources $name $path
            dict set limits $name {}
            foreach pin [osc::libread::children $cell pin] {
                set entry [dict create]
                foreach {attribute scale} [list max_transition $time max_capacitance $load] {
                    if {[osc::libread::has $pin $attribute]} {
                        set value [osc::libread::attribute $pin $attribute]
                        if {![string is double -strict $value] || $value <= 0} {
                            error "$path: $attribute '$value' of $name/[dict get $pin name]\
                                   is not a positive number"
                        }
                        dict set entry $attribute [expr {$value * $scale}]
                    }
                }
                dict set limits $name [dict get $pin name] $entry
            }
        }
    }
    return $limits
}

proc osc::limits::limit_of {limits cell port attribute} {
    if {![dict exists $limits $cell]} {
        error "cell $cell is in no Liberty file given"
    }
    if {![dict exists $limits $cell $port]} {
        error "cell $cell has no pin $port in the Liberty"
    }
    if {![dict exists $limits $cell $port $attribute]} {
        error "pin $cell/$port has no $attribute in the Liberty"
    }
    return [dict get $limits $cell $port $attribute]
}

# ----------------------------------------------------------------------------
# Dump of die/limits.tcl
# ----------------------------------------------------------------------------

proc osc::limits::number {text line_number} {
    if {![string is double -strict $text]} {
        error "line $line_number: not a number: $text"
    }
    return $text
}

# Returns a dict: corner, ties, slews, constants, loads, counts and the
# report lines
proc osc::limits::read_dump {path} {
    if {![file isfile $path]} {
        error "no dump $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set dump [dict create corner "" ties {} slews {} constants {} constant_count "" \
        loads {} counts {} report {} scales {}]
    set inside_report 0
    set report_seen 0
    set ended 0
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        if {$ended} {
            if {[string trim $line] ne ""} {
                error "$path line $line_number: text after end"
            }
            continue
        }
        if {$inside_report} {
            if {$line eq "report_end"} {
                set inside_report 0
            } elseif {[string range $line 0 1] eq "| "} {
                dict lappend dump report [string range $line 2 end]
            } elseif {$line eq "|"} {
                dict lappend dump report ""
            } else {
                error "$path line $line_number: garbled report line: $line"
            }
            continue
        }
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        set count [llength $fields]
        if {[catch {
            switch -- $kind {
                corner {
                    if {$count != 2} { error garbled }
                    dict set dump corner [lindex $fields 1]
                }
                units {
                    if {$count != 6 || [lrange $fields 1 3] ne {ps fF report}} { error garbled }
                    set scales [list [number [lindex $fields 4] $line_number] \
                                     [number [lindex $fields 5] $line_number]]
                    if {[lindex $scales 0] <= 0 || [lindex $scales 1] <= 0} { error garbled }
                    dict set dump scales $scales
                }
                ties {
                    if {$count != 5 || [lindex $fields 1] ne "one" || [lindex $fields 3] ne "zero"
                        || ![string is integer -strict [lindex $fields 2]]
                        || ![string is integer -strict [lindex $fields 4]]
                        || [dict get $dump ties] ne ""} { error garbled }
                    dict set dump ties [dict create one [lindex $fields 2] zero [lindex $fields 4]]
                }
                slew {
                    if {$count != 5} { error garbled }
                    lassign $fields - pin cell rise fall
                    dict lappend dump slews [dict create pin $pin cell $cell \
                        rise [number $rise $line_number] fall [number $fall $line_number]]
                }
                constant {
                    if {$count != 4 || [lindex $fields 2] ni {0 1}} { error garbled }
                    lassign $fields - pin value net
                    dict lappend dump constants [dict create pin $pin value $value net $net]
                }
                constants {
                    if {$count != 2 || ![string is integer -strict [lindex $fields 1]]
                        || [dict get $dump constant_count] ne ""} { error garbled }
                    dict set dump constant_count [lindex $fields 1]
                }
                load {
                    if {$count != 7} { error garbled }
                    lassign $fields - net drivers cells pin_cap wire_cap total
                    dict lappend dump loads [dict create net $net \
                        drivers [split $drivers ,] cells [split $cells ,] \
                        pin_cap [number $pin_cap $line_number] \
                        wire_cap [number $wire_cap $line_number] \
                        total [number $total $line_number]]
                }
                violations {
                    if {$count != 3 || [lindex $fields 1] ni {max_slew max_capacitance}
                        || ![string is integer -strict [lindex $fields 2]]} { error garbled }
                    dict set dump counts [lindex $fields 1] [lindex $fields 2]
                }
                report_begin {
                    if {$count != 1 || $report_seen} { error garbled }
                    set inside_report 1
                    set report_seen 1
                }
                end {
                    if {$count != 1} { error garbled }
                    set ended 1
                }
                default { error garbled }
            }
        } message]} {
            if {$message eq "garbled"} {
                error "$path line $line_number: garbled line: $line"
            }
            error "$path $message"
        }
    }

    if {!$ended} {
        error "$path ends without its end line"
    }
    if {$inside_report} {
        error "$path: the OpenSTA report never ends"
    }
    foreach {key what} {corner "corner line" scales "units line" ties "ties line"
                        constant_count "count of constant pins"} {
        if {[dict get $dump $key] eq ""} {
            error "$path has no $what"
        }
    }
    if {!$report_seen} {
        error "$path has no OpenSTA report"
    }
    foreach kind {max_slew max_capacitance} {
        if {![dict exists $dump counts $kind]} {
            error "$path has no $kind violation count"
        }
    }
    if {[llength [dict get $dump constants]] != [dict get $dump constant_count]} {
        error "$path lists [llength [dict get $dump constants]] constant pins but counts\
               [dict get $dump constant_count]"
    }
    if {[llength [dict get $dump slews]] == 0} {
        error "$path lists no footless input"
    }
    if {[llength [dict get $dump loads]] == 0} {
        error "$path lists no net into a footless input"
    }
    return $dump
}

# Rows of report_check_types -violators as {kind pin limit value}, in ps
# and fF; an empty report means no violation.
proc osc::limits::read_report {lines scales} {
    lassign $scales time_scale load_scale
    set to_ps [expr {$time_scale / 1e-12}]
    set to_ff [expr {$load_scale / 1e-15}]
    set rows {}
    set kind ""
    set number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set index 0
    foreach line $lines {
        incr index
        set trimmed [string trim $line]
        if {$trimmed eq ""} {
            continue
        }
        if {$trimmed eq "max slew"} {
            set kind max_slew
        } elseif {$trimmed eq "max capacitance"} {
            set kind max_capacitance
        } elseif {[regexp {^Pin\s+Limit\s+(Slew|Cap)\s+Slack$} $trimmed]
                  || [regexp {^-+$} $trimmed]} {
            if {$kind eq ""} {
                error "report line $index: a table before its title: $line"
            }
        } elseif {[regexp "^(\\S+)\\s+($number)\\s+($number)\\s+($number) \\(VIOLATED\\)\$" \
                       $trimmed -> pin limit value slack]} {
            if {$kind eq ""} {
                error "report line $index: a row before its title: $line"
            }
            set scale [expr {$kind eq "max_slew" ? $to_ps : $to_ff}]
            lappend rows [list $kind $pin [expr {$limit * $scale}] [expr {$value * $scale}]]
        } else {
            error "report line $index: garbled: $line"
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

# A chain name, or aoi21 for the AOI21 test
proc osc::limits::chain_of {name} {
    if {[regexp {^([a-z]+_fo[0-9]+)_} $name -> chain]} {
        return $chain
    }
    if {[string match aoi21_* $name]} {
        return aoi21
    }
    error "$name belongs to no chain and not to the AOI21 test"
}

# Slack of every footless input and every net into one, the violations, and
# OpenSTA's rows that no footless pin explains. A pin that OpenSTA holds
# constant has no edge, so its slew is listed but not judged; OpenSTA's own
# max_slew check still measures one there.
proc osc::limits::judge {dump limits} {
    variable footless_inputs
    variable tied_cell
    variable tied_input
    variable tied_value
    variable slew_tolerance
    variable load_tolerance

    set corner [dict get $dump corner]
    set slews {}
    set held {}
    set loads {}
    set violations {}
    set inputs [dict create]
    set drivers [dict create]

    # constant pins
    set listed [dict create]
    foreach row [dict get $dump slews] {
        dict set listed [dict get $row pin] [dict get $row cell]
    }
    set constants [dict create]
    foreach row [dict get $dump constants] {
        set pin [dict get $row pin]
        if {[dict exists $constants $pin]} {
            error "constant pin $pin is listed twice"
        }
        if {![dict exists $listed $pin]} {
            error "the constant list names $pin, which is no footless input of the ODB"
        }
        if {[dict get $listed $pin] ne $tied_cell || [lindex [split $pin /] end] ne $tied_input
            || [dict get $row value] != $tied_value} {
            error "OpenSTA holds $pin at [dict get $row value]; the core ties only\
                   $tied_input of $tied_cell, at $tied_value"
        }
        dict set constants $pin $row
    }
    set held_nets [dict create]
    dict for {pin row} $constants {
        dict incr held_nets [dict get $row net]
    }

    foreach row [dict get $dump slews] {
        set pin [dict get $row pin]
        set cell [dict get $row cell]
        set port [lindex [split $pin /] end]
        if {![dict exists $footless_inputs $cell] || $port ni [dict get $footless_inputs $cell]} {
            error "$pin ($cell) is not a footless input"
        }
        if {[dict exists $inputs $pin]} {
            error "$pin is listed twice"
        }
        set limit [limit_of $limits $cell $port max_transition]
        set rise [dict get $row rise]
        set fall [dict get $row fall]
        set worst [expr {max($rise, $fall)}]
        set entry [dict create corner $corner pin $pin chain [chain_of $pin] rise $rise \
            fall $fall worst $worst limit $limit]
        if {[dict exists $constants $pin]} {
            dict set entry value [dict get $constants $pin value]
            dict set entry net [dict get $constants $pin net]
            dict set inputs $pin [dict merge $entry {held 1}]
            lappend held $entry
            continue
        }
        if {$rise <= 0 || $fall <= 0} {
            error "$pin has a zero slew and is not held constant; OpenSTA did not time it"
        }
        set edge [expr {$fall >= $rise ? "fall" : "rise"}]
        dict set entry edge $edge
        dict set entry slack [expr {$limit - $worst}]
        dict set entry rise_slack [expr {$limit - $rise}]
        dict set entry fall_slack [expr {$limit - $fall}]
        dict set inputs $pin [dict merge $entry {held 0}]
        lappend slews $entry
        if {$worst > $limit} {
            lappend violations [dict merge $entry [dict create kind slew]]
        }
    }

    foreach row [dict get $dump loads] {
        set net [dict get $row net]
        set pins [dict get $row drivers]
        if {[llength $pins] != 1 || $pins eq "-"} {
            error "net $net has [expr {$pins eq "-" ? 0 : [llength $pins]}] drivers, one expected"
        }
        set driver [lindex $pins 0]
        set cell [lindex [dict get $row cells] 0]
        if {$cell eq "port"} {
            error "net $net is driven by $driver, which has no max_capacitance"
        }
        if {[dict get $row wire_cap] <= 0} {
            error "net $net has no wire capacitance; the SPEF may lack it"
        }
        set limit [limit_of $limits $cell [lindex [split $driver /] end] max_capacitance]
        set total [dict get $row total]
        if {abs([dict get $row pin_cap] + [dict get $row wire_cap] - $total) > $load_tolerance} {
            error "net $net: pin and wire capacitance do not add up to its total"
        }
        set constant_pins [expr {[dict exists $held_nets $net] ? [dict get $held_nets $net] : 0}]
        dict unset held_nets $net
        set entry [dict create corner $corner net $net chain [chain_of $net] driver $driver \
            pin_cap [dict get $row pin_cap] wire_cap [dict get $row wire_cap] \
            total $total limit $limit slack [expr {$limit - $total}] held $constant_pins]
        dict set drivers $driver $entry
        lappend loads $entry
        if {$total > $limit} {
            lappend violations [dict merge $entry [dict create kind load pin $driver]]
        }
    }
    if {[dict size $held_nets] > 0} {
        error "constant pins sit on net [lindex [dict keys $held_nets] 0], which has no load line"
    }

    # OpenSTA's rows against the judge's own
    set rows [read_report [dict get $dump report] [dict get $dump scales]]
    foreach kind {max_slew max_capacitance} {
        set listed [llength [lsearch -all -index 0 $rows $kind]]
        if {$listed != [dict get $dump counts $kind]} {
            error "OpenSTA counts [dict get $dump counts $kind] $kind violations but lists $listed"
        }
    }
    set others {}
    set held_rows {}
    set confirmed [dict create]
    foreach row $rows {
        lassign $row kind pin limit value
        if {$kind eq "max_slew" && [dict exists $inputs $pin]} {
            set entry [dict get $inputs $pin]
            set own_value [dict get $entry worst]
            set tolerance $slew_tolerance
        } elseif {$kind eq "max_capacitance" && [dict exists $drivers $pin]} {
            set entry [dict get $drivers $pin]
            set own_value [dict get $entry total]
            set tolerance $load_tolerance
        } else {
            lappend others $row
            continue
        }
        if {abs($limit - [dict get $entry limit]) > $tolerance
            || abs($value - $own_value) > $tolerance} {
            error [format "OpenSTA finds %s %.1f against %.1f at %s, the judge %.1f against %.1f" \
                $kind $value $limit $pin $own_value [dict get $entry limit]]
        }
        if {$kind eq "max_slew" && [dict get $entry held]} {
            lappend held_rows $row
        }
        dict set confirmed $pin 1
    }
    foreach violation $violations {
        if {![dict exists $confirmed [dict get $violation pin]]} {
            error "OpenSTA does not list [dict get $violation pin], which the judge finds over its limit"
        }
    }
    return [dict create corner $corner ties [dict get $dump ties] slews $slews held $held \
        loads $loads violations $violations others $others held_rows $held_rows]
}

# The entry of least slack in each chain, as chain -> entry
proc osc::limits::least_by_chain {entries {key slack}} {
    set least [dict create]
    foreach entry $entries {
        set chain [dict get $entry chain]
        if {![dict exists $least $chain]
            || [dict get $entry $key] < [dict get $least $chain $key]} {
            dict set least $chain $entry
        }
    }
    return $least
}

# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

proc osc::limits::slew_line {entry which} {
    return [format "%-3s %-13s %-4s slew least slack %8.1f ps at %-28s (slew %.1f ps, limit %.1f ps)" \
        [dict get $entry corner] [dict get $entry chain] $which [dict get $entry ${which}_slack] \
        [dict get $entry pin] [dict get $entry $which] [dict get $entry limit]]
}

proc osc::limits::load_line {entry} {
    dict with entry {
        return [format "%-3s %-13s load      least slack %8.2f fF at %-28s (net %s, load %.2f fF, limit %.2f fF)" \
            $corner $chain $slack $driver $net $total $limit]
    }
}

proc osc::limits::violation_line {violation} {
    dict with violation {
        if {$kind eq "slew"} {
            return [format "corner %s: %s %s slew %.1f ps over its max_transition %.1f ps" \
                $corner $pin $edge $worst $limit]
        }
        return [format "corner %s: %s load %.2f fF on net %s over its max_capacitance %.2f fF" \
            $corner $pin $total $net $limit]
    }
}

proc osc::limits::other_line {corner row} {
    lassign $row kind pin limit value
    set unit [expr {$kind eq "max_slew" ? "ps" : "fF"}]
    return [format "corner %s: OpenSTA %s violation at %s, %.2f %s against %.2f %s" \
        $corner $kind $pin $value $unit $limit $unit]
}

# Count of constant pins per chain, as "chain count, ..."
proc osc::limits::held_counts {held} {
    set counts [dict create]
    foreach entry $held {
        dict incr counts [dict get $entry chain]
    }
    return [join [lmap chain [lsort [dict keys $counts]] {
        list $chain [dict get $counts $chain]}] ", "]
}

proc osc::limits::held_line {result} {
    set held [dict get $result held]
    set line [format "%-3s constant      %d footless inputs held by OpenSTA, slew not judged" \
        [dict get $result corner] [llength $held]]
    if {[llength $held] > 0} {
        set worst [lindex [lsort -real -decreasing [lmap entry $held {dict get $entry worst}]] 0]
        append line [format " (%s; greatest slew OpenSTA computes there %.1f ps)" \
            [held_counts $held] $worst]
    }
    return $line
}

# Summary lines and the full tables of one corner's result
proc osc::limits::corner_text {result} {
    set corner [dict get $result corner]
    set summary [list [held_line $result]]
    set rise_least [least_by_chain [dict get $result slews] rise_slack]
    set fall_least [least_by_chain [dict get $result slews] fall_slack]
    set load_least [least_by_chain [dict get $result loads]]
    foreach chain [lsort [dict keys $rise_least]] {
        lappend summary [slew_line [dict get $rise_least $chain] rise]
        lappend summary [slew_line [dict get $fall_least $chain] fall]
        if {[dict exists $load_least $chain]} {
            lappend summary [load_line [dict get $load_least $chain]]
        }
    }

    set ties [dict get $result ties]
    set table [list "" [format "Tie outputs stated to OpenSTA at corner %s: %d at logic one, %d at logic zero" \
        $corner [dict get $ties one] [dict get $ties zero]]]
    lappend table "" "Footless inputs at corner $corner (ps)" \
        [format "%-30s %9s %9s %9s %9s" pin rise fall limit slack]
    foreach entry [lsort -real -index 0 [lmap entry [dict get $result slews] {
            list [dict get $entry slack] $entry}]] {
        set entry [lindex $entry 1]
        lappend table [format "%-30s %9.1f %9.1f %9.1f %9.1f" [dict get $entry pin] \
            [dict get $entry rise] [dict get $entry fall] [dict get $entry limit] [dict get $entry slack]]
    }

    lappend table "" "Footless inputs that OpenSTA holds constant at corner $corner,\
        with the slews it computes there but has no edge for (ps, not judged)" \
        [format "%-30s %5s %-24s %9s %9s %9s" pin value net rise fall limit]
    foreach entry [lsort -real -decreasing -index 0 [lmap entry [dict get $result held] {
            list [dict get $entry worst] $entry}]] {
        set entry [lindex $entry 1]
        lappend table [format "%-30s %5s %-24s %9.1f %9.1f %9.1f" [dict get $entry pin] \
            [dict get $entry value] [dict get $entry net] [dict get $entry rise] \
            [dict get $entry fall] [dict get $entry limit]]
    }
    if {[llength [dict get $result held_rows]] > 0} {
        lappend table "" "OpenSTA's max_slew rows at constant pins at corner $corner (ps, not violations)"
        foreach row [dict get $result held_rows] {
            lassign $row kind pin limit value
            lappend table [format "%-30s %9.1f against %.1f" $pin $value $limit]
        }
    }

    lappend table "" "Nets into footless inputs at corner $corner (fF; constant counts the\
        constant footless inputs on the net, whose load is judged all the same)" \
        [format "%-24s %-28s %8s %8s %8s %8s %8s %8s" net driver pins wire total limit slack constant]
    foreach entry [lsort -real -index 0 [lmap entry [dict get $result loads] {
            list [dict get $entry slack] $entry}]] {
        set entry [lindex $entry 1]
        lappend table [format "%-24s %-28s %8.2f %8.2f %8.2f %8.2f %8.2f %8d" [dict get $entry net] \
            [dict get $entry driver] [dict get $entry pin_cap] [dict get $entry wire_cap] \
            [dict get $entry total] [dict get $entry limit] [dict get $entry slack] \
            [dict get $entry held]]
    }
    return [list $summary $table]
}

# ----------------------------------------------------------------------------
# OpenROAD
# ----------------------------------------------------------------------------

proc osc::limits::run_openroad {corner libraries odb sdc spef folder} {
    variable root
    variable dump_script
    if {[auto_execok openroad] eq ""} {
        error "openroad not found on PATH"
    }
    set dump [file join $folder limits_$corner.dump]
    set log  [file join $folder limits_$corner.log]
    file delete $dump
    set environment [list OSC_LIMITS_CORNER $corner OSC_LIMITS_LIBS $libraries \
        OSC_LIMITS_ODB $odb OSC_LIMITS_SDC $sdc OSC_LIMITS_SPEF $spef OSC_LIMITS_DUMP $dump]
    foreach {name value} $environment {
        set ::env($name) $value
    }
    set failed [catch {exec openroad -no_init -no_splash -exit \
        [file join $root $dump_script] < /dev/null >& $log}]
    foreach {name value} $environment {
        unset ::env($name)
    }
    if {$failed} {
        error "OpenROAD failed at corner $corner; see $log"
    }
    if {![file isfile $dump]} {
        error "OpenROAD wrote no dump at corner $corner; see $log"
    }
    return $dump
}

# Footless inputs and tie outputs that die/core.tcl sets, to catch a run of
# another netlist, as {inputs count one count zero count}
proc osc::limits::expected_counts {} {
    variable root
    variable footless_inputs
    source [file join $root die core.tcl]
    set counts [osc::core::counts]
    set expected [dict create inputs 0]
    foreach {key cell} [list one $osc::core::tiehi zero $osc::core::tielo] {
        if {![dict exists $counts $cell]} {
            error "die/core.tcl sets no $cell"
        }
        dict set expected $key [dict get $counts $cell]
    }
    dict for {cell ports} $footless_inputs {
        if {![dict exists $counts $cell]} {
            error "die/core.tcl sets no $cell"
        }
        dict incr expected inputs [expr {[dict get $counts $cell] * [llength $ports]}]
    }
    return $expected
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc osc::limits::usage {} {
    return "usage: tclsh die/limits_judge.tcl ?-odb ODB -spef SPEF -sdc SDC? -out FOLDER\
            -corner NAME -lib LIB ?-lib LIB ...? ?-dump DUMP? ?-corner NAME ...?"
}

proc osc::limits::parse {arguments} {
    set options [dict create odb "" spef "" sdc "" out "" corners {}]
    set corner ""
    if {[llength $arguments] % 2 != 0} {
        error "an option without a value; [usage]"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -odb - -spef - -sdc - -out {
                dict set options [string range $option 1 end] $value
            }
            -corner {
                if {[dict exists $options corners $value]} {
                    error "corner $value is given twice"
                }
                set corner $value
                dict set options corners $corner [dict create libs {} dump ""]
            }
            -lib - -dump {
                if {$corner eq ""} {
                    error "$option before any -corner; [usage]"
                }
                if {$option eq "-lib"} {
                    dict with options corners $corner {
                        lappend libs $value
                    }
                } else {
                    dict set options corners $corner dump $value
                }
            }
            default {
                error "unknown option $option; [usage]"
            }
        }
    }
    if {[dict get $options out] eq ""} {
        error "no -out folder; [usage]"
    }
    if {[dict size [dict get $options corners]] == 0} {
        error "no -corner; [usage]"
    }
    set runs 0
    dict for {name corner} [dict get $options corners] {
        if {[llength [dict get $corner libs]] == 0} {
            error "corner $name has no -lib"
        }
        foreach path [dict get $corner libs] {
            if {![file isfile $path]} {
                error "no Liberty file $path"
            }
        }
        if {[dict get $corner dump] eq ""} {
            incr runs
        } elseif {![file isfile [dict get $corner dump]]} {
            error "no dump [dict get $corner dump]"
        }
    }
    if {$runs > 0} {
        foreach key {odb spef sdc} {
            set path [dict get $options $key]
            if {$path eq ""} {
                error "no -$key, which OpenROAD needs; [usage]"
            }
            if {![file isfile $path]} {
                error "no [string toupper $key] file $path"
            }
        }
    }
    return $options
}

proc osc::limits::main {arguments} {
    set options [parse $arguments]
    set folder [dict get $options out]
    file mkdir $folder

    set report [list "# Written by die/limits_judge.tcl; footless slews and loads of the routed core"]
    set summary {}
    set failures {}
    dict for {corner settings} [dict get $options corners] {
        set libraries [lmap path [dict get $settings libs] {file normalize $path}]
        set dump [dict get $settings dump]
        set ran [expr {$dump eq ""}]
        if {$ran} {
            set dump [run_openroad $corner $libraries \
                [file normalize [dict get $options odb]] [file normalize [dict get $options sdc]] \
                [file normalize [dict get $options spef]] [file normalize $folder]]
        }
        set data [read_dump $dump]
        if {[dict get $data corner] ne $corner} {
            error "$dump is of corner [dict get $data corner], not $corner"
        }
        if {$ran} {
            set expected [expected_counts]
            set found [llength [dict get $data slews]]
            if {$found != [dict get $expected inputs]} {
                error "corner $corner: the ODB has $found footless inputs, die/core.tcl sets\
                       [dict get $expected inputs]"
            }
            foreach key {one zero} {
                if {[dict get $data ties $key] != [dict get $expected $key]} {
                    error "corner $corner: [dict get $data ties $key] tie outputs stated at\
                           logic $key, die/core.tcl sets [dict get $expected $key]"
                }
            }
        }
        set result [judge $data [read_limits $libraries]]
        lassign [corner_text $result] lines table
        lappend summary {*}$lines
        lappend report "" "Corner $corner from $dump, limits from [join $libraries {, }]" {*}$lines {*}$table
        foreach violation [dict get $result violations] {
            lappend failures [violation_line $violation]
        }
        foreach row [dict get $result others] {
            lappend failures [other_line $corner $row]
        }
    }

    set verdict [expr {[llength $failures] == 0 ? "ok" : "FAIL"}]
    lappend report "" "Violations: [llength $failures]" {*}$failures
    set path [file join $folder limits.rpt]
    set handle [open $path w]
    puts $handle [join $report \n]
    close $handle

    foreach line $summary {
        puts $line
    }
    foreach line $failures {
        puts "error: $line"
    }
    puts "limits: $verdict, [llength $failures] violations; report $path"
    return [expr {$verdict eq "ok" ? 0 : 1}]
}

# exit 0 every limit met, 1 a limit is broken, 2 nothing could be judged
if {[info exists argv0] && [file tail $argv0] eq "limits_judge.tcl"} {
    if {[catch {osc::limits::main $argv} status]} {
        puts "error: $status"
        exit 2
    }
    exit $status
}
