#!/usr/bin/env tclsh
# ============================================================================
# test_core_pdn.tcl    cases of the supply via clearing hook
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root      [file dirname [file dirname [file normalize [info script]]]]
set hook      [file join $root die pdn_clear.tcl]
set cases     [file join $root tests cases]
set reader    [file join $cases core_pdn_read.tcl]
set generator [file join $cases core_pdn_fixtures.tcl]
set scratch   [file join $root build test core_pdn]
set fixtures  {core_pdn_block core_pdn_shared core_pdn_neighbour core_pdn_crossing
               core_pdn_turned}

set grid_layers {Metal1 TopMetal1 TopMetal2}
set stack_vias  {via1_2_2200_440_1_5_410_410 via2_3_2200_440_1_5_410_410
                 via3_4_2200_440_1_5_410_410 via4_5_2200_440_1_5_410_410
                 via5_6_2200_440_1_2_840_840}
set rail_via    via1_2_2200_440_1_5_410_410

source [file join $root tests harness.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Load a fixture, run the hook and dump the supplies before and after
proc run_hook {fixture} {
    set def [expr {$fixture eq "" ? "" : [file join $::cases $fixture.def]}]
    return [run_command [list openroad -exit -no_init -no_splash $::reader] \
        [list PDN_DEF $def PDN_HOOK $::hook]]
}

# Dump lines of one tag, without the tag
proc shapes {output tag} {
    set lines {}
    foreach line [split $output \n] {
        if {[regexp "^$tag (.*)\$" $line -> shape]} {
            lappend lines $shape
        }
    }
    return [lsort $lines]
}

proc printed_count {output} {
    if {[regexp {pdn_clear: removed (\d+) of (\d+) supply via stacks} $output -> removed total]} {
        return [list $removed $total]
    }
    return {}
}

proc centred {shape x y} {
    lassign [lrange $shape 4 7] x0 y0 x1 y1
    return [expr {$x0 + $x1 == 2 * $x && $y0 + $y1 == 2 * $y}]
}

# Shapes of the stack at one point: its vias and the landing patch centred
# on it (a neighbouring stack's patch may cover the point as well)
proc stack_shapes {shapes x y} {
    set found {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq "via"} {
            if {[lindex $shape 2] in $::stack_vias && [lrange $shape 3 4] eq [list $x $y]} {
                lappend found $shape
            }
        } elseif {[lindex $shape 2] ni $::grid_layers && [centred $shape $x $y]} {
            lappend found $shape
        }
    }
    return $found
}

# intact: five vias and one patch; cleared: none of them
proc stack_state {shapes x y} {
    set vias    0
    set patches 0
    foreach shape [stack_shapes $shapes $x $y] {
        if {[lindex $shape 0] eq "via"} {
            incr vias
        } else {
            incr patches
        }
    }
    if {$vias == [llength $::stack_vias] && $patches == 1} {
        return intact
    }
    if {$vias == 0 && $patches == 0} {
        return cleared
    }
    return "partial ($vias vias, $patches patches)"
}

proc stack_points {shapes} {
    set points {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq "via" && [lindex $shape 2] eq $::rail_via} {
            lappend points [lrange $shape 3 4]
        }
    }
    return $points
}

proc grid_wires {shapes} {
    return [lmap shape $shapes {
        expr {[lindex $shape 0] eq "wire" && [lindex $shape 2] in $::grid_layers
              ? $shape : [continue]}
    }]
}

# Judge points {x y state ...} after the hook
proc judge_points {name shapes points} {
    if {[llength $shapes] == 0} {
        record $name 0 "no supply shapes were dumped after the hook"
        return
    }
    set wrong {}
    foreach {x y expected} $points {
        set state [stack_state $shapes $x $y]
        if {$state ne $expected} {
            lappend wrong "($x, $y) $state, expected $expected"
        }
    }
    record $name [expr {[llength $wrong] == 0}] [join $wrong "; "]
}

