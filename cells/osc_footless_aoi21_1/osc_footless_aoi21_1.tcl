# ============================================================================
# osc_footless_aoi21_1.tcl    layout of the footless dual-rail AOI21
# ============================================================================
#
# Run by magic -dnull -noconsole with the kit's magicrc and the project root
# in env(OSC_ROOT), output folder in env(OSC_BUILD).
#
# The bottom half holds node DN (output Y, rails A1_N A2_N B1_N), the top
# half node DP (output Y_N, rails A1 A2 B1). Each half is one PMOS row under
# the VDD rail and NMOS islands along its VSS rail:
#
#   PMOS  PC |c1| VDD ~ |g1| |g2| |g3| D |k| VDD |o1| Y |o2| VDD |c2| PC    VDD |c3| PC
#   NMOS  PC |c1| in    S |g1| . |g2| . |g3| D   VSS |o1| Y    in  |c2| PC    in  |c3| PC
#
# Column gN carries rail N of the half on its pull-down gate and that rail's
# PC node on its tree gate: g1 A1, g2 A2, g3 B1. c1 is the control of A1,
# c2 of B1 and c3 of A2. The tree runs from VDD through g1, g2 and g3 to D.
# The middle column g2 is reached in Metal2: its PC node over the PMOS row
# from the c3 wall, its rail along the foot of the cell from the c3 source.

set root  $env(OSC_ROOT)
set build $env(OSC_BUILD)
source [file join $root tech template.tcl]

set cell  osc_footless_aoi21_1
set width 7.20

# ----------------------------------------------------------------------------
# Columns (x, um)
# ----------------------------------------------------------------------------

# contact centres
set x0  0.30
set x1  0.81
set x2  1.34
set x3  1.85
set x4  2.36
set x5  2.87
set x6  3.75
set x7  4.26
set x8  4.77
set x9  5.28
set x10 6.27
set x11 6.78

# gate edges
set c1  {0.49 0.62}
set g1  {1.53 1.66}
set g2  {2.04 2.17}
set g3  {2.55 2.68}
set gk  {3.06 3.56}
set go1 {3.94 4.07}
set go2 {4.45 4.58}
set c2  {4.96 5.09}
set c3  {6.46 6.59}

# ----------------------------------------------------------------------------
# Heights (half-local y, um)
# ----------------------------------------------------------------------------

set n_bottom     0.48
set n_ctrl_top   0.78
set n_out_top    1.22
set n_series_top 1.44
set p_top        3.07
set p_ctrl_bot   2.77
set p_tree_bot   2.47
set p_out_bot    2.51
set endcap       0.18
set spine        {3.43 3.56}

# contacts
set nc_low  {0.55 0.71}
set nc_wide {0.55 1.08}
set pc_top  {2.84 3.00}
set pc_out  {2.64 3.00}

# poly contacts of the pull-down and tree gates, and the output gate
set n_contact   1.76
set p_contact   2.25
set out_contact 1.44
set k_contact   2.50

# metal1 tracks
set track_join  1.39
set track_rail  1.78
set track_pc    2.13
set track_y     2.50

# vias
set via_low  0.95
set via_high 2.90
set via_out  2.74
set via_ctrl 0.63

# Metal2 of the middle column: foot and head tracks, inside the rail bands
set m2_foot {0.355 0.555}
set m2_head {3.225 3.425}

# P: crossing of the VDD rail and the pin's poly contact
set p_crossing       6.00
set p_crossing_width 0.30
set p_stub           {2.07 2.37}
set p_pin_x          5.85

# pin bars are 0.21 wide to carry a via1
set bar 0.21

