# ============================================================================
# liberty.tcl    Liberty text of the characterised library
# ============================================================================

namespace eval osc::liberty {}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc osc::liberty::format_list {values format} {
    return [join [lmap value $values {format $format $value}] ", "]
}

# Bilinear value of a table at (x, y); x and y must lie inside the indices.
proc osc::liberty::interpolate {index1 index2 rows x y} {
    set i [bracket $index1 $x]
    set j [bracket $index2 $y]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 $i+1]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $rows $i $j]
    set f01 [lindex $rows $i $j+1]
    set f10 [lindex $rows $i+1 $j]
    set f11 [lindex $rows $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01
                  + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# Index of the interval of a rising index list that holds value.
proc osc::liberty::bracket {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1} {
        error "an index needs at least two points"
    }
    set tolerance [expr {1e-9 * abs([lindex $index end])}]
    if {$value < [lindex $index 0] - $tolerance || $value > [lindex $index end] + $tolerance} {
        error "$value lies outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value <= [lindex $index $i+1]} {
            return $i
        }
    }
    return [expr {$last - 1}]
}

# The load at which a table reaches a limit along index 2 at index-1 value x;
# the last index when the table stays below the limit, an error when even
# the first load passes it.
proc osc::liberty::load_at {index1 index2 rows x limit} {
    set previous_load ""
    set previous_value ""
    foreach load $index2 {
        set value [interpolate $index1 $index2 $rows $x $load]
        if {$value >= $limit} {
            if {$previous_load eq ""} {
                error "the slew already reaches $limit at the smallest load"
            }
            return [expr {$previous_load + ($limit - $previous_value)
                          * ($load - $previous_load) / ($value - $previous_value)}]
        }
        set previous_load $load
        set previous_value $value
    }
    return [lindex $index2 end]
}

# The least load at which the rising or the falling slew of any timing group
# reaches a limit, with the input at that limit, and the edge that sets it
# (none at the table end). Both edges must have a group.
proc osc::liberty::least_load {groups limit} {
    set least ""
    set edge_of_least none
    foreach edge {rise fall} {
        set found 0
        foreach group $groups {
            if {![dict exists $group $edge]} {
                continue
            }
            set found 1
            set index1 [dict get $group index1]
            set index2 [dict get $group index2]
            set rows   [dict get $group $edge slew]
            set load   [load_at $index1 $index2 $rows $limit $limit]
            if {$least eq "" || $load < $least} {
                set least $load
                set reached [expr {[interpolate $index1 $index2 $rows $limit [lindex $index2 end]] >= $limit}]
                set edge_of_least [expr {$reached ? $edge : "none"}]
            }
        }
        if {!$found} {
            error "no [dict get {rise rising fall falling} $edge] arc"
        }
    }
    return [list $least $edge_of_least]
}

# The least footless limit of a dict corner -> cell -> slew, which must hold
# a slew above zero for every corner and cell named: {slew corner cell}.
proc osc::liberty::least_limit {limits corners cells} {
    set least ""
    foreach corner $corners {
        foreach cell $cells {
            if {![dict exists $limits $corner $cell]} {
                error "no footless limit of $cell at $corner"
            }
            set value [dict get $limits $corner $cell]
            if {![string is double -strict $value] || $value <= 0} {
                error "the footless limit of $cell at $corner is no slew above zero: $value"
            }
            if {$least eq "" || $value < $least} {
                set least [list $value $corner $cell]
            }
        }
    }
    if {$least eq ""} {
        error "no footless limit to choose from"
    }
    return $least
}

# ----------------------------------------------------------------------------
# Library text
# ----------------------------------------------------------------------------

