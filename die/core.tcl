# ============================================================================
# core.tcl    structural Verilog of the die core's chains and AOI21
# ============================================================================
#
# tclsh die/core.tcl verilog FILE     write the core netlist
# tclsh die/core.tcl counts           cell counts that the structure sets
# tclsh die/core.tcl instances        every instance and its cell

package require Tcl 8.6

namespace eval osc::core {
    variable stages        20
    variable fanouts       {4 8}
    variable side_group    1
    variable tie_group     8
    variable leaf_group    8
    variable branch_group  8
    variable generator     die/core.tcl
    variable module        oscchain_core

    variable leaf_cell     sg13g2_buf_4
    variable branch_cell   sg13g2_buf_8
    variable root_cell     sg13g2_buf_16
    variable tiehi         sg13g2_tiehi
    variable tielo         sg13g2_tielo

    variable aoi21_cell    osc_footless_aoi21_1
    variable aoi21_inputs  {a1 a2 b1}
}

# ----------------------------------------------------------------------------
# Counts from the structure
# ----------------------------------------------------------------------------

proc osc::core::groups {count size} {
    return [expr {($count + $size - 1) / $size}]
}

# A buffer tree over leaves: branches of up to branch_group leaves under one
# root, or the root alone driving the leaves when one branch would do.
proc osc::core::tree_counts {leaves} {
    variable branch_group
    set branches [groups $leaves $branch_group]
    if {$branches <= 1} {
        return [list 0 1]
    }
    return [list $branches 1]
}

proc osc::core::add {counts_name cell number} {
    upvar $counts_name counts
    if {$number > 0} {
        dict incr counts $cell $number
    }
}

