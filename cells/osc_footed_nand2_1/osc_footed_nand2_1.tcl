# ============================================================================
# osc_footed_nand2_1.tcl    layout of the footed DCVSL NAND2
# ============================================================================
#
# Run by magic -dnull -noconsole with the kit's magicrc and the project root
# in env(OSC_ROOT), output folder in env(OSC_BUILD).
#
# The bottom half holds the foot, both pull-down networks and the precharge
# devices, the top half the output inverters and the keepers. Columns of the
# bottom half:
#
#   PMOS                      DN |c| VDD |c| DP
#   NMOS  FOOT |an| DN |bn| FOOT |c| VSS |c| FOOT |b| SN |a| DP
#
# c is a CLK column, a foot finger under a precharge device; an/bn is the
# parallel pull-down of DN and b/a the series pull-down of DP. DN and DP leave
# their pull-down contacts below the NMOS and climb the side walls to the
# precharge drains, around three rows of input pins. Columns of the top half:
#
#   PMOS  DN |kn| VDD |o1| Y |o2| VDD |o3| Y_N |o4| VDD |kp| DP
#   NMOS                   Y |o2| VSS |o3| Y_N
#
# o1/o2 is the output inverter of DN, o3/o4 that of DP, and kn/kp are the
# keepers. DN and DP cross the VDD rail in poly into the spines of their
# output gates, and a poly contact low on o1 and on o4 feeds the keeper drain.

set root  $env(OSC_ROOT)
set build $env(OSC_BUILD)
source [file join $root tech template.tcl]

set cell  osc_footed_nand2_1
set width 4.32

# ----------------------------------------------------------------------------
# Columns of the bottom half (x, um)
# ----------------------------------------------------------------------------

# contact centres
set x_foot_left  0.67
set x_dn         1.18
set x_foot_mid   1.69
set x_ground     2.20
set x_foot_right 2.71
set x_dp         3.53

# gate edges
set g_a_n        {0.86 0.99}
set g_b_n        {1.37 1.50}
set g_clock1     {1.88 2.01}
set g_clock2     {2.39 2.52}
set g_b          {2.90 3.03}
set g_a          {3.21 3.34}

# side walls of DN and DP
set x_wall_n     0.30
set x_wall_p     4.02

# poly contacts off the column centre, clear of the next column or Activ
set x_b_n_contact 1.40
set x_b_contact   2.88
set x_a_contact   3.36
set x_dn_contact  1.55
set x_dp_contact  2.85

# ----------------------------------------------------------------------------
# Columns of the top half (x, um)
# ----------------------------------------------------------------------------

# contact centres
set x_keep_n     0.26
set x_vdd1       1.14
set x_y          1.65
set x_vdd2       2.16
set x_y_n        2.67
set x_vdd3       3.18
set x_keep_p     4.06

# gate edges
set g_keep_n     {0.45 0.95}
set g_out1       {1.33 1.46}
set g_out2       {1.84 1.97}
set g_out3       {2.35 2.48}
set g_out4       {2.86 2.99}
set g_keep_p     {3.37 3.87}

# keeper feed contacts, offset outward to clear the output drains
set x_feed_n     1.31
set x_feed_p     3.01

# ----------------------------------------------------------------------------
# Rail crossings (x, um)
# ----------------------------------------------------------------------------

set x_cross_n      1.68
set x_cross_p      2.64
set crossing_width 0.30

# ----------------------------------------------------------------------------
# Heights (half-local y, um)
# ----------------------------------------------------------------------------

# NMOS keep 0.30 from the ptap implant and 0.31 from the nwell edge
set n_bottom   0.48
set n_pull_top 1.22
set n_wide_top 1.44
set p_top      3.07
set p_keep_bot 2.77
set p_pre_bot  2.47
set p_out_bot  2.51
set endcap     0.18
set cap_top    [expr {$p_top + $endcap}]
set gate_low   [expr {$n_bottom - $endcap}]
set spine      {3.43 3.56}

# contact spans
set nc         {0.55 1.10}
set nc_short   {0.83 1.10}
set pc_top     {2.84 3.00}
set pc_out     {2.64 3.00}

# Five input pins share the bottom half, so its tracks between L1 and the
# PMOS are three rows of 0.21 pin bars at a pitch of 0.39 instead of T2 to T4.
set row1       {1.33 1.54}
set row2       {1.72 1.93}
set row3       {2.11 2.32}
set pc_row1    1.44
set pc_row2    [osc::mid $row2]
set pc_row3    [osc::mid $row3]

# DN and DP runs under the NMOS and over the PMOS, contacts under the rail
set run_low    {0.44 0.60}
set run_high   {2.79 3.05}
set pc_rail    3.29

# FOOT strap over the NMOS contacts
set via_foot   0.945

# top half: keeper feeds on T2, output bars on T4
set t2         1.80
set t4         2.505
set bar        0.21