# ----------------------------------------------------------------------------
# Tools and fixtures
# ----------------------------------------------------------------------------

if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    record flow_home_set 0 "FLOW_HOME is not set, so the platform LEFs cannot be read"
    finish
}
if {[auto_execok openroad] eq ""} {
    record openroad_found 0 "openroad not found on PATH"
    finish
}

set fresh [file join $scratch fixtures]
lassign [run_command [list [info nameofexecutable] $generator $fresh]] status output
set stale {}
foreach fixture $fixtures {
    set committed [file join $cases $fixture.def]
    set generated [file join $fresh $fixture.def]
    if {![file isfile $committed] || ![file isfile $generated]
            || [read_file $committed] ne [read_file $generated]} {
        lappend stale $fixture.def
    }
}
record fixtures_match_generator [expr {$status == 0 && [llength $stale] == 0}] \
    "generator exit $status, differing: $stale $output"

# ----------------------------------------------------------------------------
# Stacks beside cell Metal2
# ----------------------------------------------------------------------------

# Footless P straps span x 1.00 to 1.20 um of the cell and the footed CLK
# strap x 0.80 to 1.00 um; a stack's Metal2 is 1.84 um wide, so a stack
# centre 0.12 um left of the cell edge leaves a 0.20 um gap. Each row
# judges the stack on the cell's middle rail at y 7.56 um.
lassign [run_hook core_pdn_block] status output
set before [shapes $output before]
set after  [shapes $output after]
record block_hook_runs [expr {$status == 0 && [llength $before] > 0 && [llength $after] > 0}] \
    "openroad exit $status: [lindex [split [string trim $output] \n] end]"

set block_cases {
    gap_left_200      {  4680 7560 cleared }
    gap_left_210      { 14270 7560 intact  }
    gap_left_220      { 23860 7560 intact  }
    gap_right_200     { 35920 7560 cleared }
    gap_right_210     { 45530 7560 intact  }
    gap_right_220     { 55140 7560 intact  }
    strap_overlap     { 63500 7560 cleared }
    mirrored_gap_200  { 71880 7560 cleared }
    mirrored_gap_220  { 81460 7560 intact  }
    mirrored_overlap  { 92300 7560 cleared }
    clk_gap_200       {102920 7560 cleared }
    clk_gap_220       {112540 7560 intact  }
    kit_cell_kept     {120960 7560 intact  }
}

# Each probe's bar comes within 0.20 um of exactly one of its four corner
# stacks (0.22 um for the clear probe); stripes 0.6 and 9.0 um from the
# cell's left edge, rails at y 3.78 and 11.34 um.
set probe_cases {
    probe_r0     129600 {cleared at left top}
    probe_mx     144000 {cleared at left bottom}
    probe_my     158400 {cleared at right top}
    probe_r180   172800 {cleared at right bottom}
    probe_clear  187200 {}
}
foreach {name left corner} $probe_cases {
    set points {}
    foreach {side x} [list left [expr {$left + 600}] right [expr {$left + 9000}]] {
        foreach {edge y} {bottom 3780 top 11340} {
            set state [expr {$corner eq "cleared at $side $edge" ? "cleared" : "intact"}]
            lappend points $x $y $state
        }
    }
    lappend block_cases $name $points
}

set removed_points {}
foreach {name points} $block_cases {
    judge_points $name $after $points
    foreach {x y state} $points {
        if {$state eq "cleared"} {
            lappend removed_points [list $x $y]
        }
    }
}

# every other stack keeps its five vias and its patch
set before_points [stack_points $before]
set untouched 0
set broken    {}
foreach point $before_points {
    if {$point in $removed_points} {
        continue
    }
    set state [stack_state $after {*}$point]
    if {$state eq "intact"} {
        incr untouched
    } else {
        lappend broken "$point $state"
    }
}
record other_stacks_untouched \
    [expr {[llength $before_points] == 56 && $untouched == 56 - 10 && [llength $broken] == 0}] \
    "[llength $before_points] stacks before, $untouched others intact, broken: $broken"

