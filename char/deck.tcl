# ============================================================================
# deck.tcl    ngspice decks of the characteriser and their results
# ============================================================================

# The separator charges its output through a narrow pass PMOS, and at 80 fF
# and ss it needs about 6 ns to come within 3 % of VDD, so a history step and
# the window after an arc are this long.
namespace eval osc::deck {
    variable step_s     6e-9
    variable edge_s     30e-12
    variable lead_s     1e-9
    variable settle_s   8e-9
    variable window_s   0.6e-9
    variable max_step_s 100e-12
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

# Net of a cell port in instance k; supplies get their own net per instance
# so that each side state's energy is read apart.
proc osc::deck::net {port k} {
    switch -- $port {
        VSS     {return 0}
        default {return "[string tolower $port]_$k"}
    }
}

# Time of each step of a history whose last step falls at arc_s.
proc osc::deck::step_times {history arc_s} {
    variable step_s
    set count [llength $history]
    set times {}
    for {set j 0} {$j < $count} {incr j} {
        lappend times [expr {$arc_s - ($count - 1 - $j) * $step_s}]
    }
    return $times
}

# PWL points of one input pin: fast edges for the history, the table's slew
# (20-80 %, a straight ramp over slew / 0.6) on the last step of arc_pin.
proc osc::deck::pwl {pin reset history arc_s vdd {arc_pin ""}} {
    variable edge_s
    set level [expr {[dict get $reset $pin] ? $vdd : 0.0}]
    set points [list 0 $level]
    set times [step_times $history $arc_s]
    set last [expr {[llength $history] - 1}]
    set index -1
    foreach step $history time $times {
        incr index
        if {![dict exists $step $pin]} {
            continue
        }
        set next [expr {[dict get $step $pin] ? $vdd : 0.0}]
        if {$next == $level} {
            error "step [expr {$index + 1}] sets $pin to the level it already has"
        }
        if {$index == $last && $pin eq $arc_pin} {
            lappend points [format %.6g $time] $level "{[format %.6g $time] + slew / 0.6}" $next
        } else {
            lappend points [format %.6g $time] $level [format %.6g [expr {$time + $edge_s}]] $next
        }
        set level $next
    }
    return "PWL([join $points])"
}

# Instance k of a cell with its own supply and an input source per pin,
# each driven through the history; with no history the inputs hold the
# reset levels.
proc osc::deck::instance {cell k vdd history arc_s {arc_pin ""}} {
    set reset [osc::cells::get $cell reset]
    set text "X$k [join [lmap port [osc::cells::get $cell ports] {net $port $k}]] $cell\n"
    append text "Vsupply_$k [net VDD $k] 0 $vdd\n"
    foreach pin [osc::cells::get $cell inputs] {
        if {[llength $history] == 0} {
            set source [expr {[dict get $reset $pin] ? $vdd : 0}]
        } else {
            set source [pwl $pin $reset $history $arc_s $vdd $arc_pin]
        }
        append text "Vin_${k}_[string tolower $pin] [net $pin $k] 0 $source\n"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Arc deck
# ----------------------------------------------------------------------------

# One deck for one arc at one corner: every side state is its own instance,
# and the control block runs each table point in turn.
proc osc::deck::arc {cell arc corner netlist slews loads} {
    variable lead_s
    variable step_s
    variable settle_s
    variable window_s
    variable max_step_s
    set vdd     [dict get $corner vdd]
    set related [dict get $arc related]
    set output  [dict get $arc output]
    set states  [dict get $arc states]

    set longest 0
    foreach history $states {
        set longest [expr {max($longest, [llength $history])}]
    }
    set arc_s [expr {$lead_s + ($longest - 1) * $step_s}]
    set last_step [lindex $states 0 end]
    if {![dict exists $last_step $related]} {
        error "$cell: the last step of an arc from $related does not move $related"
    }
    set input_rises [dict get $last_step $related]

    set text "* char $cell $related to $output [dict get $arc edge] at [dict get $corner name]\n"
    append text [osc::corners::header $corner]
    append text ".param slew = [lindex $slews 0]\n"
    append text ".param cload = [lindex $loads 0]\n"
    append text ".include $netlist\n"
    # A tight truncation-error bound, not a small fixed step, keeps the edges
    # within about 1 ps of a 1 ps-step run at a small part of its time.
    append text ".option method = gear reltol = 1e-4 trtol = 0.2\n\n"

    set k 0
    foreach history $states {
        incr k
        if {![dict exists [lindex $history end] $related]} {
            error "$cell: side state $k of the arc from $related does not end on $related"
        }
        if {[dict get [lindex $history end] $related] != $input_rises} {
            error "$cell: side state $k of the arc from $related moves it the other way"
        }
        append text [instance $cell $k $vdd $history $arc_s $related]
        foreach {pin function} [osc::cells::get $cell outputs] {
            append text "Cload_${k}_[string tolower $pin] [net $pin $k] 0 {cload}\n"
        }
        append text "\n"
    }

    # control block
    set half [expr {$vdd / 2.0}]
    set low  [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set in_edge  [expr {$input_rises ? "RISE" : "FALL"}]
    set out_edge [expr {[dict get $arc edge] eq "rise" ? "RISE" : "FALL"}]
    set first    [expr {$out_edge eq "RISE" ? $low : $high}]
    set second   [expr {$out_edge eq "RISE" ? $high : $low}]
    append text ".control\nset num_threads = 1\n"
    set point 0
    foreach slew $slews {
        foreach load $loads {
            set ramp [expr {$slew / 0.6}]
            set stop [expr {$arc_s + $ramp + $settle_s}]
            set start [expr {$arc_s - $window_s}]
            append text "alterparam slew = [format %.6g $slew]\n"
            append text "alterparam cload = [format %.6g $load]\n"
            append text "reset\n"
            append text "tran 10p [format %.6g $stop] [format %.6g $start] $max_step_s\n"
            set arc_text [format %.6g $arc_s]
            set stop_text [format %.6g $stop]
            set before [format %.6g [expr {$arc_s - 0.5e-9}]]
            set after [format %.6g [expr {$stop - 0.5e-9}]]
            for {set i 1} {$i <= $k} {incr i} {
                set in  "v([net $related $i])"
                set out "v([net $output $i])"
                set supply "i(Vsupply_$i)"
                set source "i(Vin_${i}_[string tolower $related])"
                append text "meas tran d$i TRIG $in VAL=$half $in_edge=1 TD=$arc_text TARG $out VAL=$half $out_edge=1 TD=$arc_text\n"
                append text "meas tran a$i WHEN $out=$first $out_edge=1 TD=$arc_text\n"
                append text "meas tran b$i WHEN $out=$second $out_edge=1 TD=$arc_text\n"
                append text "meas tran q$i INTEG $supply FROM=$arc_text TO=$stop_text\n"
                append text "meas tran c$i INTEG $source FROM=$arc_text TO=$stop_text\n"
                append text "meas tran l$i AVG $supply FROM=$before TO=$arc_text\n"
                append text "meas tran m$i AVG $supply FROM=$after TO=$stop_text\n"
                append text "echo result $point $i \$&d$i \$&a$i \$&b$i \$&q$i \$&c$i \$&l$i \$&m$i\n"
            }
            incr point
        }
    }
    append text "echo done $point\n.endc\n.end\n"
    return [list $text $arc_s]
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# A run's log must hold no ngspice error or failed measure and end with its
# own count of results.
proc osc::deck::check_log {log count what} {
    foreach line [split $log \n] {
        if {[regexp -nocase {(^|\s)(error|failed)} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    if {![regexp -line {^done (\d+)$} $log -> done] || $done != $count} {
        error "ngspice stopped before the last $what"
    }
}

# Result lines of an arc run: a dict point -> state -> {delay slew supply_charge
# input_charge leak_before leak_after window}. Every point and state must
# have one numeric line; a failed measure, an ngspice error or a missing
# line is an error.
proc osc::deck::read_arc {log points states arc_s slews loads} {
    variable settle_s
    check_log $log $points "table point"
    set results [dict create]
    foreach line [split $log \n] {
        if {![string match "result *" $line]} {
            continue
        }
        set fields [lrange [split [regsub -all {\s+} [string trim $line] " "] " "] 1 end]
        if {[llength $fields] != 9} {
            error "garbled result line: $line"
        }
        lassign $fields point state delay first second charge input before after
        foreach value [list $delay $first $second $charge $input $before $after] {
            if {![string is double -strict $value]} {
                error "garbled result line: $line"
            }
        }
        if {![string is integer -strict $point] || ![string is integer -strict $state]} {
            error "garbled result line: $line"
        }
        if {[dict exists $results $point $state]} {
            error "two results for point $point, side state $state"
        }
        set slew_index [expr {$point / [llength $loads]}]
        set slew [lindex $slews $slew_index]
        set window [expr {$slew / 0.6 + $settle_s}]
        set output_slew [expr {abs($second - $first)}]
        if {$output_slew <= 0} {
            error "output slew of zero at point $point, side state $state"
        }
        dict set results $point $state [list $delay $output_slew $charge $input $before $after $window]
    }
    for {set point 0} {$point < $points} {incr point} {
        for {set state 1} {$state <= $states} {incr state} {
            if {![dict exists $results $point $state]} {
                error "no result for point $point, side state $state"
            }
        }
    }
    return $results
}

# ----------------------------------------------------------------------------
# Capacitance deck
# ----------------------------------------------------------------------------

# The cell runs through every block in one instance, and through each arc
# history that no block holds in an instance of its own, at the smallest
# load. The charge that each input source gives on each of its edges, over
# the step that follows, is read as charge over swing.
proc osc::deck::capacitance {cell corner netlist load} {
    variable lead_s
    variable step_s
    set vdd       [dict get $corner vdd]
    set histories [list [concat {*}[osc::cells::get $cell blocks]]]
    lappend histories {*}[osc::cells::arc_histories $cell]
    set longest 0
    foreach history $histories {
        set longest [expr {max($longest, [llength $history])}]
    }
    set stop [expr {$lead_s + $longest * $step_s}]

    set text "* char $cell input capacitance at [dict get $corner name]\n"
    append text [osc::corners::header $corner]
    append text ".include $netlist\n"
    append text ".option method = gear reltol = 1e-4 trtol = 0.2\n\n"
    set k 0
    set measures ""
    set edges 0
    foreach history $histories {
        incr k
        set last_s [expr {$lead_s + ([llength $history] - 1) * $step_s}]
        append text [instance $cell $k $vdd $history $last_s]
        foreach {pin function} [osc::cells::get $cell outputs] {
            append text "Cload_${k}_[string tolower $pin] [net $pin $k] 0 [format %.6g $load]\n"
        }
        append text "\n"
        foreach step $history time [step_times $history $last_s] {
            foreach {pin value} $step {
                set from [format %.6g $time]
                set to [format %.6g [expr {$time + $step_s - 0.1e-9}]]
                set name "q$edges"
                append measures "meas tran $name INTEG i(Vin_${k}_[string tolower $pin]) FROM=$from TO=$to\n"
                append measures "echo charge $pin $value \$&$name\n"
                incr edges
            }
        }
    }
    append text ".control\nset num_threads = 1\n"
    append text "tran 10p [format %.6g $stop] 0 100p\n"
    append text $measures
    append text "echo done $edges\n.endc\n.end\n"
    return [list $text $edges]
}

# Charge lines of a capacitance run: the largest charge over swing of each
# pin, in farads.
proc osc::deck::read_capacitance {log edges vdd pins} {
    check_log $log $edges "edge"
    set largest [dict create]
    set seen 0
    foreach line [split $log \n] {
        if {![string match "charge *" $line]} {
            continue
        }
        set fields [lrange [split [regsub -all {\s+} [string trim $line] " "] " "] 1 end]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 2]]} {
            error "garbled charge line: $line"
        }
        lassign $fields pin value charge
        if {$pin ni $pins} {
            error "charge line of an unknown pin: $line"
        }
        set capacitance [expr {abs($charge) / $vdd}]
        if {![dict exists $largest $pin] || $capacitance > [dict get $largest $pin]} {
            dict set largest $pin $capacitance
        }
        incr seen
    }
    if {$seen != $edges} {
        error "$seen charge lines for $edges edges"
    }
    foreach pin $pins {
        if {![dict exists $largest $pin]} {
            error "no edge of pin $pin in the capacitance run"
        }
    }
    return $largest
}

# ----------------------------------------------------------------------------
# Leakage decks
# ----------------------------------------------------------------------------

# Nets of a cell's subcircuit in a flat netlist that are not its ports, in
# lower case as ngspice names them.
proc osc::deck::internal_nets {netlist cell} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "no subcircuit $cell in $netlist"
    }
    set ports [string tolower $ports]
    set nets {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -regexp -- [string index [lindex $fields 0] 0] {
            {[Xx]} {set count 4}
            {[CcRr]} {set count 2}
            default {continue}
        }
        foreach net [lrange $fields 1 $count] {
            set net [string tolower $net]
            if {$net ni $ports && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Levels of every input after a history.
proc osc::deck::levels {reset history} {
    set levels $reset
    foreach step $history {
        foreach {pin value} $step {
            dict set levels $pin $value
        }
    }
    return $levels
}

# First pass: each leakage state is one instance driven through its
# history, and the voltage of every net at the end is printed.
proc osc::deck::settle {cell corner netlist} {
    variable lead_s
    variable step_s
    set vdd    [dict get $corner vdd]
    set states [osc::cells::get $cell leakage]
    set inner  [internal_nets $netlist $cell]

    set longest 1
    foreach state $states {
        set longest [expr {max($longest, [llength [dict get $state history]])}]
    }
    set last_s [expr {$lead_s + ($longest - 1) * $step_s}]
    set stop [format %.6g [expr {$last_s + 2 * $step_s}]]

    set text "* char $cell leakage states at [dict get $corner name]\n"
    append text [osc::corners::header $corner]
    append text ".include $netlist\n"
    append text ".option method = gear reltol = 1e-4\n\n"
    set k 0
    set probes {}
    foreach state $states {
        incr k
        append text [instance $cell $k $vdd [dict get $state history] $last_s]
        foreach {pin function} [osc::cells::get $cell outputs] {
            lappend probes $k [net $pin $k] "v([net $pin $k])"
        }
        foreach name $inner {
            lappend probes $k "x$k.$name" "v(x$k.$name)"
        }
    }
    append text "\n.control\nset num_threads = 1\n"
    append text "tran 10p $stop 0 100p\n"
    set index 0
    foreach {k name probe} $probes {
        append text "meas tran level$index FIND $probe AT=$stop\n"
        append text "echo level $k $name \$&level$index\n"
        incr index
    }
    append text "echo done $index\n.endc\n.end\n"
    return [list $text $index]
}

# Final levels of a settling run: a dict net -> volts, every probe present.
proc osc::deck::read_levels {log probes} {
    check_log $log $probes "net"
    set levels [dict create]
    foreach line [split $log \n] {
        if {![string match "level *" $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 2]]} {
            error "garbled level line: $line"
        }
        dict set levels [lindex $fields 1] [lindex $fields 2]
    }
    if {[dict size $levels] != $probes} {
        error "[dict size $levels] net levels for $probes probes"
    }
    return $levels
}

# Second pass: one operating point per state, at the levels of its history
# and with every net started where the first pass left it, as a dynamic
# node has no operating point of its own.
proc osc::deck::leakage {cell corner netlist levels} {
    set vdd    [dict get $corner vdd]
    set ports  [osc::cells::get $cell ports]
    set reset  [osc::cells::get $cell reset]
    set inputs [osc::cells::get $cell inputs]
    set states [osc::cells::get $cell leakage]

    set text "* char $cell leakage at [dict get $corner name]\n"
    append text [osc::corners::header $corner]
    append text ".include $netlist\n\n"
    set k 0
    set sums {}
    foreach state $states {
        incr k
        set values [levels $reset [dict get $state history]]
        append text "X$k [join [lmap port $ports {net $port $k}]] $cell\n"
        append text "Vsupply_$k [net VDD $k] 0 $vdd\n"
        set terms [list "v([net VDD $k]) * i(Vsupply_$k)"]
        foreach pin $inputs {
            set level [expr {[dict get $values $pin] ? $vdd : 0}]
            set source "Vin_${k}_[string tolower $pin]"
            append text "$source [net $pin $k] 0 $level\n"
            lappend terms "v([net $pin $k]) * i($source)"
        }
        lappend sums "let power$k = -([join $terms { + }])"
    }
    dict for {name value} $levels {
        append text ".nodeset v($name) = $value\n"
    }
    append text "\n.control\nset num_threads = 1\nop\n"
    for {set i 1} {$i <= $k} {incr i} {
        append text "[lindex $sums [expr {$i - 1}]]\n"
        append text "echo power $i \$&power$i\n"
    }
    append text "echo done $k\n.endc\n.end\n"
    return [list $text $k]
}

# Power lines of a leakage run, in watts, in state order.
proc osc::deck::read_leakage {log states} {
    check_log $log $states "leakage state"
    set powers [dict create]
    foreach line [split $log \n] {
        if {![string match "power *" $line]} {
            continue
        }
        set fields [lrange [split [regsub -all {\s+} [string trim $line] " "] " "] 1 end]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]
                || ![string is integer -strict [lindex $fields 0]]} {
            error "garbled power line: $line"
        }
        dict set powers [lindex $fields 0] [lindex $fields 1]
    }
    set list {}
    for {set i 1} {$i <= $states} {incr i} {
        if {![dict exists $powers $i]} {
            error "no power for leakage state $i"
        }
        lappend list [dict get $powers $i]
    }
    return $list
}

# ----------------------------------------------------------------------------
# Choice of side state
# ----------------------------------------------------------------------------

# Side state with the largest delay at one point: {state result}.
proc osc::deck::slowest {states} {
    set best ""
    set best_state ""
    dict for {state result} $states {
        if {$best eq "" || [lindex $result 0] > [lindex $best 0]} {
            set best $result
            set best_state $state
        }
    }
    if {$best eq ""} {
        error "no side state to choose from"
    }
    return [list $best_state $best]
}
