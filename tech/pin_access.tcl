#!/usr/bin/env tclsh
# ============================================================================
# pin_access.tcl    via1 landing points and edge distance of pins
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# lengths in nm, via1 of the kit tech LEF, V1.b and M2.b
set site_pitch       480
set track_pitch      420
set cut_size         190
set cut_space        220
set route_space      210
set pin_layer        Metal1
set route_layer      Metal2

# Metal1 pad width and height, then Metal2 pad width and height
set pads             {Via1_XX {290 210 290 200} Via1_YY {210 290 200 290}}

# limits of the template
set least_required   2
set edge_required    500

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

# exit 1: some pin is short of access
# exit 2: no measurement could be made
proc report_error {reason} {
    puts "pin-access $::cell: error ($reason)"
    exit 2
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc read_tokens {path} {
    if {![file isfile $path]} {
        error "LEF not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all -line {#.*$} $text {} text
    return [regexp -all -inline {"[^"]*"|\S+} $text]
}

proc to_nm {token} {
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $token]} {
        error "not a number: $token"
    }
    set value [expr {double($token) * 1000.0}]
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 1e-6} {
        error "not on the 1 nm grid: $token"
    }
    return $rounded
}

# Token cursor over the file, raising an error at the end of the file
proc take {} {
    global tokens position
    if {$position >= [llength $tokens]} {
        error "end of file inside MACRO $::cell"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc skip_statement {} {
    while {[take] ne ";"} {}
}

proc skip_block {} {
    while {[take] ne "END"} {}
}

proc expect {wanted context} {
    set token [take]
    if {$token ne $wanted} {
        error "expected '$wanted' in $context, found '$token'"
    }
}

proc parse_rect {owner} {
    set corners {}
    foreach index {1 2 3 4} {
        lappend corners [to_nm [take]]
    }
    expect ";" "RECT of $owner"
    lassign $corners xa ya xb yb
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                 [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# Metal1 and Metal2 rectangles of a PORT or OBS block, up to its END
proc parse_shapes {block owner skipped} {
    global pin_layer route_layer
    set layer  ""
    set shapes [dict create $pin_layer {} $route_layer {}]
    while 1 {
        set keyword [take]
        if {$keyword eq "END"} {
            return $shapes
        }
        if {$keyword in $skipped} {
            skip_statement
            continue
        }
        switch -- $keyword {
            LAYER {
                set layer [take]
                expect ";" "LAYER of $owner"
            }
            RECT {
                if {$layer eq ""} {
                    error "RECT before LAYER in $owner"
                }
                set rectangle [parse_rect $owner]
                if {[dict exists $shapes $layer]} {
                    dict lappend shapes $layer $rectangle
                }
            }
            default {
                error "unhandled statement '$keyword' in $block"
            }
        }
    }
}

proc parse_pin {} {
    global pin_layer route_layer
    set name   [take]
    set use    SIGNAL
    set metal1 {}
    set metal2 {}
    while 1 {
        set keyword [take]
        switch -glob -- $keyword {
            END {
                expect $name "END of pin $name"
                break
            }
            PORT {
                set shapes [parse_shapes "PORT of pin $name" "pin $name" CLASS]
                lappend metal1 {*}[dict get $shapes $pin_layer]
                lappend metal2 {*}[dict get $shapes $route_layer]
            }
            USE {
                set use [take]
                expect ";" "USE of pin $name"
                if {$use ni {SIGNAL ANALOG CLOCK POWER GROUND}} {
                    error "unknown USE '$use' of pin $name"
                }
            }
            DIRECTION - SHAPE - ANTENNA* - NETEXPR - MUSTJOIN - TAPERRULE -
            SUPPLYSENSITIVITY - GROUNDSENSITIVITY - PROPERTY {
                skip_statement
            }
            default {
                error "unhandled statement '$keyword' in pin $name"
            }
        }
    }
    if {[llength $metal1] == 0} {
        error "pin $name has no $pin_layer rectangle"
    }
    return [list $name $use $metal1 $metal2]
}

# Returns the cell width, the list of pins {name use metal1 metal2} and the
# Metal2 rectangles of OBS.
proc read_macro {path} {
    global tokens position cell route_layer
    set tokens [read_tokens $path]
    set starts {}
    foreach index [lsearch -all -exact $tokens MACRO] {
        if {[lindex $tokens $index+1] eq $cell} {
            lappend starts [expr {$index + 2}]
        }
    }
    if {[llength $starts] == 0} {
        error "no MACRO $cell in $path"
    }
    if {[llength $starts] > 1} {
        error "MACRO $cell appears [llength $starts] times in $path"
    }
    set position [lindex $starts 0]

    set width        ""
    set pins         {}
    set obstructions {}
    while 1 {
        set keyword [take]
        switch -- $keyword {
            END {
                expect $cell "END of MACRO $cell"
                break
            }
            PIN {
                lappend pins [parse_pin]
            }
            OBS {
                set shapes [parse_shapes OBS OBS {}]
                lappend obstructions {*}[dict get $shapes $route_layer]
            }
            DENSITY {
                skip_block
            }
            SIZE {
                set width [to_nm [take]]
                expect BY "SIZE"
                to_nm [take]
                expect ";" "SIZE"
            }
            ORIGIN {
                set origin [list [to_nm [take]] [to_nm [take]]]
                expect ";" "ORIGIN"
                if {$origin ne {0 0}} {
                    error "ORIGIN other than 0 0 is not handled"
                }
            }
            default {
                skip_statement
            }
        }
    }
    if {$width eq ""} {
        error "MACRO $cell has no SIZE"
    }
    return [list $width $pins $obstructions]
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# Track positions inside the cell, one per placement column until they
# repeat. A mirrored cell of whole sites sees the same set.
proc placement_offsets {} {
    global site_pitch track_pitch
    set offsets {}
    for {set column 0} 1 {incr column} {
        set offset [expr {(-$site_pitch * $column) % $track_pitch}]
        if {$offset in $offsets} {
            return $offsets
        }
        lappend offsets $offset
    }
}

# closed intervals cover low to high
proc covers {intervals low high} {
    set reach $low
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval start stop
        if {$start > $reach} {
            break
        }
        set reach [expr {max($reach, $stop)}]
    }
    return [expr {$reach >= $high}]
}

# A pad counts only wholly inside the union of the pin rectangles, since
# Magic writes one shape as touching strips and the kit LEF overlaps them.
# The union is cut into slabs at the rectangle edges in y, and each run of
# slabs covering the pad in x, less the pad height, is a range of pad bottoms.
proc pad_runs {rectangles low high height} {
    set edges {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        lappend edges $y1 $y2
    }
    set edges  [lsort -integer -unique $edges]
    set runs   {}
    set bottom ""
    foreach below [lrange $edges 0 end-1] above [lrange $edges 1 end] {
        set intervals {}
        foreach rectangle $rectangles {
            lassign $rectangle x1 y1 x2 y2
            if {$y1 <= $below && $y2 >= $above} {
                lappend intervals [list $x1 $x2]
            }
        }
        if {![covers $intervals $low $high]} {
            set bottom ""
            continue
        }
        if {$bottom eq ""} {
            set bottom $below
            lappend runs {}
        }
        lset runs end [list $bottom [expr {$above - $height}]]
    }
    return $runs
}

# The Metal2 pad keeps M2.b space (Euclidean) from Metal2 of other pins and of OBS.
proc blocked_ranges {blockers centre pad} {
    global route_space
    lassign [lrange $pad 1 end] height route_width route_height
    set lift   [expr {($height - $route_height) / 2}]
    set ranges {}
    foreach rectangle $blockers {
        lassign $rectangle x1 y1 x2 y2
        set dx [expr {max(0, $x1 - ($centre + $route_width / 2),
                             ($centre - $route_width / 2) - $x2)}]
        if {$dx >= $route_space} {
            continue
        }
        set square [expr {$route_space ** 2 - $dx ** 2}]
        set dy     [expr {isqrt($square)}]
        if {$dy * $dy < $square} {
            incr dy
        }
        lappend ranges [list [expr {$y1 - $dy - $lift - $route_height + 1}] \
                             [expr {$y2 + $dy - $lift - 1}]]
    }
    return $ranges
}

# Cuts go in from the bottom of the run, each at the lowest allowed pad
# bottom one cut pitch (cut plus V1.b space) above the last.
proc count_cuts {run blocked} {
    global cut_size cut_space
    lassign $run position stop
    set cuts 0
    while 1 {
        set moved 1
        while {$moved} {
            set moved 0
            foreach range $blocked {
                lassign $range first last
                if {$position >= $first && $position <= $last} {
                    set position [expr {$last + 1}]
                    set moved 1
                }
            }
        }
        if {$position > $stop} {
            return $cuts
        }
        incr cuts
        incr position [expr {$cut_size + $cut_space}]
    }
}

# The better pad is taken on each track, centred on it, and the best run
# of the track. Cuts on neighbouring tracks are 0.23 um apart, so tracks
# add up without a further check.
proc landing_points {rectangles blockers offset} {
    global pads track_pitch
    set left  [tcl::mathfunc::min {*}[lmap rectangle $rectangles {lindex $rectangle 0}]]
    set right [tcl::mathfunc::max {*}[lmap rectangle $rectangles {lindex $rectangle 2}]]
    set best {}
    foreach {via pad} $pads {
        lassign $pad pad_width pad_height
        set half  [expr {$pad_width / 2}]
        set first [expr {-((-($left + $half - $offset)) / $track_pitch)}]
        for {set track $first} {$offset + $track * $track_pitch + $half <= $right} {incr track} {
            set centre  [expr {$offset + $track * $track_pitch}]
            set blocked [blocked_ranges $blockers $centre $pad]
            set cuts    0
            foreach run [pad_runs $rectangles [expr {$centre - $half}] \
                                              [expr {$centre + $half}] $pad_height] {
                set cuts [expr {max($cuts, [count_cuts $run $blocked])}]
            }
            if {$cuts == 0} {
                continue
            }
            if {![dict exists $best $track] || [dict get $best $track] < $cuts} {
                dict set best $track $cuts
            }
        }
    }
    return [tcl::mathop::+ 0 {*}[dict values $best]]
}

proc edge_distance {rectangles width} {
    set distance ""
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        set nearer [expr {min($x1, $width - $x2)}]
        if {$distance eq "" || $nearer < $distance} {
            set distance $nearer
        }
    }
    return $distance
}

proc microns {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Prints the measurement and verdict lines; returns 1 when a pin is short.
proc report_pins {width pins obstructions} {
    global least_required edge_required
    set offsets     [placement_offsets]
    set verdicts    {}
    set worst_least {}
    set worst_edge  {}

    # measurement lines
    set index -1
    foreach pin $pins {
        incr index
        lassign $pin name use rectangles
        if {$use in {POWER GROUND}} {
            continue
        }
        set blockers $obstructions
        foreach other [lreplace $pins $index $index] {
            lappend blockers {*}[lindex $other 3]
        }
        set counts {}
        foreach offset $offsets {
            lappend counts [landing_points $rectangles $blockers $offset]
        }
        set least [tcl::mathfunc::min {*}$counts]
        set most  [tcl::mathfunc::max {*}$counts]
        set edge  [edge_distance $rectangles $width]
        puts "PIN $name least $least most $most edge [microns $edge]"

        set reasons {}
        if {$least < $least_required} {
            lappend reasons "least $least below $least_required"
        }
        if {$edge < $edge_required} {
            lappend reasons "edge [microns $edge] below [microns $edge_required]"
        }
        lappend verdicts $name $reasons
        if {$worst_least eq "" || $least < [lindex $worst_least 0]} {
            set worst_least [list $least $name]
        }
        if {$worst_edge eq "" || $edge < [lindex $worst_edge 0]} {
            set worst_edge [list $edge $name]
        }
    }
    if {[llength $verdicts] == 0} {
        error "no signal pins in MACRO $::cell"
    }

    # verdict lines
    set short 0
    foreach {name reasons} $verdicts {
        if {[llength $reasons] == 0} {
            puts "pin $name: ok"
        } else {
            puts "pin $name: short ([join $reasons {, }])"
            set short 1
        }
    }
    set summary "least [lindex $worst_least 0] at [lindex $worst_least 1],\
                 edge [microns [lindex $worst_edge 0]] at [lindex $worst_edge 1]"
    puts "pin-access $::cell: [expr {$short ? "short" : "ok"}] ($summary)"
    return $short
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[llength $argv] != 2} {
    set cell "?"
    report_error "usage: tclsh tech/pin_access.tcl LEF CELL"
}
lassign $argv lef cell

if {[catch {report_pins {*}[read_macro $lef]} short]} {
    report_error $short
}
exit $short