# ----------------------------------------------------------------------------
# Pin shapes (x1 y1 x2 y2, half-local)
# ----------------------------------------------------------------------------

proc box {xs ys} {
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

set t4_bar    [list [expr {$t4 - $bar / 2.0}] [expr {$t4 + $bar / 2.0}]]
set bar_a_n   [box {0.56 1.70} $row2]
set bar_b_n   [box {0.56 3.76} $row1]
set bar_clock [box {0.56 2.08} $row3]
set bar_b     [box {1.88 3.76} $row2]
set bar_a     [box {2.26 3.76} $row3]
set bar_y     [box {0.57 1.73} $t4_bar]
set bar_y_n   [box {2.59 3.75} $t4_bar]

osc::begin $cell $width
osc::frame

# ----------------------------------------------------------------------------
# Bottom half: foot, pull-down and precharge
# ----------------------------------------------------------------------------

osc::set_half bottom

# NMOS strip, 0.74 under the DN pull-down and 0.96 from the foot on
osc::diff n [expr {$x_foot_left - 0.15}] $n_bottom [expr {$x_foot_mid + 0.15}] $n_pull_top
osc::diff n [expr {[lindex $g_clock1 0] - 0.23}] $n_bottom [expr {$x_dp + 0.15}] $n_wide_top
foreach x [list $x_dn $x_foot_mid $x_ground $x_foot_right $x_dp] {
    osc::dcont n $x {*}$nc
}

# the left FOOT contact starts high to let DN pass under it, and its
# Metal1 is widened to the M1.d area
osc::dcont n $x_foot_left {*}$nc_short
osc::paint metal1 [expr {$x_foot_left - 0.105}] [expr {[lindex $nc_short 0] - 0.05}] \
    [expr {$x_foot_left + 0.19}] [expr {[lindex $nc_short 1] + 0.05}]

# precharge strip over the foot
osc::diff p [expr {$x_foot_mid - 0.15}] $p_pre_bot [expr {$x_foot_right + 0.15}] $p_top
foreach x [list $x_foot_mid $x_ground $x_foot_right] {
    osc::dcont p $x {*}$pc_top
}

# CLK columns, bridged under the precharge strip
osc::gate $g_clock1 $gate_low $cap_top
osc::gate $g_clock2 $gate_low $cap_top
osc::poly [lindex $g_clock1 0] [expr {$pc_row3 - 0.15}] [lindex $g_clock2 1] [expr {$pc_row3 + 0.15}]
osc::pcont [osc::mid $g_clock1] $pc_row3

# input gates
osc::gate $g_a_n $gate_low $pc_row2
osc::pcont [osc::mid $g_a_n] $pc_row2
osc::gate $g_b_n $gate_low $pc_row1
osc::pcont $x_b_n_contact $pc_row1
osc::gate $g_b $gate_low $pc_row2
osc::pcont $x_b_contact $pc_row2
osc::gate $g_a $gate_low $pc_row3
osc::pcont $x_a_contact $pc_row3

# supplies
osc::paint metal1 [expr {$x_ground - 0.08}] 0.0 [expr {$x_ground + 0.08}] [expr {[lindex $nc 1] + 0.05}]
osc::paint metal1 [expr {$x_ground - 0.08}] [lindex $run_high 0] [expr {$x_ground + 0.08}] 3.56

# FOOT strap across the DN and VSS contacts
foreach x [list $x_foot_left $x_foot_mid $x_foot_right] {
    osc::via1 $x $via_foot
}
osc::paint metal2 [expr {$x_foot_left - 0.10}] [expr {$via_foot - 0.10}] \
    [expr {$x_foot_right + 0.10}] [expr {$via_foot + 0.10}]

# DN: under the left foot contact, up the left wall, over to the precharge.
# The run under the NMOS keeps 0.22 (M1.e) from the rail, as it runs beside
# it for more than 1 um.
set wall [expr {$x_wall_n - 0.08}]
osc::paint metal1 $wall [lindex $run_low 0] [expr {$x_dn + 0.08}] [lindex $run_low 1]
osc::paint metal1 $wall [lindex $run_low 0] [expr {$x_wall_n + 0.08}] [lindex $run_high 1]
osc::paint metal1 $wall [lindex $run_high 0] [expr {$x_foot_mid + 0.08}] [lindex $run_high 1]

# DP: the same along the right wall
set wall [expr {$x_wall_p + 0.08}]
osc::paint metal1 [expr {$x_dp - 0.08}] [lindex $run_low 0] $wall [lindex $run_low 1]
osc::paint metal1 [expr {$x_wall_p - 0.08}] [lindex $run_low 0] $wall [lindex $run_high 1]
osc::paint metal1 [expr {$x_foot_right - 0.08}] [lindex $run_high 0] $wall [lindex $run_high 1]

# DN and DP contacts under the rail, clear of the CLK columns. Each pad
# runs up to the spine height, since a pad that met its crossing only at
# the corner would leave a poly neck narrower than Gat.a.
foreach {x_contact x_drain} [list $x_dn_contact $x_foot_mid $x_dp_contact $x_foot_right] {
    osc::pcont $x_contact $pc_rail
    set low  [expr {min($x_contact - 0.13, $x_drain - 0.08)}]
    set high [expr {max($x_contact + 0.13, $x_drain + 0.08)}]
    osc::paint metal1 $low [lindex $run_high 0] $high [expr {$pc_rail + 0.08}]
    osc::poly [expr {$x_contact - 0.15}] [expr {$pc_rail - 0.15}] \
        [expr {$x_contact + 0.15}] [lindex $spine 1]
}

# pin rows
foreach shape [list $bar_a_n $bar_b_n $bar_clock $bar_b $bar_a] {
    osc::paint metal1 {*}$shape
}

# ----------------------------------------------------------------------------
# Top half: output inverters and keepers
# ----------------------------------------------------------------------------

osc::set_half top

# NMOS of both inverters, VSS shared
osc::diff n [expr {$x_y - 0.15}] $n_bottom [expr {$x_y_n + 0.15}] $n_pull_top
foreach x [list $x_y $x_vdd2 $x_y_n] {
    osc::dcont n $x {*}$nc
}

# PMOS strip, the keepers at the ends, taller under the inverters
osc::diff p [expr {$x_keep_n - 0.15}] $p_keep_bot [expr {$x_keep_p + 0.15}] $p_top
osc::diff p [expr {[lindex $g_out1 0] - 0.23}] $p_out_bot [expr {[lindex $g_out4 1] + 0.23}] $p_top
foreach x [list $x_keep_n $x_vdd1 $x_vdd2 $x_vdd3 $x_keep_p] {
    osc::dcont p $x {*}$pc_top
}
foreach x [list $x_y $x_y_n] {
    osc::dcont p $x {*}$pc_out
}

# output gates hang from the spines; o2 and o3 carry on into the NMOS
osc::gate $g_out1 [expr {$t2 - 0.15}] [lindex $spine 1]
osc::gate $g_out2 $gate_low [lindex $spine 1]
osc::gate $g_out3 $gate_low [lindex $spine 1]
osc::gate $g_out4 [expr {$t2 - 0.15}] [lindex $spine 1]
osc::poly [lindex $g_out1 0] [lindex $spine 0] [lindex $g_out2 1] [lindex $spine 1]
osc::poly [lindex $g_out3 0] [lindex $spine 0] [lindex $g_out4 1] [lindex $spine 1]

# keeper gates
foreach column [list $g_keep_n $g_keep_p] {
    osc::gate $column [expr {$t4 - 0.15}] $cap_top
    osc::pcont [osc::mid $column] $t4
}

# supplies
osc::paint metal1 [expr {$x_vdd2 - 0.08}] 0.0 [expr {$x_vdd2 + 0.08}] [expr {[lindex $nc 1] + 0.05}]
foreach x [list $x_vdd1 $x_vdd2 $x_vdd3] {
    osc::paint metal1 [expr {$x - 0.08}] [lindex $pc_top 0] [expr {$x + 0.08}] 3.56
}

# outputs: drain column and bar to the keeper gate
foreach x [list $x_y $x_y_n] {
    osc::paint metal1 [expr {$x - 0.08}] [expr {[lindex $nc 0] - 0.05}] \
        [expr {$x + 0.08}] [expr {[lindex $pc_top 1] + 0.05}]
}
osc::paint metal1 {*}$bar_y
osc::paint metal1 {*}$bar_y_n

# keeper drains fed from o1 and o4
foreach {x_feed x_drain} [list $x_feed_n $x_keep_n $x_feed_p $x_keep_p] {
    osc::pcont $x_feed $t2 y
    osc::wire metal1 $x_feed $t2 $x_drain $t2
    osc::wire metal1 $x_drain $t2 $x_drain [expr {[lindex $pc_top 1] - 0.03}]
}

# ----------------------------------------------------------------------------
# Rail crossings of DN and DP
# ----------------------------------------------------------------------------

osc::rail_crossing $x_cross_n $crossing_width [lindex $spine 0]
osc::rail_crossing $x_cross_p $crossing_width [lindex $spine 0]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

osc::set_half bottom
osc::pin A     1 input  signal {*}$bar_a
osc::pin B     3 input  signal {*}$bar_b

osc::set_half top
osc::pin Y_N   7 output signal {*}$bar_y_n

osc::set_half bottom
osc::pin A_N   2 input  signal {*}$bar_a_n
osc::pin B_N   4 input  signal {*}$bar_b_n
osc::pin CLK   5 input  signal {*}$bar_clock

osc::set_half top
osc::pin Y     6 output signal {*}$bar_y

osc::supply_pins 8 9

osc::finish $cell $build DoubleSite
