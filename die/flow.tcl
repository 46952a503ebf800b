# ============================================================================
# flow.tcl    run ORFS on the die core in one run folder
# ============================================================================
#
# tclsh die/flow.tcl CONFIG WORK CORES

package require Tcl 8.6

proc fail {message} {
    puts stderr "flow: error: $message"
    exit 1
}

proc tail_of {path lines} {
    if {![file isfile $path]} {
        return ""
    }
    set handle [open $path r]
    set text [split [string trimright [read $handle] \n] \n]
    close $handle
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

if {[llength $argv] != 3} {
    fail "usage: tclsh die/flow.tcl CONFIG WORK CORES"
}
lassign $argv config work cores
set config [file normalize $config]
set work   [file normalize $work]

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"
}
set orfs [file join $env(FLOW_HOME) Makefile]
if {![file isfile $orfs]} {
    fail "ORFS not found: $orfs does not exist"
}
if {![file isdirectory [file join $env(FLOW_HOME) platforms ihp-sg13g2]]} {
    fail "ORFS has no ihp-sg13g2 platform under $env(FLOW_HOME)/platforms"
}
foreach tool {openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found on PATH; the flow needs it"
    }
}
if {![file isfile $config]} {
    fail "no configuration $config"
}
if {![string is integer -strict $cores] || $cores < 1} {
    fail "core count must be a positive integer, not '$cores'"
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set start [clock milliseconds]
set status [catch {
    exec make -f $orfs DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores \
        < /dev/null > $log 2>@1
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# The step that failed is the last log ORFS wrote; make names it too.
if {$status} {
    set step unknown
    if {![file isfile $log] || [file size $log] == 0} {
        fail "ORFS could not start: $message"
    }
    set handle [open $log r]
    foreach line [split [read $handle] \n] {
        if {[regexp {\*\*\* \[[^\]]*:\s*(\S+)\] Error} $line -> target]} {
            set step $target
            break
        }
    }
    close $handle
    set logs [glob -nocomplain -directory [file join $work logs] -- */*/*/*.log]
    set newest ""
    foreach path $logs {
        if {$newest eq "" || [file mtime $path] >= [file mtime $newest]} {
            set newest $path
        }
    }
    puts stderr [tail_of $log 15]
    if {$newest ne ""} {
        puts stderr "--- [file tail $newest]"
        puts stderr [tail_of $newest 15]
    }
    fail "ORFS step $step failed after $seconds s; see $log"
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

set results [glob -nocomplain -type d -directory [file join $work results] -- */*/*]
if {[llength $results] != 1} {
    fail "expected one results folder under $work/results, found [llength $results]"
}
foreach name {6_final.odb 6_final.gds 6_final.spef 1_2_yosys.v} {
    set path [file join [lindex $results 0] $name]
    if {![file isfile $path] || [file size $path] == 0} {
        fail "ORFS ended without $name"
    }
}
set handle [open [file join $work flow_time.txt] w]
puts $handle "orfs_seconds $seconds"
puts $handle "cores $cores"
close $handle
puts "flow: ORFS finished in $seconds s on $cores cores"