# via1 with its end caps along x, for a via between two tracks
proc via1_across {x y} {
    osc::paint metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    osc::paint metal2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    osc::paint via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

osc::begin $cell $width
osc::frame

# ----------------------------------------------------------------------------
# One half of the cell
# ----------------------------------------------------------------------------
#
# kind is dn (bottom half: B1_N at DN, the A1_N A2_N pair at VSS) or dp (top
# half: A1 over A2 in series, B1 alone, DP at both ends of the island).

proc draw_half {kind} {
    foreach name {x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 c1 g1 g2 g3 gk go1 go2 c2 c3
                  n_bottom n_ctrl_top n_out_top n_series_top p_top p_ctrl_bot
                  p_tree_bot p_out_bot endcap spine nc_low nc_wide pc_top pc_out
                  n_contact p_contact out_contact k_contact track_join track_rail
                  track_pc track_y via_low via_high via_out via_ctrl m2_foot m2_head
                  p_stub p_pin_x bar} {
        upvar #0 $name $name
    }
    set gate_low  [expr {$n_bottom - $endcap}]
    set gate_high [expr {$p_top + $endcap}]

    # NMOS islands: controls, pull-down, output inverter
    foreach {left right} [list $x0 $x1 $x8 $x9 $x10 $x11] {
        osc::diff n [expr {$left - 0.15}] $n_bottom [expr {$right + 0.15}] $n_ctrl_top
    }
    if {$kind eq "dn"} {
        osc::diff n [expr {$x2 - 0.15}] $n_bottom [expr {$x5 + 0.15}] $n_series_top
    } else {
        # B1 is a single device of 0.74 um, A1 and A2 a series pair
        set step [expr {[lindex $g3 0] - 0.07}]
        osc::diff n [expr {$x2 - 0.15}] $n_bottom $step $n_series_top
        osc::diff n $step $n_bottom [expr {$x5 + 0.15}] $n_out_top
    }
    osc::diff n [expr {$x6 - 0.15}] $n_bottom [expr {$x7 + 0.15}] $n_out_top

    foreach x [list $x0 $x1 $x8 $x9 $x10 $x11] {
        osc::dcont n $x {*}$nc_low
    }
    set n_wide [list $x2 $x4 $x5 $x6 $x7]
    if {$kind eq "dn"} {
        lappend n_wide $x3
    }
    foreach x $n_wide {
        osc::dcont n $x {*}$nc_wide
    }

    # PMOS row: control strip, taller under the tree and the output inverter
    osc::diff p [expr {$x0 - 0.15}] $p_ctrl_bot [expr {$x9 + 0.15}] $p_top
    osc::diff p [expr {$x10 - 0.15}] $p_ctrl_bot [expr {$x11 + 0.15}] $p_top
    osc::diff p [expr {$x2 - 0.15}] $p_tree_bot [expr {[lindex $g3 1] + 0.23}] $p_top
    osc::diff p [expr {[lindex $go1 0] - 0.23}] $p_out_bot [expr {[lindex $go2 1] + 0.27}] $p_top

    foreach x [list $x0 $x1 $x5 $x6 $x8 $x9 $x10 $x11] {
        osc::dcont p $x {*}$pc_top
    }
    osc::dcont p $x7 {*}$pc_out

    # control gates and the P spine
    foreach column [list $c1 $c2 $c3] {
        osc::gate $column $gate_low [lindex $spine 1]
    }
    osc::poly [lindex $c1 0] [lindex $spine 0] [lindex $c3 1] [lindex $spine 1]

    # pull-down gates up to their contacts, tree gates down to theirs
    foreach column [list $g1 $g2 $g3] {
        set x [osc::mid $column]
        osc::gate $column $gate_low $n_contact
        osc::pcont $x $n_contact
        osc::gate $column $p_contact $gate_high
        osc::pcont $x $p_contact
    }

    # output gates, joined under the PMOS row, and the keeper gate
    osc::gate $go1 $gate_low $gate_high
    osc::pcont [osc::mid $go1] $out_contact
    osc::gate $go2 [expr {$p_out_bot - 0.20}] $gate_high
    osc::poly [lindex $go1 0] [expr {$p_out_bot - 0.20}] [lindex $go2 1] [expr {$p_out_bot - 0.07}]
    osc::gate $gk [expr {$k_contact - 0.15}] $gate_high
    osc::pcont [osc::mid $gk] $k_contact

    # supplies
    set pull_vss [expr {$kind eq "dn" ? $x3 : $x4}]
    foreach x [list $pull_vss $x6] {
        osc::paint metal1 [expr {$x - 0.08}] 0.0 [expr {$x + 0.08}] [lindex $nc_wide 1]
    }
    foreach x [list $x1 $x6 $x8 $x10] {
        osc::paint metal1 [expr {$x - 0.08}] [lindex $pc_top 0] [expr {$x + 0.08}] 3.56
    }

    # control walls of c1 and c2 in Metal1; c3 feeds g2 through Metal2
    set wall_low  [expr {[lindex $nc_low 0] + 0.08}]
    set wall_high [expr {[lindex $pc_top 1] - 0.08}]
    foreach x [list $x0 $x9 $x11] {
        osc::wire metal1 $x $wall_low $x $wall_high
    }

    # g1: rail pad over c1 and a bar to its contact, PC from the left wall
    osc::paint metal1 0.60 [expr {[lindex $nc_low 0] - 0.05}] 1.08 1.88
    osc::paint metal1 0.60 1.65 [expr {[osc::mid $g1] + 0.13}] 1.88
    osc::wire metal1 $x0 $p_contact [osc::mid $g1] $p_contact

    # g3: rail from the c2 source, PC from the c2 wall
    osc::paint metal1 4.545 [expr {[lindex $nc_low 0] - 0.05}] 4.98 1.86
    osc::wire metal1 $x8 $track_rail [osc::mid $g3] $track_rail
    osc::wire metal1 $x9 $track_pc [osc::mid $g3] $track_pc
    osc::wire metal1 [osc::mid $g3] $track_pc [osc::mid $g3] $p_contact

    # g2: rail and PC from c3 through Metal2
    set g2x [osc::mid $g2]
    osc::via1 $x10 $via_ctrl
    osc::paint metal1 5.58 [expr {[lindex $nc_low 0] - 0.05}] 6.48 1.70
    osc::paint metal2 [expr {$g2x - 0.10}] [lindex $m2_foot 0] [expr {$x10 + 0.10}] [lindex $m2_foot 1]
    osc::paint metal2 [expr {$x10 - 0.10}] [lindex $m2_foot 0] [expr {$x10 + 0.10}] [expr {$via_ctrl + 0.10}]
    via1_across $g2x $n_contact
    osc::paint metal1 [expr {$g2x - 0.20}] 1.65 [expr {$g2x + 0.20}] 1.95
    osc::paint metal2 [expr {$g2x - 0.10}] [lindex $m2_foot 0] [expr {$g2x + 0.10}] [expr {$n_contact + 0.10}]

    osc::via1 $x11 [osc::mid $pc_top]
    osc::paint metal2 [expr {$x11 - 0.10}] [osc::mid $pc_top] [expr {$x11 + 0.10}] [lindex $m2_head 1]
    osc::paint metal2 [expr {$g2x - 0.10}] [lindex $m2_head 0] [expr {$x11 + 0.10}] [lindex $m2_head 1]
    via1_across $g2x $p_contact
    osc::paint metal1 [expr {$g2x - 0.20}] 2.14 [expr {$g2x + 0.20}] 2.45
    osc::paint metal2 [expr {$g2x - 0.10}] [expr {$p_contact - 0.10}] [expr {$g2x + 0.10}] [lindex $m2_head 1]

    # pull-down joins: SN across the VSS contact, or DP across the island
    if {$kind eq "dn"} {
        foreach x [list $x2 $x4 $x5] {
            osc::wire metal1 $x [lindex $nc_wide 1] $x $track_join
        }
        osc::wire metal1 $x2 $track_join $x4 $track_join
        osc::wire metal1 $x5 $track_join [osc::mid $go1] $track_join
    } else {
        foreach x [list $x2 $x5] {
            osc::wire metal1 $x [lindex $nc_wide 1] $x $track_join
        }
        osc::wire metal1 $x2 $track_join [osc::mid $go1] $track_join
    }

    # dynamic node from the pull-down to the tree and keeper in Metal2
    osc::via1 $x5 $via_low
    via1_across $x5 $via_high
    osc::paint metal1 [expr {$x5 - 0.08}] 2.55 [expr {$x5 + 0.08}] [expr {[lindex $pc_top 1] + 0.05}]
    osc::paint metal2 [expr {$x5 - 0.10}] $via_low [expr {$x5 + 0.10}] $via_high

    # output in Metal2 from the NMOS to the PMOS drain, keeper gate on Y
    osc::via1 $x7 $via_low
    osc::via1 $x7 $via_out
    osc::paint metal2 [expr {$x7 - 0.10}] $via_low [expr {$x7 + 0.10}] $via_out
    osc::wire metal1 [osc::mid $gk] $track_y $x7 $track_y $bar
}

# ----------------------------------------------------------------------------
# Both halves
# ----------------------------------------------------------------------------

osc::set_half bottom
draw_half dn

osc::set_half top
draw_half dp

# P: poly stub from c3 to the pin's contact in the bottom half, and a poly
# crossing of the VDD rail that joins the two spines
osc::set_half bottom
osc::poly $p_pin_x [lindex $p_stub 0] [lindex $c3 0] [lindex $p_stub 1]
osc::pcont $p_pin_x [osc::mid $p_stub] y
osc::paint metal1 5.58 1.88 6.48 2.61
osc::rail_crossing $p_crossing $p_crossing_width [lindex $spine 0]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

osc::set_half top
osc::pin A1    1 input  signal 0.60 0.50 1.08 1.88
osc::pin A2    3 input  signal 5.58 0.50 6.48 1.70
osc::pin B1    5 input  signal 4.545 0.50 4.98 1.86
osc::pin Y_N   9 output signal 3.16 2.395 4.365 2.605

osc::set_half bottom
osc::pin A1_N  2 input  signal 0.60 0.50 1.08 1.88
osc::pin A2_N  4 input  signal 5.58 0.50 6.48 1.70
osc::pin B1_N  6 input  signal 4.545 0.50 4.98 1.86
osc::pin P     7 input  signal 5.58 1.88 6.48 2.61
osc::pin Y     8 output signal 3.16 2.395 4.365 2.605

osc::supply_pins 10 11

osc::finish $cell $build DoubleSite
