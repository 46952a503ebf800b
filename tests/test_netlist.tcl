# ============================================================================
# test_netlist.tcl    failure cases of tech/netlist.tcl
# ============================================================================

package require Tcl 8.6

set root    [file normalize [file join [file dirname [info script]] ..]]
set cell    osc_footless_nand2_1
set scratch [file join $root build test netlist]
set tclsh   [info nameofexecutable]
set failures 0
set passes   0
source [file join $root tests harness.tcl]

# ----------------------------------------------------------------------------
# Procedures
# ----------------------------------------------------------------------------

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A fresh copy of the script, the rc file and the cell, so that a case can
# break its inputs without touching the project.
proc fresh_tree {name} {
    global root cell scratch
    set tree [file join $scratch $name]
    file delete -force $tree
    file mkdir [file join $tree tech] [file join $tree cells $cell] [file join $tree bin]
    file copy [file join $root tech netlist.tcl] [file join $root tech xschemrc] \
        [file join $tree tech]
    foreach extension {sch sym} {
        file copy [file join $root cells $cell $cell.$extension] [file join $tree cells $cell]
    }
    return $tree
}

# Stand-in for xschem that runs the shell body given.
proc fake_xschem {tree body} {
    set path [file join $tree bin xschem]
    write_file $path "#!/bin/sh\nwhile \[ \$# -gt 0 \]; do case \"\$1\" in -o) dir=\$2; shift;; -N) name=\$2; shift;; esac; shift; done\n$body\n"
    file attributes $path -permissions 0755
    return [file join $tree bin]
}

# Run the script of tree with arguments and environment changes; compare the
# exit status with the expected one.
proc check {name tree arguments expected {environment {}}} {
    global tclsh failures passes
    lassign [run_command [list $tclsh [file join $tree tech netlist.tcl] {*}$arguments] \
        $environment] status output

    set first [lindex [split $output \n] 0]
    if {($expected == 0) == ($status == 0)} {
        incr passes
        puts [format "PASS  %-28s %s" $name $first]
    } else {
        puts [format "FAIL  %-28s exit %s, expected %s: %s" $name $status $expected $first]
        incr failures
    }
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

set output_name out

# nominal run
set tree [fresh_tree nominal]
check nominal $tree [list $cell [file join $tree $output_name]] 0
set netlist [file join $tree $output_name $cell.spice]
if {![file isfile $netlist] || [llength [regexp -all -inline -line {^X\S+ } [read_file $netlist]]] != 22} {
    puts "FAIL  nominal netlist does not hold 22 devices"
    incr failures
}

# arguments and tools
set tree [fresh_tree usage]
check no_arguments       $tree {} 1
check cell_with_path     $tree [list ../$cell [file join $tree $output_name]] 1
check xschem_missing     $tree [list $cell [file join $tree $output_name]] 1 \
    [list PATH [file join $tree bin]]
check pdk_root_unset     $tree [list $cell [file join $tree $output_name]] 1 \
    [list PDK_ROOT -unset]
check pdk_root_no_folder $tree [list $cell [file join $tree $output_name]] 1 \
    [list PDK_ROOT [file join $tree nokit]]

# missing inputs
set tree [fresh_tree schematic_missing]
check schematic_missing  $tree [list nokit_cell [file join $tree $output_name]] 1
set tree [fresh_tree symbol_missing]
file delete [file join $tree cells $cell $cell.sym]
check symbol_missing     $tree [list $cell [file join $tree $output_name]] 1

# garbled inputs
set tree [fresh_tree schematic_garbled]
write_file [file join $tree cells $cell $cell.sch] "this is not a schematic\n{{ N 1 2\n"
check schematic_garbled  $tree [list $cell [file join $tree $output_name]] 1

set tree [fresh_tree schematic_empty]
write_file [file join $tree cells $cell $cell.sch] ""
check schematic_empty    $tree [list $cell [file join $tree $output_name]] 1

set tree [fresh_tree device_symbol_missing]
set path [file join $tree cells $cell $cell.sch]
write_file $path [string map {sg13_lv_nmos.sym nokit_nmos.sym} [read_file $path]]
check device_symbol_missing $tree [list $cell [file join $tree $output_name]] 1

set tree [fresh_tree symbol_garbled]
write_file [file join $tree cells $cell $cell.sym] "v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n"
check symbol_garbled     $tree [list $cell [file join $tree $output_name]] 1

# one port short of the symbol
set tree [fresh_tree port_missing]
set path [file join $tree cells $cell $cell.sch]
set text {}
foreach line [split [read_file $path] \n] {
    if {![regexp {devices/ipin\.sym.* lab=P\}} $line]} {
        lappend text $line
    }
}
write_file $path [join $text \n]
check port_missing       $tree [list $cell [file join $tree $output_name]] 1

# results of a stand-in xschem
set tree [fresh_tree no_netlist]
set bin [fake_xschem $tree {exit 0}]
check no_netlist         $tree [list $cell [file join $tree $output_name]] 1 \
    [list PATH $bin:$env(PATH)]

