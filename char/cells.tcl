# ============================================================================
# cells.tcl    pins, arcs and side-state histories of each cell
# ============================================================================
#
# A history is a list of steps taken from the cell's reset state; each step
# is a list of pin value pairs. The last step of an arc's history moves the
# related pin, at the table's slew; the steps before it use fast edges. A
# leakage state is reached by its history, since a dynamic node has no
# operating point of its own.

namespace eval osc::cells {
    variable cells [dict create]
}

# ----------------------------------------------------------------------------
# Footless NAND2
# ----------------------------------------------------------------------------

# The eight vector blocks: value, the order the rails rise in, and the order
# they return to the spacer. Sign-off's vectors are these blocks in order.
dict set osc::cells::cells osc_footless_nand2_1 {
    ports    {A A_N B B_N P Y Y_N VDD VSS}
    inputs   {A A_N B B_N P}
    outputs  {Y {A_N | B_N} Y_N {A & B}}
    rails    {A A_N B B_N}
    reset    {P 1 A 0 A_N 0 B 0 B_N 0}
    blocks {
        {{P 0} {A_N 1}   {B 1}     {P 1} {A_N 0}   {B 0}}
        {{P 0} {B 1}     {A_N 1}   {P 1} {B 0}     {A_N 0}}
        {{P 0} {B_N 1}   {A 1}     {P 1} {B_N 0}   {A 0}}
        {{P 0} {A 1}     {B_N 1}   {P 1} {A 0}     {B_N 0}}
        {{P 0} {A 1}     {B 1}     {P 1} {A 0}     {B 0}}
        {{P 0} {B 1}     {A 1}     {P 1} {B 0}     {A 0}}
        {{P 0} {A_N 1}   {B_N 1}   {P 1} {A_N 0}   {B_N 0}}
        {{P 0} {B_N 1}   {A_N 1}   {P 1} {B_N 0}   {A_N 0}}
    }
    unjudged {{4 4} {5 4}}
    arcs {
        {related A_N output Y edge rise sense positive_unate when {!P & !B_N} supply 1
         states {
            {{P 0} {A_N 1}}
            {{P 0} {B 1} {A_N 1}}}}
        {related A_N output Y edge fall sense positive_unate when {P & !B_N} supply 1
         states {
            {{P 0} {A_N 1} {B 1} {P 1} {A_N 0}}
            {{P 0} {B 1} {A_N 1} {P 1} {B 0} {A_N 0}}
            {{P 0} {B_N 1} {A_N 1} {P 1} {B_N 0} {A_N 0}}}}
        {related B_N output Y edge rise sense positive_unate when {!P & !A_N} supply 1
         states {
            {{P 0} {B_N 1}}
            {{P 0} {A 1} {B_N 1}}}}
        {related B_N output Y edge fall sense positive_unate when {P & !A_N} supply 1
         states {
            {{P 0} {B_N 1} {A 1} {P 1} {B_N 0}}
            {{P 0} {A 1} {B_N 1} {P 1} {A 0} {B_N 0}}
            {{P 0} {A_N 1} {B_N 1} {P 1} {A_N 0} {B_N 0}}}}
        {related A output Y_N edge rise sense positive_unate when {!P & B} supply 1
         states {
            {{P 0} {B 1} {A 1}}}}
        {related A output Y_N edge fall sense positive_unate when {P & !B} supply 1
         states {
            {{P 0} {B 1} {A 1} {P 1} {B 0} {A 0}}}}
        {related B output Y_N edge rise sense positive_unate when {!P & A} supply 1
         states {
            {{P 0} {A 1} {B 1}}}}
        {related B output Y_N edge fall sense positive_unate when {P & !A} supply 1
         states {
            {{P 0} {A 1} {B 1} {P 1} {A 0} {B 0}}}}
    }
    leakage {
        {when {P & !A & !A_N & !B & !B_N} history {}}
        {when {!P & A & !A_N & B & !B_N} history {{P 0} {A 1} {B 1}}}
        {when {!P & !A & A_N & !B & B_N} history {{P 0} {A_N 1} {B_N 1}}}
    }
}

