# ============================================================================
# template.tcl    double-height cell template procs for Magic
# ============================================================================
#
# Coordinates are in um. A cell is two kit rows tall, VSS at y = 0 and
# y = 7.56, VDD at y = 3.78. Devices are placed in half-local coordinates
# (0 at the outer VSS rail, 3.78 at the VDD rail); the top half is drawn as
# the mirror image about y = 3.78.

namespace eval osc {
    variable row_height   3.78
    variable cell_height  7.56
    variable site_width   0.48
    variable rail_width   0.44
    variable tap_height   0.30
    variable nwell_bottom 1.75
    variable nwell_top    5.81
    variable nwell_over   0.24
    variable tap_pitch    0.48
    variable contact      0.16
    variable via          0.19
    variable half         bottom
    variable width        0.0
    variable crossings    {}
}

# ----------------------------------------------------------------------------
# Coordinates
# ----------------------------------------------------------------------------

proc osc::um {value} {
    return "[format %.3f $value]um"
}

proc osc::global_y {y} {
    variable half
    variable cell_height
    if {$half eq "top"} {
        return [expr {$cell_height - $y}]
    }
    return $y
}

proc osc::set_half {which} {
    variable half
    if {$which ni {bottom top}} {
        error "half must be bottom or top, not $which"
    }
    set half $which
}

# paint in global coordinates
proc osc::paint_global {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer box $x1 $y1 $x2 $y2"
    }
    magic::box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::paint $layer
}

# paint in half-local coordinates
proc osc::paint {layer x1 y1 x2 y2} {
    set ya [global_y $y1]
    set yb [global_y $y2]
    if {$ya > $yb} {
        lassign [list $ya $yb] yb ya
    }
    paint_global $layer $x1 $ya $x2 $yb
}

# ----------------------------------------------------------------------------
# Cell frame
# ----------------------------------------------------------------------------

