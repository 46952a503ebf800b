# ============================================================================
# pdn_clear.tcl    remove supply via stacks that crowd cell Metal2
# ============================================================================

# The grid's rail-to-stripe via stacks are placed before any cell, and the
# oscchain cells carry Metal2 straps across their middle rail; a stack landing
# on such a strap shorts it to the supply, and one beside it breaks M2.b.
# Before detailed routing every stack whose Metal2 comes within the layer's
# spacing of a cell's Metal2 is taken out whole. The rail keeps its other
# stacks and the core ring.

set block   [ord::get_db_block]
if {$block eq "NULL"} {
    error "pdn_clear: no block is loaded"
}
set tech    [ord::get_db_tech]
set metal2  [$tech findLayer Metal2]
set spacing [$metal2 getSpacing]

# A master box in block coordinates, from the placed bounding box; the
# masters here have their origin at the lower left.
proc placed {inst box} {
    set bbox [$inst getBBox]
    set x0 [$bbox xMin]
    set y0 [$bbox yMin]
    set width  [expr {[$bbox xMax] - $x0}]
    set height [expr {[$bbox yMax] - $y0}]
    lassign $box u0 v0 u1 v1
    switch -- [$inst getOrient] {
        R0   { return [list [expr {$x0 + $u0}] [expr {$y0 + $v0}] [expr {$x0 + $u1}] [expr {$y0 + $v1}]] }
        MX   { return [list [expr {$x0 + $u0}] [expr {$y0 + $height - $v1}] \
                            [expr {$x0 + $u1}] [expr {$y0 + $height - $v0}]] }
        MY   { return [list [expr {$x0 + $width - $u1}] [expr {$y0 + $v0}] \
                            [expr {$x0 + $width - $u0}] [expr {$y0 + $v1}]] }
        R180 { return [list [expr {$x0 + $width - $u1}] [expr {$y0 + $height - $v1}] \
                            [expr {$x0 + $width - $u0}] [expr {$y0 + $height - $v0}]] }
        default {
            error "pdn_clear: [$inst getName] stands in orientation [$inst getOrient]"
        }
    }
}

# cell Metal2 in block coordinates
set cell_boxes {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set shapes {}
    foreach mterm [$master getMTerms] {
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[$box getTechLayer] eq $metal2} {
                    lappend shapes $box
                }
            }
        }
    }
    foreach box [$master getObstructions] {
        if {[$box getTechLayer] eq $metal2} {
            lappend shapes $box
        }
    }
    foreach box $shapes {
        lappend cell_boxes [placed $inst [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]]
    }
}

proc crowds {box boxes spacing} {
    lassign $box x0 y0 x1 y1
    foreach other $boxes {
        lassign $other u0 v0 u1 v1
        if {$u0 < $x1 + $spacing && $u1 > $x0 - $spacing
                && $v0 < $y1 + $spacing && $v1 > $y0 - $spacing} {
            return 1
        }
    }
    return 0
}

# Each stack is the vias of one supply net over one point, with the landing
# patches the grid adds between its rail and stripe layers; it goes whole,
# since a stack cut at Via1 leaves its upper landings floating.
set grid_layers {Metal1 TopMetal1 TopMetal2}
set removed 0
set stacks 0
foreach net [$block getNets] {
    if {[$net getSigType] ni {POWER GROUND}} {
        continue
    }
    set vias {}
    set patches {}
    foreach swire [$net getSWires] {
        foreach sbox [$swire getWires] {
            if {[$sbox isVia]} {
                lappend vias $sbox
            } elseif {[[$sbox getTechLayer] getName] ni $grid_layers} {
                lappend patches $sbox
            }
        }
    }
    set doomed {}
    foreach sbox $vias {
        set via [$sbox getBlockVia]
        if {$via eq "NULL"} {
            set via [$sbox getTechVia]
        }
        lassign [$sbox getViaXY] x y
        set landing {}
        set bottom 0
        foreach shape [$via getBoxes] {
            set layer [$shape getTechLayer]
            if {$layer eq $metal2} {
                lappend landing [list [expr {$x + [$shape xMin]}] [expr {$y + [$shape yMin]}] \
                    [expr {$x + [$shape xMax]}] [expr {$y + [$shape yMax]}]]
            } elseif {[$layer getName] eq "Metal1"} {
                set bottom 1
            }
        }
        if {!$bottom || $landing eq {}} {
            continue
        }
        incr stacks
        foreach box $landing {
            if {[crowds $box $cell_boxes $spacing]} {
                lappend doomed [list $x $y]
                break
            }
        }
    }
    # the stack's own vias at its point, and the patches centred on it; a
    # stripe-to-stripe via or a neighbouring stack whose box merely covers
    # the point stays
    set victims [dict create]
    foreach point [lsort -unique $doomed] {
        lassign $point x y
        foreach sbox $vias {
            if {[$sbox getViaXY] ne [list $x $y]} {
                continue
            }
            set via [$sbox getBlockVia]
            if {$via eq "NULL"} {
                set via [$sbox getTechVia]
            }
            foreach shape [$via getBoxes] {
                set layer [$shape getTechLayer]
                if {[$layer getType] eq "ROUTING" && [$layer getName] ni $grid_layers} {
                    dict set victims [$sbox getId] $sbox
                }
            }
        }
        foreach sbox $patches {
            if {[$sbox xMin] + [$sbox xMax] == 2 * $x && [$sbox yMin] + [$sbox yMax] == 2 * $y} {
                dict set victims [$sbox getId] $sbox
            }
        }
        incr removed
    }
    dict for {id sbox} $victims {
        odb::dbSBox_destroy $sbox
    }
}
puts "pdn_clear: removed $removed of $stacks supply via stacks from Metal1 (Metal2 spacing [$metal2 getSpacing] dbu)"