# ----------------------------------------------------------------------------
# Footless AOI21
# ----------------------------------------------------------------------------

# The 24 vector blocks: each input value three times, each of its rails the
# last to rise and the last to fall once. The held steps are those where Y
# or Y_N stays at 1 while its three-high tree still waits for a rail.
dict set osc::cells::cells osc_footless_aoi21_1 {
    ports     {A1 A1_N A2 A2_N B1 B1_N P Y Y_N VDD VSS}
    inputs    {A1 A1_N A2 A2_N B1 B1_N P}
    outputs   {Y {(A1_N | A2_N) & B1_N} Y_N {(A1 & A2) | B1}}
    rails     {A1 A1_N A2 A2_N B1 B1_N}
    reset     {P 1 A1 0 A1_N 0 A2 0 A2_N 0 B1 0 B1_N 0}
    revealing {{A1 1 A2 0 B1 0} {A1 0 A2 0 B1 1}}
    blocks {
        {{P 0}    {A1_N 1} {A2_N 1} {B1_N 1} {P 1}    {A1_N 0} {A2_N 0} {B1_N 0}}
        {{P 0}    {A2_N 1} {B1_N 1} {A1_N 1} {P 1}    {A2_N 0} {B1_N 0} {A1_N 0}}
        {{P 0}    {B1_N 1} {A1_N 1} {A2_N 1} {P 1}    {B1_N 0} {A1_N 0} {A2_N 0}}
        {{P 0}    {A1_N 1} {A2_N 1} {B1 1}   {P 1}    {A1_N 0} {A2_N 0} {B1 0}}
        {{P 0}    {A2_N 1} {B1 1}   {A1_N 1} {P 1}    {A2_N 0} {B1 0}   {A1_N 0}}
        {{P 0}    {B1 1}   {A1_N 1} {A2_N 1} {P 1}    {B1 0}   {A1_N 0} {A2_N 0}}
        {{P 0}    {A1_N 1} {A2 1}   {B1_N 1} {P 1}    {A1_N 0} {A2 0}   {B1_N 0}}
        {{P 0}    {A2 1}   {B1_N 1} {A1_N 1} {P 1}    {A2 0}   {B1_N 0} {A1_N 0}}
        {{P 0}    {B1_N 1} {A1_N 1} {A2 1}   {P 1}    {B1_N 0} {A1_N 0} {A2 0}}
        {{P 0}    {A1_N 1} {A2 1}   {B1 1}   {P 1}    {A1_N 0} {A2 0}   {B1 0}}
        {{P 0}    {A2 1}   {B1 1}   {A1_N 1} {P 1}    {A2 0}   {B1 0}   {A1_N 0}}
        {{P 0}    {B1 1}   {A1_N 1} {A2 1}   {P 1}    {B1 0}   {A1_N 0} {A2 0}}
        {{P 0}    {A1 1}   {A2_N 1} {B1_N 1} {P 1}    {A1 0}   {A2_N 0} {B1_N 0}}
        {{P 0}    {A2_N 1} {B1_N 1} {A1 1}   {P 1}    {A2_N 0} {B1_N 0} {A1 0}}
        {{P 0}    {B1_N 1} {A1 1}   {A2_N 1} {P 1}    {B1_N 0} {A1 0}   {A2_N 0}}
        {{P 0}    {A1 1}   {A2_N 1} {B1 1}   {P 1}    {A1 0}   {A2_N 0} {B1 0}}
        {{P 0}    {A2_N 1} {B1 1}   {A1 1}   {P 1}    {A2_N 0} {B1 0}   {A1 0}}
        {{P 0}    {B1 1}   {A1 1}   {A2_N 1} {P 1}    {B1 0}   {A1 0}   {A2_N 0}}
        {{P 0}    {A1 1}   {A2 1}   {B1_N 1} {P 1}    {A1 0}   {A2 0}   {B1_N 0}}
        {{P 0}    {A2 1}   {B1_N 1} {A1 1}   {P 1}    {A2 0}   {B1_N 0} {A1 0}}
        {{P 0}    {B1_N 1} {A1 1}   {A2 1}   {P 1}    {B1_N 0} {A1 0}   {A2 0}}
        {{P 0}    {A1 1}   {A2 1}   {B1 1}   {P 1}    {A1 0}   {A2 0}   {B1 0}}
        {{P 0}    {A2 1}   {B1 1}   {A1 1}   {P 1}    {A2 0}   {B1 0}   {A1 0}}
        {{P 0}    {B1 1}   {A1 1}   {A2 1}   {P 1}    {B1 0}   {A1 0}   {A2 0}}
    }
    unjudged {
        {0 6} {1 6} {2 5} {2 6} {6 5} {6 6} {7 6} {8 5}
        {11 5} {11 6} {12 6} {13 5} {14 5} {14 6} {16 6} {17 5}
        {18 5} {19 5} {19 6} {20 6} {22 6} {23 6}
    }
    arcs {
        {related A1_N output Y edge rise sense positive_unate when {!P & !A2_N & B1_N} supply 1
         states {
            {{P 0} {B1_N 1} {A1_N 1}}
            {{P 0} {A2 1} {B1_N 1} {A1_N 1}}}}
        {related A1_N output Y edge fall sense positive_unate when {P & !A2_N & !B1_N} supply 1
         states {
            {{P 0} {A2_N 1} {B1_N 1} {A1_N 1} {P 1} {A2_N 0} {B1_N 0} {A1_N 0}}
            {{P 0} {A2 1} {B1_N 1} {A1_N 1} {P 1} {A2 0} {B1_N 0} {A1_N 0}}
            {{P 0} {B1_N 1} {A1_N 1} {A2 1} {P 1} {B1_N 0} {A1_N 0}}}}
        {related A2_N output Y edge rise sense positive_unate when {!P & !A1_N & B1_N} supply 1
         states {
            {{P 0} {B1_N 1} {A1 1} {A2_N 1}}}}
        {related A2_N output Y edge fall sense positive_unate when {P & !A1_N & !B1_N} supply 1
         states {
            {{P 0} {B1_N 1} {A1_N 1} {A2_N 1} {P 1} {B1_N 0} {A1_N 0} {A2_N 0}}
            {{P 0} {B1_N 1} {A1 1} {A2_N 1} {P 1} {B1_N 0} {A1 0} {A2_N 0}}}}
        {related B1_N output Y edge rise sense positive_unate when {!P & (A1_N | A2_N)} supply 1
         states {
            {{P 0} {A1_N 1} {A2_N 1} {B1_N 1}}
            {{P 0} {A2_N 1} {B1_N 1}}
            {{P 0} {A1_N 1} {A2 1} {B1_N 1}}
            {{P 0} {A1 1} {A2_N 1} {B1_N 1}}}}
        {related B1_N output Y edge fall sense positive_unate when {P & !A1_N & !A2_N} supply 1
         states {
            {{P 0} {A1_N 1} {A2_N 1} {B1_N 1} {P 1} {A1_N 0} {A2_N 0} {B1_N 0}}
            {{P 0} {A1_N 1} {A2 1} {B1_N 1} {P 1} {A1_N 0} {A2 0} {B1_N 0}}
            {{P 0} {A1 1} {A2_N 1} {B1_N 1} {P 1} {A1 0} {A2_N 0} {B1_N 0}}
            {{P 0} {A2_N 1} {B1_N 1} {A1 1} {P 1} {A2_N 0} {B1_N 0}}}}
        {related A1 output Y_N edge rise sense positive_unate when {!P & A2 & !B1} supply 1
         states {
            {{P 0} {A2 1} {B1_N 1} {A1 1}}}}
        {related A1 output Y_N edge fall sense positive_unate when {P & !A2 & !B1} supply 1
         states {
            {{P 0} {A2_N 1} {B1 1} {A1 1} {P 1} {A2_N 0} {B1 0} {A1 0}}
            {{P 0} {B1 1} {A1 1} {A2_N 1} {P 1} {B1 0} {A1 0}}
            {{P 0} {A2 1} {B1_N 1} {A1 1} {P 1} {A2 0} {B1_N 0} {A1 0}}
            {{P 0} {A2 1} {B1 1} {A1 1} {P 1} {A2 0} {B1 0} {A1 0}}}}
        {related A2 output Y_N edge rise sense positive_unate when {!P & A1 & !B1} supply 1
         states {
            {{P 0} {A1 1} {A2 1}}
            {{P 0} {B1_N 1} {A1 1} {A2 1}}}}
        {related A2 output Y_N edge fall sense positive_unate when {P & !A1 & !B1} supply 1
         states {
            {{P 0} {B1 1} {A1_N 1} {A2 1} {P 1} {B1 0} {A1_N 0} {A2 0}}
            {{P 0} {A1 1} {A2 1} {B1_N 1} {P 1} {A1 0} {A2 0}}
            {{P 0} {B1_N 1} {A1 1} {A2 1} {P 1} {B1_N 0} {A1 0} {A2 0}}
            {{P 0} {B1 1} {A1 1} {A2 1} {P 1} {B1 0} {A1 0} {A2 0}}}}
        {related B1 output Y_N edge rise sense positive_unate when {!P & (!A1 | !A2)} supply 1
         states {
            {{P 0} {A1_N 1} {A2_N 1} {B1 1}}
            {{P 0} {A2_N 1} {B1 1}}
            {{P 0} {B1 1}}
            {{P 0} {A1_N 1} {A2 1} {B1 1}}
            {{P 0} {A2 1} {B1 1}}
            {{P 0} {A1 1} {A2_N 1} {B1 1}}}}
        {related B1 output Y_N edge fall sense positive_unate when {P & !A1 & !A2} supply 1
         states {
            {{P 0} {A1_N 1} {A2_N 1} {B1 1} {P 1} {A1_N 0} {A2_N 0} {B1 0}}
            {{P 0} {A2_N 1} {B1 1} {A1_N 1} {P 1} {A2_N 0} {B1 0}}
            {{P 0} {B1 1} {A1_N 1} {A2_N 1} {P 1} {B1 0}}
            {{P 0} {A1_N 1} {A2 1} {B1 1} {P 1} {A1_N 0} {A2 0} {B1 0}}
            {{P 0} {A2 1} {B1 1} {A1_N 1} {P 1} {A2 0} {B1 0}}
            {{P 0} {A1 1} {A2_N 1} {B1 1} {P 1} {A1 0} {A2_N 0} {B1 0}}
            {{P 0} {A1 1} {A2 1} {B1 1} {P 1} {A1 0} {A2 0} {B1 0}}}}
    }
    leakage {
        {when {P & !A1 & !A1_N & !A2 & !A2_N & !B1 & !B1_N} history {}}
        {when {!P & A1 & !A1_N & A2 & !A2_N & B1 & !B1_N} history {{P 0} {A1 1} {A2 1} {B1 1}}}
        {when {!P & !A1 & A1_N & !A2 & A2_N & !B1 & B1_N} history {{P 0} {A1_N 1} {A2_N 1} {B1_N 1}}}
    }
}

