# ============================================================================
# harness.tcl    case counters, command runs and closing line
# ============================================================================

set passed 0
set failed 0

proc record {name ok {detail ""}} {
    if {$ok} {
        puts "PASS $name"
        incr ::passed
    } else {
        puts "FAIL $name: $detail"
        incr ::failed
    }
}

proc finish {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0 ? 1 : 0}]
}

# Run a command with stdin closed and environment changes (a value of -unset
# removes the variable); returns the exit status, -1 when the command could
# not run, and the merged output.
proc run_command {command {environment {}}} {
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq "-unset"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status 0
    if {[catch {exec {*}$command < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return [list $status $output]
}