# rails and stripes stay
set rails_before [grid_wires $before]
record rails_and_stripes_kept \
    [expr {[llength $rails_before] > 0 && [grid_wires $after] eq $rails_before}] \
    "grid wires before [llength $rails_before], after [llength [grid_wires $after]]"

# The hook takes out the removed stacks and nothing else
set expected_after $before
foreach point $removed_points {
    foreach shape [stack_shapes $before {*}$point] {
        set expected_after [lsearch -all -inline -not -exact $expected_after $shape]
    }
}
record nothing_else_changed [expr {[llength $removed_points] == 10 && $after eq $expected_after}] \
    "[llength $before] shapes before, [llength $after] after,\
    [llength $expected_after] expected"

set printed [printed_count $output]
set gone    [expr {[llength $before_points] - [llength [stack_points $after]]}]
record printed_count_matches [expr {$printed eq [list $gone [llength $before_points]]
                                    && $gone == 10}] \
    "printed \"$printed\", $gone of [llength $before_points] stacks gone"

# ----------------------------------------------------------------------------
# Crowded stacks that share via boxes
# ----------------------------------------------------------------------------

# Two stacks 0.6 um apart both cross the P strap, so each via box of one
# holds the other's point as well.
lassign [run_hook core_pdn_shared] status output
set after [shapes $output after]
record shared_boxes_no_crash [expr {$status == 0 && [printed_count $output] eq {2 4}}] \
    "openroad exit $status, printed \"[printed_count $output]\":\
    [lindex [split [string trim $output] \n] end]"
judge_points shared_both_removed $after {5600 7560 cleared 6200 7560 cleared
                                        5600 15120 intact 6200 15120 intact}

# A crowding stack over the strap overlaps a clear stack 0.7 um to its
# right, whose Metal2 is 0.28 um from the strap.
lassign [run_hook core_pdn_neighbour] status output
set before [shapes $output before]
set after  [shapes $output after]
judge_points neighbour_crowded_removed $after {6500 7560 cleared}
judge_points neighbour_clear_kept      $after {7200 7560 intact}
set gone [expr {[llength [stack_points $before]] - [llength [stack_points $after]]}]
record neighbour_printed_count_matches \
    [expr {$status == 0 && [printed_count $output] eq [list $gone 4]}] \
    "openroad exit $status, printed \"[printed_count $output]\", $gone of 4 stacks gone"

# ----------------------------------------------------------------------------
# Stripe crossing near a removed stack
# ----------------------------------------------------------------------------

# TopMetal2 stripes on the rail and 1 um above it put their TopMetal1 via
# boxes over the stack's point; those vias join the two stripes and stay.
lassign [run_hook core_pdn_crossing] status output
set after [shapes $output after]
judge_points crossing_stack_removed $after {5900 7560 cleared}
set crossing_vias [lsearch -all -inline -glob $after {via VDD via6_7_* *}]
record crossing_stripe_vias_kept \
    [expr {$status == 0 && [lsort $crossing_vias] eq [list \
           "via VDD via6_7_2200_2200_1_1_1960_1960 5900 7560" \
           "via VDD via6_7_2200_2200_1_1_1960_1960 5900 8560"]}] \
    "openroad exit $status, TopMetal1 to TopMetal2 vias after: $crossing_vias"

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

lassign [run_hook core_pdn_turned] status output
record turned_cell_fails \
    [expr {$status != 0 && [string match "*pdn_clear: turned_cell stands in orientation R90*" \
                            $output] && [shapes $output after] eq {}}] \
    "openroad exit $status: [lindex [split [string trim $output] \n] end]"

lassign [run_hook ""] status output
record no_block_fails [expr {$status != 0 && [printed_count $output] eq {}}] \
    "openroad exit $status: [lindex [split [string trim $output] \n] end]"

finish
