# ============================================================================
# wires.tcl    routed length per layer of every signal net
# ============================================================================

# OpenROAD takes no script arguments, so the inputs come by environment.
foreach name {OSC_WIRES_ODB OSC_WIRES_DUMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "error: $name is not set"
        exit 1
    }
}
if {![file isfile $env(OSC_WIRES_ODB)]} {
    puts stderr "error: no ODB $env(OSC_WIRES_ODB)"
    exit 1
}

read_db $env(OSC_WIRES_ODB)
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]

# ----------------------------------------------------------------------------
# Centre-line length of one wire
# ----------------------------------------------------------------------------

# Each segment between two points of a path counts on the path's layer; a via
# moves the path to its other layer at the same point. A patch (RECT) adds no
# length, and a short or virtual wire is not expected after detailed routing.
proc wire_lengths {wire} {
    set lengths [dict create]
    set vias 0
    set decoder $::decoder
    $decoder begin $wire
    set previous ""
    set layer ""
    while 1 {
        set opcode [$decoder next]
        switch -- $opcode \
            $odb::dbWireDecoder_PATH - \
            $odb::dbWireDecoder_JUNCTION {
                set layer [[$decoder getLayer] getName]
                set previous ""
            } \
            $odb::dbWireDecoder_POINT - \
            $odb::dbWireDecoder_POINT_EXT {
                set point [lrange [$decoder getPoint] 0 1]
                if {$previous ne ""} {
                    set step [expr {abs([lindex $point 0] - [lindex $previous 0])
                                    + abs([lindex $point 1] - [lindex $previous 1])}]
                    dict incr lengths $layer $step
                }
                set previous $point
            } \
            $odb::dbWireDecoder_VIA - \
            $odb::dbWireDecoder_TECH_VIA {
                set layer [[$decoder getLayer] getName]
                incr vias
            } \
            $odb::dbWireDecoder_RECT - \
            $odb::dbWireDecoder_ITERM - \
            $odb::dbWireDecoder_BTERM - \
            $odb::dbWireDecoder_RULE {
            } \
            $odb::dbWireDecoder_END_DECODE {
                break
            } \
            default {
                error "wire of net [[$wire getNet] getName]: opcode $opcode not handled"
            }
    }
    return [list $lengths $vias]
}

# ----------------------------------------------------------------------------
# Dump
# ----------------------------------------------------------------------------

# one decoder for every wire, since OpenROAD crashed on freeing a decoder
set decoder [odb::dbWireDecoder]
set handle  [open $env(OSC_WIRES_DUMP) w]
puts $handle "# Written by die/wires.tcl (OpenROAD) from $env(OSC_WIRES_ODB); lengths in um"
set count 0
foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL"} {
        continue
    }
    set wire [$net getWire]
    set fields [list net [$net getName]]
    if {$wire eq "NULL"} {
        lappend fields vias 0
    } else {
        lassign [wire_lengths $wire] lengths vias
        lappend fields vias $vias
        foreach layer [lsort [dict keys $lengths]] {
            lappend fields $layer [format %.3f [expr {double([dict get $lengths $layer]) / $units}]]
        }
    }
    puts $handle [join $fields " "]
    incr count
}
puts $handle "end $count"
close $handle
puts "wires: $count signal nets written to $env(OSC_WIRES_DUMP)"
