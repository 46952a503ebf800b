#!/usr/bin/env tclsh
# ============================================================================
# connect.tcl    core wiring against the chain and AOI21 structure
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] verilog.tcl]

namespace eval osc::connect {
    # chain structure
    variable stages        20
    variable fanouts       {4 8}
    variable styles        {footless footed static}
    variable side_gates    1

    # cells, inputs and outputs
    variable cells {
        osc_footless_nand2_1  {{A A_N B B_N P}              {Y Y_N}}
        osc_footless_aoi21_1  {{A1 A1_N A2 A2_N B1 B1_N P}  {Y Y_N}}
        osc_footed_nand2_1    {{A A_N B B_N CLK}            {Y Y_N}}
        sg13g2_nand2_1        {{A B}                        {Y}}
        osc_separator_1       {{A A_N P}                    {X X_N}}
        sg13g2_tiehi          {{}                           {L_HI}}
        sg13g2_tielo          {{}                           {L_LO}}
    }
    variable buffer_cell   {^sg13g2_buf_[0-9]+$}
    variable buffer_pins   {{A} {X}}
    variable power_pins    {VDD VSS}
    variable separator     osc_separator_1
    variable tiehi         sg13g2_tiehi
    variable tielo         sg13g2_tielo

    # styles
    variable style_cell {
        footless  osc_footless_nand2_1
        footed    osc_footed_nand2_1
        static    sg13g2_nand2_1
    }
    variable style_rails {
        footless  {Y A Y_N A_N}
        footed    {Y A Y_N A_N}
        static    {Y A}
    }
    variable data_ports {
        footed    {A d_footed A_N d_footed_n}
        static    {A d_static}
    }
    variable separator_ports  {A d_footless A_N d_footless_n}
    variable trees {
        P    {port p_footless  pin P    cells {osc_footless_nand2_1 osc_separator_1
                                               osc_footless_aoi21_1}}
        CLK  {port clk_footed  pin CLK  cells {osc_footed_nand2_1}}
    }

    # AOI21 test: one gate, a separator for each input, ports aoi21_<input>
    variable aoi21_cell    osc_footless_aoi21_1
    variable aoi21_gate    aoi21_gate
    variable aoi21_inputs  {A1 A2 B1}
    variable aoi21_outputs {Y Y_N}

    # statements of a flat netlist that hold no cells
    variable declarations {input output inout wire tri wand wor tri0 tri1 supply0 supply1
                           reg parameter localparam defparam integer genvar}
    variable behaviour    {always always_comb always_ff initial generate function task
                           specify primitive}

    variable error_lines  200
    variable report       ""
    variable lines        {}
    variable errors       {}
}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

proc osc::connect::say {{line ""}} {
    variable lines
    puts $line
    lappend lines $line
}

