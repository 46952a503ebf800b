#!/usr/bin/env tclsh
# ============================================================================
# wires_judge.tcl    extracted wire load of the core's chain and AOI21 nets
# ============================================================================
#
# tclsh die/wires_judge.tcl -spef SPEF -lef TECH_LEF -odb ODB -out FOLDER
# tclsh die/wires_judge.tcl -spef SPEF -lef TECH_LEF -dump DUMP -out FOLDER

package require Tcl 8.6

namespace eval osc::wires {
    variable root         [file dirname [file dirname [file normalize [info script]]]]
    variable dump_script  die/wires.tcl
    variable styles       {footless footed static aoi21}
    variable dual_rail    {footless footed aoi21}

    # net groups of each style, and the groups whose nets come in rail pairs
    variable kinds        {stage data output side p_leaf clk_leaf}
    variable kinds_of     {footless {stage data output side p_leaf}
                           footed   {stage output clk_leaf}
                           static   {stage output}
                           aoi21    {data output p_leaf}}
    variable paired       {stage data output side}

    # The AOI21 test counts as one block of fan-out 1, since each separator
    # rail drives one gate input and each output one port.
    variable aoi21_fanout 1

    # Every pair of these groups must carry coupling. A side-separator net
    # feeds one gate over a few um and may have no neighbour, so those pairs
    # are judged as a group, which must carry some.
    variable pair_judged  {stage data output}
    variable titles       {stage    "stage-to-stage nets y01 to y19"
                           data     "data separators into stage 1 (y00) and the AOI21 (aoi21_sep_<input>_x)"
                           output   "stage 20 and AOI21 outputs, y"
                           side     "side separator outputs, side<GG>"
                           p_leaf   "P leaf nets, p_<GG>"
                           clk_leaf "CLK leaf nets, clk_<GG>"}

    # SPEF over LEF figure at half or double fails
    variable ratio_low    0.5
    variable ratio_high   2.0

    # A ratio that rounding puts a hair inside a bound counts as on it, so
    # that a SPEF figure of exactly double the estimate cannot pass.
    variable rounding     1e-9

    # SPEF totals carry six digits
    variable sum_tolerance 1e-4
}

# ----------------------------------------------------------------------------
# Chain nets
# ----------------------------------------------------------------------------

# Chain and AOI21 nets as {kind style fanout net}, named as die/core.tcl
# names them, in the order of kinds, then chains
proc osc::wires::chain_nets {} {
    variable root
    variable styles
    variable dual_rail
    variable kinds
    variable kinds_of
    variable aoi21_fanout
    source [file join $root die core.tcl]
    osc::core::build
    set wires [lsort -dictionary [dict keys $osc::core::wires]]
    set outputs [lindex [osc::core::ports] 1]

    set nets {}
    foreach kind $kinds {
        foreach style $styles {
            if {$kind ni [dict get $kinds_of $style]} {
                continue
            }
            if {$style eq "aoi21"} {
                set blocks [list [list aoi21 $aoi21_fanout]]
            } else {
                set blocks [lmap fanout $osc::core::fanouts {list ${style}_fo$fanout $fanout}]
            }
            foreach block $blocks {
                lassign $block chain fanout
                switch -- $kind {
                    stage {
                        set names {}
                        for {set k 1} {$k < $osc::core::stages} {incr k} {
                            set net ${chain}_y[format %02d $k]
                            lappend names $net
                            if {$style in $dual_rail} {
                                lappend names ${net}_n
                            }
                        }
                    }
                    data {
                        if {$style eq "aoi21"} {
                            set names [lsearch -all -inline -regexp $wires \
                                "^${chain}_sep_\[a-z0-9\]+_x(_n)?\$"]
                        } else {
                            set names [lsearch -all -inline -regexp $wires "^${chain}_y00(_n)?\$"]
                        }
                    }
                    output {
                        set names [lsearch -all -inline -regexp $outputs "^${chain}_y(_n)?\$"]
                    }
                    side {
                        set names [lsearch -all -inline -regexp $wires "^${chain}_side\[0-9\]+(_n)?\$"]
                    }
                    p_leaf {
                        set names [lsearch -all -inline -glob $osc::core::p_leaves ${chain}_p_*]
                    }
                    clk_leaf {
                        set names [lsearch -all -inline -glob $osc::core::clk_leaves ${chain}_clk_*]
                    }
                }
                if {[llength $names] == 0} {
                    error "die/core.tcl gives $chain no $kind nets"
                }
                foreach net $names {
                    lappend nets [list $kind $style $fanout $net]
                }
            }
        }
    }
    return $nets
}

