# ============================================================================
# test_liberty_own.tcl    Liberty figures that sign-off does not simulate
# ============================================================================

package require Tcl 8.6

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build test liberty_own]
set libs    [file join $root build views lib]
set netlists [file join $root build extracted]

source [file join $root tests harness.tcl]
source [file join $root char corners.tcl]
source [file join $root char libread.tcl]
source [file join $root char liberty.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

# Timing group of a cell for a related pin and edge.
proc group_of {library cell output related edge} {
    set pin [osc::libread::child [osc::libread::child $library cell $cell] pin $output]
    set found {}
    foreach timing [osc::libread::children $pin timing] {
        if {[osc::libread::attribute $timing related_pin] eq $related
                && [llength [osc::libread::children $timing cell_$edge]] == 1} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] $edge groups from $related to $cell/$output"
    }
    return [lindex $found 0]
}

# Reset levels, instance nets, loaded outputs and inverting inputs of each
# simulated cell
set benches {
    osc_footless_nand2_1 {levels {P 1 A 0 A_N 0 B 0 B_N 0} nets {a a_n b b_n p y y_n} loads {y y_n} inverting {}}
    osc_footless_aoi21_1 {levels {P 1 A1 0 A1_N 0 A2 0 A2_N 0 B1 0 B1_N 0}
                          nets {a1 a1_n a2 a2_n b1 b1_n p y y_n} loads {y y_n} inverting {}}
    osc_separator_1      {levels {P 1 A 0 A_N 0}           nets {a a_n p x x_n}       loads {x x_n} inverting {P}}
    osc_footed_nand2_1   {levels {CLK 0 A 0 A_N 0 B 0 B_N 0} nets {a a_n b b_n clk y y_n} loads {y y_n} inverting {}}
}

