#!/usr/bin/env tclsh
# ============================================================================
# core_pdn_fixtures.tcl    placed blocks with supply grids for pdn_clear
# ============================================================================
#
# tclsh tests/cases/core_pdn_fixtures.tcl FOLDER

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set row_height   3780
set site_width   480
set first_row    3780
set row_count    4
set rail_width   440
set stripe_width 2200
set generator    tests/cases/core_pdn_fixtures.tcl

# Metal5 DRCFILL patch of a stack, 1.93 um long
set patch_width  620
set patch_half   965

# Via definitions and stack order as pdngen writes them for a 2.2 um
# TopMetal1 stripe over a 0.44 um Metal1 rail
set via_definitions {
    - via1_2_2200_440_1_5_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 5  ;
    - via2_3_2200_440_1_5_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 5  ;
    - via3_4_2200_440_1_5_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 5 50  + ROWCOL 1 5  ;
    - via4_5_2200_440_1_5_410_410 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 5  ;
    - via5_6_2200_440_1_2_840_840 + VIARULE viagen56 + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 470 420  + ROWCOL 1 2  ;
    - via6_7_2200_2200_1_1_1960_1960 + VIARULE viagen67 + CUTSIZE 900 900  + LAYERS TopMetal1 TopVia2 TopMetal2  + CUTSPACING 1060 1060  + ENCLOSURE 650 500 500 650  ;
}
set stack_vias {
    Metal5 via5_6_2200_440_1_2_840_840
    Metal4 via4_5_2200_440_1_5_410_410
    Metal3 via3_4_2200_440_1_5_410_410
    Metal2 via2_3_2200_440_1_5_410_410
    Metal1 via1_2_2200_440_1_5_410_410
}
set crossing_via via6_7_2200_2200_1_1_1960_1960

# DEF names of the database orientations
set orient_names {R0 N MX FS MY FN R180 S R90 W}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# Each block: a description, components {name master x y orientation},
# topmetal1 stripes {net x} and topmetal2 stripes {net y}. Every block has
# four kit rows from y 3.78 um; the oscchain cells stand on the first two,
# with VSS at 3.78 and 11.34 um and VDD at 7.56 um. A stack sits wherever a
# TopMetal1 stripe crosses a rail of its own net, as pdngen puts it.
set blocks [dict create]

dict set blocks core_pdn_block {
    description "supply via stacks beside cell Metal2 in each orientation"
    width 201600
    components {
        {gap_left_200      osc_footless_nand2_1   4800 3780 R0}
        {gap_left_210      osc_footless_nand2_1  14400 3780 R0}
        {gap_left_220      osc_footless_nand2_1  24000 3780 R0}
        {gap_right_200     osc_footless_nand2_1  33600 3780 R0}
        {gap_right_210     osc_footless_nand2_1  43200 3780 R0}
        {gap_right_220     osc_footless_nand2_1  52800 3780 R0}
        {strap_overlap     osc_footless_nand2_1  62400 3780 R0}
        {mirrored_gap_200  osc_footless_nand2_1  72000 3780 MX}
        {mirrored_gap_220  osc_footless_nand2_1  81600 3780 MX}
        {mirrored_overlap  osc_footless_nand2_1  91200 3780 MX}
        {clk_gap_200       osc_footed_nand2_1   100800 3780 R0}
        {clk_gap_220       osc_footed_nand2_1   110400 3780 R0}
        {kit_nand2         sg13g2_nand2_1       120000 3780 R0}
        {probe_r0          core_pdn_probe       129600 3780 R0}
        {probe_mx          core_pdn_probe       144000 3780 MX}
        {probe_my          core_pdn_probe       158400 3780 MY}
        {probe_r180        core_pdn_probe       172800 3780 R180}
        {probe_clear       core_pdn_probe_clear 187200 3780 R0}
    }
    topmetal1 {
        {VDD   4680} {VDD  14270} {VDD  23860} {VDD  35920} {VDD  45530}
        {VDD  55140} {VDD  63500} {VDD  71880} {VDD  81460} {VDD  92300}
        {VDD 102920} {VDD 112540} {VDD 120960}
        {VSS 130200} {VSS 138600} {VSS 144600} {VSS 153000}
        {VSS 159000} {VSS 167400} {VSS 173400} {VSS 181800}
        {VSS 187800} {VSS 196200}
    }
    topmetal2 {}
}

dict set blocks core_pdn_shared {
    description "two crowded supply via stacks sharing their via boxes"
    width 19200
    components {
        {shared_strap osc_footless_nand2_1 4800 3780 R0}
    }
    topmetal1 {{VDD 5600} {VDD 6200}}
    topmetal2 {}
}

dict set blocks core_pdn_neighbour {
    description "crowded supply via stack overlapping a clear one"
    width 19200
    components {
        {neighbour_strap osc_footless_nand2_1 4800 3780 R0}
    }
    topmetal1 {{VDD 6500} {VDD 7200}}
    topmetal2 {}
}

dict set blocks core_pdn_crossing {
    description "crowded stack under TopMetal2 stripes at 0 and 1 um"
    width 19200
    components {
        {crossing_strap osc_footless_nand2_1 4800 3780 R0}
    }
    topmetal1 {{VDD 5900}}
    topmetal2 {{VDD 8560} {VDD 7560}}
}

