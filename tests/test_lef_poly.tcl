#!/usr/bin/env tclsh
# ============================================================================
# test_lef_poly.tcl    cases of the GatPoly filter for LEF views
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root tech lef_poly.tcl]
set cases   [file join $root tests cases]
set scratch [file join $root build test lef_poly]
set cell    osc_footless_nand2_1

source [file join $root tests harness.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc write_bytes {path text} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

proc run_script {arguments} {
    return [run_command [list [info nameofexecutable] $::script {*}$arguments]]
}

# The ruled banner of a case file is its first three lines and the blank line
# after them; an expected file carries its own banner in place of the input's.
proc banner {text} {
    return [join [lrange [split $text \n] 0 3] \n]
}

proc body {text} {
    return [join [lrange [split $text \n] 4 end] \n]
}

# The filtered input must equal the expected file byte for byte below the
# banner and keep the input's banner unchanged.
proc run_copy {name input expected} {
    set output [file join $::scratch $name.lef]
    lassign [run_script [list $input $output]] status message
    if {$status != 0} {
        record $name 0 "status $status: $message"
        return
    }
    set produced [read_bytes $output]
    set source   [read_bytes $input]
    set wanted   [read_bytes $expected]
    if {[banner $produced] ne [banner $source]} {
        record $name 0 "banner of the input not kept"
    } elseif {[body $produced] ne [body $wanted]} {
        record $name 0 "output differs from [file tail $expected]"
    } else {
        record $name 1
    }
}

# A refused input exits 1 with a message that matches pattern and leaves no
# output file behind; the word OUTPUT in arguments stands for the output path.
proc run_refusal {name pattern arguments} {
    set output    [file join $::scratch $name.lef]
    set arguments [lmap argument $arguments {
        expr {$argument eq "OUTPUT" ? $output : $argument}
    }]
    lassign [run_script $arguments] status message
    set message [string trimright $message \n]
    if {$status != 1} {
        record $name 0 "status $status, expected 1: $message"
    } elseif {![regexp -- $pattern $message]} {
        record $name 0 "message '$message' does not match '$pattern'"
    } elseif {[file exists $output] || [file exists $output.part]} {
        record $name 0 "output file written"
    } else {
        record $name 1
    }
}

# ----------------------------------------------------------------------------
# Filtered copies
# ----------------------------------------------------------------------------

run_copy nominal \
    [file join $cases lef_poly_nominal.lef] \
    [file join $cases lef_poly_nominal_expected.lef]

run_copy obs_only_poly_removed \
    [file join $cases lef_poly_obs_only_poly.lef] \
    [file join $cases lef_poly_obs_only_poly_expected.lef]

# CRLF line ends must pass through unchanged
foreach variant {nominal nominal_expected} {
    set text [read_bytes [file join $cases lef_poly_$variant.lef]]
    write_bytes [file join $scratch crlf_$variant.lef] [string map [list \n \r\n] $text]
}
run_copy nominal_crlf \
    [file join $scratch crlf_nominal.lef] \
    [file join $scratch crlf_nominal_expected.lef]

# ----------------------------------------------------------------------------
# Refused LEF
# ----------------------------------------------------------------------------

run_refusal pin_only_poly \
    {^lef_poly: PORT of pin A in MACRO pin_only_poly \(line 13\) holds no geometry besides GatPoly$} \
    [list [file join $cases lef_poly_pin_only_poly.lef] OUTPUT]

run_refusal unclosed_port \
    {^lef_poly: line 17: PORT of pin A in MACRO unclosed_port \(line 12\) not closed by END$} \
    [list [file join $cases lef_poly_unclosed_port.lef] OUTPUT]

run_refusal unclosed_obs \
    {^lef_poly: line 22: OBS of MACRO unclosed_obs \(line 17\) not closed by END$} \
    [list [file join $cases lef_poly_unclosed_obs.lef] OUTPUT]

run_refusal truncated \
    {^lef_poly: end of file inside MACRO truncated$} \
    [list [file join $cases lef_poly_truncated.lef] OUTPUT]

run_refusal no_macro \
    {^lef_poly: no MACRO in } \
    [list [file join $cases lef_poly_no_macro.lef] OUTPUT]

run_refusal via_after_poly \
    {^lef_poly: line 15: unexpected VIA after LAYER GatPoly in PORT of pin A } \
    [list [file join $cases lef_poly_via_after_poly.lef] OUTPUT]

run_refusal two_statements \
    {^lef_poly: line 18: more than one statement on a line in OBS of MACRO two_statements } \
    [list [file join $cases lef_poly_two_statements.lef] OUTPUT]

# ----------------------------------------------------------------------------
# Bad arguments
# ----------------------------------------------------------------------------

run_refusal missing_input \
    {^lef_poly: input not found: .*lef_poly_absent\.lef$} \
    [list [file join $cases lef_poly_absent.lef] OUTPUT]

run_refusal empty_input \
    {^lef_poly: input is empty: .*lef_poly_empty\.lef$} \
    [list [file join $cases lef_poly_empty.lef] OUTPUT]

run_refusal no_arguments {^lef_poly: usage: } {}

run_refusal empty_output_argument {^lef_poly: usage: } \
    [list [file join $cases lef_poly_nominal.lef] ""]

run_refusal one_argument {^lef_poly: usage: } \
    [list [file join $cases lef_poly_nominal.lef]]

run_refusal three_arguments {^lef_poly: usage: } \
    [list [file join $cases lef_poly_nominal.lef] OUTPUT extra]

run_refusal missing_output_folder {^lef_poly: cannot write } \
    [list [file join $cases lef_poly_nominal.lef] [file join $scratch absent missing_output_folder.lef]]

# ----------------------------------------------------------------------------
# Real views
# ----------------------------------------------------------------------------

# Every PIN of the project cell must keep Metal1 in its ports once the poly
# is gone.
set output [file join $scratch $cell.lef]
lassign [run_script [list [file join $root views lef $cell.lef] $output]] status message
if {$status != 0} {
    record project_cell_filtered 0 "status $status: $message"
} else {
    set text [read_bytes $output]
    set pins {}
    set bare {}
    set pin  ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> name]} {
            set pin   $name
            set metal 0
            lappend pins $pin
        } elseif {$pin ne "" && [regexp {^\s*LAYER\s+Metal1\s*;} $line]} {
            set metal 1
        } elseif {$pin ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $pin} {
            if {!$metal} {
                lappend bare $pin
            }
            set pin ""
        }
    }
    if {[string first GatPoly $text] >= 0} {
        record project_cell_filtered 0 "GatPoly left in the output"
    } elseif {[llength $pins] == 0} {
        record project_cell_filtered 0 "no PIN in the output"
    } elseif {[llength $bare] > 0} {
        record project_cell_filtered 0 "pins without Metal1: $bare"
    } else {
        record project_cell_filtered 1
    }
}

# The kit library holds no GatPoly, so its copy must be identical.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    record kit_library_unchanged 0 "PDK_ROOT is not set"
} else {
    set kit    [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set output [file join $scratch sg13g2_stdcell.lef]
    lassign [run_script [list $kit $output]] status message
    if {$status != 0} {
        record kit_library_unchanged 0 "status $status: $message"
    } elseif {[read_bytes $output] ne [read_bytes $kit]} {
        record kit_library_unchanged 0 "copy differs from the kit LEF"
    } else {
        record kit_library_unchanged 1
    }
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

finish