# ----------------------------------------------------------------------------
# SPEF
# ----------------------------------------------------------------------------

proc osc::wires::spef_number {text path line_number} {
    if {![string is double -strict $text] || $text < 0} {
        error "$path line $line_number: not a capacitance: $text"
    }
    return $text
}

# Returns a dict net -> {total fF coupling fF}. The file must state that pin
# capacitance is left out, and every net's total must equal the sum of its
# ground and coupling capacitors.
proc osc::wires::read_spef {path} {
    variable sum_tolerance
    if {![file isfile $path]} {
        error "no SPEF $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set names [dict create]
    set totals [dict create]
    set flow ""
    set scale ""
    set section header
    set net ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string range $line 0 1] eq "//"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        set garbled "$path line $line_number: garbled line: $line"

        # net sections
        if {$keyword eq "*D_NET"} {
            if {$net ne ""} {
                error "$path line $line_number: *D_NET inside net $net"
            }
            if {[llength $fields] != 3} {
                error $garbled
            }
            set reference [lindex $fields 1]
            set net [expr {[dict exists $names $reference] ? [dict get $names $reference] : $reference}]
            if {[dict exists $totals $net]} {
                error "$path line $line_number: net $net is listed twice"
            }
            set total [spef_number [lindex $fields 2] $path $line_number]
            set sum 0.0
            set coupling 0.0
            set section conn
            continue
        }
        if {$net ne ""} {
            switch -- $keyword {
                *CONN { set section conn }
                *CAP  { set section cap }
                *RES  { set section res }
                *END {
                    if {[llength $fields] != 1} {
                        error $garbled
                    }
                    if {abs($sum - $total) > $sum_tolerance * max($total, 1e-6)} {
                        error "$path: net $net totals $total, its capacitors add up to $sum"
                    }
                    dict set totals $net [dict create total [expr {$total * $scale}] \
                        coupling [expr {$coupling * $scale}]]
                    set net ""
                    set section nets
                }
                default {
                    switch -- $section {
                        conn {
                            if {$keyword ni {*I *P} || [llength $fields] < 3} {
                                error $garbled
                            }
                        }
                        cap {
                            if {[llength $fields] ni {3 4} || ![string is integer -strict $keyword]} {
                                error $garbled
                            }
                            set value [spef_number [lindex $fields end] $path $line_number]
                            set sum [expr {$sum + $value}]
                            if {[llength $fields] == 4} {
                                set coupling [expr {$coupling + $value}]
                            }
                        }
                        res {
                            if {[llength $fields] != 4 || ![string is integer -strict $keyword]
                                || ![string is double -strict [lindex $fields end]]} {
                                error $garbled
                            }
                        }
                    }
                }
            }
            continue
        }

        # header, name map and ports
        switch -- $keyword {
            *DESIGN_FLOW {
                set flow [regexp -all -inline {"[^"]*"} $line]
            }
            *C_UNIT {
                if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 1]]} {
                    error $garbled
                }
                switch -- [string toupper [lindex $fields 2]] {
                    PF      { set scale [expr {[lindex $fields 1] * 1000.0}] }
                    FF      { set scale [expr {double([lindex $fields 1])}] }
                    default { error "$path line $line_number: capacitance unit [lindex $fields 2] is not read" }
                }
            }
            *NAME_MAP { set section names }
            *PORTS    { set section ports }
            default {
                if {$section eq "header" && [string index $keyword 0] eq "*"} {
                    continue
                }
                if {$section eq "names" && [llength $fields] == 2
                    && [regexp {^\*[0-9]+$} $keyword]} {
                    dict set names $keyword [lindex $fields 1]
                } elseif {$section eq "ports" && [llength $fields] >= 2
                          && [lindex $fields 1] in {I O B}} {
                } else {
                    error $garbled
                }
            }
        }
    }
    if {$net ne ""} {
        error "$path: net $net never ends"
    }
    if {"\"PIN_CAP NONE\"" ni $flow} {
        error "$path: the *DESIGN_FLOW line does not state PIN_CAP NONE, so pin capacitance may be included"
    }
    if {$scale eq ""} {
        error "$path: no *C_UNIT"
    }
    if {[dict size $totals] == 0} {
        error "$path: no net"
    }
    return $totals
}

