# ============================================================================
# limits.tcl    footless input slews and driver loads from OpenSTA
# ============================================================================

# OpenROAD takes no script arguments, so the inputs come by environment. The
# ODB carries the tech and every LEF master of the run, and read_db replaces
# whatever LEF was read before it, so no LEF is read here.
foreach name {OSC_LIMITS_CORNER OSC_LIMITS_LIBS OSC_LIMITS_ODB OSC_LIMITS_SDC
              OSC_LIMITS_SPEF OSC_LIMITS_DUMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "error: $name is not set"
        exit 1
    }
}
foreach path [concat $env(OSC_LIMITS_LIBS) [list $env(OSC_LIMITS_ODB) \
        $env(OSC_LIMITS_SDC) $env(OSC_LIMITS_SPEF)]] {
    if {![file isfile $path]} {
        puts stderr "error: no file $path"
        exit 1
    }
}

set footless_inputs {
    osc_footless_nand2_1  {A A_N B B_N}
    osc_footless_aoi21_1  {A1 A1_N A2 A2_N B1 B1_N}
}
set tie_outputs     {sg13g2_tiehi L_HI 1 sg13g2_tielo L_LO 0}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

foreach library $env(OSC_LIMITS_LIBS) {
    read_liberty $library
}
read_db   $env(OSC_LIMITS_ODB)
read_sdc  $env(OSC_LIMITS_SDC)
read_spef $env(OSC_LIMITS_SPEF)

set scene    [sta::cmd_scene]
set to_ps    [expr {[sta::unit_scale time] / 1e-12}]
set checks   [file join [file dirname $env(OSC_LIMITS_DUMP)] $env(OSC_LIMITS_CORNER)_checks.txt]

proc ps {value} {
    return [format %.3f [expr {$value * $::to_ps}]]
}

proc ff {farads} {
    return [format %.4f [expr {$farads * 1e15}]]
}

# ----------------------------------------------------------------------------
# Tie constants
# ----------------------------------------------------------------------------

# OpenSTA already takes the tie outputs as constant from their Liberty
# functions. They are stated here as well, so the constants hold without that.
set ties [dict create 0 {} 1 {}]
foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    foreach {tie_cell port value} $tie_outputs {
        if {$cell eq $tie_cell} {
            dict lappend ties $value [get_pins [get_full_name $instance]/$port]
        }
    }
}
if {[llength [dict get $ties 1]] > 0} {
    set_logic_one [dict get $ties 1]
}
if {[llength [dict get $ties 0]] > 0} {
    set_logic_zero [dict get $ties 0]
}
dict for {value pins} $ties {
    foreach pin $pins {
        if {[sta::pin_sim_logic_value $pin] ne $value} {
            puts stderr "error: [get_full_name $pin] is stated $value, OpenSTA holds\
                         [sta::pin_sim_logic_value $pin]"
            exit 1
        }
    }
}

# ----------------------------------------------------------------------------
# Footless inputs and the nets into them
# ----------------------------------------------------------------------------

# OpenSTA still computes and checks a slew at a pin it holds constant, so
# the constant pins are listed for the judge to set apart.
set slews     {}
set constants {}
set nets      [dict create]
foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    if {![dict exists $footless_inputs $cell]} {
        continue
    }
    foreach port [dict get $footless_inputs $cell] {
        set pin  [get_pins [get_full_name $instance]/$port]
        set rise [get_property $pin slew_max_rise]
        set fall [get_property $pin slew_max_fall]
        lappend slews [list slew [get_full_name $pin] $cell [ps $rise] [ps $fall]]
        set net [get_nets -of_objects $pin]
        dict set nets [get_full_name $net] $net
        set value [sta::pin_sim_logic_value $pin]
        if {$value in {0 1}} {
            lappend constants [list constant [get_full_name $pin] $value [get_full_name $net]]
        }
    }
}

# Every driver pin of a net is listed, top ports as port:NAME, so that the
# judge sees a net with no driver or with two.
set loads {}
foreach name [lsort [dict keys $nets]] {
    set net [dict get $nets $name]
    set drivers {}
    set cells   {}
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
        lappend drivers [get_full_name $pin]
        lappend cells [get_property [get_cells -of_objects $pin] ref_name]
    }
    foreach port [get_ports -quiet -of_objects $net -filter "direction == input"] {
        lappend drivers port:[get_full_name $port]
        lappend cells port
    }
    if {[llength $drivers] == 0} {
        set drivers {-}
        set cells   {-}
    }
    lappend loads [list load $name [join $drivers ,] [join $cells ,] \
        [ff [$net pin_capacitance $scene max]] [ff [$net wire_capacitance $scene max]] \
        [ff [$net capacitance $scene max]]]
}

# ----------------------------------------------------------------------------
# OpenSTA's own checks on every pin
# ----------------------------------------------------------------------------

file delete $checks
report_check_types -max_slew -max_capacitance -violators -digits 4 > $checks
set handle [open $checks r]
set check_text [read $handle]
close $handle
file delete $checks

# ----------------------------------------------------------------------------
# Dump
# ----------------------------------------------------------------------------

set handle [open $env(OSC_LIMITS_DUMP) w]
puts $handle "# Written by die/limits.tcl (OpenROAD) from $env(OSC_LIMITS_ODB)"
puts $handle "corner $env(OSC_LIMITS_CORNER)"
puts $handle "units ps fF report [sta::unit_scale time] [sta::unit_scale capacitance]"
puts $handle "ties one [llength [dict get $ties 1]] zero [llength [dict get $ties 0]]"
foreach line [concat $slews $constants] {
    puts $handle [join $line " "]
}
puts $handle "constants [llength $constants]"
foreach line $loads {
    puts $handle [join $line " "]
}
puts $handle "violations max_slew [sta::max_slew_violation_count]"
puts $handle "violations max_capacitance [sta::max_capacitance_violation_count]"
puts $handle "report_begin"
foreach line [split [string trimright $check_text \n] \n] {
    puts $handle "| $line"
}
puts $handle "report_end"
puts $handle "end"
close $handle
puts "limits: corner $env(OSC_LIMITS_CORNER), [llength $slews] footless inputs\
      ([llength $constants] constant) and [llength $loads] nets written to $env(OSC_LIMITS_DUMP)"
