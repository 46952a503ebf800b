# ============================================================================
# test_char.tcl    cases of the characteriser and the Verilog timing view
# ============================================================================

package require Tcl 8.6

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases]
set scratch [file join $root build test char]
set tclsh   [info nameofexecutable]

source [file join $root tests harness.tcl]
source [file join $root char corners.tcl]
source [file join $root char cells.tcl]
source [file join $root char deck.tcl]
source [file join $root char liberty.tcl]
source [file join $root char libread.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A script that must raise an error whose message holds the given words.
proc expect_error {name script words} {
    if {![catch {uplevel #0 $script} message]} {
        record $name 0 "no error"
    } elseif {![string match *$words* $message]} {
        record $name 0 "message: $message"
    } else {
        record $name 1
    }
}

proc close_to {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}]
}

# Run the characteriser; it must fail with "char:" and the given words.
proc expect_char_failure {name arguments words {environment {}}} {
    lassign [run_command [list $::tclsh [file join $::root char char.tcl] {*}$arguments] $environment] \
        status output
    if {$status == 0} {
        record $name 0 "exit 0"
    } elseif {![string match "*char: *$words*" $output]} {
        record $name 0 "output: [string range $output 0 400]"
    } else {
        record $name 1
    }
}

# A result log of four points and two side states, as ngspice echoes it.
proc arc_log {{skip ""} {replace {}}} {
    set lines {}
    for {set point 0} {$point < 4} {incr point} {
        for {set state 1} {$state <= 2} {incr state} {
            set delay [expr {(50 + 10 * $point + $state) * 1e-12}]
            set line "result $point $state $delay 1.0E-9 1.03E-9 -7.0E-15 -3.1E-15 2.0E-10 -2.9E-10"
            if {"$point $state" eq $skip} {
                continue
            }
            if {[dict exists $replace "$point $state"]} {
                set line [dict get $replace "$point $state"]
            }
            lappend lines $line
        }
    }
    lappend lines "done 4"
    return [join $lines \n]
}

set slews {20e-12 300e-12}
set loads {1e-15 80e-15}

# ----------------------------------------------------------------------------
# Sign-off vectors
# ----------------------------------------------------------------------------

# Vectors of a cell's [[cell]] table in a sign-off configuration; a table
# runs to the next line that opens a table
proc signoff_vectors {text cell} {
    set heads [regexp -all -inline -indices {(?n)^[ \t]*\[[^\n]*$} $text]
    lappend heads [list [string length $text] [string length $text]]
    set found {}
    foreach head [lrange $heads 0 end-1] next [lrange $heads 1 end] {
        if {[string trim [string range $text {*}$head]] ne "\[\[cell\]\]"} {
            continue
        }
        set table [string range $text [lindex $head 1]+1 [lindex $next 0]-1]
        if {[regexp {(?n)^\s*name\s*=\s*"([^"]*)"} $table -> name] && $name eq $cell} {
            lappend found $table
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] \[\[cell\]\] tables of $cell"
    }
    if {![regexp {(?:^|\n)\s*vectors\s*=\s*\[([^\]]*)\]} [lindex $found 0] -> body]} {
        error "no vectors in the \[\[cell\]\] table of $cell"
    }
    regsub -all {(?n)#.*$} $body "" body
    return [lmap item [regexp -all -inline {"[^"]*"} $body] {string trim $item \"}]
}

# The footless vectors of the sign-off configuration must be the
# characteriser's blocks, or an arc's side state leaves sign-off's sequences.
set text [read_file [file join $root signoff oscchain.toml]]
set footless [lmap cell [osc::cells::names] {
    expr {[llength [osc::cells::get $cell rails]] ? $cell : [continue]}
}]
record footless_cells_known [expr {"osc_footless_nand2_1" in $footless && "osc_footless_aoi21_1" in $footless}] \
    $footless
set configured [dict create]
foreach cell $footless {
    if {[catch {signoff_vectors $text $cell} found]} {
        record vectors_match_signoff/$cell 0 "signoff/oscchain.toml: $found"
        continue
    }
    dict set configured $cell $found
    set expected [osc::cells::vectors $cell]
    set first ""
    foreach a $found b $expected {
        if {$a ne $b} {
            set first "first difference: \"$a\" against \"$b\""
            break
        }
    }
    record vectors_match_signoff/$cell [expr {$found eq $expected}] \
        "configured [llength $found] steps, characteriser [llength $expected]; $first"
}
expect_error signoff_vectors_no_table \
    {signoff_vectors "\[\[cell\]\]\nname = \"osc_separator_1\"\nlegal = \"A\"\n" osc_footless_aoi21_1} \
    "tables of osc_footless_aoi21_1"
expect_error signoff_vectors_no_list \
    {signoff_vectors "\[\[cell\]\]\nname = \"osc_footless_aoi21_1\"\nlegal = \"A\"\n" osc_footless_aoi21_1} \
    "no vectors"
record signoff_vectors_second_table [expr {[signoff_vectors \
    "\[\[cell\]\]\nname = \"a\"\nvectors = \[\"P=1\"\]\n\n\[\[cell\]\]\nname = \"b\"\nvectors = \[\n  \"P=0\", \"? A=1\",\n\]\n" b] \
    eq {P=0 {? A=1}}}]
expect_error signoff_vectors_of_a_later_table \
    {signoff_vectors "\[\[cell\]\]\nname = \"b\"\n\[\[bench\]\]\nvectors = \[\"P=1\"\]\n" b} "no vectors"

# Every side state of every arc must end on its related pin.
set problems {}
foreach cell [osc::cells::names] {
    foreach arc [osc::cells::get $cell arcs] {
        foreach history [dict get $arc states] {
            if {![dict exists [lindex $history end] [dict get $arc related]]} {
                lappend problems "$cell [dict get $arc related]"
            }
        }
    }
}
record side_states_end_on_related_pin [expr {[llength $problems] == 0}] [join $problems ", "]

# ----------------------------------------------------------------------------
# Footless blocks against the switch model
# ----------------------------------------------------------------------------

# Arcs of a cell as a dict {related output edge} -> sorted histories
proc entry_arcs {cell} {
    set arcs [dict create]
    foreach arc [osc::cells::get $cell arcs] {
        set key [list [dict get $arc related] [dict get $arc output] [dict get $arc edge]]
        if {[dict exists $arcs $key]} {
            error "two arcs $key"
        }
        dict set arcs $key [lsort [dict get $arc states]]
    }
    return $arcs
}

foreach cell $footless {
    set held [lsort [osc::cells::held_steps $cell]]
    set marked [lsort [osc::cells::get $cell unjudged]]
    record unjudged_exactly_held/$cell [expr {$held eq $marked}] "held $held, marked $marked"

    set derived [dict create]
    dict for {key histories} [osc::cells::edges $cell] {
        dict set derived $key [lsort $histories]
    }
    set listed [entry_arcs $cell]
    set missing [lmap key [dict keys $derived] {expr {[dict exists $listed $key] ? [continue] : $key}}]
    set extra [lmap key [dict keys $listed] {expr {[dict exists $derived $key] ? [continue] : $key}}]
    record arcs_are_block_edges/$cell [expr {[llength $missing] == 0 && [llength $extra] == 0}] \
        "not listed: $missing; never seen: $extra"
    set differ {}
    dict for {key histories} $listed {
        if {[dict exists $derived $key] && [dict get $derived $key] ne $histories} {
            lappend differ $key
        }
    }
    record side_states_are_block_prefixes/$cell [expr {[llength $differ] == 0}] "differ: $differ"

    # the condition holds after each history and never names its own pin
    set wrong {}
    foreach arc [osc::cells::get $cell arcs] {
        if {[dict get $arc related] in [osc::cells::pins_of [dict get $arc when]]} {
            lappend wrong "[dict get $arc related] in its own condition"
        }
        foreach history [dict get $arc states] {
            set levels [osc::deck::levels [osc::cells::get $cell reset] $history]
            if {![osc::cells::evaluate [dict get $arc when] $levels]} {
                lappend wrong "[dict get $arc related] [dict get $arc edge]: $history"
            }
        }
    }
    record conditions_hold_in_side_states/$cell [expr {[llength $wrong] == 0}] [join $wrong ", "]

    # leakage states are block prefixes whose condition holds
    set blocks [osc::cells::get $cell blocks]
    set wrong {}
    foreach state [osc::cells::get $cell leakage] {
        set history [dict get $state history]
        set prefix 0
        foreach block $blocks {
            if {[lrange $block 0 [llength $history]-1] eq $history} {
                set prefix 1
            }
        }
        set levels [osc::deck::levels [osc::cells::get $cell reset] $history]
        if {!$prefix || ![osc::cells::evaluate [dict get $state when] $levels]} {
            lappend wrong [dict get $state when]
        }
    }
    record leakage_states_reached/$cell [expr {[llength $wrong] == 0}] [join $wrong ", "]
}

# Every value of the AOI21, each rail last to rise and last to fall once
set cell osc_footless_aoi21_1
set rails_of_value [dict create]
foreach block [osc::cells::get $cell blocks] {
    set rising [lmap step [lrange $block 1 3] {lindex $step 0}]
    set falling [lmap step [lrange $block 5 7] {lindex $step 0}]
    set value [lsort $rising]
    dict lappend rails_of_value $value [list [lindex $rising end] [lindex $falling end]]
}
set short {}
dict for {value lasts} $rails_of_value {
    foreach rail $value {
        if {$rail ni [lmap last $lasts {lindex $last 0}] || $rail ni [lmap last $lasts {lindex $last 1}]} {
            lappend short "$rail of $value"
        }
    }
}
record aoi21_every_value_every_last_rail [expr {[dict size $rails_of_value] == 8 && [llength $short] == 0}] \
    "[dict size $rails_of_value] values; never last: $short"
record aoi21_block_count [expr {[llength [osc::cells::get $cell blocks]] == 24
    && [llength [osc::cells::vectors $cell]] == 193}]

# The model refuses blocks that break the protocol
proc model_cell {blocks} {
    dict set osc::cells::cells test_model [dict create \
        ports {A A_N B B_N P Y Y_N VDD VSS} inputs {A A_N B B_N P} \
        outputs {Y {A_N | B_N} Y_N {A & B}} rails {A A_N B B_N} \
        reset {P 1 A 0 A_N 0 B 0 B_N 0} blocks $blocks unjudged {} arcs {} leakage {}]
    return test_model
}
expect_error model_rail_rising_under_p_high \
    {osc::cells::trace [model_cell {{{A 1} {P 0} {P 1} {A 0}}}]} "against the phase of P"
expect_error model_rail_falling_under_p_low \
    {osc::cells::trace [model_cell {{{P 0} {A 1} {A 0} {P 1}}}]} "against the phase of P"
expect_error model_both_rails \
    {osc::cells::trace [model_cell {{{P 0} {A 1} {A_N 1} {P 1} {A 0} {A_N 0}}}]} "both rails"
expect_error model_two_pins_in_a_step \
    {osc::cells::trace [model_cell {{{P 0} {A 1 B 1} {P 1} {A 0 B 0}}}]} "more than one pin"
expect_error model_block_left_evaluated \
    {osc::cells::trace [model_cell {{{P 0} {A 1} {P 1}}}]} "does not end at the spacer"
expect_error model_unknown_pin \
    {osc::cells::trace [model_cell {{{P 0} {C 1} {P 1} {C 0}}}]} "no change of an input"
expect_error model_step_without_change \
    {osc::cells::trace [model_cell {{{P 0} {P 0}}}]} "no change of an input"
expect_error model_separator {osc::cells::trace osc_separator_1} "not a footless cell"
record model_held_series_node \
    [expr {[osc::cells::held_steps [model_cell {{{P 0} {A 1} {B 1} {P 1} {A 0} {B 0}}}]] eq {{0 4}}}]
record model_nothing_held_last_rail_first \
    [expr {[osc::cells::held_steps [model_cell {{{P 0} {A 1} {B_N 1} {P 1} {B_N 0} {A 0}}}]] eq {}}]
dict unset osc::cells::cells test_model
record evaluate_function [expr {[osc::cells::evaluate {(A1 & A2) | B1} {A1 1 A2 0 B1 1}]
    && ![osc::cells::evaluate {(A1_N | A2_N) & B1_N} {A1_N 1 A2_N 0 B1_N 0}]}]
expect_error evaluate_unknown_pin {osc::cells::evaluate {A & C} {A 1}} "names C"
expect_error evaluate_garbled {osc::cells::evaluate {A & | B} {A 1 B 0}} "garbled function"

# ----------------------------------------------------------------------------
# Swap-revealing values
# ----------------------------------------------------------------------------

# (A1, A2, B1) = (1, 0, 0) and (0, 0, 1) are the only values that tell A1
# from B1, and sign-off's logic check catches a swap only at a judged step.
set vectors [osc::cells::vectors $cell]
if {[catch {osc::cells::check_revealing $cell $vectors} values]} {
    record revealing_in_vectors 0 $values
} else {
    record revealing_in_vectors [expr {[llength $values] == 8}] "[llength $values] values evaluated"
}
if {![dict exists $configured $cell]} {
    record revealing_in_signoff_vectors 0 "no vectors of $cell in signoff/oscchain.toml"
} elseif {[catch {osc::cells::check_revealing $cell [dict get $configured $cell]} message]} {
    record revealing_in_signoff_vectors 0 $message
} else {
    record revealing_in_signoff_vectors 1
}

# Vectors without the blocks of one value: 8 lines a block after the reset
proc without_blocks {vectors first count} {
    set from [expr {1 + 8 * $first}]
    return [lreplace $vectors $from [expr {$from + 8 * $count - 1}]]
}
expect_error revealing_without_100 \
    {osc::cells::check_revealing $cell [without_blocks $vectors 12 3]} "(A1, A2, B1) = (1, 0, 0)"
expect_error revealing_without_001 \
    {osc::cells::check_revealing $cell [without_blocks $vectors 3 3]} "(A1, A2, B1) = (0, 0, 1)"
expect_error revealing_without_either \
    {osc::cells::check_revealing $cell [without_blocks [without_blocks $vectors 12 3] 3 3]} \
    "(1, 0, 0) or (A1, A2, B1) = (0, 0, 1)"
set only [list [lindex $vectors 0] {*}[lrange $vectors 25 48] {*}[lrange $vectors 97 120]]
record revealing_only_the_two [expr {![catch {osc::cells::check_revealing $cell $only}]}]
expect_error revealing_only_at_unjudged_steps \
    {osc::cells::check_revealing $cell [lmap line $only {
        expr {[regexp {^(A1|A2_N|B1_N|A1_N|A2|B1)=1$} $line] ? "? $line" : $line}}]} \
    "never evaluate"
expect_error revealing_under_p_high \
    {osc::cells::check_revealing $cell {"P=1 A1=1 A2_N=1 B1_N=1" "A1_N=1 A1=0 B1=1 B1_N=0"}} "never evaluate"
expect_error revealing_garbled_level \
    {osc::cells::check_revealing $cell [lreplace $vectors 3 3 "A2_N=2"]} "garbled vector"
expect_error revealing_garbled_word \
    {osc::cells::check_revealing $cell [lreplace $vectors 3 3 "A2_N"]} "garbled vector"
expect_error revealing_empty_line \
    {osc::cells::check_revealing $cell [lreplace $vectors 3 3 "?"]} "empty vector"
expect_error revealing_both_rails \
    {osc::cells::check_revealing $cell [linsert $vectors 4 "A1_N=1 A1=1"]} "both rails of A1"
expect_error revealing_no_list {osc::cells::check_revealing $cell {}} "never evaluate"
expect_error revealing_not_named \
    {osc::cells::check_revealing osc_footless_nand2_1 [osc::cells::vectors osc_footless_nand2_1]} \
    "names no revealing values"

# ----------------------------------------------------------------------------
# Table limits
# ----------------------------------------------------------------------------

set index1 {0.02 0.06 0.15}
set index2 {0.001 0.01}
set rows   {{1.0 2.0} {3.0 4.0} {5.0 6.0}}

record interpolate_grid_point [close_to [osc::liberty::interpolate $index1 $index2 $rows 0.06 0.01] 4.0]
record interpolate_between \
    [close_to [osc::liberty::interpolate $index1 $index2 $rows 0.04 0.0055] 2.5]
record interpolate_first_corner [close_to [osc::liberty::interpolate $index1 $index2 $rows 0.02 0.001] 1.0]
record interpolate_last_corner [close_to [osc::liberty::interpolate $index1 $index2 $rows 0.15 0.01] 6.0]
expect_error slew_just_past_last_index \
    {osc::liberty::interpolate $index1 $index2 $rows 0.1501 0.005} "outside the index"
expect_error slew_just_before_first_index \
    {osc::liberty::interpolate $index1 $index2 $rows 0.0199 0.005} "outside the index"
expect_error load_just_past_last_index \
    {osc::liberty::interpolate $index1 $index2 $rows 0.05 0.01001} "outside the index"
expect_error load_just_before_first_index \
    {osc::liberty::interpolate $index1 $index2 $rows 0.05 0.00099} "outside the index"

# max_capacitance: slew rows rising with load
set slew_rows {{0.010 0.030} {0.020 0.040} {0.030 0.050}}
record load_at_between [close_to [osc::liberty::load_at $index1 $index2 $slew_rows 0.06 0.030] 0.0055]
record load_at_never_reached [close_to [osc::liberty::load_at $index1 $index2 $slew_rows 0.06 0.5] 0.01]
expect_error load_at_first_load_too_slow \
    {osc::liberty::load_at $index1 $index2 $slew_rows 0.06 0.015} "smallest load"

# ----------------------------------------------------------------------------
# Footless limit over cells and corners
# ----------------------------------------------------------------------------

set pair {osc_footless_nand2_1 osc_footless_aoi21_1}
proc limits {nand2_tt aoi21_tt nand2_ss aoi21_ss} {
    return [dict create tt [dict create osc_footless_nand2_1 $nand2_tt osc_footless_aoi21_1 $aoi21_tt] \
                        ss [dict create osc_footless_nand2_1 $nand2_ss osc_footless_aoi21_1 $aoi21_ss]]
}
record least_limit_second_cell \
    [expr {[osc::liberty::least_limit [limits 600e-12 400e-12 600e-12 600e-12] {tt ss} $pair]
        eq {400e-12 tt osc_footless_aoi21_1}}]
record least_limit_first_cell \
    [expr {[osc::liberty::least_limit [limits 400e-12 600e-12 600e-12 600e-12] {tt ss} $pair]
        eq {400e-12 tt osc_footless_nand2_1}}]
record least_limit_second_corner \
    [expr {[osc::liberty::least_limit [limits 600e-12 600e-12 600e-12 399e-12] {tt ss} $pair]
        eq {399e-12 ss osc_footless_aoi21_1}}]
record least_limit_first_corner \
    [expr {[osc::liberty::least_limit [limits 600e-12 399e-12 600e-12 400e-12] {tt ss} $pair]
        eq {399e-12 tt osc_footless_aoi21_1}}]
expect_error least_limit_missing_cell \
    {osc::liberty::least_limit [dict create tt {osc_footless_nand2_1 6e-10} ss {osc_footless_nand2_1 6e-10}] \
        {tt ss} $pair} "no footless limit of osc_footless_aoi21_1 at tt"
expect_error least_limit_missing_corner \
    {osc::liberty::least_limit [dict remove [limits 6e-10 6e-10 6e-10 6e-10] ss] {tt ss} $pair} \
    "no footless limit of osc_footless_nand2_1 at ss"
expect_error least_limit_garbled \
    {osc::liberty::least_limit [limits 6e-10 6x-10 6e-10 6e-10] {tt ss} $pair} "no slew above zero"
expect_error least_limit_zero \
    {osc::liberty::least_limit [limits 6e-10 6e-10 0 6e-10] {tt ss} $pair} "no slew above zero"
expect_error least_limit_no_cells {osc::liberty::least_limit {} {tt ss} {}} "no footless limit to choose"

# ----------------------------------------------------------------------------
# max_capacitance from both edges
# ----------------------------------------------------------------------------

# A timing group whose slew at the 600 ps input rises linearly from 100 ps
# at 1 fF to the given end slews at 80 fF; an empty end leaves that edge out.
proc edge_group {rise_end fall_end} {
    set group [dict create related A index1 {20e-12 600e-12} index2 {1e-15 80e-15}]
    foreach edge {rise fall} end [list $rise_end $fall_end] {
        if {$end ne ""} {
            dict set group $edge [dict create slew [list {50e-12 50e-12} [list 100e-12 $end]]]
        }
    }
    return $group
}

# The load at which such a group's slew reaches 600 ps.
proc crossing {end} {
    return [expr {1e-15 + (600e-12 - 100e-12) / ($end - 100e-12) * 79e-15}]
}

proc expect_least_load {name groups load edge} {
    if {[catch {osc::liberty::least_load $groups 600e-12} found]} {
        record $name 0 $found
        return
    }
    lassign $found got_load got_edge
    record $name [expr {[close_to $got_load $load] && $got_edge eq $edge}] \
        [format "%.3f fF from %s, expected %.3f fF from %s" \
            [expr {$got_load * 1e15}] $got_edge [expr {$load * 1e15}] $edge]
}

expect_least_load least_load_rising_only [list [edge_group 1100e-12 350e-12]] [crossing 1100e-12] rise
expect_least_load least_load_falling_only [list [edge_group 350e-12 1100e-12]] [crossing 1100e-12] fall
expect_least_load least_load_rising_lesser [list [edge_group 2100e-12 1100e-12]] [crossing 2100e-12] rise
expect_least_load least_load_falling_lesser [list [edge_group 1100e-12 2100e-12]] [crossing 2100e-12] fall
expect_least_load least_load_neither [list [edge_group 599.9e-12 350e-12]] 80e-15 none
expect_least_load least_load_rising_just_past [list [edge_group 600.1e-12 350e-12]] [crossing 600.1e-12] rise
expect_least_load least_load_falling_just_past [list [edge_group 350e-12 600.1e-12]] [crossing 600.1e-12] fall
expect_least_load least_load_groups_lesser_first \
    [list [edge_group 2100e-12 350e-12] [edge_group 1100e-12 350e-12]] [crossing 2100e-12] rise
expect_least_load least_load_groups_lesser_second \
    [list [edge_group 1100e-12 350e-12] [edge_group 2100e-12 350e-12]] [crossing 2100e-12] rise
expect_least_load least_load_edges_in_two_groups \
    [list [edge_group 1100e-12 ""] [edge_group "" 2100e-12]] [crossing 2100e-12] fall
expect_error least_load_no_rising_arc \
    {osc::liberty::least_load [list [edge_group "" 1100e-12]] 600e-12} "no rising arc"
expect_error least_load_no_falling_arc \
    {osc::liberty::least_load [list [edge_group 1100e-12 ""]] 600e-12} "no falling arc"
expect_error least_load_no_groups {osc::liberty::least_load {} 600e-12} "no rising arc"
expect_error least_load_first_load_too_slow \
    {osc::liberty::least_load [list [dict replace [edge_group 1100e-12 350e-12] \
        rise {slew {{50e-12 50e-12} {700e-12 900e-12}}}]] 600e-12} "smallest load"

# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

set fast {40e-12 10e-12}
set slow {60e-12 12e-12}
record slowest_second_of_two \
    [expr {[lindex [osc::deck::slowest [dict create 1 $fast 2 $slow]] 0] == 2}]
record slowest_first_of_two \
    [expr {[lindex [osc::deck::slowest [dict create 1 $slow 2 $fast]] 0] == 1}]
record slowest_keeps_its_slew \
    [expr {[lindex [osc::deck::slowest [dict create 1 $fast 2 $slow]] 1 1] == 12e-12}]
expect_error slowest_of_none {osc::deck::slowest {}} "no side state"

# ----------------------------------------------------------------------------
# Capacitance histories
# ----------------------------------------------------------------------------

# The footed rails that rise under CLK with their node still precharged do
# so only in arc side states, never in a block
set histories [osc::cells::arc_histories osc_footed_nand2_1]
record histories_footed_arc_states [expr {{{CLK 1} {B 1} {A 1}} in $histories
    && {{CLK 1} {B_N 1}} in $histories && {{CLK 1} {A 1} {B_N 1}} in $histories}] $histories
record histories_footed_start_of_block [expr {{{CLK 1} {A_N 1}} ni $histories}] $histories

# Every side state of every cell is the start of a block or of a history kept
foreach cell [osc::cells::names] {
    set kept [concat [osc::cells::get $cell blocks] [osc::cells::arc_histories $cell]]
    set kept [lmap history $kept {lmap step $history {list {*}$step}}]
    set lost {}
    foreach arc [osc::cells::get $cell arcs] {
        foreach state [dict get $arc states] {
            set state [lmap step $state {list {*}$step}]
            set found 0
            foreach history $kept {
                if {[lrange $history 0 [llength $state]-1] eq $state} {
                    set found 1
                }
            }
            if {!$found} {
                lappend lost $state
            }
        }
    }
    record histories_every_state/$cell [expr {[llength $lost] == 0}] $lost
}

# A history that starts another is left out whichever comes first
proc history_cell {blocks states} {
    dict set osc::cells::cells test_histories [dict create blocks $blocks \
        arcs [list [dict create related A output Y edge rise states $states]]]
    set found [osc::cells::arc_histories test_histories]
    dict unset osc::cells::cells test_histories
    return $found
}
foreach {name blocks states expected} {
    histories_start_of_block     {{{P 0} {A 1} {P 1} {A 0}}} {{{P 0} {A 1}}}
                                 {}
    histories_whole_block        {{{P 0} {A 1} {P 1} {A 0}}} {{{P 0} {A 1} {P 1} {A 0}}}
                                 {}
    histories_longer_than_block  {{{P 0} {A 1}}} {{{P 0} {A 1} {B 1}}}
                                 {{{P 0} {A 1} {B 1}}}
    histories_shorter_first      {} {{{P 0} {A 1}} {{P 0} {A 1} {B 1}}}
                                 {{{P 0} {A 1} {B 1}}}
    histories_shorter_last       {} {{{P 0} {A 1} {B 1}} {{P 0} {A 1}}}
                                 {{{P 0} {A 1} {B 1}}}
    histories_twice              {} {{{P 0} {B 1}} {{P 0} {B 1}}}
                                 {{{P 0} {B 1}}}
    histories_spacing            {{{P 0}   {B 1}   {P 1}}} {{{P 0} {B 1}}}
                                 {}
    histories_other_start        {} {{{P 0} {B 1}} {{P 0} {A 1} {B 1}}}
                                 {{{P 0} {B 1}} {{P 0} {A 1} {B 1}}}
} {
    set found [history_cell $blocks $states]
    record $name [expr {$found eq $expected}] $found
}

# The blocks in one instance and each history in its own, with a charge
# measure on every edge
lassign [osc::deck::capacitance osc_footed_nand2_1 [osc::corners::get tt] /nowhere/cell.spice 1e-15] \
    deck edges
set moved 0
foreach history [concat [osc::cells::get osc_footed_nand2_1 blocks] $histories] {
    foreach step $history {
        incr moved [expr {[llength $step] / 2}]
    }
}
record capacitance_deck_instances \
    [expr {[llength [regexp -all -line -inline {^X\d+ } $deck]] == [llength $histories] + 1}]
record capacitance_deck_edges [expr {$edges == $moved
    && [llength [regexp -all -line -inline {^meas tran q\d+ INTEG } $deck]] == $moved}] "$edges of $moved"
set k [expr {[lsearch -exact $histories {{CLK 1} {B 1} {A 1}}] + 2}]
record capacitance_deck_footed_a_under_b \
    [regexp -line "^meas tran (q\\d+) INTEG i\\(Vin_${k}_a\\) FROM=1.3e-08 TO=1.89e-08\n^echo charge A 1 \\$&\\1$" $deck]

# ----------------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------------

set results [osc::deck::read_arc [arc_log] 4 2 5e-9 $slews $loads]
record read_arc_all_points [expr {[dict size $results] == 4}]
record read_arc_delay [close_to [lindex [dict get $results 3 2] 0] 82e-12]
record read_arc_slew [close_to [lindex [dict get $results 0 1] 1] 30e-12 1e-6]
expect_error read_arc_missing_line \
    {osc::deck::read_arc [arc_log "2 1"] 4 2 5e-9 $slews $loads} "no result for point 2, side state 1"
expect_error read_arc_failed_measure {
    osc::deck::read_arc "Error: &d2: no such variable.\n[arc_log "" {{1 2} {result 1 2}}]" \
        4 2 5e-9 $slews $loads
} "ngspice: Error"
expect_error read_arc_failed_measure_line {
    osc::deck::read_arc " meas tran d1 trig v(a_1) val=0.6 rise=1 failed!\n[arc_log]" \
        4 2 5e-9 $slews $loads
} "failed"
expect_error read_arc_garbled_value \
    {osc::deck::read_arc [arc_log "" {{0 1} {result 0 1 5E-11 1.0E-9 x -7.0E-15 -3.1E-15 2E-10 -2.9E-10}}] \
        4 2 5e-9 $slews $loads} "garbled result line"
expect_error read_arc_short_line \
    {osc::deck::read_arc [arc_log "" {{0 1} {result 0 1 5E-11 1.0E-9}}] 4 2 5e-9 $slews $loads} \
    "garbled result line"
expect_error read_arc_stopped_early \
    {osc::deck::read_arc [string map {"done 4" ""} [arc_log]] 4 2 5e-9 $slews $loads} \
    "stopped before the last table point"
expect_error read_arc_twice \
    {osc::deck::read_arc "[arc_log]\nresult 0 1 5E-11 1E-9 1.03E-9 -7E-15 -3E-15 2E-10 -2E-10" \
        4 2 5e-9 $slews $loads} "two results"
expect_error read_arc_flat_output \
    {osc::deck::read_arc [arc_log "" {{0 1} {result 0 1 5E-11 1.0E-9 1.0E-9 -7.0E-15 -3.1E-15 2E-10 -2.9E-10}}] \
        4 2 5e-9 $slews $loads} "output slew of zero"

set charges "charge A 1 -3.0E-15\ncharge A 0 2.4E-15\ncharge P 0 6.0E-15\ndone 3"
set values [osc::deck::read_capacitance $charges 3 1.2 {A P}]
record read_capacitance_largest [close_to [dict get $values A] 2.5e-15]
expect_error read_capacitance_missing_pin \
    {osc::deck::read_capacitance $charges 3 1.2 {A P B}} "no edge of pin B"
expect_error read_capacitance_garbled \
    {osc::deck::read_capacitance [string map {-3.0E-15 -3.0Q-15} $charges] 3 1.2 {A P}} \
    "garbled charge line"
expect_error read_capacitance_missing_line \
    {osc::deck::read_capacitance [string map {"done 3" "done 4"} $charges] 4 1.2 {A P}} \
    "3 charge lines for 4 edges"

set reversed "charge A 0 2.4E-15\ncharge A 1 -3.0E-15\ncharge P 0 6.0E-15\ndone 3"
record read_capacitance_largest_last \
    [close_to [dict get [osc::deck::read_capacitance $reversed 3 1.2 {A P}] A] 2.5e-15]

set powers "power 1 3.6E-10\npower 2 2.2E-10\ndone 2"
record read_leakage_order [expr {[osc::deck::read_leakage $powers 2] eq {3.6E-10 2.2E-10}}]
expect_error read_leakage_missing \
    {osc::deck::read_leakage "power 1 3.6E-10\ndone 2" 2} "no power for leakage state 2"
expect_error read_leakage_garbled \
    {osc::deck::read_leakage "power 1 3.6E-10 W\npower 2 1E-10\ndone 2" 2} "garbled power line"

set levels "level 1 y_1 1.2\nlevel 1 x1.dn 1.55E-06\ndone 2"
record read_levels_all [expr {[dict get [osc::deck::read_levels $levels 2] x1.dn] == 1.55E-06}]
expect_error read_levels_missing \
    {osc::deck::read_levels "level 1 y_1 1.2\ndone 2" 2} "1 net levels for 2 probes"
expect_error read_levels_garbled \
    {osc::deck::read_levels [string map {1.55E-06 1.55E-0x} $levels] 2} "garbled level line"
expect_error read_levels_stopped_early \
    {osc::deck::read_levels "level 1 y_1 1.2" 1} "stopped before the last net"

set netlist [file join $scratch nets.spice]
write_file $netlist ".subckt osc_separator_1 A A_N P X X_N VDD VSS\nX0 X P A VDD sg13_lv_pmos w=0.15u l=0.13u\nX1 inner P VSS VSS sg13_lv_nmos w=0.96u l=0.13u\nCw0 inner X 1e-17\n.ends\n"
record internal_nets_found [expr {[osc::deck::internal_nets $netlist osc_separator_1] eq {inner}}]
expect_error internal_nets_no_subcircuit \
    {osc::deck::internal_nets $netlist osc_footed_nand2_1} "no subcircuit osc_footed_nand2_1"

# ----------------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------------

set corner [osc::corners::get tt]
set delay_rows {{0.05e-9 0.20e-9} {0.08e-9 0.25e-9}}
set slew_rows  {{0.02e-9 0.15e-9} {0.04e-9 0.16e-9}}
set energy     {{7e-15 9e-15} {8e-15 10e-15}}
set library [dict create name oscchain_test corner $corner generator "tests/test_char.tcl" cells [dict create \
    osc_separator_1 [dict create area 25.4016 \
        inputs [dict create A {capacitance 3.3e-15 max_transition 0.25e-9} P {capacitance 5.1e-15}] \
        leakage [list {when {P & !A} value 66e-12} {when {!P & A} value 27e-12} {when {!P & !A} value 0}] \
        outputs [dict create X [dict create function {A & !P} max_capacitance 20e-15 \
            timing [list [dict create related A sense positive_unate when !P \
                index1 {20e-12 300e-12} index2 {1e-15 80e-15} \
                rise [dict create delay $delay_rows slew $slew_rows]]] \
            power [list [dict create related A index1 {20e-12 300e-12} index2 {1e-15 80e-15} rise $energy]]]]]]]
set text [osc::liberty::write $library]
write_file [file join $scratch test.lib] $text
set parsed [osc::libread::load [file join $scratch test.lib]]
set cell [osc::libread::child $parsed cell osc_separator_1]
set timing [lindex [osc::libread::children [osc::libread::child $cell pin X] timing] 0]
lassign [osc::libread::table $parsed [lindex [osc::libread::children $timing cell_rise] 0]] first second table
record liberty_round_trip_delay [close_to [lindex $table 1 0] 0.08 1e-6]
record liberty_round_trip_index [close_to [lindex $first 1] 0.3 1e-6]
record liberty_max_transition \
    [close_to [osc::libread::attribute [osc::libread::child $cell pin A] max_transition] 0.25 1e-6]
record liberty_leakage_mean \
    [close_to [osc::libread::attribute $cell cell_leakage_power] 31.0 1e-6]
record liberty_names_generator [string match "*Generated by tests/test_char.tcl*" $text]
expect_error liberty_unclosed_group \
    {osc::libread::load [file join $cases char_liberty_unclosed.lib]} "never closes"
expect_error liberty_attribute_without_value \
    {osc::libread::load [file join $cases char_liberty_no_value.lib]} "has no value"
expect_error liberty_missing_file \
    {osc::libread::load [file join $cases nokit.lib]} "no Liberty file"

# ----------------------------------------------------------------------------
# Verilog timing view
# ----------------------------------------------------------------------------

set view [file join $scratch osc_separator_1.v]
lassign [run_command [list $tclsh [file join $root tech verilog_view.tcl] osc_separator_1 $view \
    [file join $scratch test.lib]]] status output
if {$status != 0} {
    record verilog_specify_from_liberty 0 $output
} else {
    # 50 ps lies a tenth of the way from 20 to 300 ps, 10 fF 9/79 of the way
    set u [expr {30.0 / 280.0}]
    set v [expr {9.0 / 79.0}]
    set expected [expr {(1 - $u) * (1 - $v) * 0.05 + (1 - $u) * $v * 0.20 + $u * (1 - $v) * 0.08 + $u * $v * 0.25}]
    set line [format "(A => X) = (%.3f, %.3f);" $expected $expected]
    record verilog_specify_from_liberty [string match "*$line*" [read_file $view]] "no line $line"
}
lassign [run_command [list $tclsh [file join $root tech verilog_view.tcl] osc_footed_nand2_1 $view \
    [file join $scratch test.lib]]] status output
record verilog_cell_missing_from_liberty [expr {$status != 0 && [string match "*holds no cell*" $output]}] $output
lassign [run_command [list $tclsh [file join $root tech verilog_view.tcl] osc_separator_1 $view \
    [file join $cases char_liberty_unclosed.lib]]] status output
record verilog_garbled_liberty [expr {$status != 0 && [string match "*never closes*" $output]}] $output

# The AOI21's six paths, each with its rising and its falling condition in
# two groups; flat tables give each delay at any point.
set outputs [dict create]
set expected {}
set index 0
foreach {related output} {A1_N Y A2_N Y B1_N Y A1 Y_N A2 Y_N B1 Y_N} {
    set rise [expr {0.100e-9 + $index * 0.010e-9}]
    set fall [expr {0.200e-9 + $index * 0.010e-9}]
    foreach edge {rise fall} delay [list $rise $fall] when [list "!P & $related" "P & $related"] {
        set rows [list [list $delay $delay] [list $delay $delay]]
        dict lappend outputs $output [dict create related $related sense positive_unate when $when \
            index1 {20e-12 600e-12} index2 {1e-15 80e-15} $edge [dict create delay $rows slew $rows]]
    }
    lappend expected [format "(%s => %s) = (%.3f, %.3f);" $related $output [expr {$rise * 1e9}] [expr {$fall * 1e9}]]
    incr index
}
set aoi21 [dict create area 7.2 leakage {{when P value 1e-12}} \
    inputs [dict create A1 {capacitance 3e-15} A1_N {capacitance 3e-15} A2 {capacitance 3e-15} \
        A2_N {capacitance 3e-15} B1 {capacitance 3e-15} B1_N {capacitance 3e-15} P {capacitance 5e-15}] \
    outputs [dict create \
        Y   [dict create function {(A1_N | A2_N) & B1_N} timing [dict get $outputs Y] power {}] \
        Y_N [dict create function {(A1 & A2) | B1} timing [dict get $outputs Y_N] power {}]]]
write_file [file join $scratch aoi21.lib] [osc::liberty::write [dict create name oscchain_test \
    corner $corner generator tests/test_char.tcl cells [dict create osc_footless_aoi21_1 $aoi21]]]
set view [file join $scratch osc_footless_aoi21_1.v]
lassign [run_command [list $tclsh [file join $root tech verilog_view.tcl] osc_footless_aoi21_1 $view \
    [file join $scratch aoi21.lib]]] status output
if {$status != 0} {
    record verilog_aoi21_paths 0 $output
} else {
    set text [read_file $view]
    set absent [lmap line $expected {expr {[string match "*$line*" $text] ? [continue] : $line}}]
    set paths [regexp -all {=>} $text]
    record verilog_aoi21_paths [expr {[llength $absent] == 0 && $paths == 6}] "$paths paths; absent: $absent"
}

# The slowest condition of an edge stands for the path, in either order
foreach {name first second} {slower_first 0.300e-9 0.100e-9 slower_second 0.100e-9 0.300e-9} {
    set groups {}
    foreach delay [list $first $second] when {{!P & B1_N} {!P & A2_N}} {
        set rows [list [list $delay $delay] [list $delay $delay]]
        lappend groups [dict create related A1_N sense positive_unate when $when \
            index1 {20e-12 600e-12} index2 {1e-15 80e-15} rise [dict create delay $rows slew $rows]]
    }
    set cell_data [dict replace $aoi21 outputs [dict create \
        Y [dict create function {(A1_N | A2_N) & B1_N} timing $groups power {}]]]
    write_file [file join $scratch $name.lib] [osc::liberty::write [dict create name oscchain_test \
        corner $corner generator tests/test_char.tcl cells [dict create osc_footless_aoi21_1 $cell_data]]]
    lassign [run_command [list $tclsh [file join $root tech verilog_view.tcl] osc_footless_aoi21_1 $view \
        [file join $scratch $name.lib]]] status output
    record verilog_slowest_condition_$name \
        [expr {$status == 0 && [string match "*(A1_N => Y) = (0.300, 0.300);*" [read_file $view]]}] $output
}

# ----------------------------------------------------------------------------
# Characteriser inputs
# ----------------------------------------------------------------------------

set empty [file join $scratch empty]
file mkdir $empty
expect_char_failure no_extracted_netlist [list -netlists $empty -work [file join $scratch work]] \
    "no extracted netlist"
expect_char_failure slew_past_table_range [list -slews {20e-12 601e-12} -work [file join $scratch work]] \
    "outside the table range"
expect_char_failure slew_before_table_range [list -slews {19e-12 600e-12} -work [file join $scratch work]] \
    "outside the table range"
expect_char_failure load_past_table_range [list -loads {1e-15 81e-15} -work [file join $scratch work]] \
    "outside the table range"
expect_char_failure load_before_table_range [list -loads {0.9e-15 80e-15} -work [file join $scratch work]] \
    "outside the table range"
expect_char_failure unknown_corner [list -corners {tt nokit} -work [file join $scratch work]] \
    "unknown corner nokit"
expect_char_failure no_jobs [list -jobs 0 -work [file join $scratch work]] "-jobs"
expect_char_failure limit_past_table_range \
    [list -cells osc_footless_nand2_1 -corners tt -limit 700e-12 -work [file join $scratch work]] \
    "outside the table range"

# One c2 sweep per footless cell and corner; with -jobs 1 the sweeps run
# first, and a limit below the table stops the first arc before ngspice.
set stand [file join $scratch stand]
foreach cell $pair {
    write_file [file join $stand extracted $cell.spice] ".subckt $cell A VSS\n.ends\n"
    write_file [file join $stand spice $cell.spice] ".subckt $cell A VSS\n.ends\n"
    write_file [file join $stand lef $cell.lef] "MACRO $cell\n  SIZE 4.800 BY 7.560 ;\nEND $cell\n"
}
set fake_c2 [file join $cases char_c2_fake.tcl]
proc sweep_arguments {work} {
    return [list -cells $::pair -jobs 1 -netlists [file join $::stand extracted] \
        -schematics [file join $::stand spice] -lef [file join $::stand lef] -c2 $::fake_c2 -work $work]
}
set work [file join $scratch sweeps]
expect_char_failure sweeps_least_of_aoi21_at_ss [sweep_arguments $work] "footless limit 15.0 ps lies outside" \
    [list OSC_C2_LIMITS {tt/osc_footless_nand2_1 18 ss/osc_footless_nand2_1 650
                         tt/osc_footless_aoi21_1 500 ss/osc_footless_aoi21_1 15.7}]
set runs [glob -nocomplain -directory $work */*/c2_slew/arguments.txt]
set arguments [file join $work ss osc_footless_aoi21_1 c2_slew arguments.txt]
set wanted [list --cell osc_footless_aoi21_1 --netlist [file join $stand extracted osc_footless_aoi21_1.spice] \
    --schematic [file join $stand spice osc_footless_aoi21_1.spice] --corner ss]
record sweeps_one_per_cell_and_corner [expr {[llength $runs] == 4 && [file isfile $arguments]
    && [string first $wanted [string trim [read_file $arguments]]] == 0}] "[llength $runs] sweeps"
expect_char_failure sweeps_least_of_nand2_at_tt [sweep_arguments $work] "footless limit 12.0 ps lies outside" \
    [list OSC_C2_LIMITS {tt/osc_footless_nand2_1 12 ss/osc_footless_nand2_1 650
                         tt/osc_footless_aoi21_1 500 ss/osc_footless_aoi21_1 17}]
expect_char_failure sweep_without_limit [sweep_arguments $work] \
    "sweep of osc_footless_aoi21_1 printed no limit_slew_ps" \
    [list OSC_C2_LIMITS {tt/osc_footless_nand2_1 600 ss/osc_footless_nand2_1 600 tt/osc_footless_aoi21_1 600}]
expect_char_failure sweep_negative_limit [sweep_arguments $work] \
    "sweep of osc_footless_nand2_1 printed no limit_slew_ps" \
    [list OSC_C2_LIMITS {tt/osc_footless_nand2_1 -600 ss/osc_footless_nand2_1 600
                         tt/osc_footless_aoi21_1 600 ss/osc_footless_aoi21_1 600}]
expect_char_failure sweep_garbled_limit [sweep_arguments $work] \
    "sweep of osc_footless_aoi21_1 printed no limit_slew_ps" \
    [list OSC_C2_LIMITS {tt/osc_footless_nand2_1 600 ss/osc_footless_nand2_1 600
                         tt/osc_footless_aoi21_1 6OO ss/osc_footless_aoi21_1 600}]
expect_char_failure no_schematic_netlist \
    [lreplace [sweep_arguments $work] 7 7 $empty] "no schematic netlist"
expect_char_failure no_c2_bench \
    [lreplace [sweep_arguments $work] 11 11 [file join $scratch nokit_c2.tcl]] "no c2 bench"

# ngspice that stops on a model error, and one that crashes
expect_char_failure ngspice_model_error \
    [list -cells osc_separator_1 -corners tt -limit 300e-12 -netlists [file join $cases char_nokit_model] \
        -lef [file join $root views lef] -work [file join $scratch model]] "nokit_"
set fake [file join $scratch fake]
write_file [file join $fake ngspice] "#!/bin/sh\nkill -SEGV \$\$\n"
file attributes [file join $fake ngspice] -permissions 0755
expect_char_failure ngspice_crash \
    [list -cells osc_separator_1 -corners tt -limit 300e-12 -work [file join $scratch crash]] \
    "the run failed" [list PATH "$fake:$env(PATH)"]

finish