proc osc::core::counts {} {
    variable stages
    variable fanouts
    variable side_group
    variable tie_group
    variable leaf_group
    variable leaf_cell
    variable branch_cell
    variable root_cell
    variable tiehi
    variable tielo
    variable aoi21_cell
    variable aoi21_inputs

    set counts [dict create]
    set p_leaves 0
    set clk_leaves 0
    foreach fanout $fanouts {
        set gates [expr {$stages * $fanout}]

        # footless
        set sides [groups $gates $side_group]
        add counts osc_footless_nand2_1 $gates
        add counts osc_separator_1 [expr {$sides + 1}]
        add counts $tiehi $sides
        add counts $tielo $sides
        incr p_leaves $sides

        # footed
        set leaves [groups $gates $leaf_group]
        set ties [groups $gates $tie_group]
        add counts osc_footed_nand2_1 $gates
        add counts $tiehi $ties
        add counts $tielo $ties
        incr clk_leaves $leaves

        # static
        add counts sg13g2_nand2_1 $gates
        add counts $tiehi [groups $gates $tie_group]
    }

    # AOI21 test
    add counts $aoi21_cell 1
    add counts osc_separator_1 [llength $aoi21_inputs]
    incr p_leaves

    foreach leaves [list $p_leaves $clk_leaves] {
        lassign [tree_counts $leaves] branches roots
        add counts $leaf_cell $leaves
        add counts $branch_cell $branches
        add counts $root_cell $roots
    }
    return [dict map {cell number} [lsort -stride 2 -index 0 $counts] {set number}]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

proc osc::core::two {number} {
    return [format %02d $number]
}

proc osc::core::instance {cell name connections} {
    variable netlist
    variable instances
    if {[dict exists $instances $name]} {
        error "instance $name is written twice"
    }
    dict set instances $name $cell
    set pins {}
    foreach {pin net} $connections {
        lappend pins ".$pin\($net\)"
    }
    lappend netlist "    (* keep *) $cell $name ([join $pins {, }]);"
}

proc osc::core::wire {args} {
    variable wires
    foreach net $args {
        dict set wires $net 1
    }
}

# Buffer tree from an input port to leaf nets, one leaf net a group.
proc osc::core::tree {prefix port leaf_nets} {
    variable branch_group
    variable leaf_cell
    variable branch_cell
    variable root_cell

    set leaves [llength $leaf_nets]
    lassign [tree_counts $leaves] branches
    set root_net ${prefix}_root_x
    wire $root_net
    instance $root_cell ${prefix}_root [list A $port X $root_net]
    if {$branches == 0} {
        set branch_nets [list $root_net]
    } else {
        set branch_nets {}
        for {set b 1} {$b <= $branches} {incr b} {
            set net ${prefix}_branch[two $b]_x
            wire $net
            instance $branch_cell ${prefix}_branch[two $b] [list A $root_net X $net]
            lappend branch_nets $net
        }
    }
    set index 0
    foreach leaf_net $leaf_nets {
        set branch_net [lindex $branch_nets [expr {$index / $branch_group}]]
        wire $leaf_net
        instance $leaf_cell [string map {_p_ _pleaf_ _clk_ _clkleaf_} $leaf_net] \
            [list A $branch_net X $leaf_net]
        incr index
    }
}

# Gates of a chain in order: each stage, then its load gates.
proc osc::core::gate_names {chain fanout} {
    variable stages
    set names {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend names [list ${chain}_stage[two $k] $k 0]
        for {set j 1} {$j < $fanout} {incr j} {
            lappend names [list ${chain}_load[two $k]_$j $k $j]
        }
    }
    return $names
}

# Rails into a gate: a stage takes the data pair or stage k-1's outputs, and
# the load gates of stage k sit on stage k's own outputs.
proc osc::core::input_rails {chain k j first_true first_false} {
    if {$j > 0} {
        return [output_rails $chain $k]
    }
    if {$k == 1} {
        return [list $first_true $first_false]
    }
    return [output_rails $chain [expr {$k - 1}]]
}

proc osc::core::output_rails {chain k} {
    variable stages
    if {$k == $stages} {
        return [list ${chain}_y ${chain}_y_n]
    }
    set net ${chain}_y[two $k]
    return [list $net ${net}_n]
}

proc osc::core::footless_chain {fanout} {
    variable side_group
    variable tiehi
    variable tielo
    variable p_leaves

    set chain footless_fo$fanout
    set gates [gate_names $chain $fanout]

    # data separator
    set data ${chain}_y00
    wire $data ${data}_n
    set group 0
    set leaf ${chain}_p_[two 1]

    set index 0
    foreach gate $gates {
        lassign $gate name k j
        if {$index % $side_group == 0} {
            incr group
            set leaf ${chain}_p_[two $group]
            set side ${chain}_side[two $group]
            lappend p_leaves $leaf
            wire ${side}_hi ${side}_lo $side ${side}_n
            instance $tiehi ${chain}_tiehi[two $group] [list L_HI ${side}_hi]
            instance $tielo ${chain}_tielo[two $group] [list L_LO ${side}_lo]
            instance osc_separator_1 ${chain}_sep_side[two $group] \
                [list A ${side}_hi A_N ${side}_lo P $leaf X $side X_N ${side}_n]
            if {$group == 1} {
                instance osc_separator_1 ${chain}_sep_data \
                    [list A d_footless A_N d_footless_n P $leaf X $data X_N ${data}_n]
            }
        }
        lassign [input_rails $chain $k $j $data ${data}_n] a a_n
        if {$j == 0} {
            lassign [output_rails $chain $k] y y_n
            wire $y $y_n
            instance osc_footless_nand2_1 $name \
                [list A $a A_N $a_n B $side B_N ${side}_n P $leaf Y $y Y_N $y_n]
        } else {
            wire ${name}_y ${name}_y_n
            instance osc_footless_nand2_1 $name \
                [list A $a A_N $a_n B $side B_N ${side}_n P $leaf Y ${name}_y Y_N ${name}_y_n]
        }
        incr index
    }
}

proc osc::core::footed_chain {fanout} {
    variable leaf_group
    variable tie_group
    variable tiehi
    variable tielo
    variable clk_leaves

    set chain footed_fo$fanout
    set index 0
    foreach gate [gate_names $chain $fanout] {
        lassign $gate name k j
        if {$index % $leaf_group == 0} {
            set leaf ${chain}_clk_[two [expr {$index / $leaf_group + 1}]]
            lappend clk_leaves $leaf
        }
        if {$index % $tie_group == 0} {
            set tie ${chain}_tie[two [expr {$index / $tie_group + 1}]]
            wire ${tie}_hi ${tie}_lo
            instance $tiehi ${chain}_tiehi[two [expr {$index / $tie_group + 1}]] \
                [list L_HI ${tie}_hi]
            instance $tielo ${chain}_tielo[two [expr {$index / $tie_group + 1}]] \
                [list L_LO ${tie}_lo]
        }
        lassign [input_rails $chain $k $j d_footed d_footed_n] a a_n
        if {$j == 0} {
            lassign [output_rails $chain $k] y y_n
        } else {
            set y ${name}_y
            set y_n ${name}_y_n
        }
        wire $y $y_n
        instance osc_footed_nand2_1 $name \
            [list A $a A_N $a_n B ${tie}_hi B_N ${tie}_lo CLK $leaf Y $y Y_N $y_n]
        incr index
    }
}

proc osc::core::static_chain {fanout} {
    variable tie_group
    variable tiehi
    variable stages

    set chain static_fo$fanout
    set index 0
    foreach gate [gate_names $chain $fanout] {
        lassign $gate name k j
        if {$index % $tie_group == 0} {
            set tie ${chain}_tie[two [expr {$index / $tie_group + 1}]]
            wire ${tie}_hi
            instance $tiehi ${chain}_tiehi[two [expr {$index / $tie_group + 1}]] \
                [list L_HI ${tie}_hi]
        }
        set a [lindex [input_rails $chain $k $j d_static {}] 0]
        if {$j != 0} {
            set y ${name}_y
        } elseif {$k == $stages} {
            set y ${chain}_y
        } else {
            set y ${chain}_y[two $k]
        }
        wire $y
        instance sg13g2_nand2_1 $name [list A $a B ${tie}_hi Y $y]
        incr index
    }
}

# One AOI21 behind a separator for each input, all on one P leaf. Its input
# ports stand in for the scan chain.
proc osc::core::aoi21_block {} {
    variable aoi21_cell
    variable aoi21_inputs
    variable p_leaves

    set leaf aoi21_p_[two 1]
    lappend p_leaves $leaf
    set rails {}
    foreach input $aoi21_inputs {
        set name aoi21_sep_$input
        wire ${name}_x ${name}_x_n
        instance osc_separator_1 $name \
            [list A aoi21_$input A_N aoi21_${input}_n P $leaf X ${name}_x X_N ${name}_x_n]
        set pin [string toupper $input]
        lappend rails $pin ${name}_x ${pin}_N ${name}_x_n
    }
    wire aoi21_y aoi21_y_n
    instance $aoi21_cell aoi21_gate [concat $rails [list P $leaf Y aoi21_y Y_N aoi21_y_n]]
}

proc osc::core::build {} {
    variable fanouts
    variable netlist {}
    variable instances [dict create]
    variable wires [dict create]
    variable p_leaves {}
    variable clk_leaves {}

    foreach fanout $fanouts {
        footless_chain $fanout
    }
    foreach fanout $fanouts {
        footed_chain $fanout
    }
    foreach fanout $fanouts {
        static_chain $fanout
    }
    aoi21_block
    tree footless_p p_footless $p_leaves
    tree footed_clk clk_footed $clk_leaves
}

proc osc::core::ports {} {
    variable fanouts
    variable aoi21_inputs
    set inputs {p_footless clk_footed d_footless d_footless_n d_footed d_footed_n d_static}
    set outputs {}
    foreach fanout $fanouts {
        lappend outputs footless_fo${fanout}_y footless_fo${fanout}_y_n \
            footed_fo${fanout}_y footed_fo${fanout}_y_n static_fo${fanout}_y
    }
    foreach input $aoi21_inputs {
        lappend inputs aoi21_$input aoi21_${input}_n
    }
    lappend outputs aoi21_y aoi21_y_n
    return [list $inputs $outputs]
}

proc osc::core::verilog {} {
    variable generator
    variable module
    variable netlist
    variable wires

    build
    lassign [ports] inputs outputs
    set lines [list "// Generated by $generator. Do not edit; rebuild with make core-verilog." \
        "module $module ([join [concat $inputs $outputs] {, }]);" ""]
    foreach port $inputs {
        lappend lines "    input  $port;"
    }
    foreach port $outputs {
        lappend lines "    output $port;"
    }
    lappend lines ""
    foreach net [lsort [dict keys $wires]] {
        if {$net ni $outputs} {
            lappend lines "    wire   $net;"
        }
    }
    lappend lines "" {*}$netlist "" "endmodule"
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc osc::core::main {arguments} {
    variable instances
    switch -- [lindex $arguments 0] {
        verilog {
            if {[llength $arguments] != 2} {
                error "usage: tclsh die/core.tcl verilog FILE"
            }
            set text [verilog]
            set handle [open [lindex $arguments 1] w]
            puts -nonewline $handle $text
            close $handle
        }
        counts {
            dict for {cell number} [counts] {
                puts [format "%-24s %5d" $cell $number]
            }
        }
        instances {
            build
            dict for {name cell} $instances {
                puts "$name $cell"
            }
        }
        default {
            error "usage: tclsh die/core.tcl verilog FILE | counts | instances"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "core.tcl"} {
    if {[catch {osc::core::main $argv} message]} {
        puts stderr "core: $message"
        exit 1
    }
}