# ----------------------------------------------------------------------------
# Separator
# ----------------------------------------------------------------------------

# The outputs charge from the input rails, so no arc charges the load from
# the supply.
dict set osc::cells::cells osc_separator_1 {
    ports    {A A_N P X X_N VDD VSS}
    inputs   {A A_N P}
    outputs  {X {A & !P} X_N {A_N & !P}}
    rails    {}
    reset    {P 1 A 0 A_N 0}
    blocks {
        {{P 0} {A 1}   {P 1} {A 0}}
        {{P 0} {A_N 1} {P 1} {A_N 0}}
        {{A 1} {P 0}   {P 1} {A 0}}
        {{A_N 1} {P 0} {P 1} {A_N 0}}
    }
    unjudged {}
    arcs {
        {related A output X edge rise sense positive_unate when {!P} supply 0
         states {
            {{P 0} {A 1}}}}
        {related A_N output X_N edge rise sense positive_unate when {!P} supply 0
         states {
            {{P 0} {A_N 1}}}}
        {related P output X edge rise sense negative_unate when {A} supply 0
         states {
            {{A 1} {P 0}}}}
        {related P output X edge fall sense negative_unate when {A} supply 0
         states {
            {{A 1} {P 0} {P 1}}}}
        {related P output X_N edge rise sense negative_unate when {A_N} supply 0
         states {
            {{A_N 1} {P 0}}}}
        {related P output X_N edge fall sense negative_unate when {A_N} supply 0
         states {
            {{A_N 1} {P 0} {P 1}}}}
    }
    leakage {
        {when {P & !A & !A_N} history {}}
        {when {!P & A & !A_N} history {{P 0} {A 1}}}
        {when {!P & !A & !A_N} history {{P 0}}}
    }
}