# ----------------------------------------------------------------------------
# Tech LEF
# ----------------------------------------------------------------------------

# Capacitance per um of a routing layer at its default width, from the LEF
# as CPERSQDIST x WIDTH + 2 x EDGECAPACITANCE (pF), returned in fF/um with
# the three figures: layer -> {per_um width area edge}
proc osc::wires::read_lef {path} {
    if {![file isfile $path]} {
        error "no tech LEF $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all -line {#.*$} $text {} text
    set tokens [regexp -all -inline {"[^"]*"|;|[^\s;"]+} $text]

    set units [dict create]
    set count [llength $tokens]
    set i 0
    while {$i < $count} {
        set keyword [string toupper [lindex $tokens $i]]
        if {$keyword in {PROPERTYDEFINITIONS UNITS SPACING}} {
            set i [block_end $tokens $i $keyword $path]
        } elseif {$keyword in {LAYER VIA VIARULE SITE MACRO NONDEFAULTRULE}} {
            set name [lindex $tokens $i+1]
            set statements [block_statements $tokens [expr {$i + 2}] $name $path]
            set i [lindex $statements 0]
            if {$keyword eq "LAYER"} {
                set unit [layer_unit $name [lindex $statements 1] $path]
                if {$unit ne ""} {
                    dict set units $name $unit
                }
            }
        } elseif {$keyword eq "END"} {
            incr i 2
        } else {
            set i [statement_end $tokens $i $path]
        }
    }
    if {[dict size $units] == 0} {
        error "$path: no routing layer with a capacitance"
    }
    return $units
}

# LEF keywords are read in any case, as the kit LEF writes Via.

# Index after the ; that closes the statement at i
proc osc::wires::statement_end {tokens i path} {
    set end [lsearch -exact -start $i $tokens ";"]
    if {$end < 0} {
        error "$path: statement [lindex $tokens $i] never ends"
    }
    return [expr {$end + 1}]
}

# Index after END keyword
proc osc::wires::block_end {tokens i keyword path} {
    for {set j [expr {$i + 1}]} {$j < [llength $tokens] - 1} {incr j} {
        if {[string equal -nocase [lindex $tokens $j] END]
            && [string equal -nocase [lindex $tokens $j+1] $keyword]} {
            return [expr {$j + 2}]
        }
    }
    error "$path: $keyword never ends"
}

# Statements of a named block up to END name, as {next_index statements}
proc osc::wires::block_statements {tokens i name path} {
    set statements {}
    while 1 {
        if {$i >= [llength $tokens]} {
            error "$path: $name never ends"
        }
        if {[string equal -nocase [lindex $tokens $i] END] && [lindex $tokens $i+1] eq $name} {
            return [list [expr {$i + 2}] $statements]
        }
        set end [statement_end $tokens $i $path]
        lappend statements [lrange $tokens $i [expr {$end - 2}]]
        set i $end
    }
}

