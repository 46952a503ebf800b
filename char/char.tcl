#!/usr/bin/env tclsh
# ============================================================================
# char.tcl    characterise the cells and write their Liberty
# ============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here corners.tcl]
source [file join $here cells.tcl]
source [file join $here deck.tcl]
source [file join $here liberty.tcl]

proc fail {message} {
    puts stderr "char: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

set options [dict create \
    -jobs       2 \
    -netlists   [file join $root build extracted] \
    -schematics [file join $root build spice] \
    -c2         [file join $here c2_slew.tcl] \
    -lef        [file join $root views lef] \
    -work       [file join $root build char] \
    -out        [file join $root build views lib] \
    -corners    {tt ss} \
    -cells      [osc::cells::names] \
    -limit      "" \
    -slews      {20e-12 60e-12 150e-12 300e-12 600e-12} \
    -loads      {1e-15 4e-15 10e-15 30e-15 80e-15} \
    -target     6e-12]
if {[llength $argv] % 2 != 0} {
    fail "option without a value: [lindex $argv end]"
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        fail "unknown option $option (known: [join [dict keys $options] {, }])"
    }
    dict set options $option $value
}
set jobs [dict get $options -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "-jobs must be a whole number of at least 1, not $jobs"
}
foreach name [dict get $options -corners] {
    if {[catch {osc::corners::get $name} message]} {
        fail $message
    }
}
# the table range of the specification
set range(-slews) {20e-12 600e-12}
set range(-loads) {1e-15 80e-15}
foreach option {-slews -loads} {
    lassign $range($option) least most
    foreach value [dict get $options $option] {
        if {[string is double -strict $value]
                && ($value < $least * (1 - 1e-9) || $value > $most * (1 + 1e-9))} {
            fail "$option point $value lies outside the table range $least to $most"
        }
    }
    set previous 0
    foreach value [dict get $options $option] {
        if {![string is double -strict $value] || $value <= $previous} {
            fail "$option must rise from above zero: [dict get $options $option]"
        }
        set previous $value
    }
    if {[llength [dict get $options $option]] < 2} {
        fail "$option needs at least two points"
    }
}
set limit [dict get $options -limit]
if {$limit ne "" && (![string is double -strict $limit] || $limit <= 0)} {
    fail "-limit must be a slew in seconds above zero, not $limit"
}

# files of each cell
foreach cell [dict get $options -cells] {
    if {$cell ni [osc::cells::names]} {
        fail "no cell named $cell in the characteriser"
    }
    set netlist [file join [dict get $options -netlists] $cell.spice]
    if {![file isfile $netlist]} {
        fail "no extracted netlist $netlist (signoff extract writes it)"
    }
    set lef [file join [dict get $options -lef] $cell.lef]
    if {![file isfile $lef]} {
        fail "no LEF view $lef, which gives the cell's area"
    }
}

# the c2 sweep of each footless cell reads both of its netlists
if {$limit eq ""} {
    foreach cell [dict get $options -cells] {
        if {[llength [osc::cells::get $cell rails]] == 0} {
            continue
        }
        if {![file isfile [dict get $options -c2]]} {
            fail "no c2 bench [dict get $options -c2]"
        }
        set schematic [file join [dict get $options -schematics] $cell.spice]
        if {![file isfile $schematic]} {
            fail "no schematic netlist $schematic, which the c2 sweep of $cell reads"
        }
    }
}
if {![info exists env(PDK_ROOT)]
        || ![file isfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]} {
    fail "PDK_ROOT must name a folder holding ihp-sg13g2 with its ngspice set-up"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice not found on PATH"
}

# ----------------------------------------------------------------------------
# Job pool
# ----------------------------------------------------------------------------

# A job is a dict: name, needs (job names), start (a script returning the
# command and folder) and finish (a script given the log). At most -jobs
# run at once. After the first failure no job starts, and the pool ends
# once the running ones have.
set pool(jobs)     {}
set pool(running)  0
set pool(done)     {}
set pool(failed)   ""
set pool(started)  {}

proc add_job {name needs start finish} {
    global pool
    lappend pool(jobs) [dict create name $name needs $needs start $start finish $finish]
}