dict set blocks core_pdn_turned {
    description "oscchain cell turned by 90 degrees"
    width 19200
    components {
        {turned_cell osc_footless_nand2_1 4800 3780 R90}
    }
    topmetal1 {{VDD 14000}}
    topmetal2 {}
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

proc rail_net {index} {
    return [expr {$index % 2 == 0 ? "VSS" : "VDD"}]
}

proc special_net {net use width height vertical horizontal} {
    global row_count row_height first_row rail_width stripe_width patch_width patch_half
    global stack_vias crossing_via

    set shapes {}

    # stripes and rails
    foreach across $horizontal {
        lassign $across owner y
        if {$owner eq $net} {
            lappend shapes "TopMetal2 $stripe_width + SHAPE STRIPE ( 0 $y ) ( $width $y )"
        }
    }
    foreach stripe $vertical {
        lassign $stripe owner x
        if {$owner eq $net} {
            lappend shapes "TopMetal1 $stripe_width + SHAPE STRIPE ( $x 0 ) ( $x $height )"
        }
    }
    set rails {}
    for {set index 0} {$index <= $row_count} {incr index} {
        if {[rail_net $index] eq $net} {
            lappend rails [expr {$first_row + $index * $row_height}]
        }
    }
    foreach y [lsort -integer -decreasing $rails] {
        lappend shapes "Metal1 $rail_width + SHAPE FOLLOWPIN ( 0 $y ) ( $width $y )"
    }

    # TopMetal1 to TopMetal2 vias
    foreach stripe $vertical {
        lassign $stripe owner x
        foreach across $horizontal {
            lassign $across across_owner y
            if {$owner eq $net && $across_owner eq $net} {
                lappend shapes "TopMetal1 0 + SHAPE STRIPE ( $x $y ) $crossing_via"
            }
        }
    }

    # rail to stripe stacks
    foreach stripe $vertical {
        lassign $stripe owner x
        if {$owner ne $net} {
            continue
        }
        foreach y [lsort -integer -decreasing $rails] {
            lappend shapes "Metal5 $patch_width + SHAPE DRCFILL\
                ( [expr {$x - $patch_half}] $y ) ( [expr {$x + $patch_half}] $y )"
            foreach {layer via} $stack_vias {
                lappend shapes "$layer 0 + SHAPE STRIPE ( $x $y ) $via"
            }
        }
    }

    set lines [list "    - $net ( * $net ) + USE $use"]
    set first 1
    foreach shape $shapes {
        lappend lines [expr {$first ? "      + ROUTED $shape" : "      NEW $shape"}]
        set first 0
    }
    lset lines end "[lindex $lines end] ;"
    return $lines
}

proc block_text {name block} {
    global row_count row_height first_row site_width via_definitions orient_names generator
    set width      [dict get $block width]
    set height     [expr {2 * $first_row + $row_count * $row_height}]
    set vertical   [dict get $block topmetal1]
    set horizontal [dict get $block topmetal2]
    set components [dict get $block components]

    set rule "# [string repeat = 76]"
    set lines [list $rule \
        "# $name.def    [dict get $block description]" \
        $rule \
        "# Generated by $generator. Do not edit; rerun it." \
        "" \
        "VERSION 5.8 ;" \
        "DIVIDERCHAR \"/\" ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DESIGN oscchain_core ;" \
        "UNITS DISTANCE MICRONS 1000 ;" \
        "DIEAREA ( 0 0 ) ( $width $height ) ;" \
        ""]

    # rows
    set sites [expr {$width / $site_width}]
    for {set index 0} {$index < $row_count} {incr index} {
        set y [expr {$first_row + $index * $row_height}]
        set orient [expr {$index % 2 == 0 ? "N" : "FS"}]
        lappend lines "ROW ROW_$index CoreSite 0 $y $orient DO $sites BY 1 STEP $site_width 0 ;"
    }
    lappend lines ""

    # vias
    set definitions [lsearch -all -inline -not [split [string trim $via_definitions] \n] ""]
    lappend lines "VIAS [llength $definitions] ;"
    foreach definition $definitions {
        lappend lines "    [string trim $definition]"
    }
    lappend lines "END VIAS" ""

    # components
    lappend lines "COMPONENTS [llength $components] ;"
    foreach component $components {
        lassign $component instance master x y orient
        lappend lines "    - $instance $master + PLACED ( $x $y )\
            [dict get $orient_names $orient] ;"
    }
    lappend lines "END COMPONENTS" ""

    # supply nets
    lappend lines "SPECIALNETS 2 ;"
    lappend lines {*}[special_net VDD POWER $width $height $vertical $horizontal]
    lappend lines {*}[special_net VSS GROUND $width $height $vertical $horizontal]
    lappend lines "END SPECIALNETS" "" "END DESIGN"
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh $generator FOLDER"
    exit 1
}
set folder [lindex $argv 0]
file mkdir $folder

dict for {name block} $blocks {
    set channel [open [file join $folder $name.def] w]
    puts -nonewline $channel [block_text $name $block]
    close $channel
}
