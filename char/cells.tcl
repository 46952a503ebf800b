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
