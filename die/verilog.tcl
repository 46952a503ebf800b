# ============================================================================
# verilog.tcl    tokens and groups of a flat structural netlist
# ============================================================================

package require Tcl 8.6

namespace eval osc::verilog {
    # comment and attribute openings, their closings and names
    variable skipped [dict create // [list \n line] /* [list */ comment] (* [list *) attribute]]
}

# The match must begin at position; returns its end or -1.
proc osc::verilog::match_at {pattern text position} {
    if {[regexp -start $position -indices -- $pattern $text found]
            && [lindex $found 0] == $position} {
        return [lindex $found 1]
    }
    return -1
}

# Flat list of kind and text. Comments and attributes go; an escaped name
# keeps its text without the backslash, as Verilog names it. A fault raises
# an error that names the netlist.
proc osc::verilog::tokens {text path} {
    variable skipped
    set tokens {}
    set position 0
    while {[regexp -start $position -indices {\S} $text found]} {
        set position [lindex $found 0]
        set pair [string range $text $position [expr {$position + 1}]]
        if {[dict exists $skipped $pair]} {
            lassign [dict get $skipped $pair] closing what
            set end [string first $closing $text [expr {$position + 2}]]
            if {$end < 0 && $pair eq "//"} {
                break
            }
            if {$end < 0} {
                error "netlist $path: $what not closed"
            }
            set position [expr {$end + [string length $closing]}]
            continue
        }
        set char [string index $text $position]
        if {$char eq "\\"} {
            set end [match_at {\\\S+} $text $position]
            if {$end < 0} {
                error "netlist $path: lone backslash"
            }
            lappend tokens id [string range $text [expr {$position + 1}] $end]
        } elseif {[set end [match_at {[A-Za-z_][A-Za-z0-9_$]*} $text $position]] >= 0} {
            lappend tokens id [string range $text $position $end]
        } elseif {[set end [match_at {[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+|[0-9][0-9_]*}\
                $text $position]] >= 0} {
            lappend tokens number [string range $text $position $end]
        } elseif {$char eq "\""} {
            set end [match_at {"(?:[^"\\\n]|\\.)*"} $text $position]
            if {$end < 0} {
                error "netlist $path: string not closed"
            }
            lappend tokens string [string range $text $position $end]
        } else {
            set end $position
            lappend tokens punct $char
        }
        set position [expr {$end + 1}]
    }
    return $tokens
}

# Index after the group that opens at index, or an error.
proc osc::verilog::skip_group {texts index opening closing} {
    set depth 0
    foreach text [lrange $texts $index end] {
        if {$text eq $opening} {
            incr depth
        } elseif {$text eq $closing} {
            incr depth -1
        }
        incr index
        if {$depth == 0} {
            return $index
        }
    }
    error "'$opening' not closed"
}
