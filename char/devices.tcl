# ============================================================================
# devices.tcl    find a netlist device by its nets
# ============================================================================

package require Tcl 8.6

namespace eval osc::devices {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
    variable tolerance  1e-9
    variable scales     {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

# A SPICE number with an optional scale suffix; anything else is an error.
proc osc::devices::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} \
            $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Logical lines of a SPICE file with their first physical line numbers;
# continuation lines are joined and comment lines dropped.
proc osc::devices::logical_lines {text} {
    set lines {}
    set number 0
    foreach line [split [string map {\r {}} $text] \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend lines [list $number $trimmed]
    }
    return $lines
}

# One device line of the subcircuit as a dict, or an empty string when its
# model is not a kit MOS; a line that does not parse is an error.
proc osc::devices::parse_mos {number line} {
    variable mos_models
    set tokens     [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] < 0} {
            if {[dict size $parameters] > 0} {
                error "line $number: garbled device line: $line"
            }
            lappend positional $token
        } elseif {[regexp {^([A-Za-z_]\w*)=(\S+)$} $token -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            error "line $number: garbled device line: $line"
        }
    }
    set model [string tolower [lindex $positional end]]
    if {$model ni $mos_models} {
        return {}
    }
    set nets [lrange $positional 0 end-1]
    if {[llength $nets] != 4} {
        error "line $number: garbled device line, [llength $nets] nets where 4 belong: $line"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "line $number: garbled device line, no $key=: $line"
        }
        if {[catch {number [dict get $parameters $key]} value]} {
            error "line $number: garbled device line, $key=[dict get $parameters $key]: $line"
        }
        dict set parameters $key $value
    }
    lassign $nets drain gate source bulk
    return [dict create name [lindex $tokens 0] model $model line $number \
                drain $drain gate $gate source $source bulk $bulk \
                w [dict get $parameters w] l [dict get $parameters l]]
}

# Text of a netlist file
proc osc::devices::text_of {path} {
    if {![file isfile $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Every MOS device of one subcircuit of a flat netlist file.
proc osc::devices::read {path cell} {
    set text [text_of $path]

    set inside  0
    set found   0
    set devices {}
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $tokens 1] $cell]} {
                set inside 1
                set found  1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            break
        }
        switch -glob -- $keyword {
            x* {
                set device [parse_mos $number $line]
                if {$device eq ""} {
                    error "line $number: garbled device line, no kit MOS model: $line"
                }
                lappend devices $device
            }
            m* {
                error "line $number: a MOS device must be a kit subcircuit call (X): $line"
            }
            c* - r* - d* {
                if {[llength $tokens] < 4} {
                    error "line $number: garbled element line: $line"
                }
            }
            default {
                error "line $number: unexpected line in subcircuit $cell: $line"
            }
        }
    }
    if {!$found} {
        error "subcircuit $cell not found in $path"
    }
    if {$inside} {
        error "subcircuit $cell in $path has no .ends"
    }
    if {[llength $devices] == 0} {
        error "subcircuit $cell in $path holds no MOS device"
    }
    return $devices
}

# subcircuit ports in order
proc osc::devices::ports {path cell} {
    set text [text_of $path]
    foreach entry [logical_lines $text] {
        set tokens [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string tolower [lindex $tokens 0]] eq ".subckt" &&
            [string equal -nocase [lindex $tokens 1] $cell]} {
            return [lmap port [lrange $tokens 2 end] {
                if {[string first = $port] >= 0} break
                set port
            }]
        }
    }
    error "subcircuit $cell not found in $path"
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

proc osc::devices::describe {model gate channel {w ""} {l ""}} {
    set text [format "%s with gate %s, channel %s" $model $gate [join $channel -]]
    if {$w ne ""} {
        append text [format ", W %.3f um, L %.3f um" [expr {$w * 1e6}] [expr {$l * 1e6}]]
    }
    return $text
}

# devices on these nets and sizes
proc osc::devices::matches {devices model gate channel {w ""} {l ""}} {
    variable tolerance
    if {[llength $channel] != 2} {
        error "a channel is two nets, not '$channel'"
    }
    lassign [lmap net $channel {string tolower $net}] first second
    set result {}
    foreach device $devices {
        set drain  [string tolower [dict get $device drain]]
        set source [string tolower [dict get $device source]]
        if {[dict get $device model] ne [string tolower $model]} continue
        if {![string equal -nocase [dict get $device gate] $gate]} continue
        if {!(($drain eq $first && $source eq $second) ||
              ($drain eq $second && $source eq $first))} continue
        if {$w ne "" && abs([dict get $device w] - $w) > $tolerance * 1.001} continue
        if {$l ne "" && abs([dict get $device l] - $l) > $tolerance * 1.001} continue
        lappend result $device
    }
    return $result
}

# The one matching device; no match and more than one match are both
# errors.
proc osc::devices::find {devices model gate channel {w ""} {l ""}} {
    set found  [matches $devices $model $gate $channel $w $l]
    set wanted [describe $model $gate $channel $w $l]
    if {[llength $found] == 0} {
        error "no device matches: $wanted"
    }
    if {[llength $found] > 1} {
        set names [lmap device $found {dict get $device name}]
        error "[llength $found] devices match ([join $names {, }]), one expected: $wanted"
    }
    return [lindex $found 0]
}
