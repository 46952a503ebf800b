#!/usr/bin/env tclsh
# ============================================================================
# lef_poly.tcl    drop GatPoly geometry from pin ports and obstructions
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set poly_layer       GatPoly
set poly_statements  {RECT POLYGON PATH WIDTH}
set geometry         {RECT POLYGON PATH VIA}
set usage            "usage: tclsh tech/lef_poly.tcl INPUT.lef OUTPUT.lef"

proc fail {message} {
    puts stderr "lef_poly: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments and input
# ----------------------------------------------------------------------------

if {[llength $argv] != 2 || "" in $argv} {
    fail $usage
}
lassign $argv input_path output_path

if {![file isfile $input_path]} {
    fail "input not found: $input_path"
}

# Binary mode keeps line endings and every byte outside the dropped lines.
if {[catch {
    set channel [open $input_path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
} message]} {
    fail "cannot read $input_path: $message"
}
if {[string trim $text] eq ""} {
    fail "input is empty: $input_path"
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# Lines of a PORT or OBS are held back until its END, when the block is
# judged whole.
proc open_block {kind line} {
    global block
    set block [dict create kind $kind start $::number lines [list $line] \
                   poly 0 kept 0 section other continued 0]
}

proc block_name {} {
    global block macro pin
    if {[dict get $block kind] eq "PORT"} {
        return "PORT of pin $pin in MACRO $macro (line [dict get $block start])"
    }
    return "OBS of MACRO $macro (line [dict get $block start])"
}

proc close_block {} {
    global block output
    set kind [dict get $block kind]
    if {[dict get $block kept] == 0} {
        if {$kind eq "PORT"} {
            fail "[block_name] holds no geometry besides $::poly_layer"
        }
        # An OBS that held only poly is removed whole rather than refused,
        # since the router has nothing left in it to avoid.
        if {[dict get $block poly]} {
            return
        }
    }
    lappend output {*}[dict get $block lines]
}

# One statement line inside a PORT or OBS: kept, dropped or refused.
proc block_line {line words} {
    global block poly_layer poly_statements geometry number

    set semicolons [lsearch -all -exact $words ";"]
    if {[llength $semicolons] > 1 || ([llength $semicolons] == 1 && [lindex $words end] ne ";")} {
        fail "line $number: more than one statement on a line in [block_name]"
    }
    set ends [expr {[llength $semicolons] == 1}]

    # continuation of a statement spread over lines
    if {[dict get $block continued]} {
        dict set block continued [expr {!$ends}]
        if {[dict get $block section] ne "poly"} {
            dict lappend block lines $line
        }
        return
    }

    set keyword [lindex $words 0]
    if {$keyword eq "LAYER"} {
        if {[llength $words] < 2 || [lindex $words 1] eq ";"} {
            fail "line $number: LAYER without a name in [block_name]"
        }
        dict set block section [expr {[lindex $words 1] eq $poly_layer ? "poly" : "other"}]
    } elseif {[dict get $block section] eq "poly"} {
        if {$keyword ni $poly_statements} {
            fail "line $number: unexpected $keyword after LAYER $poly_layer in [block_name]"
        }
    } elseif {$keyword in $geometry} {
        dict incr block kept
    }

    dict set block continued [expr {!$ends}]
    if {[dict get $block section] eq "poly"} {
        dict set block poly 1
    } else {
        dict lappend block lines $line
    }
}

# ----------------------------------------------------------------------------
# Copy
# ----------------------------------------------------------------------------

set output  {}
set state   top
set macros  0
set number  0
set macro   ""
set pin     ""

foreach line [split $text \n] {
    incr number
    set bare  [regsub {#.*} $line {}]
    set words [regexp -all -inline {[^\s;]+|;} $bare]
    set first [lindex $words 0]

    switch -- $state {
        top {
            if {[llength $words] == 2 && $first eq "MACRO"} {
                set macro [lindex $words 1]
                set state macro
                incr macros
            }
        }
        macro {
            if {[llength $words] == 2 && $first eq "PIN"} {
                set pin   [lindex $words 1]
                set state pin
            } elseif {$words eq "OBS"} {
                open_block OBS $line
                set state obs
                continue
            } elseif {[llength $words] == 2 && $first eq "MACRO"} {
                fail "line $number: MACRO $macro not closed by END"
            } elseif {$words eq [list END $macro]} {
                set state top
            }
        }
        pin {
            if {$words eq "PORT"} {
                open_block PORT $line
                set state port
                continue
            } elseif {$words eq [list END $pin]} {
                set state macro
            } elseif {$first in {PIN OBS MACRO END}} {
                fail "line $number: PIN $pin in MACRO $macro not closed by END"
            }
        }
        port -
        obs {
            if {![dict get $block continued]} {
                if {$words eq "END"} {
                    dict lappend block lines $line
                    close_block
                    set state [expr {$state eq "port" ? "pin" : "macro"}]
                    continue
                }
                if {$first in {END PIN OBS PORT MACRO}} {
                    fail "line $number: [block_name] not closed by END"
                }
            }
            if {[llength $words] == 0} {
                dict lappend block lines $line
            } else {
                block_line $line $words
            }
            continue
        }
    }
    lappend output $line
}

switch -- $state {
    port -
    obs   { fail "end of file: [block_name] not closed by END" }
    pin   { fail "end of file inside PIN $pin of MACRO $macro" }
    macro { fail "end of file inside MACRO $macro" }
}
if {$macros == 0} {
    fail "no MACRO in $input_path"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Written beside the target and renamed, so that a failed write leaves no
# partial LEF under the output name.
set partial $output_path.part
if {[catch {
    set channel [open $partial w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [join $output \n]
    close $channel
    file rename -force $partial $output_path
} message]} {
    file delete $partial
    fail "cannot write $output_path: $message"
}