# ----------------------------------------------------------------------------
# Footed NAND2
# ----------------------------------------------------------------------------

# Inputs settle while CLK is low; the spacer is a legal input value.
dict set osc::cells::cells osc_footed_nand2_1 {
    ports    {A A_N B B_N CLK Y Y_N VDD VSS}
    inputs   {A A_N B B_N CLK}
    outputs  {Y {CLK & (A_N | B_N)} Y_N {CLK & A & B}}
    rails    {}
    reset    {CLK 0 A 0 A_N 0 B 0 B_N 0}
    blocks {
        {{A_N 1 B 1}   {CLK 1} {CLK 0} {A_N 0 B 0}}
        {{A 1 B_N 1}   {CLK 1} {CLK 0} {A 0 B_N 0}}
        {{CLK 1} {A_N 1} {B_N 1} {CLK 0} {A_N 0 B_N 0}}
        {{CLK 1} {A 1}   {B 1}   {CLK 0} {A 0 B 0}}
    }
    unjudged {}
    arcs {
        {related CLK output Y edge rise sense positive_unate when {A_N | B_N} supply 1
         states {
            {{A_N 1 B 1} {CLK 1}}
            {{A_N 1 B_N 1} {CLK 1}}
            {{A 1 B_N 1} {CLK 1}}
            {{A_N 1} {CLK 1}}
            {{B_N 1} {CLK 1}}}}
        {related CLK output Y edge fall sense positive_unate when {A_N | B_N} supply 1
         states {
            {{A_N 1 B 1} {CLK 1} {CLK 0}}
            {{A_N 1 B_N 1} {CLK 1} {CLK 0}}
            {{A 1 B_N 1} {CLK 1} {CLK 0}}
            {{A_N 1} {CLK 1} {CLK 0}}
            {{B_N 1} {CLK 1} {CLK 0}}}}
        {related CLK output Y_N edge rise sense positive_unate when {A & B} supply 1
         states {
            {{A 1 B 1} {CLK 1}}}}
        {related CLK output Y_N edge fall sense positive_unate when {A & B} supply 1
         states {
            {{A 1 B 1} {CLK 1} {CLK 0}}}}
        {related A_N output Y edge rise sense positive_unate when {CLK & !B_N} supply 1
         states {
            {{CLK 1} {A_N 1}}
            {{CLK 1} {B 1} {A_N 1}}}}
        {related B_N output Y edge rise sense positive_unate when {CLK & !A_N} supply 1
         states {
            {{CLK 1} {B_N 1}}
            {{CLK 1} {A 1} {B_N 1}}}}
        {related A output Y_N edge rise sense positive_unate when {CLK & B} supply 1
         states {
            {{CLK 1} {B 1} {A 1}}}}
        {related B output Y_N edge rise sense positive_unate when {CLK & A} supply 1
         states {
            {{CLK 1} {A 1} {B 1}}}}
    }
    leakage {
        {when {!CLK & !A & !A_N & !B & !B_N} history {}}
        {when {CLK & A & !A_N & B & !B_N} history {{A 1 B 1} {CLK 1}}}
        {when {CLK & !A & A_N & !B & B_N} history {{A_N 1 B_N 1} {CLK 1}}}
    }
}