proc osc::begin {cell cell_width} {
    variable width
    variable crossings
    variable site_width
    set sites [expr {$cell_width / $site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "cell width $cell_width is not a multiple of $site_width"
    }
    set width $cell_width
    set crossings {}
    load $cell -silent
    select top cell
    erase *
    snap internal
}

# rails, wells and tap strips
proc osc::frame {} {
    variable width
    variable row_height
    variable cell_height
    variable rail_width
    variable tap_height
    variable nwell_bottom
    variable nwell_top
    variable nwell_over
    variable tap_pitch
    variable contact

    set half_rail [expr {$rail_width / 2.0}]
    set half_tap  [expr {$tap_height / 2.0}]
    set half_cut  [expr {$contact / 2.0}]

    # nwell
    paint_global nwell [expr {-$nwell_over}] $nwell_bottom \
        [expr {$width + $nwell_over}] $nwell_top

    # metal1 rails
    foreach y [list 0.0 $row_height $cell_height] {
        paint_global metal1 0.0 [expr {$y - $half_rail}] $width [expr {$y + $half_rail}]
    }

    # ptap strips under both VSS rails, ntap strip under the VDD rail
    foreach {y diffusion cut} [list 0.0 psubdiff psc $row_height nsubdiff nsc \
                                    $cell_height psubdiff psc] {
        paint_global $diffusion 0.0 [expr {$y - $half_tap}] $width [expr {$y + $half_tap}]
        for {set x [expr {$tap_pitch / 2.0}]} {$x < $width} {set x [expr {$x + $tap_pitch}]} {
            paint_global $cut [expr {$x - $half_cut}] [expr {$y - $half_cut}] \
                [expr {$x + $half_cut}] [expr {$y + $half_cut}]
        }
    }
}

# ----------------------------------------------------------------------------
# Devices and wiring, half-local coordinates
# ----------------------------------------------------------------------------

# centre of a pair of gate edges
proc osc::mid {edges} {
    return [expr {([lindex $edges 0] + [lindex $edges 1]) / 2.0}]
}

# diffusion rectangle: kind is n or p
proc osc::diff {kind x1 y1 x2 y2} {
    paint [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
}

# diffusion contact column centred on x, cuts between y1 and y2
proc osc::dcont {kind x y1 y2} {
    variable contact
    set half_cut [expr {$contact / 2.0}]
    paint metal1 [expr {$x - $half_cut}] [expr {$y1 - 0.05}] [expr {$x + $half_cut}] [expr {$y2 + 0.05}]
    paint [expr {$kind eq "n" ? "ndc" : "pdc"}] \
        [expr {$x - $half_cut}] $y1 [expr {$x + $half_cut}] $y2
}

# poly rectangle
proc osc::poly {x1 y1 x2 y2} {
    paint poly $x1 $y1 $x2 $y2
}

# gate column between the edges {x1 x2}, from y1 to y2
proc osc::gate {edges y1 y2} {
    lassign $edges x1 x2
    paint poly $x1 $y1 $x2 $y2
}

# poly contact centred on x y, with poly pad and metal1 end caps
proc osc::pcont {x y {caps x}} {
    variable contact
    set half_cut [expr {$contact / 2.0}]
    set pad      [expr {$half_cut + 0.07}]
    paint poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    if {$caps eq "x"} {
        paint metal1 [expr {$x - $half_cut - 0.05}] [expr {$y - $half_cut}] \
            [expr {$x + $half_cut + 0.05}] [expr {$y + $half_cut}]
    } else {
        paint metal1 [expr {$x - $half_cut}] [expr {$y - $half_cut - 0.05}] \
            [expr {$x + $half_cut}] [expr {$y + $half_cut + 0.05}]
    }
    paint pc [expr {$x - $half_cut}] [expr {$y - $half_cut}] [expr {$x + $half_cut}] [expr {$y + $half_cut}]
}

# via1 centred on x y, with metal1 and metal2 end caps along y
proc osc::via1 {x y} {
    variable via
    set half_via [expr {$via / 2.0}]
    paint metal1 [expr {$x - $half_via - 0.01}] [expr {$y - $half_via - 0.05}] \
        [expr {$x + $half_via + 0.01}] [expr {$y + $half_via + 0.05}]
    paint metal2 [expr {$x - 0.10}] [expr {$y - $half_via - 0.05}] \
        [expr {$x + 0.10}] [expr {$y + $half_via + 0.05}]
    # the via1 region carries a 0.005 border around its 0.19 cut
    paint via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Poly crossing of the VDD rail, centred on the site centre x and running
# from half-local y low in the bottom half to its mirror in the top half.
# The ntap strip opens under it and loses the one tap contact at x; the rail
# Metal1 stays whole over the poly.
proc osc::rail_crossing {x poly_width low} {
    variable width
    variable crossings
    variable row_height
    variable cell_height
    variable site_width
    variable tap_height
    variable tap_pitch
    variable rail_width
    variable contact

    set sites [expr {($x - $tap_pitch / 2.0) / $site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "rail crossing at $x is not on a site centre"
    }
    # the neighbouring contacts keep their 0.07 Activ enclosure
    set gap [expr {$poly_width / 2.0 + 0.07}]
    set room [expr {$tap_pitch - $contact / 2.0 - 0.07}]
    if {$poly_width < 0.13 || $gap > $room + 1e-9} {
        error "rail crossing width $poly_width is outside 0.13 to [format %.2f [expr {2 * ($room - 0.07)}]]"
    }
    if {$low >= $row_height - $rail_width / 2.0} {
        error "rail crossing must start below the rail, not at $low"
    }

    # an opening at the cell edge or on the next site to another leaves an
    # Activ sliver narrower than Act.a
    if {$x < $site_width || $x > $width - $site_width} {
        error "rail crossing at $x is on the first or last site of the cell"
    }
    foreach other $crossings {
        if {abs($x - $other) < 2 * $tap_pitch - 1e-6} {
            error "rail crossing at $x is on the site next to the crossing at $other"
        }
    }
    lappend crossings $x

    set strip_low  [expr {$row_height - $tap_height / 2.0}]
    set strip_high [expr {$row_height + $tap_height / 2.0}]
    set half_rail  [expr {$rail_width / 2.0}]
    set left  [expr {$x - $tap_pitch / 2.0}]
    set right [expr {$x + $tap_pitch / 2.0}]

    # the contact goes with the rail Metal1 it carried, which is given back,
    # and the strip then opens under the poly
    magic::box [um $left] [um $strip_low] [um $right] [um $strip_high]
    magic::erase nsc
    paint_global nsubdiff $left $strip_low $right $strip_high
    paint_global metal1 $left [expr {$row_height - $half_rail}] $right \
        [expr {$row_height + $half_rail}]
    magic::box [um [expr {$x - $gap}]] [um $strip_low] [um [expr {$x + $gap}]] [um $strip_high]
    magic::erase nsubdiff

    paint_global poly [expr {$x - $poly_width / 2.0}] $low \
        [expr {$x + $poly_width / 2.0}] [expr {$cell_height - $low}]
}

# metal1 wire of width w along one axis, given as a centre line
proc osc::wire {layer x1 y1 x2 y2 {w 0.16}} {
    set hw [expr {$w / 2.0}]
    if {abs($y1 - $y2) < 1e-9} {
        paint $layer [expr {min($x1,$x2) - $hw}] [expr {$y1 - $hw}] \
            [expr {max($x1,$x2) + $hw}] [expr {$y1 + $hw}]
    } elseif {abs($x1 - $x2) < 1e-9} {
        paint $layer [expr {$x1 - $hw}] [expr {min($y1,$y2) - $hw}] \
            [expr {$x1 + $hw}] [expr {max($y1,$y2) + $hw}]
    } else {
        error "wire is neither horizontal nor vertical"
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# label a port on metal1 over a half-local box
proc osc::pin {name index direction use x1 y1 x2 y2} {
    set ya [global_y $y1]
    set yb [global_y $y2]
    if {$ya > $yb} {
        lassign [list $ya $yb] yb ya
    }
    pin_global $name $index $direction $use $x1 $ya $x2 $yb
}

proc osc::pin_global {name index direction use x1 y1 x2 y2 {layer metal1}} {
    magic::box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port class $direction
    port use $use
    if {$use in {power ground}} {
        port shape abutment
    }
}

# the three rails as VDD and VSS ports, VSS in two pieces
proc osc::supply_pins {vdd_index vss_index} {
    variable width
    variable row_height
    variable cell_height
    variable rail_width
    set half_rail [expr {$rail_width / 2.0}]
    pin_global VDD $vdd_index inout power 0.0 [expr {$row_height - $half_rail}] \
        $width [expr {$row_height + $half_rail}]
    foreach y [list 0.0 $cell_height] {
        pin_global VSS $vss_index inout ground 0.0 [expr {$y - $half_rail}] \
            $width [expr {$y + $half_rail}]
    }
}

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

proc osc::finish {cell build site} {
    variable width
    variable cell_height
    select top cell
    # the magicrc sets units to microns, which property values follow too
    property FIXED_BBOX "0 0 $width $cell_height"
    property LEFclass CORE
    property LEFsite  $site
    property LEFsymmetry "X Y"
    property LEForigin "0 0"

    foreach folder {mag gds/raw lef} {
        file mkdir [file join $build $folder]
    }
    # saving under a path would rename the cell after the path
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd $here
    gds write [file join $build gds raw $cell.gds]
    lef write [file join $build lef $cell.lef]
}
