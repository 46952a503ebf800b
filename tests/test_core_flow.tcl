#!/usr/bin/env tclsh
# ============================================================================
# test_core_flow.tcl    cases of the ORFS run of the die core
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root die flow.tcl]
set cases   [file join $root tests cases]
set scratch [file join $root build test core_flow]
set config  [file join $root die config.mk]

source [file join $root tests harness.tcl]

file delete -force $scratch
file mkdir $scratch

proc run_flow {arguments {environment {}}} {
    return [run_command [list [info nameofexecutable] $::script {*}$arguments] $environment]
}

proc expect_error {name arguments environment pattern} {
    lassign [run_flow $arguments $environment] status output
    record $name [expr {$status != 0 && [regexp -- $pattern $output]}] \
        "status $status, output: $output"
}

# ----------------------------------------------------------------------------
# Missing tools
# ----------------------------------------------------------------------------

set work [file join $scratch work]

expect_error flow_home_unset [list $config $work 1] {FLOW_HOME -unset} \
    {FLOW_HOME is not set}

expect_error flow_home_without_orfs [list $config $work 1] [list FLOW_HOME $scratch] \
    {ORFS not found}

# a PATH with tclsh and make but no openroad
set bin [file join $scratch bin]
file mkdir $bin
foreach tool {tclsh make} {
    file link -symbolic [file join $bin $tool] [auto_execok $tool]
}
expect_error openroad_missing [list $config $work 1] [list PATH $bin] \
    {openroad not found on PATH}

# ----------------------------------------------------------------------------
# Bad arguments
# ----------------------------------------------------------------------------

expect_error config_missing [list [file join $scratch none.mk] $work 1] {} {no configuration}
expect_error cores_zero [list $config $work 0] {} {positive integer}
expect_error cores_garbled [list $config $work two] {} {positive integer}
expect_error usage [list $config $work] {} {usage}

# ----------------------------------------------------------------------------
# A step that fails
# ----------------------------------------------------------------------------

# Synthesis stops at the netlist's first line, within seconds.
expect_error failing_step [list [file join $cases core_flow_broken.mk] $work 1] {} \
    {ORFS step do-yosys-canonicalize failed}
record failing_step_keeps_log [file isfile [file join $work flow.log]]

finish