proc osc::wires::layer_unit {layer statements path} {
    set values [dict create]
    set type ""
    foreach statement $statements {
        switch -- [string toupper [lindex $statement 0]] {
            TYPE {
                set type [lindex $statement 1]
            }
            WIDTH {
                if {[llength $statement] == 2} {
                    dict set values WIDTH [lef_number [lindex $statement 1] $path $layer]
                }
            }
            CAPACITANCE {
                if {[llength $statement] != 3
                    || ![string equal -nocase [lindex $statement 1] CPERSQDIST]} {
                    error "$path: layer $layer: garbled CAPACITANCE statement"
                }
                dict set values CPERSQDIST [lef_number [lindex $statement 2] $path $layer]
            }
            EDGECAPACITANCE {
                if {[llength $statement] != 2} {
                    error "$path: layer $layer: garbled EDGECAPACITANCE statement"
                }
                dict set values EDGECAPACITANCE [lef_number [lindex $statement 1] $path $layer]
            }
        }
    }
    if {![string equal -nocase $type ROUTING]} {
        return ""
    }
    foreach key {WIDTH CPERSQDIST EDGECAPACITANCE} {
        if {![dict exists $values $key]} {
            error "$path: routing layer $layer has no $key"
        }
    }
    set width [dict get $values WIDTH]
    set area  [dict get $values CPERSQDIST]
    set edge  [dict get $values EDGECAPACITANCE]
    return [dict create per_um [expr {($area * $width + 2.0 * $edge) * 1000.0}] \
        width $width area $area edge $edge]
}

