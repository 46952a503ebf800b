#!/usr/bin/env tclsh
# ============================================================================
# count.tcl    core instances against the generator, cells and rows
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] verilog.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set usage "usage: tclsh die/count.tcl -generator FILE -netlist FILE -inventory FILE\
-report DIR LEF ..."
set options          {-generator -netlist -inventory -report}
set osc_prefix       osc_
set osc_orients      {R0 MX}
set placed_states    {PLACED FIRM LOCKED COVER}
set orients          {R0 R90 R180 R270 MY MX MXR90 MYR90}

# statements of a flat structural netlist other than cell instances
set declarations     {input output inout wire reg tri wand wor tri0 tri1 supply0 supply1
                      assign parameter localparam defparam integer genvar}
set behaviour        {always always_comb always_ff initial generate function task
                      specify primitive}


set lines  {}
set errors {}
set report ""

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

proc say {{line ""}} {
    puts $line
    lappend ::lines $line
}

proc write_report {name text} {
    if {$::report eq ""} {
        return
    }
    if {[catch {
        set channel [open [file join $::report $name] w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts "error: cannot write [file join $::report $name]: $message"
        exit 2
    }
}

# exit 2: the core could not be judged
proc stop {message} {
    say "error: $message"
    say "count: error, the core was not judged"
    write_report count.txt [join $::lines \n]\n
    exit 2
}

proc judge {message} {
    say "error: $message"
    lappend ::errors $message
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc read_text {path what} {
    if {![file isfile $path]} {
        stop "$what not found: $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        stop "cannot read $what $path: $message"
    }
    if {[string trim $text] eq ""} {
        stop "$what is empty: $path"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc run_generator {path command} {
    if {[catch {exec [info nameofexecutable] $path $command < /dev/null 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        stop "generator $path $command failed: [lindex [split [string trim $output] \n] 0]"
    }
    if {[string trim $output] eq ""} {
        stop "generator $path $command printed nothing"
    }
    return [split [string trim $output] \n]
}

# cell -> number, from the structure's formula
proc generator_counts {path} {
    set counts [dict create]
    foreach line [run_generator $path counts] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+([0-9]+)\s*$} $line -> cell number]} {
            stop "generator $path counts: garbled line '$line'"
        }
        if {[dict exists $counts $cell]} {
            stop "generator $path counts: $cell twice"
        }
        dict set counts $cell [scan $number %d]
    }
    return $counts
}

# instance -> cell, as emitted
proc generator_instances {path} {
    set instances [dict create]
    foreach line [run_generator $path instances] {
        if {![regexp {^(\S+) ([A-Za-z_][A-Za-z0-9_]*)$} $line -> name cell]} {
            stop "generator $path instances: garbled line '$line'"
        }
        if {[dict exists $instances $name]} {
            stop "generator $path instances: $name twice"
        }
        dict set instances $name $cell
    }
    return $instances
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# The match must begin at position; returns its end or -1.
# Names of the instances of one statement: CELL [#(...)] NAME (...) [, NAME (...)]
proc instance_names {statement} {
    set count [expr {[llength $statement] / 2}]
    set kind_of [lmap {kind text} $statement {set kind}]
    set text_of [lmap {kind text} $statement {set text}]
    if {[lindex $kind_of 0] ne "id"} {
        error "not a cell instance"
    }
    set index 1
    if {[lindex $text_of 1] eq "#"} {
        if {[lindex $text_of 2] ne "("} {
            error "parameters without '('"
        }
        set index [osc::verilog::skip_group $text_of 2 ( )]
    }
    set names {}
    while 1 {
        if {$index >= $count || [lindex $kind_of $index] ne "id"} {
            error "no instance name"
        }
        set name [lindex $text_of $index]
        incr index
        if {[lindex $text_of $index] eq "\["} {
            error "instance array $name"
        }
        if {[lindex $text_of $index] ne "("} {
            error "no connections after $name"
        }
        set index [osc::verilog::skip_group $text_of $index ( )]
        lappend names $name
        if {$index == $count} {
            return $names
        }
        if {[lindex $text_of $index] ne ","} {
            error "unexpected '[lindex $text_of $index]' after $name"
        }
        incr index
    }
}

# instance -> cell of the one module of a flat netlist
proc netlist_instances {path} {
    global declarations behaviour
    if {[catch {osc::verilog::tokens [read_text $path netlist] $path} tokens]} {
        stop $tokens
    }
    set instances [dict create]
    set modules {}
    set inside 0
    set statement {}
    foreach {kind text} $tokens {
        if {$kind eq "id" && $text eq "endmodule"} {
            if {!$inside || [llength $statement] > 0} {
                stop "netlist $path: endmodule without a module or after an unclosed statement"
            }
            set inside 0
            continue
        }
        if {!($kind eq "punct" && $text eq ";")} {
            lappend statement $kind $text
            continue
        }
        set first [lindex $statement 1]
        set keyword [expr {[lindex $statement 0] eq "id" ? $first : ""}]
        if {$keyword in {module macromodule}} {
            if {$inside} {
                stop "netlist $path: module inside a module"
            }
            lappend modules [lindex $statement 3]
            set inside 1
        } elseif {!$inside} {
            stop "netlist $path: statement outside a module: [lrange $statement 0 5]"
        } elseif {$keyword in $declarations} {
            # no cells
        } elseif {$keyword in $behaviour} {
            stop "netlist $path: '$first' in a structural netlist"
        } elseif {[catch {instance_names $statement} names]} {
            stop "netlist $path: unparsed statement ($names):\
                [join [lmap {kind text} [lrange $statement 0 11] {set text}] { }]"
        } else {
            foreach name $names {
                if {[dict exists $instances $name]} {
                    stop "netlist $path: instance $name twice"
                }
                dict set instances $name $first
            }
        }
        set statement {}
    }
    if {[llength $statement] > 0 || $inside} {
        stop "netlist $path: ends inside a statement or a module"
    }
    if {[llength $modules] == 0} {
        stop "netlist $path: no module"
    }
    if {[llength $modules] > 1} {
        stop "netlist $path: [llength $modules] modules, the check reads one flat module"
    }
    if {[dict size $instances] == 0} {
        stop "netlist $path: module [lindex $modules 0] holds no cell instances"
    }
    return $instances
}

# ----------------------------------------------------------------------------
# Inventory of the routed database
# ----------------------------------------------------------------------------

proc integer {text} {
    return [regexp {^-?[0-9]+$} $text]
}

# dict: units, core {x0 y0 x1 y1}, row_height, instances name -> {cell x y orient status}
proc read_inventory {path} {
    global orients
    set inventory [dict create instances [dict create]]
    set number 0
    set ended 0
    foreach line [split [read_text $path inventory] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {$ended} {
            stop "inventory $path line $number: text after the end line"
        }
        set where "inventory $path line $number"
        switch -- [lindex $fields 0] {
            design {
                if {[llength $fields] != 2} {
                    stop "$where: garbled design line"
                }
                dict set inventory design [lindex $fields 1]
            }
            units {
                if {[llength $fields] != 2 || ![integer [lindex $fields 1]]
                        || [lindex $fields 1] <= 0} {
                    stop "$where: garbled units line"
                }
                dict set inventory units [lindex $fields 1]
            }
            core {
                lassign $fields - x0 y0 x1 y1
                if {[llength $fields] != 5 || ![integer $x0] || ![integer $y0]
                        || ![integer $x1] || ![integer $y1] || $x1 <= $x0 || $y1 <= $y0} {
                    stop "$where: garbled core line"
                }
                dict set inventory core [list $x0 $y0 $x1 $y1]
            }
            row_height {
                if {[llength $fields] != 2 || ![integer [lindex $fields 1]]
                        || [lindex $fields 1] <= 0} {
                    stop "$where: garbled row_height line"
                }
                dict set inventory row_height [lindex $fields 1]
            }
            inst {
                lassign $fields - name cell x y orient status
                if {[llength $fields] != 7 || ![integer $x] || ![integer $y]
                        || $orient ni $orients} {
                    stop "$where: garbled instance line '$line'"
                }
                if {[dict exists $inventory instances $name]} {
                    stop "$where: instance $name twice"
                }
                dict set inventory instances $name [list $cell $x $y $orient $status]
            }
            end {
                if {[llength $fields] != 2 || ![integer [lindex $fields 1]]} {
                    stop "$where: garbled end line"
                }
                set ended 1
                if {[lindex $fields 1] != [dict size [dict get $inventory instances]]} {
                    stop "$where: the end line counts [lindex $fields 1] instances,\
                        the inventory lists [dict size [dict get $inventory instances]]"
                }
            }
            default {
                stop "$where: garbled line '$line'"
            }
        }
    }
    if {!$ended} {
        stop "inventory $path: no end line, the dump is cut short"
    }
    foreach key {units core row_height} {
        if {![dict exists $inventory $key]} {
            stop "inventory $path: no $key line"
        }
    }
    if {[dict size [dict get $inventory instances]] == 0} {
        stop "inventory $path: no instances"
    }
    return $inventory
}

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

proc library_cells {paths} {
    set cells {}
    foreach path $paths {
        set text [read_text $path LEF]
        regsub -all -line {#.*$} $text {} text
        regsub -all {\mPROPERTYDEFINITIONS\M.*?\mEND\s+PROPERTYDEFINITIONS\M} $text {} text
        set tokens [regexp -all -inline {\S+} $text]
        set found 0
        foreach index [lsearch -all -exact $tokens MACRO] {
            set cell [lindex $tokens [expr {$index + 1}]]
            if {$cell in {"" ";" END}} {
                stop "LEF $path: MACRO without a name"
            }
            set closed 0
            foreach end [lsearch -all -exact -start $index $tokens END] {
                if {[lindex $tokens [expr {$end + 1}]] eq $cell} {
                    set closed 1
                    break
                }
            }
            if {!$closed} {
                stop "LEF $path: MACRO $cell has no END $cell"
            }
            lappend cells $cell
            incr found
        }
        if {$found == 0} {
            stop "LEF $path: no MACRO"
        }
    }
    return [lsort -unique $cells]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc tally {instances} {
    set counts [dict create]
    dict for {name cell} $instances {
        dict incr counts $cell
    }
    return $counts
}

proc count_of {counts cell} {
    return [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
}

# Judge one side against the generator; returns the instances it added.
proc compare_side {side generated found} {
    dict for {name cell} $generated {
        if {![dict exists $found $name]} {
            judge "$side: instance $name ($cell) is lost"
        } elseif {[dict get $found $name] ne $cell} {
            judge "$side: instance $name is [dict get $found $name],\
                the generator's is $cell"
        }
    }
    set added [dict create]
    dict for {name cell} $found {
        if {![dict exists $generated $name]} {
            dict set added $name $cell
        }
    }
    return $added
}

proc microns {length units} {
    return [format %.3f [expr {double($length) / $units}]]
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# dict of the options, plus lefs
proc parse_arguments {arguments} {
    global options usage
    set given [dict create lefs {}]
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {$word in $options} {
            incr i
            if {$i >= [llength $arguments] || [lindex $arguments $i] eq ""} {
                stop "$word without a value; $usage"
            }
            if {[dict exists $given $word]} {
                stop "$word given twice; $usage"
            }
            dict set given $word [lindex $arguments $i]
        } elseif {[string index $word 0] eq "-"} {
            stop "unknown option $word; $usage"
        } else {
            dict lappend given lefs $word
        }
    }
    foreach option $options {
        if {![dict exists $given $option]} {
            stop "no $option; $usage"
        }
    }
    if {[llength [dict get $given lefs]] == 0} {
        stop "no library LEF; $usage"
    }
    return $given
}

# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

proc judge_generator {formula emitted} {
    foreach cell [lsort -unique [concat [dict keys $formula] [dict keys $emitted]]] {
        set expected [count_of $formula $cell]
        set made     [count_of $emitted $cell]
        if {$expected != $made} {
            judge "generator: the structure sets $expected $cell,\
                the netlist it emits holds $made"
        }
    }
}

proc print_tables {generated netlist routed_cells synthesis_added routed_added} {
    set emitted          [tally $generated]
    set synthesis_counts [tally $netlist]
    set routed_counts    [tally $routed_cells]
    say "Instances per cell:"
    say [format "  %-24s %9s %10s %8s" cell expected synthesis routed]
    foreach cell [lsort -unique [concat [dict keys $emitted] [dict keys $synthesis_counts] \
            [dict keys $routed_counts]]] {
        say [format "  %-24s %9d %10d %8d" $cell [count_of $emitted $cell] \
            [count_of $synthesis_counts $cell] [count_of $routed_counts $cell]]
    }
    say [format "  %-24s %9d %10d %8d" total [dict size $generated] [dict size $netlist] \
        [dict size $routed_cells]]
    say

    set synthesis_extra [tally $synthesis_added]
    set routed_extra    [tally $routed_added]
    if {[dict size $synthesis_added] + [dict size $routed_added] == 0} {
        say "Instances the flow added: none"
    } else {
        say "Instances the flow added, per cell:"
        say [format "  %-24s %10s %8s" cell synthesis routed]
        foreach cell [lsort -unique [concat [dict keys $synthesis_extra] \
                [dict keys $routed_extra]]] {
            say [format "  %-24s %10d %8d" $cell [count_of $synthesis_extra $cell] \
                [count_of $routed_extra $cell]]
        }
        say [format "  %-24s %10d %8d" total [dict size $synthesis_added] \
            [dict size $routed_added]]
    }
    say "Flow-added instances by name: [file join $::report added.txt]"
    say

    set added_lines [list "# instances the flow added, written by die/count.tcl"]
    dict for {name cell} $synthesis_added {
        lappend added_lines "synthesis $name $cell"
    }
    dict for {name cell} $routed_added {
        lappend added_lines "routed    $name $cell"
    }
    write_report added.txt [join $added_lines \n]\n
}

proc judge_library {library routed_cells} {
    set routed_counts [tally $routed_cells]
    foreach cell $library {
        if {[count_of $routed_counts $cell] == 0} {
            judge "the routed core holds no $cell that the library lists"
        }
    }
    say "Library cells: [join $library {, }]"
}

# Every instance placed; every osc_ instance on an even kit row in R0 or MX.
proc judge_rows {inventory} {
    global osc_prefix osc_orients placed_states
    set units      [dict get $inventory units]
    set row_height [dict get $inventory row_height]
    lassign [dict get $inventory core] core_x0 core_y0 core_x1 core_y1
    set pitch      [expr {2 * $row_height}]
    set judged     0
    dict for {name record} [dict get $inventory instances] {
        lassign $record cell x y orient status
        if {$status ni $placed_states} {
            judge "routed core: instance $name ($cell) is not placed (status $status)"
            continue
        }
        if {![string match $osc_prefix* $cell]} {
            continue
        }
        incr judged
        set offset [expr {$y - $core_y0}]
        if {$offset < 0 || $offset % $pitch != 0} {
            judge "routed core: $name ($cell) stands [microns $offset $units] um above\
                the core's lower edge, not on an even kit row ([microns $pitch $units] um)"
        } elseif {$y + $pitch > $core_y1} {
            judge "routed core: $name ($cell) stands above the core's top kit row"
        }
        if {$orient ni $osc_orients} {
            judge "routed core: $name ($cell) is in orientation $orient, not R0 or MX"
        }
    }
    say "Rows: $judged $osc_prefix* instances judged on even kit rows ([microns $pitch $units] um)\
        from the core's lower edge"
    say
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {arguments} {
    global report errors lines
    set given [parse_arguments $arguments]
    if {[catch {file mkdir [dict get $given -report]} message]} {
        stop "cannot make the report folder [dict get $given -report]: $message"
    }
    set report [dict get $given -report]

    # inputs
    set generator_path [dict get $given -generator]
    if {![file isfile $generator_path]} {
        stop "generator not found: $generator_path"
    }
    set formula      [generator_counts $generator_path]
    set generated    [generator_instances $generator_path]
    set netlist      [netlist_instances [dict get $given -netlist]]
    set inventory    [read_inventory [dict get $given -inventory]]
    set library      [library_cells [dict get $given lefs]]
    set routed_cells [dict map {name record} [dict get $inventory instances] {lindex $record 0}]
    say "count: generator $generator_path"
    say "count: netlist   [dict get $given -netlist]"
    say "count: routed    [dict get $given -inventory]"
    say

    judge_generator $formula [tally $generated]
    set synthesis_added [compare_side "netlist after synthesis" $generated $netlist]
    set routed_added    [compare_side "routed core" $generated $routed_cells]
    print_tables $generated $netlist $routed_cells $synthesis_added $routed_added
    judge_library $library $routed_cells
    judge_rows $inventory

    # closing
    if {[llength $errors] > 0} {
        say "count: FAIL, [llength $errors] [expr {[llength $errors] == 1 ? "error" : "errors"}]"
        write_report count.txt [join $lines \n]\n
        exit 1
    }
    say "count: pass"
    write_report count.txt [join $lines \n]\n
    exit 0
}

if {[catch {main $argv} message]} {
    stop "internal: $message"
}
