# ============================================================================
# osc_footed_nand2_1.tcl    layout of the footed DCVSL NAND2
# ============================================================================
#
# Run by magic -dnull -noconsole with the kit's magicrc and the project root
# in env(OSC_ROOT), output folder in env(OSC_BUILD).
#
# The bottom half holds node DN (parallel pull-down, output Y), the top half
# node DP (series pull-down, output Y_N). Columns of the bottom half:
#
#   PMOS  VDD ~~~~~~~~~~~ |p| DN |k| VDD |o1| Y |o2| VDD
#   NMOS  VSS |f| FOOT |a| DN |b| FOOT    VSS |o1| Y
#
# f is the foot finger and p the precharge device, one CLK poly joining both;
# a/b the pull-down, k the keeper, o1/o2 the output inverter. The top half
# has FOOT |B| SN |A| DP in place of the pull-down. Metal2 straps carry CLK
# and FOOT across the VDD rail.

set root  $env(OSC_ROOT)
set build $env(OSC_BUILD)
source [file join $root tech template.tcl]

set cell  osc_footed_nand2_1
set width 4.32

# ----------------------------------------------------------------------------
# Columns (x, um)
# ----------------------------------------------------------------------------

# contact centres
set x_edge   0.30
set x_source 0.53
set x_foot   1.04
set x_node   1.55
set x_foot2  2.06
set x_dp     2.36
set x_out0   2.90
set x_out1   3.41
set x_out2   3.92

# gate edges
set g_foot   {0.72 0.85}
set g_left   {1.23 1.36}
set g_right  {1.74 1.87}
set g_input_a {2.04 2.17}
set g_keep   {1.74 2.24}
set g_out1   {3.09 3.22}
set g_out2   {3.60 3.73}

# poly contacts of CLK and the inputs
set x_clock_contact 0.76
set x_input  1.18
set x_input_a 1.98

# Metal2 straps
set x_clock  0.90
set strap    {0.15 0.35}

# ----------------------------------------------------------------------------
# Heights (half-local y, um)
# ----------------------------------------------------------------------------

# NMOS keep 0.30 from the ptap implant and 0.31 from the nwell edge
set n_bottom     0.48
set n_narrow_top 0.78
set n_pull_top   1.22
set n_wide_top   1.44
set p_top        3.07
set p_narrow_bot 2.77
set p_pre_bot    2.47
set p_out_bot    2.51
set endcap       0.18
set cap_top      [expr {$p_top + $endcap}]
set gate_low     [expr {$n_bottom - $endcap}]

# routing tracks
set l1_pc 1.44
set t3 2.14
set t4 2.505
set bar 0.21

# contact spans
set nc      {0.55 1.10}
set nc_dp   {0.55 1.30}
set pc_top  {2.84 3.00}
set pc_out  {2.64 3.00}

# poly contacts above a 0.96 active, and the CLK poly bridge
set pc_high 1.66
set bridge  {2.20 2.40}

# Metal2 strap ends, via centres
set via_foot  0.85
set via_clock 2.95

# ----------------------------------------------------------------------------
# Pin shapes (x1 y1 x2 y2, half-local)
# ----------------------------------------------------------------------------