# ----------------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------------

proc osc::cells::names {} {
    variable cells
    return [dict keys $cells]
}

proc osc::cells::get {cell {key ""}} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no cell named $cell in the characteriser"
    }
    if {$key eq ""} {
        return [dict get $cells $cell]
    }
    return [dict get $cells $cell $key]
}

# Side states of a cell's arcs that move an input in a way that no block
# does, each a history from the reset. A history that is the start of a
# block or of another history adds no edge of its own and is left out.
proc osc::cells::arc_histories {cell} {
    set blocks [lmap block [get $cell blocks] {lmap step $block {list {*}$step}}]
    set states {}
    foreach arc [get $cell arcs] {
        foreach history [dict get $arc states] {
            lappend states [lmap step $history {list {*}$step}]
        }
    }
    set kept {}
    foreach history $states {
        set length [llength $history]
        set covered [expr {$history in $kept}]
        foreach other $blocks {
            if {[lrange $other 0 [expr {$length - 1}]] eq $history} {
                set covered 1
            }
        }
        foreach other $states {
            if {[llength $other] > $length && [lrange $other 0 [expr {$length - 1}]] eq $history} {
                set covered 1
            }
        }
        if {!$covered} {
            lappend kept $history
        }
    }
    return $kept
}

# Sign-off vectors of a cell: the reset, then every block, with a ? on the
# steps whose outputs the function cannot tell.
proc osc::cells::vectors {cell} {
    set reset [get $cell reset]
    set lines [list [join [lmap {pin value} $reset {string cat $pin = $value}]]]
    set index 0
    foreach block [get $cell blocks] {
        set step_index 0
        foreach step $block {
            set text [join [lmap {pin value} $step {string cat $pin = $value}]]
            if {[list $index $step_index] in [get $cell unjudged]} {
                set text "? $text"
            }
            lappend lines $text
            incr step_index
        }
        incr index
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Footless switch model
# ----------------------------------------------------------------------------

# Value of a Liberty function at the given pin levels
proc osc::cells::evaluate {function levels} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function] {
        switch -- $token {
            !       {append expression "!"}
            &       {append expression " && "}
            |       {append expression " || "}
            (       -
            )       {append expression $token}
            default {
                if {![dict exists $levels $token]} {
                    error "the function $function names $token, which has no level"
                }
                append expression [dict get $levels $token]
            }
        }
    }
    if {[catch {expr $expression} value]} {
        error "garbled function $function"
    }
    return [expr {$value ? 1 : 0}]
}

