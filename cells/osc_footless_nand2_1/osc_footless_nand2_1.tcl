# ============================================================================
# osc_footless_nand2_1.tcl    layout of the footless dual-rail NAND2
# ============================================================================
#
# Run by magic -dnull -noconsole with the kit's magicrc and the project root
# in env(OSC_ROOT), output folder in env(OSC_BUILD).
#
# The bottom half holds node DN (parallel pull-down, output Y), the top half
# node DP (series pull-down, output Y_N). Each half is one PMOS strip under
# the VDD rail and NMOS islands along its VSS rail:
#
#   PMOS  PC |c1| VDD ~ |ta| T |tb| D |k| VDD |o1| Y |o2| VDD |c2| PC
#   NMOS  PC |c1| in    D |pa| S |pb| D    S  |o1| Y    in  |c2| PC
#
# c1 and c2 are the control inverters, ta/tb the precharge tree, pa/pb the
# pull-down, k the keeper and o1/o2 the output inverter (one NMOS finger,
# two PMOS fingers). In each half a poly spine above the PMOS strip joins the
# control gates, and the two spines meet in a poly crossing of the VDD rail
# beside the P contact of the bottom half.

set root  $env(OSC_ROOT)
set build $env(OSC_BUILD)
source [file join $root tech template.tcl]

set cell  osc_footless_nand2_1
set width 5.28

# ----------------------------------------------------------------------------
# Columns (x, um)
# ----------------------------------------------------------------------------

# contact centres
set x0  0.30
set x1  0.81
set x1p 1.34
set x2  1.85
set x3  2.51
set x4  3.39
set x5  3.90
set x6  4.41
set x7  4.92

# gate edges
set c1  {0.49 0.62}
set ga  {1.53 1.66}
set gb  {2.04 2.17}
set gk  {2.70 3.20}
set go1 {3.58 3.71}
set go2 {4.09 4.22}
set c2  {4.60 4.73}

# ----------------------------------------------------------------------------
# Heights (half-local y, um)
# ----------------------------------------------------------------------------

# NMOS keep 0.30 from the ptap implant and 0.31 from the nwell edge
set n_bottom     0.48
set n_ctrl_top   0.78
set n_wide_top   1.22
set n_series_top 1.44
set p_top        3.07
set p_ctrl_bot   2.77
set p_tree_bot   2.47
set p_out_bot    2.51
set endcap       0.18
set spine        {3.43 3.56}

# P crossing of the VDD rail
set p_crossing       0.72
set p_crossing_width 0.30

# routing tracks
set l1 1.435
set t2 1.80
set t3 2.14
set t4 2.505
set l1_pc 1.44

# pin bars are 0.21 wide to carry a via1
set bar 0.21

# contact spans
set nc_low  {0.55 0.71}
set nc_wide {0.55 1.10}
set pc_top  {2.84 3.00}
set pc_out  {2.64 3.00}

# poly contacts reached through jogs: left input, right input
set jog_left  0.95
set jog_right 2.95

osc::begin $cell $width
osc::frame

# ----------------------------------------------------------------------------
# One half of the cell
# ----------------------------------------------------------------------------
#
# kind is parallel (node DN, bottom half) or series (node DP, top half).