# One gate driven through a step list (2 ns a step, 20 ps edges), the last
# step at the given slew; prints delay, slew and the related source's charge
# over the arc.
proc cell_run {name corner_name cell steps related output slew load} {
    global scratch netlists env benches
    set corner [osc::corners::get $corner_name]
    set vdd [dict get $corner vdd]
    set bench [dict get $benches $cell]
    set levels [dict get $bench levels]
    set points [dict create]
    dict for {pin level} $levels {
        dict set points $pin [list 0 [expr {$level * $vdd}]]
    }
    set time 1e-9
    set last [expr {[llength $steps] - 1}]
    set index 0
    foreach step $steps {
        foreach {pin level} $step {
            set ramp [expr {$index == $last ? $slew / 0.6 : 20e-12}]
            dict lappend points $pin $time [expr {[dict get $levels $pin] * $vdd}] \
                [expr {$time + $ramp}] [expr {$level * $vdd}]
            dict set levels $pin $level
        }
        if {$index < $last} {
            set time [expr {$time + 2e-9}]
        }
        incr index
    }
    set arc $time
    set stop [expr {$arc + $slew / 0.6 + 3e-9}]
    set in_edge [expr {[dict get $levels $related] ? "RISE" : "FALL"}]
    if {$related in [dict get $bench inverting]} {
        set out_edge [expr {$in_edge eq "RISE" ? "FALL" : "RISE"}]
    } else {
        set out_edge $in_edge
    }
    set text "* $name\n[osc::corners::header $corner]"
    append text ".include [file join $netlists $cell.spice]\n"
    append text "X1 [dict get $bench nets] vdd 0 $cell\nVdd vdd 0 $vdd\n"
    dict for {pin list} $points {
        append text "V[string tolower $pin] [string tolower $pin] 0 PWL([join [lmap value $list {format %.6g $value}]])\n"
    }
    foreach net [dict get $bench loads] {
        append text "C$net $net 0 $load\n"
    }
    append text ".control\nset num_threads = 1\n"
    append text "tran 1p [format %.6g $stop] 0 2p\n"
    set half [expr {$vdd / 2}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set node [string tolower $output]
    set source "v[string tolower $related]"
    append text "meas tran delay TRIG v([string tolower $related]) VAL=$half $in_edge=1 TD=[format %.6g $arc] TARG v($node) VAL=$half $out_edge=1 TD=[format %.6g $arc]\n"
    if {$out_edge eq "RISE"} {
        append text "meas tran first WHEN v($node)=$low RISE=1 TD=[format %.6g $arc]\n"
        append text "meas tran second WHEN v($node)=$high RISE=1 TD=[format %.6g $arc]\n"
    } else {
        append text "meas tran first WHEN v($node)=$high FALL=1 TD=[format %.6g $arc]\n"
        append text "meas tran second WHEN v($node)=$low FALL=1 TD=[format %.6g $arc]\n"
    }
    append text "meas tran charge INTEG i($source) FROM=[format %.6g $arc] TO=[format %.6g [expr {$arc + 1e-9}]]\n"
    append text "echo figures \$&delay \$&first \$&second \$&charge\n.endc\n.end\n"
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $text
    close $handle
    set status [catch {exec env PDK=ihp-sg13g2 sh -c "cd '$folder' && exec ngspice -b deck.sp" 2>@1} log]
    if {$status || ![regexp -line {^figures (\S+) (\S+) (\S+) (\S+)$} $log -> delay first second charge]
            || ![string is double -strict $delay] || ![string is double -strict $charge]} {
        error "ngspice run $name gave no figures"
    }
    return [list $delay [expr {abs($second - $first)}] [expr {abs($charge) / $vdd}]]
}

proc within {table simulated} {
    return [expr {abs($table - $simulated) <= max(0.05 * abs($simulated), 2e-12)}]
}

# Capacitance of a cell's input pin in a loaded Liberty, in farads
proc stated_capacitance {library cell pin} {
    set node [osc::libread::child [osc::libread::child $library cell $cell] pin $pin]
    return [expr {[osc::libread::attribute $node capacitance] * 1e-12}]
}

# A Liberty capacitance must be the largest charge over swing of the edges
# measured, within 10 %.
proc capacitance_agrees {stated measured} {
    if {[llength $measured] == 0} {
        error "no edge measured"
    }
    set largest [tcl::mathfunc::max {*}$measured]
    return [expr {abs($stated - $largest) <= 0.1 * $largest}]
}

# just inside and just past 10 % on both sides, the largest in either order
foreach {name stated measured expected} {
    capacitance_inside_above  2.19e-15 {2.0e-15}          1
    capacitance_past_above    2.21e-15 {2.0e-15}          0
    capacitance_inside_below  1.81e-15 {2.0e-15}          1
    capacitance_past_below    1.79e-15 {2.0e-15}          0
    capacitance_largest_last  2.57e-15 {1.46e-15 2.57e-15} 1
    capacitance_largest_first 2.57e-15 {2.57e-15 1.46e-15} 1
    capacitance_smaller_last  1.46e-15 {2.57e-15 1.46e-15} 0
    capacitance_smaller_first 1.46e-15 {1.46e-15 2.57e-15} 0
} {
    record $name [expr {[capacitance_agrees $stated $measured] == $expected}]
}
record capacitance_no_edge [expr {[catch {capacitance_agrees 2e-15 {}} message]
    && $message eq "no edge measured"}] $message

# ----------------------------------------------------------------------------
# Arcs that sign-off's function cannot show
# ----------------------------------------------------------------------------

# An output held at 1 until its tree's last rail falls: sign-off reads the
# arc from the function and asks for another that the cell never has, so
# each such arc is simulated here at the middle grid point of each corner.
# Each row: cell, output, related pin, steps, and the rail whose larger
# phase is that arc's edge (or -).
set stand_ins {
    osc_footless_nand2_1  Y_N  A  {{P 0} {B 1} {A 1} {P 1} {B 0} {A 0}}  A
    osc_footless_nand2_1  Y_N  B  {{P 0} {A 1} {B 1} {P 1} {A 0} {B 0}}  -
    osc_footless_aoi21_1  Y    A1_N  {{P 0} {B1_N 1} {A1_N 1} {A2 1} {P 1} {B1_N 0} {A1_N 0}}  -
    osc_footless_aoi21_1  Y    A2_N  {{P 0} {B1_N 1} {A1 1} {A2_N 1} {P 1} {B1_N 0} {A1 0} {A2_N 0}}  -
    osc_footless_aoi21_1  Y    B1_N  {{P 0} {A1_N 1} {A2 1} {B1_N 1} {P 1} {A1_N 0} {A2 0} {B1_N 0}}  -
    osc_footless_aoi21_1  Y_N  A1    {{P 0} {A2 1} {B1_N 1} {A1 1} {P 1} {A2 0} {B1_N 0} {A1 0}}  -
    osc_footless_aoi21_1  Y_N  A2    {{P 0} {B1_N 1} {A1 1} {A2 1} {P 1} {B1_N 0} {A1 0} {A2 0}}  -
}
foreach corner_name {tt ss} {
    set path [file join $libs oscchain_$corner_name.lib]
    if {[catch {osc::libread::load $path} library]} {
        record $corner_name/liberty 0 $library
        continue
    }
    foreach {cell output related steps rail} $stand_ins {
        set edge [expr {[dict get [lindex $steps end] $related] ? "rise" : "fall"}]
        set name $corner_name/$cell/$related-$output/$edge
        if {[catch {
            set timing [group_of $library $cell $output $related $edge]
            lassign [osc::libread::table $library [lindex [osc::libread::children $timing cell_$edge] 0]] \
                index1 index2 delays
            lassign [osc::libread::table $library [lindex [osc::libread::children $timing ${edge}_transition] 0]] \
                index1 index2 slews
            set slew [expr {[lindex $index1 2] * 1e-9}]
            set load [expr {[lindex $index2 2] * 1e-12}]
            lassign [cell_run [string map {/ _} $name] $corner_name $cell $steps $related $output $slew $load] \
                delay output_slew capacitance
            set table_delay [expr {[lindex $delays 2 2] * 1e-9}]
            set table_slew [expr {[lindex $slews 2 2] * 1e-9}]
        } message]} {
            record $name 0 $message
            continue
        }
        record $name/delay [within $table_delay $delay] \
            [format "table %.1f ps, ngspice %.1f ps" [expr {$table_delay * 1e12}] [expr {$delay * 1e12}]]
        record $name/slew [within $table_slew $output_slew] \
            [format "table %.1f ps, ngspice %.1f ps" [expr {$table_slew * 1e12}] [expr {$output_slew * 1e12}]]

        # the larger phase of the rail is this edge
        if {$rail ne "-"} {
            set stated [stated_capacitance $library $cell $rail]
            record $corner_name/$cell/capacitance/$rail [capacitance_agrees $stated [list $capacitance]] \
                [format "Liberty %.3f fF, %s edge %.3f fF" [expr {$stated * 1e15}] $edge [expr {$capacitance * 1e15}]]
        }
    }
}

# ----------------------------------------------------------------------------
# Input capacitance on the edges of the footed arcs
# ----------------------------------------------------------------------------

# A data rail of the footed cell that rises under CLK with its node still
# precharged discharges that node, and the gate's Miller charge adds to its
# own. Each row: output, related rail, and the side states of its arc, each
# run at 20 ps and 1 fF.
set footed_edges {
    Y_N  A    {{{CLK 1} {B 1} {A 1}}}
    Y    B_N  {{{CLK 1} {B_N 1}} {{CLK 1} {A 1} {B_N 1}}}
    Y    A_N  {{{CLK 1} {A_N 1}} {{CLK 1} {B 1} {A_N 1}}}
    Y_N  B    {{{CLK 1} {A 1} {B 1}}}
}
set cell osc_footed_nand2_1
foreach corner_name {tt ss} {
    if {[catch {osc::libread::load [file join $libs oscchain_$corner_name.lib]} library]} {
        record $corner_name/$cell/capacitance 0 $library
        continue
    }
    foreach {output related states} $footed_edges {
        set name $corner_name/$cell/capacitance/$related
        if {[catch {
            set stated [stated_capacitance $library $cell $related]
            set measured {}
            set index 0
            foreach steps $states {
                lassign [cell_run [string map {/ _} $name]_[incr index] $corner_name $cell $steps \
                    $related $output 20e-12 1e-15] delay output_slew capacitance
                lappend measured $capacitance
            }
        } message]} {
            record $name 0 $message
            continue
        }
        record $name [capacitance_agrees $stated $measured] \
            [format "Liberty %.3f fF, arc edges %s fF" [expr {$stated * 1e15}] \
                [join [lmap value $measured {format %.3f [expr {$value * 1e15}]}] ", "]]
    }
}

# ----------------------------------------------------------------------------
# max_capacitance of the outputs that drive footless rails
# ----------------------------------------------------------------------------

# At its max_capacitance, with its input at the footless max_transition, no
# edge of the output may pass max_transition, and the slower edge must reach
# it unless the figure is the end of the table.
set drives {
    osc_footless_nand2_1 Y {
        A_N {{P 0} {A_N 1}}
        A_N {{P 0} {B 1} {A_N 1}}
        B_N {{P 0} {B_N 1}}
        B_N {{P 0} {A 1} {B_N 1}}
        A_N {{P 0} {A_N 1} {B 1} {P 1} {A_N 0}}
        A_N {{P 0} {B 1} {A_N 1} {P 1} {B 0} {A_N 0}}
        A_N {{P 0} {B_N 1} {A_N 1} {P 1} {B_N 0} {A_N 0}}
        B_N {{P 0} {B_N 1} {A 1} {P 1} {B_N 0}}
        B_N {{P 0} {A 1} {B_N 1} {P 1} {A 0} {B_N 0}}
        B_N {{P 0} {A_N 1} {B_N 1} {P 1} {A_N 0} {B_N 0}}
    }
    osc_footless_aoi21_1 Y {
        A1_N {{P 0} {B1_N 1} {A1_N 1}}
        A2_N {{P 0} {B1_N 1} {A2_N 1}}
        B1_N {{P 0} {A1_N 1} {B1_N 1}}
        A1_N {{P 0} {B1_N 1} {A1_N 1} {A2 1} {P 1} {B1_N 0} {A1_N 0}}
        A2_N {{P 0} {B1_N 1} {A1 1} {A2_N 1} {P 1} {B1_N 0} {A1 0} {A2_N 0}}
        B1_N {{P 0} {A1_N 1} {A2 1} {B1_N 1} {P 1} {A1_N 0} {A2 0} {B1_N 0}}
    }
    osc_footless_aoi21_1 Y_N {
        A1   {{P 0} {A2 1} {A1 1}}
        A2   {{P 0} {A1 1} {A2 1}}
        B1   {{P 0} {B1 1}}
        A1   {{P 0} {A2 1} {B1_N 1} {A1 1} {P 1} {A2 0} {B1_N 0} {A1 0}}
        A2   {{P 0} {B1_N 1} {A1 1} {A2 1} {P 1} {B1_N 0} {A1 0} {A2 0}}
        B1   {{P 0} {A1_N 1} {A2_N 1} {B1 1} {P 1} {A1_N 0} {A2_N 0} {B1 0}}
    }
    osc_separator_1 X {
        A   {{P 0} {A 1}}
        P   {{A 1} {P 0}}
        P   {{A 1} {P 0} {P 1}}
    }
    osc_separator_1 X_N {
        A_N {{P 0} {A_N 1}}
        P   {{A_N 1} {P 0}}
        P   {{A_N 1} {P 0} {P 1}}
    }
}

# The footless max_transition, which every footless rail must state alike
proc footless_limit {library} {
    set limits {}
    foreach cell [osc::libread::children $library cell] {
        foreach pin [osc::libread::children $cell pin] {
            if {[osc::libread::has $pin max_transition]} {
                lappend limits [osc::libread::attribute $pin max_transition]
            }
        }
    }
    if {[llength [lsort -unique -real $limits]] != 1} {
        error "the footless rails state [llength [lsort -unique -real $limits]] max_transition values"
    }
    return [expr {[lindex $limits 0] * 1e-9}]
}

# one limit, two unequal limits and none
set text {library (test) { cell (a) { pin (R) { max_transition : 0.6; } pin (S) { max_transition : 0.6; } } }}
record footless_limit_one [expr {abs([footless_limit [osc::libread::parse $text]] - 600e-12) < 1e-15}]
foreach {name text} {
    footless_limit_two   {library (test) { cell (a) { pin (R) { max_transition : 0.6; } pin (S) { max_transition : 0.5; } } }}
    footless_limit_none  {library (test) { cell (a) { pin (R) { capacitance : 0.004; } } }}
} {
    record $name [expr {[catch {footless_limit [osc::libread::parse $text]} message]
        && [string match "*max_transition values*" $message]}] $message
}

# Last load of the first slew table of an output
proc table_end {library cell output} {
    set pin [osc::libread::child [osc::libread::child $library cell $cell] pin $output]
    foreach timing [osc::libread::children $pin timing] {
        foreach name {rise_transition fall_transition} {
            foreach table [osc::libread::children $timing $name] {
                return [expr {[lindex [osc::libread::table $library $table] 1 end] * 1e-12}]
            }
        }
    }
    error "$cell/$output has no slew table"
}

foreach corner_name {tt ss} {
    set path [file join $libs oscchain_$corner_name.lib]
    foreach {cell_name output runs} $drives {
        set name $corner_name/$cell_name/max_capacitance/$output
        if {[catch {
            set library [osc::libread::load $path]
            set limit [footless_limit $library]
            set cell [osc::libread::child $library cell $cell_name]
            set load [expr {[osc::libread::attribute [osc::libread::child $cell pin $output] max_capacitance] * 1e-12}]
            set end [table_end $library $cell_name $output]
            set worst 0
            foreach {related steps} $runs {
                lassign [cell_run ${corner_name}_max_capacitance_[incr run] $corner_name $cell_name $steps \
                    $related $output $limit $load] delay output_slew
                set worst [expr {max($worst, $output_slew)}]
            }
        } message]} {
            record $name 0 $message
            continue
        }
        set reaches [expr {$load >= $end * (1 - 1e-6) || $worst >= 0.95 * $limit}]
        record $name [expr {$worst <= 1.05 * $limit && $reaches}] \
            [format "max_capacitance %.2f fF: slowest %s slew %.1f ps against a limit of %.1f ps" \
                [expr {$load * 1e15}] $output [expr {$worst * 1e12}] [expr {$limit * 1e12}]]
    }
}

finish