# Pins that a function names
proc osc::cells::pins_of {function} {
    return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
}

# Levels after every step of a footless cell's blocks, from its reset: a
# list of {block step levels outputs functions}. An output rises while P is
# low and its function holds, and falls while P is high only once every rail
# of its tree, the rails its function names, is back at 0. Each step must
# keep the protocol: one pin at a time, rails rising only while P is low and
# falling only while P is high, never both rails of a pair.
proc osc::cells::trace {cell} {
    set rails [get $cell rails]
    if {[llength $rails] == 0} {
        error "$cell is not a footless cell"
    }
    set levels [get $cell reset]
    if {![dict exists $levels P] || [dict get $levels P] != 1} {
        error "$cell does not start with P high"
    }
    set outputs [dict create]
    foreach {pin function} [get $cell outputs] {
        foreach rail [pins_of $function] {
            if {[dict get $levels $rail] != 0} {
                error "$cell does not start at the spacer"
            }
        }
        dict set outputs $pin 0
    }
    set steps {}
    set block_index 0
    foreach block [get $cell blocks] {
        set step_index 0
        foreach step $block {
            set where "$cell block $block_index step $step_index"
            if {[llength $step] != 2} {
                error "$where moves more than one pin"
            }
            lassign $step pin value
            if {![dict exists $levels $pin] || $value ni {0 1} || [dict get $levels $pin] == $value} {
                error "$where is no change of an input: $step"
            }
            if {$pin in $rails} {
                if {$value != ![dict get $levels P]} {
                    error "$where moves rail $pin against the phase of P"
                }
                set pair [expr {[string match *_N $pin] ? [string range $pin 0 end-2] : "${pin}_N"}]
                if {$value && [dict exists $levels $pair] && [dict get $levels $pair]} {
                    error "$where raises both rails of a pair"
                }
            }
            dict set levels $pin $value
            set functions [dict create]
            foreach {output function} [get $cell outputs] {
                set wanted [evaluate $function $levels]
                dict set functions $output $wanted
                if {[dict get $levels P] == 0} {
                    if {$wanted} {
                        dict set outputs $output 1
                    }
                } else {
                    set waiting 0
                    foreach rail [pins_of $function] {
                        incr waiting [dict get $levels $rail]
                    }
                    if {$waiting == 0} {
                        dict set outputs $output 0
                    }
                }
            }
            lappend steps [list $block_index $step_index $levels $outputs $functions]
            incr step_index
        }
        foreach rail $rails {
            if {[dict get $levels $rail] != 0 || [dict get $levels P] != 1} {
                error "$cell block $block_index does not end at the spacer with P high"
            }
        }
        incr block_index
    }
    return $steps
}