proc launch_ready {} {
    global pool jobs
    foreach job $pool(jobs) {
        if {$pool(running) >= $jobs || $pool(failed) ne ""} {
            return
        }
        set name [dict get $job name]
        if {$name in $pool(started)} {
            continue
        }
        set ready 1
        foreach need [dict get $job needs] {
            if {$need ni $pool(done)} {
                set ready 0
            }
        }
        if {!$ready} {
            continue
        }
        lappend pool(started) $name
        if {[catch {uplevel #0 [dict get $job start]} result]} {
            set pool(failed) "$name: $result"
            return
        }
        lassign $result command folder
        set log [file join $folder run.log]
        set channel [open "|[list {*}$command < /dev/null 2>@1]" r]
        fconfigure $channel -blocking 0
        set pool(output,$channel) ""
        fileevent $channel readable [list job_done $channel $job $log]
        incr pool(running)
    }
}

proc job_done {channel job log} {
    global pool
    append pool(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr pool(running) -1
    set name [dict get $job name]
    set text $pool(output,$channel)
    unset pool(output,$channel)
    set handle [open $log w]
    puts -nonewline $handle $text
    close $handle
    set problem ""
    if {$status} {
        set lines [lsearch -all -inline -regexp [split $text \n] {(?i)error|fatal|abort|failed}]
        if {[llength $lines] == 0} {
            set lines [lrange [split [string trim $text] \n] end-5 end]
        }
        set problem "$name: the run failed ($log)\n    [join [lrange $lines 0 5] "\n    "]"
    } elseif {[catch {uplevel #0 [list {*}[dict get $job finish] $text]} result]} {
        set problem "$name: $result ($log)"
    } else {
        lappend pool(done) $name
    }
    # the first failure is the one reported
    if {$problem ne "" && $pool(failed) eq ""} {
        set pool(failed) $problem
    }
    if {$pool(failed) eq "" && [llength $pool(done)] == [llength $pool(jobs)]} {
        set ::pool_finished 1
        return
    }
    launch_ready
    if {$pool(running) == 0} {
        set ::pool_finished 1
    }
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc run_folder {parts} {
    global options env
    set folder [file join [dict get $options -work] {*}$parts]
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    return $folder
}

proc ngspice_command {folder deck} {
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    return [list [list env PDK=ihp-sg13g2 sh -c "cd '$folder' && exec ngspice -b deck.sp"] $folder]
}

proc netlist_of {cell} {
    global options
    return [file normalize [file join [dict get $options -netlists] $cell.spice]]
}

proc schematic_of {cell} {
    global options
    return [file normalize [file join [dict get $options -schematics] $cell.spice]]
}

# Slew index of a cell: footless rails end at the limit, which is at most
# the end of the table.
proc slews_of {cell} {
    global options limit
    if {[llength [osc::cells::get $cell rails]] == 0} {
        return [dict get $options -slews]
    }
    if {$limit eq ""} {
        set_limit
    }
    set first [lindex [dict get $options -slews] 0]
    set count [llength [dict get $options -slews]]
    set last [lindex [dict get $options -slews] end]
    if {$limit <= $first || $limit > $last * (1 + 1e-9)} {
        error "the footless limit [format %.1f [expr {$limit * 1e12}]] ps lies outside the table range"
    }
    if {$limit >= $last * (1 - 1e-9)} {
        return [dict get $options -slews]
    }
    set slews {}
    for {set i 0} {$i < $count} {incr i} {
        set value [expr {$first * pow($limit / $first, $i / double($count - 1))}]
        lappend slews [expr {round($value * 1e12) * 1e-12}]
    }
    return $slews
}

proc start_arc {cell index corner_name} {
    global options results
    set arc [lindex [osc::cells::get $cell arcs] $index]
    set corner [osc::corners::get $corner_name]
    set slews [slews_of $cell]
    set loads [dict get $options -loads]
    lassign [osc::deck::arc $cell $arc $corner [netlist_of $cell] $slews $loads] deck arc_s
    dict set results $corner_name arc $cell $index setup [list $arc_s $slews $loads]
    set folder [run_folder [list $corner_name $cell arc$index]]
    return [ngspice_command $folder $deck]
}

proc finish_arc {cell index corner_name log} {
    global results
    set arc [lindex [osc::cells::get $cell arcs] $index]
    lassign [dict get $results $corner_name arc $cell $index setup] arc_s slews loads
    set points [expr {[llength $slews] * [llength $loads]}]
    set states [llength [dict get $arc states]]
    set values [osc::deck::read_arc $log $points $states $arc_s $slews $loads]
    dict set results $corner_name arc $cell $index values $values
}

proc start_capacitance {cell corner_name} {
    global options results
    set corner [osc::corners::get $corner_name]
    lassign [osc::deck::capacitance $cell $corner [netlist_of $cell] \
        [lindex [dict get $options -loads] 0]] deck edges
    dict set results $corner_name capacitance_edges $cell $edges
    set folder [run_folder [list $corner_name $cell capacitance]]
    return [ngspice_command $folder $deck]
}

proc finish_capacitance {cell corner_name log} {
    global results
    set corner [osc::corners::get $corner_name]
    set edges [dict get $results $corner_name capacitance_edges $cell]
    set values [osc::deck::read_capacitance $log $edges [dict get $corner vdd] \
        [osc::cells::get $cell inputs]]
    dict set results $corner_name capacitance $cell $values
}

proc start_settle {cell corner_name} {
    global results
    set corner [osc::corners::get $corner_name]
    lassign [osc::deck::settle $cell $corner [netlist_of $cell]] deck probes
    dict set results $corner_name probes $cell $probes
    set folder [run_folder [list $corner_name $cell settle]]
    return [ngspice_command $folder $deck]
}

proc finish_settle {cell corner_name log} {
    global results
    set probes [dict get $results $corner_name probes $cell]
    dict set results $corner_name levels $cell [osc::deck::read_levels $log $probes]
}

proc start_leakage {cell corner_name} {
    global results
    set corner [osc::corners::get $corner_name]
    set levels [dict get $results $corner_name levels $cell]
    lassign [osc::deck::leakage $cell $corner [netlist_of $cell] $levels] deck states
    set folder [run_folder [list $corner_name $cell leakage]]
    return [ngspice_command $folder $deck]
}

proc finish_leakage {cell corner_name log} {
    global results
    set states [llength [osc::cells::get $cell leakage]]
    dict set results $corner_name leakage $cell [osc::deck::read_leakage $log $states]
}

proc start_sweep {cell corner_name} {
    global options
    set folder [file join [dict get $options -work] $corner_name $cell c2_slew]
    file delete -force $folder
    file mkdir $folder
    set command [list [info nameofexecutable] [dict get $options -c2] sweep \
        --cell $cell --netlist [netlist_of $cell] --schematic [schematic_of $cell] \
        --corner $corner_name --dir $folder]
    return [list $command $folder]
}

proc finish_sweep {cell corner_name log} {
    global results
    if {![regexp -line {^limit_slew_ps = ([0-9.eE+-]+)$} $log -> value]
            || ![string is double -strict $value] || $value <= 0} {
        error "the constraint-2 sweep of $cell printed no limit_slew_ps"
    }
    dict set results limits $corner_name $cell [expr {$value * 1e-12}]
}

# Every footless rail shares one limit, the least over the footless cells
# and the corners, so it holds for each cell at the slower corner.
proc set_limit {} {
    global results limit options footless
    lassign [osc::liberty::least_limit [dict get $results limits] \
        [dict get $options -corners] $footless] least corner cell
    set limit [expr {floor($least * 1e12) * 1e-12}]
    dict set results limit_set_by [list $cell $corner]
}

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

proc cell_area {cell} {
    global options
    set handle [open [file join [dict get $options -lef] $cell.lef] r]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "no SIZE statement in the LEF of $cell"
    }
    return [expr {$width * $height}]
}

# Tables of one arc: delay and slew of the slowest side state at each point,
# and its energy less leakage and, where the supply charges it, the load.
proc arc_tables {cell index corner_name} {
    global results
    set corner [osc::corners::get $corner_name]
    set vdd [dict get $corner vdd]
    set arc [lindex [osc::cells::get $cell arcs] $index]
    lassign [dict get $results $corner_name arc $cell $index setup] arc_s slews loads
    set values [dict get $results $corner_name arc $cell $index values]
    set delay {}
    set slew {}
    set energy {}
    set point 0
    foreach input_slew $slews {
        set delay_row {}
        set slew_row {}
        set energy_row {}
        foreach load $loads {
            lassign [osc::deck::slowest [dict get $values $point]] state worst
            lassign $worst value output_slew charge input before after window
            lappend delay_row $value
            lappend slew_row $output_slew
            set leak [expr {($before + $after) / 2.0 * $window}]
            set supplied [expr {-$vdd * ($charge - $leak)}]
            if {[dict get $arc supply] && [dict get $arc edge] eq "rise"} {
                set supplied [expr {$supplied - $load * $vdd * $vdd}]
            }
            lappend energy_row $supplied
            incr point
        }
        lappend delay $delay_row
        lappend slew $slew_row
        lappend energy $energy_row
    }
    return [dict create index1 $slews index2 $loads delay $delay slew $slew energy $energy]
}

proc build_library {corner_name} {
    global results limit
    set corner [osc::corners::get $corner_name]
    set cells [dict create]
    foreach cell [dict get $::options -cells] {
        set data [dict create area [cell_area $cell] inputs {} outputs {} leakage {}]
        set capacitance [dict get $results $corner_name capacitance $cell]
        set rails [osc::cells::get $cell rails]
        foreach pin [osc::cells::get $cell inputs] {
            set input [dict create capacitance [dict get $capacitance $pin]]
            if {$pin in $rails} {
                dict set input max_transition $limit
            }
            dict set data inputs $pin $input
        }
        foreach state [osc::cells::get $cell leakage] power [dict get $results $corner_name leakage $cell] {
            dict lappend data leakage [dict create when [dict get $state when] value $power]
        }
        foreach {pin function} [osc::cells::get $cell outputs] {
            set timing {}
            set power [dict create]
            set index 0
            foreach arc [osc::cells::get $cell arcs] {
                if {[dict get $arc output] eq $pin} {
                    set tables [arc_tables $cell $index $corner_name]
                    set edge [dict get $arc edge]
                    lappend timing [dict create related [dict get $arc related] \
                        sense [dict get $arc sense] when [dict get $arc when] \
                        index1 [dict get $tables index1] index2 [dict get $tables index2] \
                        $edge [dict create delay [dict get $tables delay] slew [dict get $tables slew]]]
                    set related [dict get $arc related]
                    if {![dict exists $power $related]} {
                        dict set power $related [dict create related $related \
                            index1 [dict get $tables index1] index2 [dict get $tables index2]]
                    }
                    dict set power $related $edge [dict get $tables energy]
                }
                incr index
            }
            set output [dict create function $function timing [merge_groups $timing] \
                power [dict values $power]]
            dict set data outputs $pin $output
        }
        dict set cells $cell $data
    }
    set_max_capacitance cells $corner_name
    return [dict create name oscchain_$corner_name corner $corner cells $cells \
        generator "char/char.tcl from the netlists of signoff extract"]
}

# Groups of one related pin with the same when and sense become one group.
proc merge_groups {groups} {
    set merged [dict create]
    foreach group $groups {
        set key [list [dict get $group related] [dict get $group when] [dict get $group sense]]
        if {[dict exists $merged $key]} {
            foreach edge {rise fall} {
                if {[dict exists $group $edge]} {
                    if {[dict exists $merged $key $edge]} {
                        error "two $edge arcs share the related pin and condition $key"
                    }
                    dict set merged $key $edge [dict get $group $edge]
                }
            }
        } else {
            dict set merged $key $group
        }
    }
    return [dict values $merged]
}

# Every output that drives footless rails gets the least load at which its
# rising or its falling slew, with its input at the footless limit, reaches
# that limit. Timing checks hold both edges at a rail to max_transition, and
# the separator's rising edge through its pass PMOS is the slower one.
proc set_max_capacitance {cells_name corner_name} {
    upvar $cells_name cells
    global limit results
    if {$limit eq ""} {
        error "the footless limit is not known: characterise a footless cell or give -limit"
    }
    set drivers {
        osc_footless_nand2_1  {Y Y_N}
        osc_footless_aoi21_1  {Y Y_N}
        osc_separator_1       {X X_N}
    }
    dict for {cell pins} $drivers {
        if {![dict exists $cells $cell]} {
            continue
        }
        foreach pin $pins {
            if {[catch {osc::liberty::least_load [dict get $cells $cell outputs $pin timing] $limit} found]} {
                error "no max_capacitance of $cell/$pin: $found"
            }
            lassign $found load edge
            dict set cells $cell outputs $pin max_capacitance $load
            dict set results $corner_name max_capacitance $cell/$pin [list $load $edge]
        }
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set results [dict create]
set started [clock milliseconds]
set cells [dict get $options -cells]
set footless [lmap cell $cells {expr {[llength [osc::cells::get $cell rails]] ? $cell : [continue]}}]

set sweeps {}
if {[llength $footless] > 0 && $limit eq ""} {
    foreach corner_name [dict get $options -corners] {
        foreach cell $footless {
            add_job $corner_name/$cell/c2_sweep {} \
                [list start_sweep $cell $corner_name] [list finish_sweep $cell $corner_name]
            lappend sweeps $corner_name/$cell/c2_sweep
        }
    }
}
foreach corner_name [dict get $options -corners] {
    foreach cell $cells {
        set needs [expr {$cell in $footless ? $sweeps : {}}]
        set count [llength [osc::cells::get $cell arcs]]
        for {set index 0} {$index < $count} {incr index} {
            add_job $corner_name/$cell/arc$index $needs \
                [list start_arc $cell $index $corner_name] [list finish_arc $cell $index $corner_name]
        }
        add_job $corner_name/$cell/capacitance {} \
            [list start_capacitance $cell $corner_name] [list finish_capacitance $cell $corner_name]
        add_job $corner_name/$cell/settle {} \
            [list start_settle $cell $corner_name] [list finish_settle $cell $corner_name]
        add_job $corner_name/$cell/leakage [list $corner_name/$cell/settle] \
            [list start_leakage $cell $corner_name] [list finish_leakage $cell $corner_name]
    }
}

launch_ready
if {$pool(failed) eq "" && $pool(running) > 0} {
    vwait pool_finished
}
if {$pool(failed) ne ""} {
    fail $pool(failed)
}
if {[llength $pool(done)] != [llength $pool(jobs)]} {
    fail "only [llength $pool(done)] of [llength $pool(jobs)] runs finished"
}

file mkdir [dict get $options -out]
foreach corner_name [dict get $options -corners] {
    if {[catch {build_library $corner_name} library]} {
        fail "$corner_name: $library"
    }
    set path [file join [dict get $options -out] oscchain_$corner_name.lib]
    set handle [open $path w]
    puts -nonewline $handle [osc::liberty::write $library]
    close $handle
    puts "char: wrote $path"
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
if {[llength $footless] > 0} {
    if {[dict exists $results limits]} {
        dict for {corner_name found} [dict get $results limits] {
            dict for {cell value} $found {
                puts [format "char: footless limit of %s at %s: %.1f ps" $cell $corner_name \
                    [expr {$value * 1e12}]]
            }
        }
        lassign [dict get $results limit_set_by] cell corner_name
        puts [format "char: max_transition of footless rails: %.0f ps (%s at %s)" \
            [expr {$limit * 1e12}] $cell $corner_name]
    } else {
        puts [format "char: max_transition of footless rails: %.0f ps (-limit)" [expr {$limit * 1e12}]]
    }
    foreach corner_name [dict get $options -corners] {
        if {![dict exists $results $corner_name max_capacitance]} {
            continue
        }
        dict for {pin found} [dict get $results $corner_name max_capacitance] {
            lassign $found load edge
            puts [format "char: max_capacitance of %s at %s: %.2f fF (edge %s)" $pin $corner_name \
                [expr {$load * 1e15}] $edge]
        }
    }
}
puts [format "char: %d runs in %.1f s with %d jobs" [llength $pool(jobs)] $seconds $jobs]