proc box {xs ys} {
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

set pad_input [box {0.56 1.26} {1.33 2.245}]
set pad_clock [box {0.56 1.26} {2.425 3.38}]
set pad_b_n   [box {1.81 3.15} {1.33 1.84}]
set pad_a     [box {1.44 2.06} {0.40 1.84}]
set bar_out   [box [list [expr {[osc::mid $g_keep] - 0.13}] [expr {$x_out1 + 0.08}]] \
                   [list [expr {$t4 - $bar / 2.0}] [expr {$t4 + $bar / 2.0}]]]

osc::begin $cell $width
osc::frame

# ----------------------------------------------------------------------------
# One half of the cell
# ----------------------------------------------------------------------------
#
# kind is parallel (node DN, bottom half) or series (node DP, top half).

proc draw_half {kind} {
    foreach name {x_edge x_source x_foot x_node x_foot2 x_dp x_out0 x_out1
                  x_out2 g_foot g_left g_right g_input_a g_keep g_out1 g_out2
                  x_clock_contact x_input x_input_a x_clock strap n_bottom
                  n_narrow_top n_pull_top n_wide_top p_top p_narrow_bot
                  p_pre_bot p_out_bot endcap cap_top gate_low l1_pc t3 t4 bar
                  nc nc_dp pc_top pc_out pc_high bridge via_foot via_clock
                  pad_input pad_clock pad_b_n pad_a bar_out} {
        upvar #0 $name $name
    }

    # foot finger, and the pull-down after its FOOT contact
    set foot_end [expr {[lindex $g_foot 1] + 0.23}]
    osc::diff n [expr {$x_source - 0.15}] $n_bottom $foot_end $n_wide_top
    if {$kind eq "parallel"} {
        osc::diff n $foot_end $n_bottom [expr {$x_foot2 + 0.15}] $n_pull_top
        set contacts [list $x_source $x_foot $x_node $x_foot2]
    } else {
        # SN is stretched to make room for the A pad above it, so its
        # middle is narrowed to keep the node small
        set sn_low  [expr {[lindex $g_left 1] + 0.23}]
        set sn_high [expr {[lindex $g_input_a 0] - 0.23}]
        osc::diff n $foot_end $n_bottom $sn_low $n_wide_top
        osc::diff n $sn_low $n_bottom $sn_high $n_narrow_top
        osc::diff n $sn_high $n_bottom [expr {$x_dp + 0.15}] $n_wide_top
        set contacts [list $x_source $x_foot]
        osc::dcont n $x_dp {*}$nc_dp
    }
    osc::diff n [expr {$x_out0 - 0.15}] $n_bottom [expr {$x_out1 + 0.15}] $n_pull_top
    foreach x [concat $contacts [list $x_out0 $x_out1]] {
        osc::dcont n $x {*}$nc
    }

    # PMOS strip; the precharge source runs to a contact at the edge, which
    # leaves the column beside the precharge gate free for the CLK pad
    osc::diff p [expr {$x_edge - 0.15}] $p_narrow_bot [expr {$x_out2 + 0.15}] $p_top
    osc::diff p [expr {[lindex $g_left 0] - 0.23}] $p_pre_bot \
        [expr {[lindex $g_left 1] + 0.23}] $p_top
    osc::diff p [expr {$x_out0 - 0.15}] $p_out_bot [expr {$x_out2 + 0.15}] $p_top
    foreach x [list $x_edge $x_node $x_out0 $x_out2] {
        osc::dcont p $x {*}$pc_top
    }
    osc::dcont p $x_out1 {*}$pc_out

    # CLK: foot gate up to a bridge, precharge gate down to it, one contact
    osc::gate $g_foot $gate_low [lindex $bridge 1]
    osc::poly [lindex $g_foot 0] [lindex $bridge 0] [lindex $g_left 1] [lindex $bridge 1]
    osc::gate $g_left [lindex $bridge 0] $cap_top
    osc::poly [expr {$x_clock_contact - 0.15}] [lindex $bridge 0] \
        [expr {$x_clock_contact + 0.15}] [expr {$t4 + 0.15}]
    osc::pcont $x_clock_contact $t4

    # keeper and output gates; both output fingers join above the strip
    osc::gate $g_keep [expr {$t4 - 0.15}] $cap_top
    osc::pcont [osc::mid $g_keep] $t4
    osc::gate $g_out1 $gate_low [expr {$cap_top + 0.13}]
    osc::gate $g_out2 [expr {$p_out_bot - $endcap}] [expr {$cap_top + 0.13}]
    osc::poly [lindex $g_out1 0] $cap_top [lindex $g_out2 1] [expr {$cap_top + 0.13}]
    osc::poly [expr {$x_out0 - 0.15}] [expr {$t3 - 0.15}] [lindex $g_out1 1] [expr {$t3 + 0.15}]
    osc::pcont $x_out0 $t3

    # input gates
    osc::gate $g_left $gate_low [expr {$pc_high + 0.15}]
    osc::pcont $x_input $pc_high y
    if {$kind eq "parallel"} {
        set jog_low  [expr {$n_pull_top + 0.07}]
        set jog_high [expr {$jog_low + 0.13}]
        osc::gate $g_right $gate_low $jog_high
        osc::poly [lindex $g_right 0] $jog_low [expr {$x_foot2 + 0.15}] $jog_high
        osc::pcont $x_foot2 $l1_pc
    } else {
        osc::gate $g_input_a $gate_low [expr {$pc_high + 0.15}]
        osc::poly [expr {$x_input_a - 0.15}] [expr {$pc_high - 0.15}] \
            [lindex $g_input_a 1] [expr {$pc_high + 0.15}]
        osc::pcont $x_input_a $pc_high y
    }

    # supplies
    foreach x [list $x_source $x_out0] {
        osc::paint metal1 [expr {$x - 0.08}] 0.0 [expr {$x + 0.08}] [lindex $nc 1]
    }
    foreach x [list $x_edge $x_out0 $x_out2] {
        osc::paint metal1 [expr {$x - 0.08}] [lindex $pc_top 0] [expr {$x + 0.08}] 3.56
    }

    # dynamic node: PMOS drain down to the output gate track, NMOS drain up
    set node_low [expr {[lindex $nc 0] - 0.05}]
    set node_top [expr {[lindex $pc_top 1] + 0.05}]
    set t3_low   [expr {$t3 - 0.08}]
    if {$kind eq "parallel"} {
        osc::paint metal1 [expr {$x_node - 0.08}] $node_low [expr {$x_node + 0.08}] $node_top
    } else {
        osc::paint metal1 [expr {$x_node - 0.08}] $t3_low [expr {$x_node + 0.08}] $node_top
        osc::paint metal1 [expr {$x_dp - 0.08}] $node_low [expr {$x_dp + 0.08}] [expr {$t3 + 0.08}]
    }
    osc::wire metal1 $x_node $t3 $x_out0 $t3

    # output and keeper gate
    osc::paint metal1 [expr {$x_out1 - 0.08}] $node_low [expr {$x_out1 + 0.08}] $node_top
    osc::paint metal1 {*}$bar_out

    # FOOT contacts onto the Metal2 run along the NMOS band
    osc::via1 $x_foot $via_foot
    if {$kind eq "parallel"} {
        osc::via1 $x_foot2 $via_foot
        set foot_right $x_foot2
    } else {
        set foot_right $x_foot
    }
    osc::paint metal2 [lindex $strap 0] [expr {$via_foot - 0.10}] \
        [expr {$foot_right + 0.10}] [expr {$via_foot + 0.10}]

    # pads over the left columns: input below, CLK above
    osc::paint metal1 {*}$pad_input
    osc::paint metal1 {*}$pad_clock
    osc::via1 $x_clock $via_clock
    osc::paint metal1 {*}[expr {$kind eq "parallel" ? $pad_b_n : $pad_a}]
}

# ----------------------------------------------------------------------------
# Both halves
# ----------------------------------------------------------------------------

osc::set_half bottom
draw_half parallel

osc::set_half top
draw_half series

# FOOT along the left edge and CLK beside it, both across the VDD rail
set top $osc::cell_height
osc::paint_global metal2 [lindex $strap 0] [expr {$via_foot - 0.10}] \
    [lindex $strap 1] [expr {$top - $via_foot + 0.10}]
osc::rail_strap $x_clock $via_clock

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

osc::set_half top
osc::pin A     1 input  signal {*}$pad_a
osc::pin B     3 input  signal {*}$pad_input
osc::pin Y_N   7 output signal {*}$bar_out

osc::set_half bottom
osc::pin A_N   2 input  signal {*}$pad_input
osc::pin B_N   4 input  signal {*}$pad_b_n
osc::pin CLK   5 input  signal {*}$pad_clock
osc::pin Y     6 output signal {*}$bar_out

osc::supply_pins 8 9

osc::finish $cell $build DoubleSite
