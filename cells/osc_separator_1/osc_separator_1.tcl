# ============================================================================
# osc_separator_1.tcl    layout of the dual-rail separator
# ============================================================================
#
# Run by magic -dnull -noconsole with the kit's magicrc and the project root
# in env(OSC_ROOT), output folder in env(OSC_BUILD).
#
# The bottom half holds the devices of rail A (output X), the top half those
# of rail A_N (output X_N). Each half is one gate column on P across a PMOS
# and an NMOS:
#
#   PMOS  A   |P| X
#   NMOS  VSS |P| X
#
# The pins are bars that run left from their columns: X on L1, the input
# between T2 and T3, and P on T4 in the bottom half. In each half a poly spine
# above the PMOS joins the gate column, and a poly crossing of the VDD rail
# joins the two spines, so the P contact of the bottom half feeds both gates.

set root  $env(OSC_ROOT)
set build $env(OSC_BUILD)
source [file join $root tech template.tcl]

set cell  osc_separator_1
set width 3.36

# ----------------------------------------------------------------------------
# Columns (x, um)
# ----------------------------------------------------------------------------

set x_in   2.19
set x_out  2.76
set x_p    1.10
set gate   {2.41 2.54}
set left   0.50

# ----------------------------------------------------------------------------
# Heights (half-local y, um)
# ----------------------------------------------------------------------------

set n_bottom   0.48
set n_top      1.44
set p_pad_bot  2.77
set p_neck_bot 2.92
set p_top      3.07
set endcap     0.18
set spine      {3.43 3.56}

# bar centres: X on L1, the input between T3 and T4, P on T4
set y_out 1.435
set y_in  2.04
set y_p   2.505
set bar   0.21

set nc {0.55 1.10}
set pc {2.84 3.00}

# P crossing of the VDD rail
set p_crossing       1.20
set p_crossing_width 0.30

osc::begin $cell $width
osc::frame

# ----------------------------------------------------------------------------
# One half of the cell
# ----------------------------------------------------------------------------

proc draw_half {with_p} {
    foreach name {x_in x_out x_p gate left n_bottom n_top p_pad_bot
                  p_neck_bot p_top endcap spine y_out y_in y_p bar nc pc} {
        upvar #0 $name $name
    }
    set half_bar [expr {$bar / 2.0}]

    # NMOS, 0.96 wide
    osc::diff n [expr {$x_in - 0.15}] $n_bottom [expr {$x_out + 0.15}] $n_top
    osc::dcont n $x_in  {*}$nc
    osc::dcont n $x_out {*}$nc

    # PMOS, 0.15 wide at the gate, widened to 0.30 under each contact
    osc::diff p [expr {$x_in - 0.15}]  $p_neck_bot [expr {$x_out + 0.15}] $p_top
    osc::diff p [expr {$x_in - 0.15}]  $p_pad_bot  [expr {$x_in + 0.15}]  $p_top
    osc::diff p [expr {$x_out - 0.15}] $p_pad_bot  [expr {$x_out + 0.15}] $p_top
    osc::dcont p $x_in  {*}$pc
    osc::dcont p $x_out {*}$pc

    # gate column and spine
    osc::gate $gate [expr {$n_bottom - $endcap}] [lindex $spine 1]
    osc::poly [expr {$x_p - 0.065}] [lindex $spine 0] [lindex $gate 1] [lindex $spine 1]

    # NMOS source to the rail
    osc::paint metal1 [expr {$x_in - 0.08}] 0.0 [expr {$x_in + 0.08}] [lindex $nc 1]

    # output column and bar
    osc::wire metal1 $x_out [lindex $nc 0] $x_out [lindex $pc 1]
    osc::paint metal1 $left [expr {$y_out - $half_bar}] [expr {$x_out + 0.08}] [expr {$y_out + $half_bar}]

    # input column and bar
    osc::wire metal1 $x_in $y_in $x_in [lindex $pc 1]
    osc::paint metal1 $left [expr {$y_in - $half_bar}] [expr {$x_in + 0.08}] [expr {$y_in + $half_bar}]

    # P contact under the P bar
    if {$with_p} {
        osc::poly [expr {$x_p - 0.065}] $y_p [expr {$x_p + 0.065}] [lindex $spine 1]
        osc::pcont $x_p $y_p
        osc::paint metal1 $left [expr {$y_p - $half_bar}] [expr {$x_in - 0.08 - 0.18}] \
            [expr {$y_p + $half_bar}]
    }
}

# ----------------------------------------------------------------------------
# Both halves and the P crossing
# ----------------------------------------------------------------------------

osc::set_half bottom
draw_half 1
osc::set_half top
draw_half 0

osc::rail_crossing $p_crossing $p_crossing_width [lindex $spine 0]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set half_bar [expr {$bar / 2.0}]

osc::set_half bottom
osc::pin A   1 input  signal $left [expr {$y_in - $half_bar}]  [expr {$x_in + 0.08}]  [expr {$y_in + $half_bar}]
osc::pin P   3 input  signal $left [expr {$y_p - $half_bar}]   [expr {$x_in - 0.26}]  [expr {$y_p + $half_bar}]
osc::pin X   4 output signal $left [expr {$y_out - $half_bar}] [expr {$x_out + 0.08}] [expr {$y_out + $half_bar}]

osc::set_half top
osc::pin A_N 2 input  signal $left [expr {$y_in - $half_bar}]  [expr {$x_in + 0.08}]  [expr {$y_in + $half_bar}]
osc::pin X_N 5 output signal $left [expr {$y_out - $half_bar}] [expr {$x_out + 0.08}] [expr {$y_out + $half_bar}]

osc::supply_pins 6 7

osc::finish $cell $build DoubleSite
