# ============================================================================
# libread.tcl    reader of Liberty groups, attributes and tables
# ============================================================================
#
# A group is a dict: type, name, attributes (name -> value, in order) and
# groups (a list of groups). Values keep their text, quotes removed.

namespace eval osc::libread {}

proc osc::libread::load {path} {
    if {![file isfile $path]} {
        error "no Liberty file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [parse $text]
}

# Top group of a Liberty text.
proc osc::libread::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [tokens $text]
    set position 0
    set library [group tokens position]
    if {$position != [llength $tokens]} {
        error "text after the library group"
    }
    if {[dict get $library type] ne "library"} {
        error "the top group is [dict get $library type], not library"
    }
    return $library
}

proc osc::libread::tokens {text} {
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        if {[string is space $char]} {
            incr i
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                error "a quoted string never ends"
            }
            lappend tokens [list string [string range $text [expr {$i + 1}] [expr {$end - 1}]]]
            set i [expr {$end + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list mark $char]
            incr i
        } else {
            set start $i
            while {$i < $length} {
                set char [string index $text $i]
                if {[string is space $char] || $char in {( ) \{ \} : ; , \"}} {
                    break
                }
                incr i
            }
            lappend tokens [list word [string range $text $start [expr {$i - 1}]]]
        }
    }
    return $tokens
}

proc osc::libread::is_mark {token mark} {
    return [expr {[lindex $token 0] eq "mark" && [lindex $token 1] eq $mark}]
}

proc osc::libread::expect {tokens_name position_name mark} {
    upvar $tokens_name tokens $position_name position
    set token [lindex $tokens $position]
    if {![is_mark $token $mark]} {
        error "expected $mark near token $position ([lindex $token 1])"
    }
    incr position
}

# group := word ( args ) { statements }
proc osc::libread::group {tokens_name position_name} {
    upvar $tokens_name tokens $position_name position
    set type [lindex $tokens $position 1]
    incr position
    set arguments [arguments tokens position]
    expect tokens position "\{"
    set attributes {}
    set groups {}
    while 1 {
        set token [lindex $tokens $position]
        if {$token eq ""} {
            error "group $type ([join $arguments {, }]) never closes"
        }
        if {[is_mark $token "\}"]} {
            incr position
            break
        }
        if {[lindex $token 0] ne "word"} {
            error "expected a name near token $position ([lindex $token 1])"
        }
        set next [lindex $tokens $position+1]
        if {[is_mark $next :]} {
            set name [lindex $token 1]
            incr position 2
            set value [lindex $tokens $position]
            if {[lindex $value 0] ni {word string}} {
                error "attribute $name has no value"
            }
            incr position
            expect tokens position ";"
            lappend attributes [list $name [lindex $value 1]]
        } elseif {[is_mark $next (]} {
            set save $position
            incr position
            set values [arguments tokens position]
            if {[is_mark [lindex $tokens $position] ";"]} {
                incr position
                lappend attributes [list [lindex $token 1] $values]
            } else {
                set position $save
                lappend groups [group tokens position]
            }
        } else {
            error "unexpected token near [lindex $token 1]"
        }
    }
    return [dict create type $type name [join $arguments ,] attributes $attributes groups $groups]
}

proc osc::libread::arguments {tokens_name position_name} {
    upvar $tokens_name tokens $position_name position
    expect tokens position "("
    set values {}
    while 1 {
        set token [lindex $tokens $position]
        if {$token eq ""} {
            error "an argument list never closes"
        }
        incr position
        if {[is_mark $token )]} {
            break
        }
        if {[is_mark $token ,]} {
            continue
        }
        lappend values [lindex $token 1]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------------

proc osc::libread::attribute {group name} {
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $name} {
            return [lindex $pair 1]
        }
    }
    error "no $name in [dict get $group type] ([dict get $group name])"
}

proc osc::libread::has {group name} {
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $name} {
            return 1
        }
    }
    return 0
}

proc osc::libread::children {group type {name ""}} {
    set list {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [dict get $child name] eq $name)} {
            lappend list $child
        }
    }
    return $list
}

proc osc::libread::child {group type name} {
    set list [children $group $type $name]
    if {[llength $list] != 1} {
        error "[llength $list] groups $type ($name) in [dict get $group type] ([dict get $group name])"
    }
    return [lindex $list 0]
}

proc osc::libread::numbers {text} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "not a number in a table: $item"
        }
        lappend values $item
    }
    return $values
}

# A table group as {index1 index2 rows}, its indices taken from its template
# unless it carries its own.
proc osc::libread::table {library table} {
    set template [dict get $table name]
    set templates [concat [children $library lu_table_template $template] \
        [children $library power_lut_template $template]]
    if {[llength $templates] < 1} {
        error "no template $template"
    }
    set template_group [lindex $templates 0]
    foreach index {index_1 index_2} {
        if {[has $table $index]} {
            set $index [numbers [lindex [attribute $table $index] 0]]
        } else {
            set $index [numbers [lindex [attribute $template_group $index] 0]]
        }
    }
    set rows [lmap row [attribute $table values] {numbers $row}]
    if {[llength $rows] != [llength $index_1]} {
        error "a $template table has [llength $rows] rows for [llength $index_1] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "a $template table row has [llength $row] values for [llength $index_2] loads"
        }
    }
    return [list $index_1 $index_2 $rows]
}