set tree [fresh_tree no_subckt]
set bin [fake_xschem $tree {printf '* flat\nXM1 a b c d sg13_lv_nmos\n.end\n' > "$dir/$name"}]
check no_subckt          $tree [list $cell [file join $tree $output_name]] 1 \
    [list PATH $bin:$env(PATH)]

set tree [fresh_tree no_ends]
set bin [fake_xschem $tree {printf '.subckt osc_footless_nand2_1 A A_N B B_N P Y Y_N VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos\n' > "$dir/$name"}]
check no_ends            $tree [list $cell [file join $tree $output_name]] 1 \
    [list PATH $bin:$env(PATH)]

set tree [fresh_tree no_devices]
set bin [fake_xschem $tree {printf '.subckt osc_footless_nand2_1 A A_N B B_N P Y Y_N VDD VSS\n.ends\n' > "$dir/$name"}]
check no_devices         $tree [list $cell [file join $tree $output_name]] 1 \
    [list PATH $bin:$env(PATH)]

set tree [fresh_tree xschem_error]
set bin [fake_xschem $tree {exit 3}]
check xschem_error       $tree [list $cell [file join $tree $output_name]] 1 \
    [list PATH $bin:$env(PATH)]

# ----------------------------------------------------------------------------
# LVS netlist cases
# ----------------------------------------------------------------------------

set subckt_line ".subckt osc_footless_nand2_1 A A_N B B_N P Y Y_N VDD VSS"

# Stand-in xschem writing the subcircuit with the device lines given.
proc fake_lvs_xschem {tree lines} {
    global subckt_line
    set body [join [list $subckt_line {*}$lines .ends] {\n}]
    return [fake_xschem $tree "printf '$body\\n' > \"\$dir/\$name\""]
}

# nominal run
set tree [fresh_tree lvs_nominal]
check lvs_nominal $tree [list --lvs $cell [file join $tree $output_name]] 0
set netlist [file join $tree $output_name $cell.cdl]
if {![file isfile $netlist]} {
    puts "FAIL  lvs_nominal wrote no $cell.cdl"
    incr failures
} else {
    set text [read_file $netlist]
    if {[llength [regexp -all -inline -line {^M\S+ } $text]] != 22
        || [regexp -line -nocase {^x} $text]} {
        puts "FAIL  lvs_nominal netlist does not hold 22 M lines and no X line"
        incr failures
    }
}

# arguments and tools
set tree [fresh_tree lvs_usage]
check lvs_no_cell        $tree [list --lvs] 1
check lvs_option_last    $tree [list $cell [file join $tree $output_name] --lvs] 1
check lvs_option_unknown $tree [list --cdl $cell [file join $tree $output_name]] 1
check lvs_xschem_missing $tree [list --lvs $cell [file join $tree $output_name]] 1 \
    [list PATH [file join $tree bin]]

# missing and garbled inputs
set tree [fresh_tree lvs_schematic_missing]
check lvs_schematic_missing $tree [list --lvs nokit_cell [file join $tree $output_name]] 1

set tree [fresh_tree lvs_device_symbol_missing]
set path [file join $tree cells $cell $cell.sch]
write_file $path [string map {sg13_lv_pmos.sym nokit_pmos.sym} [read_file $path]]
check lvs_device_symbol_missing $tree [list --lvs $cell [file join $tree $output_name]] 1

# device lines of a stand-in xschem, the first one just inside the form
set device_cases {
    lvs_form_minimal   0 {{MM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u}}
    lvs_subckt_call    1 {{XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1}}
    lvs_one_x_line     1 {{MM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u} {XM2 Y B VSS VSS sg13_lv_nmos w=1u l=0.13u}}
    lvs_three_nets     1 {{MM1 Y A VSS sg13_lv_nmos w=1u l=0.13u}}
    lvs_model_unknown  1 {{MM1 Y A VSS VSS nokit_nmos w=1u l=0.13u}}
    lvs_no_width       1 {{MM1 Y A VSS VSS sg13_lv_nmos l=0.13u}}
    lvs_no_length      1 {{MM1 Y A VSS VSS sg13_lv_nmos w=1u}}
    lvs_stray_field    1 {{MM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u VDD}}
    lvs_unparsed_line  1 {{MM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u} {R1 Y VSS 1k}}
    lvs_no_devices     1 {}
}
foreach {name expected lines} $device_cases {
    set tree [fresh_tree $name]
    set bin [fake_lvs_xschem $tree $lines]
    check $name $tree [list --lvs $cell [file join $tree $output_name]] $expected \
        [list PATH $bin:$env(PATH)]
}

set tree [fresh_tree lvs_no_netlist]
set bin [fake_xschem $tree {exit 0}]
check lvs_no_netlist     $tree [list --lvs $cell [file join $tree $output_name]] 1 \
    [list PATH $bin:$env(PATH)]

set tree [fresh_tree lvs_spice_only]
set bin [fake_xschem $tree {printf '.subckt osc_footless_nand2_1 A A_N B B_N P Y Y_N VDD VSS\nMM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n' > "$dir/osc_footless_nand2_1.spice"}]
check lvs_spice_only     $tree [list --lvs $cell [file join $tree $output_name]] 1 \
    [list PATH $bin:$env(PATH)]

puts "$passes passed, $failures failed"
if {$failures > 0} {
    exit 1
}