proc osc::wires::lef_number {text path layer} {
    if {![string is double -strict $text] || $text < 0} {
        error "$path: layer $layer: not a number: $text"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Dump of die/wires.tcl
# ----------------------------------------------------------------------------

# Returns a dict net -> {vias count lengths {layer um ...}}
proc osc::wires::read_dump {path} {
    if {![file isfile $path]} {
        error "no dump $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set nets [dict create]
    set ended 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$ended} {
            error "$path line $line_number: text after end"
        }
        set fields [regexp -all -inline {\S+} $line]
        set garbled "$path line $line_number: garbled line: $line"
        switch -- [lindex $fields 0] {
            net {
                if {[llength $fields] < 4 || [llength $fields] % 2 != 0
                    || [lindex $fields 2] ne "vias"
                    || ![string is integer -strict [lindex $fields 3]]} {
                    error $garbled
                }
                set lengths [dict create]
                foreach {layer length} [lrange $fields 4 end] {
                    if {![string is double -strict $length] || $length < 0
                        || [dict exists $lengths $layer]} {
                        error $garbled
                    }
                    dict set lengths $layer $length
                }
                dict set nets [lindex $fields 1] [dict create vias [lindex $fields 3] lengths $lengths]
            }
            end {
                if {[llength $fields] != 2 || [lindex $fields 1] != [dict size $nets]} {
                    error "$path line $line_number: the end line does not match the [dict size $nets] nets"
                }
                set ended 1
            }
            default {
                error $garbled
            }
        }
    }
    if {!$ended} {
        error "$path ends without its end line"
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

# Strictly inside the window
proc osc::wires::inside_window {ratio} {
    variable ratio_low
    variable ratio_high
    variable rounding
    return [expr {$ratio > $ratio_low * (1.0 + $rounding)
                  && $ratio < $ratio_high * (1.0 - $rounding)}]
}

# One entry per chain net. The LEF figure is a lone wire over the substrate,
# so the SPEF ground part is judged against it; the total, which adds the
# coupling to neighbours, is judged per group instead.
proc osc::wires::judge {chain_nets totals lengths units} {
    set entries {}
    foreach item $chain_nets {
        lassign $item kind style fanout net
        if {![dict exists $totals $net]} {
            error "net $net is not in the SPEF"
        }
        if {![dict exists $lengths $net]} {
            error "net $net is not in the ODB dump"
        }
        set length 0.0
        set estimate 0.0
        dict for {layer um} [dict get $lengths $net lengths] {
            if {![dict exists $units $layer]} {
                error "net $net runs on $layer, which has no capacitance in the tech LEF"
            }
            set length [expr {$length + $um}]
            set estimate [expr {$estimate + $um * [dict get $units $layer per_um]}]
        }
        if {$length <= 0} {
            error "net $net has no routed length"
        }
        if {$estimate <= 0} {
            error "net $net has a second calculation of zero"
        }
        set total    [dict get $totals $net total]
        set coupling [dict get $totals $net coupling]
        set ground   [expr {$total - $coupling}]
        set ratio    [expr {$ground / $estimate}]
        lappend entries [dict create kind $kind style $style fanout $fanout net $net \
            total $total coupling $coupling ground $ground \
            length $length layers [dict get $lengths $net lengths] \
            vias [dict get $lengths $net vias] estimate $estimate \
            ground_ratio $ratio total_ratio [expr {$total / $estimate}] \
            inside [inside_window $ratio]]
    }
    return $entries
}

proc osc::wires::group_key {entry} {
    return [list [dict get $entry kind] [dict get $entry style] [dict get $entry fanout]]
}

proc osc::wires::group_name {kind style fanout} {
    return "$kind $style fo$fanout"
}

# Mean total over mean second calculation per kind, style and fan-out, so
# that the group figure the core reports cannot be off by two unseen
proc osc::wires::groups {entries} {
    set members [dict create]
    foreach entry $entries {
        dict lappend members [group_key $entry] $entry
    }
    set table {}
    dict for {group list} $members {
        set total    0.0
        set estimate 0.0
        set coupling 0.0
        foreach entry $list {
            set total    [expr {$total + [dict get $entry total]}]
            set estimate [expr {$estimate + [dict get $entry estimate]}]
            set coupling [expr {$coupling + [dict get $entry coupling]}]
        }
        set count [llength $list]
        set ratio [expr {$total / $estimate}]
        lappend table [dict create kind [lindex $group 0] style [lindex $group 1] \
            fanout [lindex $group 2] count $count total [expr {$total / $count}] \
            estimate [expr {$estimate / $count}] \
            share [expr {$total > 0 ? $coupling / $total : 0.0}] \
            ratio $ratio inside [inside_window $ratio]]
    }
    return $table
}

# Count, mean, least and greatest of one key per kind, style and fan-out
proc osc::wires::statistics {entries key} {
    set groups [dict create]
    foreach entry $entries {
        dict lappend groups [group_key $entry] [dict get $entry $key]
    }
    set table {}
    dict for {group values} $groups {
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        lappend table [list {*}$group [llength $values] [expr {$sum / [llength $values]}] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $table
}

# Rail pairs of the dual-rail groups as dicts of kind, style, fanout, net,
# its rail's net and both couplings
proc osc::wires::pairs {entries} {
    variable dual_rail
    variable paired
    set by_net [dict create]
    foreach entry $entries {
        dict set by_net [dict get $entry net] $entry
    }
    set pairs {}
    foreach entry $entries {
        set net [dict get $entry net]
        if {[dict get $entry style] ni $dual_rail || [dict get $entry kind] ni $paired
            || [string match *_n $net]} {
            continue
        }
        if {![dict exists $by_net ${net}_n]} {
            error "net $net has no rail ${net}_n among the chain nets"
        }
        set coupling [dict get $entry coupling]
        set rail_coupling [dict get $by_net ${net}_n coupling]
        lappend pairs [dict create kind [dict get $entry kind] style [dict get $entry style] \
            fanout [dict get $entry fanout] net $net rail ${net}_n coupling $coupling \
            rail_coupling $rail_coupling sum [expr {$coupling + $rail_coupling}]]
    }
    return $pairs
}

# Per kind, style and fan-out: pairs, least and greatest pair coupling,
# pairs with none and single rails with none
proc osc::wires::pair_statistics {pairs} {
    set members [dict create]
    foreach pair $pairs {
        dict lappend members [group_key $pair] $pair
    }
    set table {}
    dict for {key list} $members {
        set sums [lmap pair $list {dict get $pair sum}]
        set uncoupled 0
        set rails 0
        foreach pair $list {
            incr uncoupled [expr {[dict get $pair sum] <= 0}]
            incr rails [expr {[dict get $pair coupling] <= 0}]
            incr rails [expr {[dict get $pair rail_coupling] <= 0}]
        }
        lappend table [list {*}$key [llength $list] [tcl::mathfunc::min {*}$sums] \
            [tcl::mathfunc::max {*}$sums] $uncoupled $rails]
    }
    return $table
}

# Error lines of every judged pair without coupling, and of every other
# paired group with no coupling on any of its pairs
proc osc::wires::pair_violations {pairs} {
    variable pair_judged
    set lines {}
    set coupled [dict create]
    foreach pair $pairs {
        set key [group_key $pair]
        dict incr coupled $key 0
        if {[dict get $pair sum] > 0} {
            dict incr coupled $key
        } elseif {[dict get $pair kind] in $pair_judged} {
            lappend lines "pair [dict get $pair net] and [dict get $pair rail]: no coupling\
                capacitance in the SPEF on either rail"
        }
    }
    dict for {key count} $coupled {
        lassign $key kind style fanout
        if {$kind ni $pair_judged && $count == 0} {
            lappend lines "group $kind $style fo$fanout: no coupling capacitance in the SPEF\
                on any of its rail pairs"
        }
    }
    return $lines
}

# Error lines of every net and group outside the window
proc osc::wires::violations {entries groups} {
    variable ratio_low
    variable ratio_high
    set lines {}
    foreach entry $entries {
        if {[dict get $entry inside]} {
            continue
        }
        lappend lines [format "net %s: ground %.3f fF (total %.3f less coupling %.3f), second calculation %.3f fF, ratio %.3f outside %s to %s" \
            [dict get $entry net] [dict get $entry ground] [dict get $entry total] \
            [dict get $entry coupling] [dict get $entry estimate] \
            [dict get $entry ground_ratio] $ratio_low $ratio_high]
    }
    foreach group $groups {
        if {[dict get $group inside]} {
            continue
        }
        lappend lines [format "group %s: mean total %.3f fF, mean second calculation %.3f fF, ratio %.3f outside %s to %s" \
            [group_name [dict get $group kind] [dict get $group style] [dict get $group fanout]] \
            [dict get $group total] [dict get $group estimate] [dict get $group ratio] \
            $ratio_low $ratio_high]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

proc osc::wires::report_lines {entries groups pairs units spef_path lef_path} {
    variable pair_judged
    variable ratio_low
    variable ratio_high
    variable titles
    set lines [list "# Written by die/wires_judge.tcl; chain and AOI21 net wire load of the routed core" ""]

    lappend lines "The chain and AOI21 nets fall into these groups, each judged per style and fan-out." \
        [format "%-9s %6s  %s" group nets names]
    set sizes [dict create]
    foreach entry $entries {
        dict incr sizes [dict get $entry kind]
    }
    dict for {kind size} $sizes {
        lappend lines [format "%-9s %6d  %s" $kind $size [dict get $titles $kind]]
    }

    lappend lines "" "Wire capacitance of the chain and AOI21 nets from $spef_path (fF, pin capacitance excluded)." \
        "The stage 20 and AOI21 outputs also drive the set_load of their output port in STA, which is not in the SPEF and not in these figures." \
        [format "%-9s %-9s %6s %6s %8s %8s %8s %10s" group style fanout nets mean least greatest "mean um"]
    set caps [statistics $entries total]
    set runs [statistics $entries length]
    foreach row $caps run $runs {
        lassign $row kind style fanout count mean least greatest
        lappend lines [format "%-9s %-9s %6s %6d %8.2f %8.2f %8.2f %10.1f" \
            $kind $style $fanout $count $mean $least $greatest [lindex $run 4]]
    }

    lappend lines "" "Unit capacitance from $lef_path, CPERSQDIST x WIDTH + 2 x EDGECAPACITANCE" \
        [format "%-10s %8s %12s %12s %10s" layer "width um" "pF/um2" "pF/um" "fF/um"]
    dict for {layer unit} $units {
        lappend lines [format "%-10s %8.3f %12.3e %12.3e %10.4f" $layer [dict get $unit width] \
            [dict get $unit area] [dict get $unit edge] [dict get $unit per_um]]
    }

    lappend lines "" "The LEF figure is a wire to ground with no neighbour. Each net's SPEF ground part (total less coupling) is judged against it, and each group's mean total against its mean LEF figure, both inside $ratio_low to $ratio_high exclusive." \
        [string trimright [format "%-9s %-9s %6s %8s %8s %8s %8s %9s %8s" "" "" "" ground ground ground nets coupling group]] \
        [format "%-9s %-9s %6s %8s %8s %8s %8s %9s %8s %7s" group style fanout mean least greatest outside share total verdict]
    set outside [dict create]
    foreach entry $entries {
        dict incr outside [group_key $entry] [expr {![dict get $entry inside]}]
    }
    foreach row [statistics $entries ground_ratio] group $groups {
        lassign $row kind style fanout count mean least greatest
        set nets [dict get $outside [list $kind $style $fanout]]
        set verdict [expr {$nets == 0 && [dict get $group inside] ? "ok" : "FAIL"}]
        lappend lines [format "%-9s %-9s %6s %8.3f %8.3f %8.3f %8d %8.0f%% %8.3f %7s" $kind $style $fanout \
            $mean $least $greatest $nets [expr {100.0 * [dict get $group share]}] \
            [dict get $group ratio] $verdict]
    }

    lappend lines "" "Coupling of the rail pairs of the dual-rail groups (fF). A pair of the groups [join $pair_judged {, }] passes when its two rails together have coupling capacitance in the SPEF, and one rail alone may have none. Any other paired group passes when some of its pairs have coupling." \
        [format "%-9s %-9s %6s %6s %8s %8s %8s %8s %7s" group style fanout pairs least greatest uncoupled "rails" verdict]
    foreach row [pair_statistics $pairs] {
        lassign $row kind style fanout count least greatest uncoupled rails
        if {$kind in $pair_judged} {
            set verdict [expr {$uncoupled == 0 ? "ok" : "FAIL"}]
        } else {
            set verdict [expr {$uncoupled < $count ? "ok" : "FAIL"}]
        }
        lappend lines [format "%-9s %-9s %6s %6d %8.3f %8.3f %8d %8d %7s" $kind $style $fanout \
            $count $least $greatest $uncoupled $rails $verdict]
    }
    lappend lines "The column uncoupled counts pairs with no coupling on either rail, and rails counts single rails with none of their own."

    lappend lines "" "Every chain and AOI21 net (lengths in um, capacitance in fF, ratios over the LEF figure)" \
        [format "%-9s %-22s %8s %5s %8s %8s %8s %8s %7s %7s  %s" group net length vias total coupling ground \
            LEF ground total layers]
    foreach entry $entries {
        set layers {}
        dict for {layer um} [dict get $entry layers] {
            lappend layers "$layer $um"
        }
        lappend lines [format "%-9s %-22s %8.2f %5d %8.3f %8.3f %8.3f %8.3f %7.3f %7.3f  %s" \
            [dict get $entry kind] [dict get $entry net] [dict get $entry length] [dict get $entry vias] \
            [dict get $entry total] [dict get $entry coupling] [dict get $entry ground] \
            [dict get $entry estimate] [dict get $entry ground_ratio] \
            [dict get $entry total_ratio] [join $layers ", "]]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# OpenROAD
# ----------------------------------------------------------------------------

proc osc::wires::run_openroad {odb folder} {
    variable root
    variable dump_script
    if {[auto_execok openroad] eq ""} {
        error "openroad not found on PATH"
    }
    set dump [file join $folder wires.dump]
    set log  [file join $folder wires.log]
    file delete $dump
    set ::env(OSC_WIRES_ODB)  $odb
    set ::env(OSC_WIRES_DUMP) $dump
    set failed [catch {exec openroad -no_init -no_splash -exit \
        [file join $root $dump_script] < /dev/null >& $log}]
    unset ::env(OSC_WIRES_ODB) ::env(OSC_WIRES_DUMP)
    if {$failed} {
        error "OpenROAD failed; see $log"
    }
    if {![file isfile $dump]} {
        error "OpenROAD wrote no dump; see $log"
    }
    return $dump
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc osc::wires::usage {} {
    return "usage: tclsh die/wires_judge.tcl -spef SPEF -lef TECH_LEF -odb ODB|-dump DUMP -out FOLDER"
}

proc osc::wires::main {arguments} {
    set options [dict create spef "" lef "" odb "" dump "" out ""]
    if {[llength $arguments] % 2 != 0} {
        error "an option without a value; [usage]"
    }
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $key]} {
            error "unknown option $option; [usage]"
        }
        dict set options $key $value
    }
    foreach key {spef lef out} {
        if {[dict get $options $key] eq ""} {
            error "no -$key; [usage]"
        }
    }
    if {([dict get $options odb] eq "") == ([dict get $options dump] eq "")} {
        error "give one of -odb and -dump; [usage]"
    }
    foreach key {spef lef odb dump} {
        set path [dict get $options $key]
        if {$path ne "" && ![file isfile $path]} {
            error "no [string toupper $key] file $path"
        }
    }
    set folder [dict get $options out]
    file mkdir $folder

    set dump [dict get $options dump]
    if {$dump eq ""} {
        set dump [run_openroad [file normalize [dict get $options odb]] [file normalize $folder]]
    }
    set units   [read_lef [dict get $options lef]]
    set totals  [read_spef [dict get $options spef]]
    set lengths [read_dump $dump]
    set entries [judge [chain_nets] $totals $lengths $units]
    set groups  [groups $entries]
    set pairs   [pairs $entries]

    set lines [report_lines $entries $groups $pairs $units [dict get $options spef] \
        [dict get $options lef]]
    set path [file join $folder wires.rpt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle

    foreach row [statistics $entries total] ratios [statistics $entries ground_ratio] group $groups {
        lassign $row kind style fanout count mean least greatest
        puts [format "wires %-8s %-8s fo%s %3d nets, mean %.2f fF, least %.2f fF, greatest %.2f fF, ground ratio %.3f to %.3f, group total ratio %.3f" \
            $kind $style $fanout $count $mean $least $greatest [lindex $ratios 5] [lindex $ratios 6] \
            [dict get $group ratio]]
    }
    set least ""
    set rails 0
    foreach row [pair_statistics $pairs] {
        lassign $row - - - - smallest - - single
        if {$least eq "" || $smallest < $least} {
            set least $smallest
        }
        incr rails $single
    }
    if {$least eq ""} {
        error "no dual-rail pair among the chain nets"
    }
    set uncoupled [pair_violations $pairs]
    set bare [llength [lmap pair $pairs {expr {[dict get $pair sum] <= 0 ? 1 : [continue]}}]]
    puts [format "wires pairs %d dual-rail pairs, %d with no coupling, least pair coupling %.3f fF; %d rails with no coupling of their own" \
        [llength $pairs] $bare $least $rails]
    set outside [concat [violations $entries $groups] $uncoupled]
    foreach line $outside {
        puts "error: $line"
    }
    set verdict [expr {[llength $outside] == 0 ? "ok" : "FAIL"}]
    set ground_ratios [lmap entry $entries {dict get $entry ground_ratio}]
    set group_ratios  [lmap group $groups {dict get $group ratio}]
    puts [format "wires: %s, %d nets in %d groups, ground ratio %.3f to %.3f, group total ratio %.3f to %.3f; report %s" \
        $verdict [llength $entries] [llength $groups] \
        [tcl::mathfunc::min {*}$ground_ratios] [tcl::mathfunc::max {*}$ground_ratios] \
        [tcl::mathfunc::min {*}$group_ratios] [tcl::mathfunc::max {*}$group_ratios] $path]
    return [expr {$verdict eq "ok" ? 0 : 1}]
}

# exit 0 every net and group inside the window, 1 one outside it, 2 nothing judged
if {[info exists argv0] && [file tail $argv0] eq "wires_judge.tcl"} {
    if {[catch {osc::wires::main $argv} status]} {
        puts "error: $status"
        exit 2
    }
    exit $status
}