proc draw_half {kind} {
    foreach name {x0 x1 x1p x2 x3 x4 x5 x6 x7 c1 ga gb gk go1 go2 c2
                  n_bottom n_ctrl_top n_wide_top n_series_top p_top p_ctrl_bot
                  p_tree_bot p_out_bot endcap spine l1 t2 t3 t4
                  nc_low nc_wide pc_top pc_out jog_left jog_right l1_pc bar} {
        upvar #0 $name $name
    }
    set pd_top    [expr {$kind eq "series" ? $n_series_top : $n_wide_top}]
    set gate_low  [expr {$n_bottom - $endcap}]
    set gate_high [expr {$p_top + $endcap}]
    set jog_low   [expr {$pd_top + 0.07}]
    set jog_high  [expr {$jog_low + 0.13}]
    if {$kind eq "series"} {
        set pd_y   1.66
        set tree_y 2.16
    } else {
        set pd_y   $l1_pc
        set tree_y $t3
    }

    # NMOS islands
    osc::diff n [expr {$x0 - 0.15}]  $n_bottom [expr {$x1 + 0.15}] $n_ctrl_top
    osc::diff n [expr {$x1p - 0.15}] $n_bottom [expr {$x3 + 0.15}] $pd_top
    osc::diff n [expr {$x4 - 0.15}]  $n_bottom [expr {$x5 + 0.15}] $n_wide_top
    osc::diff n [expr {$x6 - 0.15}]  $n_bottom [expr {$x7 + 0.15}] $n_ctrl_top

    foreach x [list $x0 $x1 $x6 $x7] {
        osc::dcont n $x {*}$nc_low
    }
    foreach x [list $x1p $x3 $x4 $x5] {
        osc::dcont n $x {*}$nc_wide
    }
    if {$kind eq "parallel"} {
        osc::dcont n $x2 {*}$nc_wide
    }

    # PMOS strip, taller under the tree and the output inverter
    osc::diff p [expr {$x0 - 0.15}]  $p_ctrl_bot [expr {$x7 + 0.15}] $p_top
    osc::diff p [expr {$x1p - 0.15}] $p_tree_bot $x3 $p_top
    osc::diff p [expr {[lindex $go1 0] - 0.23}] $p_out_bot [expr {[lindex $go2 1] + 0.27}] $p_top

    foreach x [list $x0 $x1 $x3 $x4 $x6 $x7] {
        osc::dcont p $x {*}$pc_top
    }
    osc::dcont p $x5 {*}$pc_out

    # control gates and the P spine
    foreach column [list $c1 $c2] {
        osc::gate $column $gate_low [lindex $spine 1]
    }
    osc::poly [lindex $c1 0] [lindex $spine 0] [lindex $c2 1] [lindex $spine 1]

    # tree, keeper and output gates
    osc::gate $go1 $gate_low $gate_high
    osc::gate $go2 [expr {$t2 - 0.15}] $gate_high
    osc::gate $gk  [expr {$t4 - 0.15}] $gate_high
    osc::gate $ga  [expr {$tree_y - 0.15}] $gate_high
    osc::gate $gb  [expr {$tree_y - 0.15}] $gate_high

    osc::pcont [osc::mid $go1] $t2
    osc::pcont [osc::mid $go2] $t2
    osc::pcont [osc::mid $gk]  $t4
    osc::pcont [osc::mid $ga]  $tree_y
    osc::pcont [osc::mid $gb]  $tree_y

    # pull-down gates: the right one always through a jog under the
    # dynamic node contact, the left one too where that contact is DN
    osc::gate $gb $gate_low $jog_high
    osc::poly [lindex $gb 0] $jog_low [expr {$jog_right + 0.15}] $jog_high
    osc::pcont $jog_right $l1_pc
    if {$kind eq "parallel"} {
        osc::gate $ga $gate_low $jog_high
        osc::poly [expr {$jog_left - 0.15}] $jog_low [lindex $ga 1] $jog_high
        osc::pcont $jog_left $l1_pc
    } else {
        osc::gate $ga $gate_low $pd_y
        osc::pcont [osc::mid $ga] $pd_y y
    }

    # supplies
    foreach x [expr {$kind eq "parallel" ? [list $x2 $x4] : [list $x1p $x4]}] {
        osc::paint metal1 [expr {$x - 0.08}] 0.0 [expr {$x + 0.08}] [lindex $nc_wide 1]
    }
    foreach x [list $x1 $x4 $x6] {
        osc::paint metal1 [expr {$x - 0.08}] [lindex $pc_top 0] [expr {$x + 0.08}] 3.56
    }

    # control outputs on both side walls
    set wall_low  [expr {[lindex $nc_low 0] + 0.08}]
    set wall_high [expr {[lindex $pc_top 1] - 0.08}]
    osc::wire metal1 $x0 $wall_low $x0 $wall_high
    osc::wire metal1 $x7 $wall_low $x7 $wall_high
    osc::wire metal1 $x0 $t3 [osc::mid $ga] $t3
    osc::wire metal1 $x7 $t3 [osc::mid $gb] $t3
    if {$kind eq "series"} {
        osc::wire metal1 [osc::mid $ga] $t3 [osc::mid $ga] $tree_y
        osc::wire metal1 [osc::mid $gb] $t3 [osc::mid $gb] $tree_y
    }

    # inputs to the pull-down gates; the left input is a wide pad over c1
    osc::wire metal1 $x6 $wall_low $x6 $l1
    osc::wire metal1 $x6 $l1 $jog_right $l1 $bar
    osc::paint metal1 0.60 [lindex $nc_low 0] 1.04 1.88
    if {$kind eq "series"} {
        osc::wire metal1 1.04 $l1 [osc::mid $ga] $l1 $bar
        osc::wire metal1 [osc::mid $ga] $l1 [osc::mid $ga] $pd_y
    }

    # dynamic node: strap across the tree gate route, then to the output gates
    osc::via1 $x3 0.85
    osc::via1 $x3 2.92
    osc::paint metal1 [expr {$x3 - 0.105}] 2.62 [expr {$x3 + 0.105}] 3.065
    osc::wire metal2 $x3 0.85 $x3 2.92 0.20
    osc::wire metal1 $x3 $wall_low $x3 $t2
    if {$kind eq "parallel"} {
        osc::wire metal1 $x1p [expr {[lindex $nc_wide 0] + 0.08}] $x1p $t2
        osc::wire metal1 $x1p $t2 [osc::mid $go2] $t2
    } else {
        osc::wire metal1 $x3 $t2 [osc::mid $go2] $t2
    }

    # output and keeper gate
    osc::via1 $x5 0.85
    osc::via1 $x5 2.82
    osc::wire metal2 $x5 0.85 $x5 2.82 0.20
    osc::paint metal1 [expr {$x5 - 0.105}] [expr {$t4 - 0.105}] [expr {$x5 + 0.105}] 2.82
    osc::wire metal1 [osc::mid $gk] $t4 $x5 $t4 $bar
}

# ----------------------------------------------------------------------------
# Both halves
# ----------------------------------------------------------------------------

osc::set_half bottom
draw_half parallel

osc::set_half top
draw_half series

# P: pin bar and contact in the bottom half, and a poly crossing of the VDD
# rail beside the contact that joins the two spines
osc::set_half bottom
osc::pcont 0.69 $t4
osc::paint metal1 0.56 [expr {$t4 - 0.105}] 2.22 [expr {$t4 + 0.105}]
osc::rail_crossing $p_crossing $p_crossing_width [lindex $spine 0]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

osc::set_half top
osc::pin A     1 input  signal 2.82 1.33 4.49 1.54
osc::pin B     3 input  signal 0.60 0.50 1.04 1.88
osc::pin Y_N   7 output signal 2.82 2.40 3.98 2.61

osc::set_half bottom
osc::pin A_N   2 input  signal 0.60 0.50 1.04 1.88
osc::pin B_N   4 input  signal 2.82 1.33 4.49 1.54
osc::pin P     5 input  signal 0.56 2.40 2.22 2.61
osc::pin Y     6 output signal 2.82 2.40 3.98 2.61

osc::supply_pins 8 9

osc::finish $cell $build DoubleSite