proc osc::connect::write_report {name text} {
    variable report
    if {$report eq ""} {
        return
    }
    if {[catch {
        set channel [open [file join $report $name] w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts "error: cannot write [file join $report $name]: $message"
        exit 2
    }
}

# exit 2: the netlist could not be judged
proc osc::connect::stop {message} {
    variable lines
    say "error: $message"
    say "connect: error, the netlist was not judged"
    write_report connect.txt [join $lines \n]\n
    exit 2
}

# Past error_lines the errors go to the report file only.
proc osc::connect::judge {message} {
    variable errors
    variable lines
    variable error_lines
    lappend errors $message
    if {[llength $errors] <= $error_lines} {
        say "error: $message"
    } else {
        lappend lines "error: $message"
    }
}

# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

proc osc::connect::read_text {path} {
    if {![file isfile $path]} {
        stop "netlist not found: $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        stop "cannot read netlist $path: $message"
    }
    if {[string trim $text] eq ""} {
        stop "netlist is empty: $path"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

# A connection or assign operand: {net NAME}, {constant TEXT} or {open}
proc osc::connect::operand {kinds texts} {
    switch -- [llength $texts] {
        0 {
            return [list open]
        }
        1 {
            if {[lindex $kinds 0] eq "id"} {
                return [list net [lindex $texts 0]]
            }
            if {[lindex $kinds 0] eq "number"} {
                return [list constant [lindex $texts 0]]
            }
        }
        4 {
            if {[lindex $kinds 0] eq "id" && [lindex $texts 1] eq "\["
                    && [lindex $kinds 2] eq "number" && [lindex $texts 3] eq "\]"} {
                return [list net [join $texts ""]]
            }
        }
    }
    error "'[join $texts { }]' is not a net or a constant"
}

# Instances of one statement: CELL [#(...)] NAME (.PIN(x), ...) [, NAME (...)]
proc osc::connect::parse_instances {kinds texts} {
    set count [llength $texts]
    set index 1
    if {[lindex $texts 1] eq "#"} {
        if {[lindex $texts 2] ne "("} {
            error "parameters without '('"
        }
        set index [osc::verilog::skip_group $texts 2 ( )]
    }
    set found {}
    while 1 {
        if {$index >= $count || [lindex $kinds $index] ne "id"} {
            error "no instance name"
        }
        set name [lindex $texts $index]
        incr index
        if {[lindex $texts $index] ne "("} {
            error "no connections after $name"
        }
        set close [expr {[osc::verilog::skip_group $texts $index ( )] - 1}]
        incr index
        set pins [dict create]
        while {$index < $close} {
            if {[lindex $texts $index] ne "." || [lindex $kinds [expr {$index + 1}]] ne "id"
                    || [lindex $texts [expr {$index + 2}]] ne "("} {
                error "positional or garbled connection in $name"
            }
            set pin [lindex $texts [expr {$index + 1}]]
            set end [osc::verilog::skip_group $texts [expr {$index + 2}] ( )]
            set first [expr {$index + 3}]
            set last  [expr {$end - 2}]
            if {[dict exists $pins $pin]} {
                error "pin $pin of $name connected twice"
            }
            if {[catch {operand [lrange $kinds $first $last] [lrange $texts $first $last]} \
                    value]} {
                error "$name pin $pin: $value"
            }
            dict set pins $pin $value
            set index $end
            if {$index < $close} {
                if {[lindex $texts $index] ne ","} {
                    error "unexpected '[lindex $texts $index]' in the connections of $name"
                }
                incr index
                if {$index == $close} {
                    error "trailing ',' in the connections of $name"
                }
            }
        }
        lappend found $name $pins
        set index [expr {$close + 1}]
        if {$index == $count} {
            return $found
        }
        if {[lindex $texts $index] ne ","} {
            error "unexpected '[lindex $texts $index]' after $name"
        }
        incr index
    }
}

# assign A = B [, C = D]
proc osc::connect::parse_assign {kinds texts} {
    set pairs {}
    set start 1
    foreach end [concat [lsearch -all -exact $texts ,] [llength $texts]] {
        set equal [lsearch -exact [lrange $texts $start [expr {$end - 1}]] =]
        if {$equal < 0} {
            error "assign without '='"
        }
        set equal [expr {$start + $equal}]
        set left  [operand [lrange $kinds $start [expr {$equal - 1}]] \
            [lrange $texts $start [expr {$equal - 1}]]]
        set right [operand [lrange $kinds [expr {$equal + 1}] [expr {$end - 1}]] \
            [lrange $texts [expr {$equal + 1}] [expr {$end - 1}]]]
        if {[lindex $left 0] ne "net" || [lindex $right 0] eq "open"} {
            error "assign of '[join [lrange $texts $start [expr {$end - 1}]] { }]'"
        }
        lappend pairs [lindex $left 1] $right
        set start [expr {$end + 1}]
    }
    return $pairs
}

# Port names and directions of the module header, ANSI or not
proc osc::connect::header_ports {kinds texts} {
    set ports {}
    set direction ""
    if {[lindex $texts 2] ne "("} {
        return $ports
    }
    set close [expr {[osc::verilog::skip_group $texts 2 ( )] - 1}]
    for {set i 3} {$i < $close} {incr i} {
        set text [lindex $texts $i]
        if {$text in {input output inout}} {
            set direction $text
        } elseif {$text eq "\["} {
            error "vector port in the module header"
        } elseif {[lindex $kinds $i] eq "id" && $text ni {wire reg}} {
            lappend ports $text $direction
        } elseif {$text ne ","} {
            error "unexpected '$text' in the module header"
        }
    }
    return $ports
}

# dict: module, ports name -> direction, instances name -> cell,
# pins name -> {pin operand ...}, assigns {net operand ...}
proc osc::connect::read_netlist {path} {
    variable declarations
    variable behaviour
    if {[catch {osc::verilog::tokens [read_text $path] $path} tokens]} {
        stop $tokens
    }
    set netlist [dict create ports {} instances {} pins {} assigns {}]
    set modules {}
    set inside 0
    set kinds {}
    set texts {}
    foreach {kind text} $tokens {
        if {$kind eq "id" && $text eq "endmodule"} {
            if {!$inside || [llength $texts] > 0} {
                stop "netlist $path: endmodule without a module or after an unclosed statement"
            }
            set inside 0
            continue
        }
        if {!($kind eq "punct" && $text eq ";")} {
            lappend kinds $kind
            lappend texts $text
            continue
        }
        set keyword [expr {[lindex $kinds 0] eq "id" ? [lindex $texts 0] : ""}]
        set shown [join [lrange $texts 0 11] { }]
        if {$keyword in {module macromodule}} {
            if {$inside} {
                stop "netlist $path: module inside a module"
            }
            lappend modules [lindex $texts 1]
            set inside 1
            if {[catch {header_ports $kinds $texts} ports]} {
                stop "netlist $path: $ports"
            }
            foreach {port direction} $ports {
                if {$direction ne ""} {
                    dict set netlist ports $port $direction
                }
            }
        } elseif {!$inside} {
            stop "netlist $path: statement outside a module: $shown"
        } elseif {$keyword in {input output inout}} {
            if {"\[" in $texts} {
                stop "netlist $path: vector port, the check reads single-bit ports: $shown"
            }
            foreach port [lrange $texts 1 end] kind [lrange $kinds 1 end] {
                if {$kind eq "id" && $port ni {wire reg}} {
                    dict set netlist ports $port $keyword
                } elseif {$port ne "," && $port ni {wire reg}} {
                    stop "netlist $path: unparsed declaration: $shown"
                }
            }
        } elseif {$keyword eq "assign"} {
            if {[catch {parse_assign $kinds $texts} pairs]} {
                stop "netlist $path: unparsed statement ($pairs): $shown"
            }
            dict set netlist assigns [concat [dict get $netlist assigns] $pairs]
        } elseif {$keyword in $declarations} {
            if {$keyword in {wire tri wand wor tri0 tri1 supply0 supply1} && "\[" in $texts} {
                stop "netlist $path: vector net, the check reads single-bit nets: $shown"
            }
        } elseif {$keyword in $behaviour} {
            stop "netlist $path: '$keyword' in a structural netlist"
        } elseif {$keyword eq ""} {
            stop "netlist $path: unparsed statement: $shown"
        } elseif {[catch {parse_instances $kinds $texts} found]} {
            stop "netlist $path: unparsed statement ($found): $shown"
        } else {
            foreach {name pins} $found {
                if {[dict exists $netlist instances $name]} {
                    stop "netlist $path: instance $name twice"
                }
                dict set netlist instances $name $keyword
                dict set netlist pins $name $pins
            }
        }
        set kinds {}
        set texts {}
    }
    if {[llength $texts] > 0 || $inside} {
        stop "netlist $path: ends inside a statement or a module"
    }
    if {[llength $modules] == 0} {
        stop "netlist $path: no module"
    }
    if {[llength $modules] > 1} {
        stop "netlist $path: [llength $modules] modules, the check reads one flat module"
    }
    if {[dict size [dict get $netlist instances]] == 0} {
        stop "netlist $path: module [lindex $modules 0] holds no cell instances"
    }
    dict set netlist module [lindex $modules 0]
    return $netlist
}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

proc osc::connect::find {name} {
    variable parent
    set root $name
    while {[dict exists $parent $root] && [dict get $parent $root] ne $root} {
        set root [dict get $parent $root]
    }
    while {$name ne $root} {
        set next [dict get $parent $name]
        dict set parent $name $root
        set name $next
    }
    return $root
}

proc osc::connect::join_nets {left right} {
    variable parent
    set left  [find $left]
    set right [find $right]
    if {$left ne $right} {
        dict set parent $right $left
    }
}

# A constant stands as a net named by its text.
proc osc::connect::operand_net {value} {
    if {[lindex $value 0] eq "open"} {
        return ""
    }
    return [find [lindex $value 1]]
}

# Endpoints are {pin INSTANCE PIN}, {port NAME} or {constant TEXT}.
proc osc::connect::attach {net role endpoint} {
    variable drivers
    variable receivers
    if {$role eq "driver"} {
        dict lappend drivers $net $endpoint
    } else {
        dict lappend receivers $net $endpoint
    }
}

proc osc::connect::pin_roles {cell} {
    variable cells
    variable buffer_cell
    variable buffer_pins
    if {[dict exists $cells $cell]} {
        return [dict get $cells $cell]
    }
    if {[regexp $buffer_cell $cell]} {
        return $buffer_pins
    }
    return ""
}

proc osc::connect::build_nets {netlist} {
    variable parent     [dict create]
    variable drivers    [dict create]
    variable receivers  [dict create]
    variable net_of     [dict create]
    variable cell_of    [dict get $netlist instances]
    variable power_pins
    variable physical   0

    # assigns first, so every pin lands on the joined net
    foreach {net value} [dict get $netlist assigns] {
        join_nets $net [lindex $value 1]
    }
    set constants {}
    foreach {net value} [dict get $netlist assigns] {
        if {[lindex $value 0] eq "constant"} {
            lappend constants [lindex $value 1]
        }
    }

    # ports
    dict for {port direction} [dict get $netlist ports] {
        if {$port in $power_pins} {
            continue
        }
        switch -- $direction {
            input  { attach [find $port] driver [list port $port] }
            output { attach [find $port] receiver [list port $port] }
            default {
                judge "port $port is $direction, the core has only inputs and outputs"
            }
        }
    }

    # pins
    set power_nets [dict create]
    dict for {name pins} [dict get $netlist pins] {
        set cell  [dict get $cell_of $name]
        set roles [pin_roles $cell]
        set signal 0
        dict for {pin value} $pins {
            set net [operand_net $value]
            if {$pin in $power_pins} {
                if {$net ne ""} {
                    dict lappend power_nets $net "$name pin $pin"
                }
                continue
            }
            if {[lindex $value 0] eq "constant"} {
                lappend constants [lindex $value 1]
            }
            incr signal
            if {$roles eq ""} {
                judge "$name pin $pin: $cell is not a cell of the core,\
                    and its pin is on net [expr {$net eq "" ? "none" : $net}]"
                if {$net ne ""} {
                    attach $net receiver [list pin $name $pin]
                }
                continue
            }
            lassign $roles inputs outputs
            if {$pin in $outputs} {
                set role driver
            } elseif {$pin in $inputs} {
                set role receiver
            } else {
                judge "$name pin $pin: $cell has no pin $pin"
                continue
            }
            if {$net ne ""} {
                dict set net_of $name $pin $net
                attach $net $role [list pin $name $pin]
            }
        }
        if {$signal == 0 && $roles eq ""} {
            incr physical
        }
    }
    foreach text [lsort -unique $constants] {
        attach [find $text] driver [list constant $text]
    }

    # one driver a net, supplies apart
    dict for {net list} $drivers {
        if {[llength $list] > 1} {
            judge "net $net has [llength $list] drivers:\
                [join [lmap endpoint $list {describe $endpoint}] {, }]"
        }
    }
    dict for {net names} $power_nets {
        if {[dict exists $drivers $net] || [dict exists $receivers $net]} {
            judge "[lindex $names 0] is on net $net, which also carries signal pins"
        }
    }
}

proc osc::connect::present {name} {
    variable cell_of
    return [dict exists $cell_of $name]
}

proc osc::connect::cell {name} {
    variable cell_of
    return [expr {[dict exists $cell_of $name] ? [dict get $cell_of $name] : ""}]
}

proc osc::connect::net {name pin} {
    variable net_of
    return [expr {[dict exists $net_of $name $pin] ? [dict get $net_of $name $pin] : ""}]
}

proc osc::connect::driver {net} {
    variable drivers
    return [expr {[dict exists $drivers $net] ? [lindex [dict get $drivers $net] 0] : ""}]
}

proc osc::connect::loads {net} {
    variable receivers
    return [expr {[dict exists $receivers $net] ? [dict get $receivers $net] : {}}]
}

proc osc::connect::describe {endpoint} {
    switch -- [lindex $endpoint 0] {
        pin      { return "[lindex $endpoint 1] pin [lindex $endpoint 2]" }
        port     { return "port [lindex $endpoint 1]" }
        constant { return "constant [lindex $endpoint 1]" }
    }
    return "nothing"
}

proc osc::connect::describe_cell {endpoint} {
    if {[lindex $endpoint 0] eq "pin"} {
        return "[describe $endpoint] ([cell [lindex $endpoint 1]])"
    }
    return [describe $endpoint]
}

# ----------------------------------------------------------------------------
# Pin checks
# ----------------------------------------------------------------------------

# An output port must be driven by one pin of one instance
proc osc::connect::port_driven_by {port instance pin} {
    set net   [find $port]
    set found [driver $net]
    if {$found eq ""} {
        judge "port $port: net $net has no driver, expected $instance pin $pin"
    } elseif {$found ne [list pin $instance $pin]} {
        judge "port $port: driven by [describe_cell $found] on net $net,\
            expected $instance pin $pin"
    }
}

# The net on a pin, or "" after an error when it is not connected
proc osc::connect::connected {name pin} {
    set net [net $name $pin]
    if {$net eq ""} {
        judge "$name pin $pin is not connected"
    }
    return $net
}

# The pin's net must be driven by the endpoint expected.
proc osc::connect::expect_driver {name pin expected} {
    set net [connected $name $pin]
    if {$net eq ""} {
        return
    }
    set found [driver $net]
    if {$found eq ""} {
        judge "$name pin $pin: net $net has no driver, expected [describe $expected]"
    } elseif {$found ne $expected} {
        judge "$name pin $pin: driven by [describe_cell $found] on net $net,\
            expected [describe $expected]"
    }
}

# The pin's net must be driven by that output of a tie cell.
proc osc::connect::expect_tie {name pin tie output} {
    set net [connected $name $pin]
    if {$net eq ""} {
        return
    }
    set found [driver $net]
    if {$found eq ""} {
        judge "$name pin $pin: net $net has no driver, expected a $tie pin $output"
    } elseif {[lindex $found 0] ne "pin" || [lindex $found 2] ne $output
            || [cell [lindex $found 1]] ne $tie} {
        judge "$name pin $pin: driven by [describe_cell $found] on net $net,\
            expected a $tie pin $output"
    }
}

# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

proc osc::connect::two {number} {
    return [format %02d $number]
}

proc osc::connect::stage_name {chain k} {
    return ${chain}_stage[two $k]
}

# Gates of a chain: name, stage k and load index j (0 for the stage)
proc osc::connect::gates {chain fanout} {
    variable stages
    set list {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend list [list [stage_name $chain $k] $k 0]
        for {set j 1} {$j < $fanout} {incr j} {
            lappend list [list ${chain}_load[two $k]_$j $k $j]
        }
    }
    return $list
}

proc osc::connect::chains {} {
    variable styles
    variable fanouts
    set list {}
    foreach style $styles {
        foreach fanout $fanouts {
            lappend list [list ${style}_fo$fanout $style $fanout]
        }
    }
    return $list
}

# Endpoint that must drive input rail of gate (chain, k, j)
proc osc::connect::rail_source {chain style k j output} {
    variable data_ports
    if {$j > 0} {
        return [list pin [stage_name $chain $k] $output]
    }
    if {$k > 1} {
        return [list pin [stage_name $chain [expr {$k - 1}]] $output]
    }
    if {$style eq "footless"} {
        return [list pin ${chain}_sep_data [string map {Y X} $output]]
    }
    set input [expr {$output eq "Y" ? "A" : "A_N"}]
    return [list port [dict get $data_ports $style $input]]
}

# members: gate name -> {chain style fanout k j}
proc osc::connect::judge_members {} {
    variable style_cell
    variable cell_of
    variable members [dict create]
    set planned {}
    foreach entry [chains] {
        lassign $entry chain style fanout
        set expected [dict get $style_cell $style]
        foreach gate [gates $chain $fanout] {
            lassign $gate name k j
            lappend planned $name
            if {![present $name]} {
                judge "$chain: instance $name ($expected) is missing"
            } elseif {[cell $name] ne $expected} {
                judge "$chain: instance $name is [cell $name], expected $expected"
            } else {
                dict set members $name [list $chain $style $fanout $k $j]
            }
        }
    }
    set cells [dict values $style_cell]
    dict for {name cell} $cell_of {
        if {$cell in $cells && $name ni $planned} {
            judge "$name ($cell) is not a stage or load gate of any chain"
        }
    }
}

proc osc::connect::judge_chain {chain style fanout} {
    variable stages
    variable style_rails
    variable members
    set rails [dict get $style_rails $style]
    set judged 0
    foreach gate [gates $chain $fanout] {
        lassign $gate name k j
        if {![dict exists $members $name]} {
            continue
        }

        # inputs
        foreach {output input} $rails {
            expect_driver $name $input [rail_source $chain $style $k $j $output]
        }

        # load gate outputs
        if {$j > 0} {
            foreach {output input} $rails {
                set net [net $name $output]
                if {$net eq ""} {
                    continue
                }
                foreach endpoint [loads $net] {
                    judge "$name pin $output drives [describe $endpoint] on net $net,\
                        a load gate output drives nothing"
                }
            }
            continue
        }

        # stage outputs
        foreach {output input} $rails {
            set net [connected $name $output]
            if {$net eq ""} {
                continue
            }
            incr judged
            set count 0
            set ports {}
            foreach endpoint [loads $net] {
                lassign $endpoint kind other pin
                if {$kind eq "port"} {
                    lappend ports $other
                } elseif {$kind eq "pin" && $pin eq $input && [dict exists $members $other]
                        && [lindex [dict get $members $other] 0] eq $chain} {
                    incr count
                } else {
                    judge "$name pin $output drives [describe_cell $endpoint] on net $net,\
                        expected only pins $input of $chain gates"
                }
            }
            set port [string tolower ${chain}_$output]
            if {$k < $stages} {
                set expected [list $fanout {}]
            } else {
                set expected [list [expr {$fanout - 1}] [list $port]]
            }
            if {$count != [lindex $expected 0]} {
                judge "$name pin $output drives $count $input pins of $chain gates on net $net,\
                    expected [lindex $expected 0]"
            }
            if {$ports ne [lindex $expected 1]} {
                set found  [expr {$ports eq "" ? "no port" : "port [join $ports {, port }]"}]
                set wanted [expr {$k < $stages ? "no port" : "port $port"}]
                judge "$name pin $output drives $found on net $net, expected $wanted"
            }
        }
    }
    return $judged
}

# ----------------------------------------------------------------------------
# Side inputs
# ----------------------------------------------------------------------------

proc osc::connect::same_p {separator gate} {
    set separator_net [net $separator P]
    set gate_net      [net $gate P]
    if {$separator_net ne "" && $gate_net ne "" && $separator_net ne $gate_net} {
        judge "$gate pin P is on net $gate_net, its separator $separator pin P on net\
            $separator_net; a separator and the gates it feeds share one P net"
    }
}

# Returns the number of side separators and the gates they feed.
proc osc::connect::judge_footless {} {
    variable members
    variable cell_of
    variable separator
    variable separator_ports
    variable side_gates
    variable tiehi
    variable tielo

    # data separators
    set data {}
    foreach entry [chains] {
        lassign $entry chain style
        if {$style ne "footless"} {
            continue
        }
        set name ${chain}_sep_data
        set stage [stage_name $chain 1]
        if {![present $name]} {
            judge "$chain: instance $name ($separator) is missing"
            continue
        }
        if {[cell $name] ne $separator} {
            judge "$chain: instance $name is [cell $name], expected $separator"
            continue
        }
        lappend data $name
        foreach {input port} $separator_ports {
            expect_driver $name $input [list port $port]
        }
        foreach {output input} {X A X_N A_N} {
            set net [net $name $output]
            if {$net eq ""} {
                continue
            }
            foreach endpoint [loads $net] {
                if {$endpoint ne [list pin $stage $input]} {
                    judge "$name pin $output drives [describe_cell $endpoint] on net $net;\
                        the data separator feeds $stage only"
                }
            }
        }
        if {[dict exists $members $stage]} {
            same_p $name $stage
        }
    }

    # side inputs of every footless gate
    dict for {name member} $members {
        if {[lindex $member 1] ne "footless"} {
            continue
        }
        set net [connected $name B]
        if {$net eq ""} {
            continue
        }
        set found [driver $net]
        lassign $found kind other pin
        if {$kind ne "pin" || $pin ne "X" || [cell $other] ne $separator || $other in $data
                || $other in [aoi21_separators]} {
            set shown [expr {$found eq "" ? "nothing" : [describe_cell $found]}]
            judge "$name pin B: driven by $shown on net $net, expected a side separator pin X"
            continue
        }
        expect_driver $name B_N [list pin $other X_N]
    }

    # side separators
    set sides 0
    set fed   0
    dict for {name cell} $cell_of {
        if {$cell ne $separator || $name in $data || $name in [aoi21_separators]} {
            continue
        }
        incr sides
        expect_tie $name A   $tiehi L_HI
        expect_tie $name A_N $tielo L_LO
        set gates {}
        foreach {output input} {X B X_N B_N} {
            set net [net $name $output]
            if {$net eq ""} {
                continue
            }
            foreach endpoint [loads $net] {
                lassign $endpoint kind other pin
                if {$kind eq "pin" && $pin eq $input && [dict exists $members $other]
                        && [lindex [dict get $members $other] 1] eq "footless"} {
                    if {$other ni $gates} {
                        lappend gates $other
                    }
                } else {
                    judge "$name pin $output drives [describe_cell $endpoint] on net $net;\
                        a side separator drives only pins $input of footless gates"
                }
            }
        }
        if {[llength $gates] == 0} {
            judge "$name feeds no footless gate"
        } elseif {[llength $gates] > $side_gates} {
            judge "$name feeds [llength $gates] footless gates ([join $gates {, }]),\
                at most $side_gates"
        }
        foreach gate $gates {
            same_p $name $gate
        }
        incr fed [llength $gates]
    }
    return [list $sides $fed]
}

# ----------------------------------------------------------------------------
# AOI21 test
# ----------------------------------------------------------------------------

proc osc::connect::aoi21_separator {input} {
    return aoi21_sep_[string tolower $input]
}

proc osc::connect::aoi21_separators {} {
    variable aoi21_inputs
    return [lmap input $aoi21_inputs {aoi21_separator $input}]
}

# Port of an AOI21 input rail (A1, A1_N, ...) or output (Y, Y_N)
proc osc::connect::aoi21_port {pin} {
    return aoi21_[string tolower $pin]
}

proc osc::connect::aoi21_ports {} {
    variable aoi21_inputs
    variable aoi21_outputs
    set inputs {}
    foreach input $aoi21_inputs {
        lappend inputs [aoi21_port $input] [aoi21_port ${input}_N]
    }
    return [list $inputs [lmap output $aoi21_outputs {aoi21_port $output}]]
}

# The instance must exist as that cell; returns 1 when it does.
proc osc::connect::aoi21_instance {name expected} {
    if {![present $name]} {
        judge "AOI21 test: instance $name ($expected) is missing"
        return 0
    }
    if {[cell $name] ne $expected} {
        judge "AOI21 test: instance $name is [cell $name], expected $expected"
        return 0
    }
    return 1
}

# Each input pair comes from its own port through its own separator to the
# gate pins of that input, and all four share one P net. Returns the rails
# judged at the gate and the gate's P net.
proc osc::connect::judge_aoi21 {} {
    variable aoi21_cell
    variable aoi21_gate
    variable aoi21_inputs
    variable aoi21_outputs
    variable separator
    variable cell_of

    # instances
    set gate [aoi21_instance $aoi21_gate $aoi21_cell]
    dict for {name cell} $cell_of {
        if {$cell eq $aoi21_cell && $name ne $aoi21_gate} {
            judge "$name ($cell) is not the AOI21 test gate $aoi21_gate"
        }
    }

    # separators
    foreach input $aoi21_inputs {
        set name [aoi21_separator $input]
        if {![aoi21_instance $name $separator]} {
            continue
        }
        expect_driver $name A   [list port [aoi21_port $input]]
        expect_driver $name A_N [list port [aoi21_port ${input}_N]]
        foreach {output rail} [list X $input X_N ${input}_N] {
            set net [net $name $output]
            if {$net eq ""} {
                continue
            }
            foreach endpoint [loads $net] {
                if {$endpoint ne [list pin $aoi21_gate $rail]} {
                    judge "$name pin $output drives [describe_cell $endpoint] on net $net,\
                        expected only $aoi21_gate pin $rail"
                }
            }
        }
        if {$gate} {
            same_p $name $aoi21_gate
        }
    }
    if {!$gate} {
        return [list 0 ""]
    }

    # gate inputs
    set rails 0
    foreach input $aoi21_inputs {
        foreach {rail output} [list $input X ${input}_N X_N] {
            expect_driver $aoi21_gate $rail [list pin [aoi21_separator $input] $output]
            incr rails
        }
    }

    # gate outputs
    foreach output $aoi21_outputs {
        set net [connected $aoi21_gate $output]
        if {$net eq ""} {
            continue
        }
        set port [aoi21_port $output]
        foreach endpoint [loads $net] {
            if {$endpoint ne [list port $port]} {
                judge "$aoi21_gate pin $output drives [describe_cell $endpoint] on net $net,\
                    expected only port $port"
            }
        }
    }
    return [list $rails [connected $aoi21_gate P]]
}

proc osc::connect::judge_ties {} {
    variable members
    variable tiehi
    variable tielo
    dict for {name member} $members {
        switch -- [lindex $member 1] {
            footed {
                expect_tie $name B   $tiehi L_HI
                expect_tie $name B_N $tielo L_LO
            }
            static {
                expect_tie $name B   $tiehi L_HI
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Buffer trees
# ----------------------------------------------------------------------------

proc osc::connect::is_buffer {endpoint} {
    variable buffer_cell
    lassign $endpoint kind name pin
    return [expr {$kind eq "pin" && $pin eq "A" && [regexp $buffer_cell [cell $name]]}]
}

# Buffers on a buffer's output net, and the other endpoints there
proc osc::connect::fed_buffers {name} {
    set buffers {}
    set others  {}
    set net [net $name X]
    if {$net ne ""} {
        foreach endpoint [loads $net] {
            if {[is_buffer $endpoint]} {
                lappend buffers [lindex $endpoint 1]
            } else {
                lappend others $endpoint
            }
        }
    }
    return [list $buffers $others]
}

# Returns root, branches, leaves as {name parent fan-out ...}, or "" when
# there is no root to judge from.
proc osc::connect::judge_tree {label port sink_cells sink_pin} {
    variable cell_of
    set what "$sink_pin pins of [join [lrange $sink_cells 0 end-1] {, }]"
    if {[llength $sink_cells] > 1} {
        append what " and "
    }
    append what [lindex $sink_cells end]

    # root
    set loads [loads [find $port]]
    if {[llength $loads] != 1 || ![is_buffer [lindex $loads 0]]} {
        set shown [join [lmap endpoint $loads {describe_cell $endpoint}] {, }]
        judge "$label tree: port $port drives [expr {$shown eq "" ? "nothing" : $shown}],\
            expected the A pin of one root buffer"
        return ""
    }
    set root [lindex $loads 0 1]
    if {[net $root X] eq ""} {
        judge "$label tree: root $root pin X is not connected"
        return ""
    }

    # branches and leaves
    lassign [fed_buffers $root] under others
    foreach endpoint $others {
        judge "$label tree: root $root pin X drives [describe_cell $endpoint],\
            expected buffers only"
    }
    set branches {}
    set leaves   {}
    foreach name $under {
        lassign [fed_buffers $name] below others
        if {[llength $below] == 0} {
            lappend leaves $name $root
            continue
        }
        lappend branches $name
        foreach endpoint $others {
            judge "$label tree: branch $name pin X drives [describe_cell $endpoint],\
                expected leaf buffers only"
        }
        foreach leaf $below {
            lappend leaves $leaf $name
            foreach buffer [lindex [fed_buffers $leaf] 0] {
                judge "$label tree: $buffer pin A is driven by leaf $leaf,\
                    expected a branch or the root"
            }
        }
    }

    # leaves drive sinks only
    set fanouts {}
    set names [dict keys $leaves]
    foreach leaf [lsort $names] {
        set count 0
        set net [net $leaf X]
        if {$net ne ""} {
            foreach endpoint [loads $net] {
                lassign $endpoint kind name pin
                if {$kind eq "pin" && $pin eq $sink_pin && [cell $name] in $sink_cells} {
                    incr count
                } elseif {![is_buffer $endpoint]} {
                    judge "$label tree: leaf $leaf pin X drives [describe_cell $endpoint],\
                        expected $what"
                }
            }
        }
        if {$count == 0} {
            judge "$label tree: leaf $leaf drives no $what"
        }
        lappend fanouts $leaf [dict get $leaves $leaf] $count
    }

    # every sink on a leaf
    dict for {name cell} $cell_of {
        if {$cell ni $sink_cells} {
            continue
        }
        set net [connected $name $sink_pin]
        if {$net eq ""} {
            continue
        }
        set found [driver $net]
        if {[lindex $found 0] ne "pin" || [lindex $found 2] ne "X"
                || [lindex $found 1] ni $names} {
            set shown [expr {$found eq "" ? "nothing" : [describe_cell $found]}]
            judge "$name pin $sink_pin: driven by $shown on net $net,\
                expected a leaf of the $label tree"
        }
    }
    return [list $root $branches $fanouts]
}

# Summary line of a tree; the first of equal fan-outs is named.
proc osc::connect::tree_line {label tree} {
    lassign $tree root branches fanouts
    set least    ""
    set greatest ""
    foreach {leaf parent count} $fanouts {
        if {$least eq "" || $count < [lindex $least 1]} {
            set least [list $leaf $count]
        }
        if {$greatest eq "" || $count > [lindex $greatest 1]} {
            set greatest [list $leaf $count]
        }
    }
    set count [llength $branches]
    set leaves [expr {[llength $fanouts] / 3}]
    set line "$label tree: root $root, $count [expr {$count == 1 ? "branch" : "branches"}],\
        $leaves [expr {$leaves == 1 ? "leaf" : "leaves"}]"
    if {$least ne ""} {
        append line "; leaf fan-out least [lindex $least 1] ([lindex $least 0]),\
            greatest [lindex $greatest 1] ([lindex $greatest 0])"
    }
    return $line
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc osc::connect::judge_ports {netlist} {
    variable style_rails
    variable data_ports
    variable separator_ports
    variable trees
    variable power_pins
    set expected [dict create]
    foreach {input port} $separator_ports {
        dict set expected $port input
    }
    dict for {style pairs} $data_ports {
        foreach {input port} $pairs {
            dict set expected $port input
        }
    }
    dict for {label tree} $trees {
        dict set expected [dict get $tree port] input
    }
    lassign [aoi21_ports] inputs outputs
    foreach port $inputs {
        dict set expected $port input
    }
    foreach port $outputs {
        dict set expected $port output
    }
    foreach entry [chains] {
        lassign $entry chain style
        foreach {output input} [dict get $style_rails $style] {
            dict set expected [string tolower ${chain}_$output] output
        }
    }
    set ports [dict get $netlist ports]
    dict for {port direction} $expected {
        if {![dict exists $ports $port]} {
            judge "port $port ($direction) is missing"
        } elseif {[dict get $ports $port] ne $direction} {
            judge "port $port is [dict get $ports $port], expected $direction"
        }
    }
    dict for {port direction} $ports {
        if {![dict exists $expected $port] && $port ni $power_pins} {
            judge "port $port ($direction) is not a port of the core"
        }
    }
}

# Output ports from the last stages and the AOI21, data ports into the
# first stages and the AOI21 separators only
proc osc::connect::judge_port_wiring {ports} {
    variable stages
    variable style_rails
    variable data_ports
    variable separator_ports
    variable aoi21_inputs
    variable aoi21_outputs
    variable aoi21_gate
    set receivers [dict create]
    foreach entry [chains] {
        lassign $entry chain style
        set last [stage_name $chain $stages]
        foreach {output input} [dict get $style_rails $style] {
            set port [string tolower ${chain}_$output]
            if {![dict exists $ports $port] || [dict get $ports $port] ne "output"} {
                continue
            }
            port_driven_by $port $last $output
        }
        if {$style eq "footless"} {
            foreach {input port} $separator_ports {
                dict lappend receivers $port [list pin ${chain}_sep_data $input]
            }
        } else {
            foreach {input port} [dict get $data_ports $style] {
                dict lappend receivers $port [list pin [stage_name $chain 1] $input]
            }
        }
    }

    # AOI21 test
    foreach input $aoi21_inputs {
        foreach {rail pin} [list $input A ${input}_N A_N] {
            dict lappend receivers [aoi21_port $rail] [list pin [aoi21_separator $input] $pin]
        }
    }
    foreach output $aoi21_outputs {
        set port [aoi21_port $output]
        if {![dict exists $ports $port] || [dict get $ports $port] ne "output"} {
            continue
        }
        port_driven_by $port $aoi21_gate $output
    }

    dict for {port expected} $receivers {
        if {![dict exists $ports $port] || [dict get $ports $port] ne "input"} {
            continue
        }
        foreach endpoint [loads [find $port]] {
            if {$endpoint ni $expected} {
                judge "port $port drives [describe_cell $endpoint], expected only\
                    [join [lmap pin $expected {describe $pin}] {, }]"
            }
        }
    }
}

proc osc::connect::plural {count noun} {
    return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

proc osc::connect::parse_arguments {arguments} {
    set usage "usage: tclsh die/connect.tcl -netlist FILE -report DIR"
    set given [dict create]
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {$word ni {-netlist -report}} {
            stop "unknown argument $word; $usage"
        }
        incr i
        if {$i >= [llength $arguments] || [lindex $arguments $i] eq ""} {
            stop "$word without a value; $usage"
        }
        if {[dict exists $given $word]} {
            stop "$word given twice; $usage"
        }
        dict set given $word [lindex $arguments $i]
    }
    foreach option {-netlist -report} {
        if {![dict exists $given $option]} {
            stop "no $option; $usage"
        }
    }
    return $given
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc osc::connect::main {arguments} {
    variable report
    variable errors
    variable lines
    variable stages
    variable side_gates
    variable trees
    variable aoi21_gate
    variable physical
    variable drivers
    variable receivers
    variable error_lines

    set given [parse_arguments $arguments]
    if {[catch {file mkdir [dict get $given -report]} message]} {
        stop "cannot make the report folder [dict get $given -report]: $message"
    }
    set report [dict get $given -report]

    # netlist
    set path    [dict get $given -netlist]
    set netlist [read_netlist $path]
    say "connect: netlist $path"
    build_nets $netlist
    set nets [llength [lsort -unique [concat [dict keys $drivers] [dict keys $receivers]]]]
    say "connect: module [dict get $netlist module],\
        [dict size [dict get $netlist instances]] instances ($physical without signal pins),\
        [plural $nets "signal net"], [plural [expr {[llength [dict get $netlist assigns]] / 2}]\
        "assigned net"]"

    # chains
    judge_ports $netlist
    judge_members
    judge_port_wiring [dict get $netlist ports]
    set shown {}
    set rails 0
    foreach entry [chains] {
        lassign $entry chain style fanout
        incr rails [judge_chain $chain $style $fanout]
        lappend shown "$chain [llength [gates $chain $fanout]]"
    }
    say "Chains of $stages stages, gates: [join $shown {, }]"
    say "Stage output rails judged: $rails"

    # side inputs
    lassign [judge_footless] sides fed
    judge_ties
    say "Side separators: $sides feeding $fed footless gates, at most $side_gates each"

    # AOI21 test
    lassign [judge_aoi21] rails p_net
    say "AOI21 test: $aoi21_gate fed by [join [aoi21_separators] {, }],\
        [plural $rails "input rail"] judged, P net [expr {$p_net eq "" ? "none" : $p_net}]"

    # trees
    set leaf_lines [list "# leaf buffers and their fan-out, written by die/connect.tcl" \
        [format "%-5s %-28s %-28s %7s" tree leaf input fan-out]]
    dict for {label tree} $trees {
        set found [judge_tree $label [dict get $tree port] [dict get $tree cells] \
            [dict get $tree pin]]
        if {$found eq ""} {
            say "$label tree: not judged past its port"
            continue
        }
        say [tree_line $label $found]
        foreach {leaf parent count} [lindex $found 2] {
            lappend leaf_lines [format "%-5s %-28s %-28s %7d" $label $leaf $parent $count]
        }
    }
    write_report leaves.txt [join $leaf_lines \n]\n
    say "Leaf fan-outs: [file join $report leaves.txt]"

    # closing
    if {[llength $errors] > 0} {
        if {[llength $errors] > $error_lines} {
            say "connect: [expr {[llength $errors] - $error_lines}] more errors in\
                [file join $report connect.txt]"
        }
        say "connect: FAIL, [plural [llength $errors] error]"
        write_report connect.txt [join $lines \n]\n
        exit 1
    }
    say "connect: pass"
    write_report connect.txt [join $lines \n]\n
    exit 0
}

if {[info exists argv0] && [file tail $argv0] eq "connect.tcl"} {
    if {[catch {osc::connect::main $argv} message]} {
        osc::connect::stop "internal: $message"
    }
}
