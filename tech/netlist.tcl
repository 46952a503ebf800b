# ============================================================================
# netlist.tcl    xschem SPICE or CDL netlist of one cell
# ============================================================================

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

# arguments
set lvs 0
if {[lindex $argv 0] eq "--lvs"} {
    set lvs  1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    fail "usage: tclsh tech/netlist.tcl ?--lvs? CELL OUTDIR"
}
lassign $argv cell output_dir
if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
    fail "cell name is not a plain identifier: $cell"
}

set root       [file normalize [file join [file dirname [info script]] ..]]
set rcfile     [file join $root tech xschemrc]
set schematic  [file join $root cells $cell $cell.sch]
set symbol     [file join $root cells $cell $cell.sym]
set output_dir [file normalize $output_dir]
set extension  [expr {$lvs ? "cdl" : "spice"}]
set netlist    [file join $output_dir $cell.$extension]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

if {[auto_execok xschem] eq ""} {
    fail "xschem not found on PATH"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
if {![file isdirectory $env(PDK_ROOT)]} {
    fail "PDK_ROOT is not a folder: $env(PDK_ROOT)"
}
if {![file isfile $schematic]} {
    fail "schematic not found: $schematic"
}
if {![file isfile $symbol]} {
    fail "symbol not found: $symbol"
}
if {![file isfile $rcfile]} {
    fail "rc file not found: $rcfile"
}

# symbol pins in order
set handle [open $symbol r]
set symbol_pins {}
foreach line [split [read $handle] \n] {
    if {[regexp {^B 5 .*\{name=([^ \}]+)} $line -> pin]} {
        lappend symbol_pins $pin
    }
}
close $handle
if {[llength $symbol_pins] == 0} {
    fail "no pins in symbol $symbol"
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

file mkdir [file join $env(HOME) .xschem] $output_dir
file delete -force $netlist

# The cell's own symbol beside the schematic sets the port order of the
# .subckt line, so the symbol must stay in the cell folder.
# The kit's KLayout deck reads MOS devices only from M lines, so the LVS
# netlist takes each device symbol's lvs_format instead of its X call.
set command [list xschem -n -s -q -x --rcfile $rcfile \
                 --tcl "set undo_type memory; set top_is_subckt 1; set lvs_netlist $lvs" \
                 -o $output_dir -N $cell.$extension $schematic]
if {[catch {exec {*}$command 2>@1} output]} {
    fail "xschem failed on $schematic\n$output"
}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

if {![file isfile $netlist]} {
    fail "xschem wrote no netlist $netlist\n$output"
}
set handle [open $netlist r]
set text [string map {"\n+" " "} [read $handle]]
close $handle

if {![regexp -line -nocase "^\\.subckt\\s+${cell}(\\s.*)?$" $text -> ports]} {
    fail "no .subckt $cell in $netlist"
}
if {[string trim $ports] ne [join $symbol_pins " "]} {
    fail "ports of .subckt $cell ([string trim $ports]) differ from its symbol ($symbol_pins)"
}
if {![regexp -line -nocase {^[xm]\S+\s} $text]} {
    fail "no devices in .subckt $cell"
}
if {![regexp -line -nocase {^\.ends\s*$} $text]} {
    fail "no .ends in $netlist"
}

# M device lines of the LVS netlist
if {$lvs} {
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.(subckt|ends)$} [lindex $fields 0]]} {
            continue
        }
        if {[regexp -nocase {^x} [lindex $fields 0]]} {
            fail "subcircuit call in $netlist, the LVS netlist needs M lines: $line"
        }
        set parameters [lrange $fields 6 end]
        if {![regexp -nocase {^m\S+$} [lindex $fields 0]]
            || [llength $fields] < 6
            || ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $fields 5]]
            || [lsearch -not -regexp $parameters {^[A-Za-z_]+=\S+$}] >= 0
            || [lsearch -regexp $parameters {^w=}] < 0
            || [lsearch -regexp $parameters {^l=}] < 0} {
            fail "line is not an M device line in $netlist: $line"
        }
    }
}
puts "netlist: $netlist"