# Steps whose outputs the function cannot tell: {block step} pairs
proc osc::cells::held_steps {cell} {
    set held {}
    foreach entry [trace $cell] {
        lassign $entry block step levels outputs functions
        if {$outputs ne $functions} {
            lappend held [list $block $step]
        }
    }
    return $held
}

# Output edges of the blocks: a dict {related output edge} -> histories,
# each history a block's steps up to the one that moves the output.
proc osc::cells::edges {cell} {
    set found [dict create]
    set blocks [get $cell blocks]
    set previous [dict create]
    foreach {pin function} [get $cell outputs] {
        dict set previous $pin 0
    }
    foreach entry [trace $cell] {
        lassign $entry block step levels outputs
        set history [lrange [lindex $blocks $block] 0 $step]
        set related [lindex $history end 0]
        dict for {pin level} $outputs {
            if {$level != [dict get $previous $pin]} {
                set key [list $related $pin [expr {$level ? "rise" : "fall"}]]
                if {![dict exists $found $key] || $history ni [dict get $found $key]} {
                    dict lappend found $key $history
                }
            }
        }
        set previous $outputs
    }
    return $found
}

# ----------------------------------------------------------------------------
# Swap-revealing values
# ----------------------------------------------------------------------------

# Values of the given signals at every judged step of a sign-off vector list
# where P is low and every pair holds a value. Inputs start at 0.
proc osc::cells::evaluated_values {lines signals} {
    set levels [dict create P 0]
    foreach signal $signals {
        dict set levels $signal 0
        dict set levels ${signal}_N 0
    }
    set values {}
    foreach line $lines {
        set judged 1
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "?"} {
            set judged 0
            set words [lrange $words 1 end]
        }
        if {[llength $words] == 0} {
            error "empty vector: \"$line\""
        }
        foreach word $words {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $word -> pin level]} {
                error "garbled vector: \"$line\""
            }
            dict set levels $pin $level
        }
        set value {}
        foreach signal $signals {
            set pair [list [dict get $levels $signal] [dict get $levels ${signal}_N]]
            switch -- $pair {
                {1 0}   {lappend value $signal 1}
                {0 1}   {lappend value $signal 0}
                {1 1}   {error "both rails of $signal are 1 at \"$line\""}
                default {set value ""; break}
            }
        }
        if {$judged && $value ne "" && [dict get $levels P] == 0 && $value ni $values} {
            lappend values $value
        }
    }
    return $values
}

# A vector list must evaluate every value of the cell's revealing list
proc osc::cells::check_revealing {cell lines} {
    if {![dict exists [get $cell] revealing] || [llength [get $cell revealing]] == 0} {
        error "$cell names no revealing values"
    }
    set required [get $cell revealing]
    set signals [dict keys [lindex $required 0]]
    set values [evaluated_values $lines $signals]
    set missing {}
    foreach value $required {
        if {$value ni $values} {
            lappend missing "([join [dict keys $value] {, }]) = ([join [dict values $value] {, }])"
        }
    }
    if {[llength $missing]} {
        error "the vectors of $cell never evaluate [join $missing { or }]"
    }
    return $values
}