# library: dict with name, corner, generator, cells (name -> cell dict).
# A cell dict holds area, inputs (pin -> {capacitance max_transition}),
# outputs (pin -> {function max_capacitance timing power}) and leakage.
proc osc::liberty::write {library} {
    set corner [dict get $library corner]
    set name   [dict get $library name]
    set vdd    [dict get $corner vdd]
    set temp   [dict get $corner temp]

    # one template per distinct index pair
    set templates [dict create]
    dict for {cell data} [dict get $library cells] {
        dict for {pin output} [dict get $data outputs] {
            foreach group [concat [dict get $output timing] [dict get $output power]] {
                set key [list [dict get $group index1] [dict get $group index2]]
                if {![dict exists $templates $key]} {
                    dict set templates $key "t[dict size $templates]"
                }
            }
        }
    }

    set text ""
    append text "/* Generated by [dict get $library generator]. Do not edit; rebuild with make. */\n\n"
    append text "library ($name) {\n"
    append text "  comment : \"oscchain dual-rail domino cells, extracted netlists, corner [dict get $corner name]\";\n"
    foreach line {
        "delay_model : table_lookup;"
        "capacitive_load_unit (1, pf);"
        "current_unit : \"1uA\";"
        "leakage_power_unit : \"1pW\";"
        "pulling_resistance_unit : \"1kohm\";"
        "time_unit : \"1ns\";"
        "voltage_unit : \"1V\";"
        "input_threshold_pct_fall : 50;"
        "input_threshold_pct_rise : 50;"
        "output_threshold_pct_fall : 50;"
        "output_threshold_pct_rise : 50;"
        "slew_lower_threshold_pct_fall : 20;"
        "slew_lower_threshold_pct_rise : 20;"
        "slew_upper_threshold_pct_fall : 80;"
        "slew_upper_threshold_pct_rise : 80;"
        "slew_derate_from_library : 1;"
        "default_cell_leakage_power : 0;"
        "default_fanout_load : 1;"
        "default_inout_pin_cap : 0;"
        "default_input_pin_cap : 0;"
        "default_output_pin_cap : 0;"
        "default_leakage_power_density : 0;"
        "nom_process : 1;"
    } {
        append text "  $line\n"
    }
    append text "  nom_temperature : $temp;\n"
    append text "  nom_voltage : $vdd;\n"
    append text "  operating_conditions ($name) {\n"
    append text "    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  }\n"
    append text "  default_operating_conditions : $name;\n"
    append text "  voltage_map (VDD, $vdd);\n  voltage_map (VSS, 0);\n"
    dict for {key template} $templates {
        lassign $key index1 index2
        set first  [format_list [lmap value $index1 {expr {$value * 1e9}}] %.4f]
        set second [format_list [lmap value $index2 {expr {$value * 1e12}}] %.4f]
        append text "  lu_table_template (delay_$template) {\n"
        append text "    variable_1 : input_net_transition;\n"
        append text "    variable_2 : total_output_net_capacitance;\n"
        append text "    index_1 (\"$first\");\n    index_2 (\"$second\");\n  }\n"
        append text "  power_lut_template (energy_$template) {\n"
        append text "    variable_1 : input_transition_time;\n"
        append text "    variable_2 : total_output_net_capacitance;\n"
        append text "    index_1 (\"$first\");\n    index_2 (\"$second\");\n  }\n"
    }

    dict for {cell data} [dict get $library cells] {
        append text [cell_text $cell $data $templates]
    }
    append text "}\n"
    return $text
}

proc osc::liberty::table_text {indent name template rows scale format} {
    set lines {}
    foreach row $rows {
        lappend lines "\"[format_list [lmap value $row {expr {$value * $scale}}] $format]\""
    }
    set text "$indent$name ($template) {\n"
    append text "$indent  values ([join $lines ", \\\n$indent          "]);\n"
    append text "$indent}\n"
    return $text
}

proc osc::liberty::cell_text {cell data templates} {
    set leakage [dict get $data leakage]
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [dict get $state value]}]
    }
    set text "  cell ($cell) {\n"
    append text "    area : [format %.3f [dict get $data area]];\n"
    append text "    cell_leakage_power : [format %.4f [expr {$total / [llength $leakage] * 1e12}]];\n"
    foreach state $leakage {
        append text "    leakage_power () {\n"
        append text "      when : \"[dict get $state when]\";\n"
        append text "      value : [format %.4f [expr {[dict get $state value] * 1e12}]];\n"
        append text "    }\n"
    }
    append text "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }\n"
    append text "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }\n"
    dict for {pin input} [dict get $data inputs] {
        append text "    pin ($pin) {\n"
        append text "      direction : input;\n"
        append text "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        append text "      capacitance : [format %.6f [expr {[dict get $input capacitance] * 1e12}]];\n"
        if {[dict exists $input max_transition]} {
            append text "      max_transition : [format %.4f [expr {[dict get $input max_transition] * 1e9}]];\n"
        }
        append text "    }\n"
    }
    dict for {pin output} [dict get $data outputs] {
        append text "    pin ($pin) {\n"
        append text "      direction : output;\n"
        append text "      function : \"[dict get $output function]\";\n"
        append text "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        if {[dict exists $output max_capacitance]} {
            append text "      max_capacitance : [format %.6f [expr {[dict get $output max_capacitance] * 1e12}]];\n"
        }
        foreach group [dict get $output timing] {
            set template [dict get $templates [list [dict get $group index1] [dict get $group index2]]]
            append text "      timing () {\n"
            append text "        related_pin : \"[dict get $group related]\";\n"
            append text "        timing_sense : [dict get $group sense];\n"
            append text "        timing_type : combinational;\n"
            append text "        when : \"[dict get $group when]\";\n"
            foreach edge {rise fall} {
                if {[dict exists $group $edge]} {
                    set tables [dict get $group $edge]
                    append text [table_text "        " cell_$edge delay_$template [dict get $tables delay] 1e9 %.5f]
                    append text [table_text "        " ${edge}_transition delay_$template [dict get $tables slew] 1e9 %.5f]
                }
            }
            append text "      }\n"
        }
        foreach group [dict get $output power] {
            set template [dict get $templates [list [dict get $group index1] [dict get $group index2]]]
            append text "      internal_power () {\n"
            append text "        related_pin : \"[dict get $group related]\";\n"
            foreach edge {rise fall} {
                if {[dict exists $group $edge]} {
                    append text [table_text "        " ${edge}_power energy_$template [dict get $group $edge] 1e12 %.6f]
                }
            }
            append text "      }\n"
        }
        append text "    }\n"
    }
    append text "  }\n"
    return $text
}
