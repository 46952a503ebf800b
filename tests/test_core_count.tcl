#!/usr/bin/env tclsh
# ============================================================================
# test_core_count.tcl    cases of the core count and row check
# ============================================================================

package require Tcl 8.6

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set root      [file dirname [file dirname [file normalize [info script]]]]
set script    [file join $root die count.tcl]
set inventory [file join $root die inventory.tcl]
set generator [file join $root die core.tcl]
set cases     [file join $root tests cases]
set fault     [file join $root tests faults core_drop_load.patch]
set scratch   [file join $root build test core_count]
set views     [lsort [glob -nocomplain -directory [file join $root views lef] osc_*.lef]]

set stand_in  [file join $cases core_count_generator.tcl]
set netlist   [file join $cases core_count_netlist.v]
set routed    [file join $cases core_count_routed.txt]
set lefs      [list [file join $cases core_count_library.lef]]

source [file join $root tests harness.tcl]

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case_path {name} {
    return [file join $::cases $name]
}

# A netlist case made from the nominal one by one change, which must match
# exactly once, so that every variant differs from it by that change alone.
proc netlist_variant {name from to} {
    set text [read_file $::netlist]
    set first [string first $from $text]
    if {$first < 0 || [string first $from $text [expr {$first + 1}]] >= 0} {
        record variant_$name 0 "the change of $name does not match the nominal netlist once"
        return [file join $::scratch nokit_no_variant.v]
    }
    set path [file join $::scratch core_count_netlist_$name.v]
    write_file $path [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
    return $path
}

# Same columns as the count's table of instances per cell
proc table_row {cell expected synthesis routed} {
    return [format "  %-24s %9d %10d %8d" $cell $expected $synthesis $routed]
}

proc added_row {cell synthesis routed} {
    return [format "  %-24s %10d %8d" $cell $synthesis $routed]
}

# Run the count with its report in the case's own folder. The case passes on
# the expected exit status when every expected line is present word for word.
proc run_case {name expected_status lines arguments} {
    lassign [run_command [list [info nameofexecutable] $::script {*}$arguments]] status output
    set output_lines [split [string trimright $output \n] \n]
    if {$status != $expected_status} {
        record $name 0 "status $status, expected $expected_status: [lindex $output_lines end]"
        return
    }
    foreach line $lines {
        if {$line ni $output_lines} {
            record $name 0 "no line '$line'"
            return
        }
    }
    record $name 1
}

# A run that cannot be judged: exit 2 and an error line matching pattern
proc run_refusal {name pattern arguments} {
    lassign [run_command [list [info nameofexecutable] $::script {*}$arguments]] status output
    set error_lines [lsearch -all -inline -glob [split $output \n] "error: *"]
    if {$status != 2} {
        record $name 0 "status $status, expected 2: [lindex [split $output \n] end]"
    } elseif {[lsearch -regexp $error_lines $pattern] < 0} {
        record $name 0 "no error line matching '$pattern': $error_lines"
    } else {
        record $name 1
    }
}

# Arguments of a count run: the small world's inputs unless named
proc arguments_for {name {generator ""} {netlist ""} {routed ""} {lefs ""}} {
    if {$generator eq ""} {
        set generator $::stand_in
    }
    if {$netlist eq ""} {
        set netlist $::netlist
    }
    if {$routed eq ""} {
        set routed $::routed
    }
    if {$lefs eq ""} {
        set lefs $::lefs
    }
    return [list -generator $generator -netlist $netlist -inventory $routed \
        -report [file join $::scratch $name] {*}$lefs]
}

# ----------------------------------------------------------------------------
# Rows and orientation
# ----------------------------------------------------------------------------

run_case nominal_even_rows 0 [list \
    [table_row osc_footed_nand2_1   1 1 1] \
    [table_row osc_footless_nand2_1 2 2 2] \
    [table_row osc_separator_1      1 1 1] \
    [table_row sg13g2_nand2_1       1 1 1] \
    [table_row sg13g2_tiehi         1 1 1] \
    [table_row total                6 6 6] \
    "Instances the flow added: none" \
    "Rows: 4 osc_* instances judged on even kit rows (7.560 um) from the core's lower edge" \
    "count: pass"] \
    [arguments_for nominal_even_rows]

set report [file join $scratch nominal_even_rows count.txt]
record nominal_report_written \
    [expr {[file isfile $report] && [lindex [split [string trim [read_file $report]] \n] end] eq "count: pass"}] \
    "no count.txt ending in 'count: pass'"

run_case odd_row_one_up 1 [list \
    "error: routed core: footless_fo4_load01_1 (osc_footless_nand2_1) stands 11.340 um above the core's lower edge, not on an even kit row (7.560 um)" \
    "count: FAIL, 1 error"] \
    [arguments_for odd_row_one_up "" "" [case_path core_count_routed_odd_row.txt]]

run_case one_unit_above_row 1 [list \
    "error: routed core: footless_fo4_load01_1 (osc_footless_nand2_1) stands 7.561 um above the core's lower edge, not on an even kit row (7.560 um)" \
    "count: FAIL, 1 error"] \
    [arguments_for one_unit_above_row "" "" [case_path core_count_routed_one_unit.txt]]

run_case below_core 1 [list \
    "error: routed core: footless_fo4_load01_1 (osc_footless_nand2_1) stands -7.560 um above the core's lower edge, not on an even kit row (7.560 um)" \
    "count: FAIL, 1 error"] \
    [arguments_for below_core "" "" [case_path core_count_routed_below_core.txt]]

run_case above_top_row 1 [list \
    "error: routed core: footed_fo4_stage01 (osc_footed_nand2_1) stands above the core's top kit row" \
    "count: FAIL, 1 error"] \
    [arguments_for above_top_row "" "" [case_path core_count_routed_above_top.txt]]

run_case orientation_my 1 [list \
    "error: routed core: footless_fo4_load01_1 (osc_footless_nand2_1) is in orientation MY, not R0 or MX" \
    "count: FAIL, 1 error"] \
    [arguments_for orientation_my "" "" [case_path core_count_routed_orient.txt]]

run_case unplaced 1 [list \
    "error: routed core: instance footed_fo4_stage01 (osc_footed_nand2_1) is not placed (status UNPLACED)" \
    "count: FAIL, 1 error"] \
    [arguments_for unplaced "" "" [case_path core_count_routed_unplaced.txt]]

# ----------------------------------------------------------------------------
# Lost, re-celled and added instances
# ----------------------------------------------------------------------------

# netlists after synthesis that differ from the nominal one in one place
set lost_netlist [netlist_variant lost {  );
  (* keep = 32'b00000000000000000000000000000001 *)
  osc_footless_nand2_1 footless_fo4_load01_1 (
    .A(footless_fo4_y00),
    .A_N(footless_fo4_y00_n),
    .B(1'b1),
    .B_N(1'b0),
    .P(p_footless),
    .Y(footless_fo4_load01_1_y),
    .Y_N(footless_fo4_load01_1_y_n)
} {}]
set recelled_netlist [netlist_variant recelled \
    "sg13g2_tiehi static_fo4_tiehi01 (\n    .L_HI(static_fo4_tie01_hi)" \
    "sg13g2_tielo static_fo4_tiehi01 (\n    .L_LO(static_fo4_tie01_hi)"]
set added_netlist [netlist_variant added "\nendmodule" {
  wire \flow_net[0] ;
  assign static_fo4_y = \flow_net[0] ;
  (* src = "flow" *)
  sg13g2_buf_1 \flow_buffer[0]  (
    .A(static_fo4_y),
    .X(\flow_net[0] )
  );
  sg13g2_buf_1 #(.UNUSED(1)) flow_buffer_a (.A(d_static)), flow_buffer_b (.A(d_static));
endmodule}]
set garbled_netlist [netlist_variant garbled ".X_N(footless_fo4_y00_n)\n  );" \
    ".X_N(footless_fo4_y00_n)\n  ;"]
set two_modules_netlist [netlist_variant two_modules "\nendmodule" {
endmodule

module oscchain_spare(a, y);
  input a;
  output y;
  sg13g2_buf_1 spare_buffer (.A(a), .X(y));
endmodule}]

run_case netlist_lost 1 [list \
    "error: netlist after synthesis: instance footless_fo4_load01_1 (osc_footless_nand2_1) is lost" \
    [table_row osc_footless_nand2_1 2 1 2] \
    "count: FAIL, 1 error"] \
    [arguments_for netlist_lost "" $lost_netlist]

run_case routed_lost 1 [list \
    "error: routed core: instance footless_fo4_load01_1 (osc_footless_nand2_1) is lost" \
    [table_row osc_footless_nand2_1 2 2 1] \
    "count: FAIL, 1 error"] \
    [arguments_for routed_lost "" "" [case_path core_count_routed_lost.txt]]

run_case netlist_recelled 1 [list \
    "error: netlist after synthesis: instance static_fo4_tiehi01 is sg13g2_tielo, the generator's is sg13g2_tiehi" \
    [table_row sg13g2_tiehi 1 0 1] \
    [table_row sg13g2_tielo 0 1 0] \
    "count: FAIL, 1 error"] \
    [arguments_for netlist_recelled "" $recelled_netlist]

run_case routed_recelled 1 [list \
    "error: routed core: instance static_fo4_tiehi01 is sg13g2_tielo, the generator's is sg13g2_tiehi" \
    [table_row sg13g2_tiehi 1 1 0] \
    [table_row sg13g2_tielo 0 0 1] \
    "count: FAIL, 1 error"] \
    [arguments_for routed_recelled "" "" [case_path core_count_routed_recelled.txt]]

run_case flow_added 0 [list \
    [table_row sg13g2_buf_1   0 3 3] \
    [table_row sg13g2_decap_4 0 0 1] \
    [table_row sg13g2_fill_1  0 0 1] \
    [table_row total          6 9 11] \
    [added_row sg13g2_buf_1   3 3] \
    [added_row sg13g2_decap_4 0 1] \
    [added_row sg13g2_fill_1  0 1] \
    [added_row total          3 5] \
    "count: pass"] \
    [arguments_for flow_added "" $added_netlist \
        [case_path core_count_routed_added.txt]]

set added [file join $scratch flow_added added.txt]
set added_lines [expr {[file isfile $added] ? [split [read_file $added] \n] : {}}]
record flow_added_listed \
    [expr {"synthesis flow_buffer\[0\] sg13g2_buf_1" in $added_lines
        && "routed    FILLER_0_1 sg13g2_decap_4" in $added_lines}] \
    "added.txt does not list flow_buffer\[0\] and FILLER_0_1"

# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

run_case library_cell_absent 1 [list \
    "error: the routed core holds no osc_spare_nand2_1 that the library lists" \
    "count: FAIL, 1 error"] \
    [arguments_for library_cell_absent "" "" "" \
        [concat $lefs [list [case_path core_count_library_spare.lef]]]]

run_refusal library_no_macro {no MACRO} \
    [arguments_for library_no_macro "" "" "" [list [case_path core_count_library_no_macro.lef]]]

# ----------------------------------------------------------------------------
# Generator self-check
# ----------------------------------------------------------------------------

run_case generator_emits_fewer 1 [list \
    "error: generator: the structure sets 2 osc_footless_nand2_1, the netlist it emits holds 1" \
    "count: FAIL, 1 error"] \
    [arguments_for generator_emits_fewer [case_path core_count_generator_fewer.tcl]]

run_case generator_emits_more 1 [list \
    "error: generator: the structure sets 1 osc_footless_nand2_1, the netlist it emits holds 2" \
    "count: FAIL, 1 error"] \
    [arguments_for generator_emits_more [case_path core_count_generator_more.tcl]]

run_refusal generator_crash {generator .* counts failed: generator case raised} \
    [arguments_for generator_crash [case_path core_count_generator_crash.tcl]]

run_refusal generator_garbled {counts: garbled line} \
    [arguments_for generator_garbled [case_path core_count_generator_garbled.tcl]]

# ----------------------------------------------------------------------------
# Garbled and missing inputs
# ----------------------------------------------------------------------------

foreach {name pattern} {
    routed_garbled      {garbled instance line}
    routed_short_field  {garbled instance line}
    routed_no_end       {no end line}
    routed_end_over     {end line counts 7 instances, the inventory lists 6}
    routed_end_under    {end line counts 5 instances, the inventory lists 6}
    routed_no_core      {no core line}
} {
    run_refusal $name $pattern \
        [arguments_for $name "" "" [case_path core_count_$name.txt]]
}

foreach {name pattern} {
    netlist_empty        {no module}
    netlist_no_instances {holds no cell instances}
} {
    run_refusal $name $pattern [arguments_for $name "" [case_path core_count_$name.v]]
}
run_refusal netlist_garbled {unparsed statement} \
    [arguments_for netlist_garbled "" $garbled_netlist]
run_refusal netlist_two_modules {2 modules} \
    [arguments_for netlist_two_modules "" $two_modules_netlist]

set zero_bytes [file join $scratch zero_bytes.v]
write_file $zero_bytes ""
run_refusal netlist_zero_bytes {netlist is empty} [arguments_for netlist_zero_bytes "" $zero_bytes]

set missing [file join $scratch nokit_missing]
run_refusal generator_missing {generator not found}  [arguments_for generator_missing $missing.tcl]
run_refusal netlist_missing   {netlist not found}    [arguments_for netlist_missing "" $missing.v]
run_refusal routed_missing    {inventory not found}  [arguments_for routed_missing "" "" $missing.txt]
run_refusal lef_missing       {LEF not found} \
    [concat [arguments_for lef_missing] [list $missing.lef]]
run_refusal no_arguments      {no -generator} {}
run_refusal no_report         {no -report} [lrange [arguments_for no_report] 0 5]
run_refusal unknown_option    {unknown option -nokit} [concat [arguments_for unknown_option] -nokit x]
run_refusal no_lef            {no library LEF} [lrange [arguments_for no_lef] 0 7]

# ----------------------------------------------------------------------------
# Planted generator bug
# ----------------------------------------------------------------------------

# A routed dump of the committed generator's instances, osc_ cells on even
# rows, written here so that the case needs no routed run. The instance
# named odd stands on the first odd row, and the one named lost is left out.
proc full_dump {path {odd ""} {lost ""}} {
    global generator
    lassign [run_command [list [info nameofexecutable] $generator instances]] status output
    if {$status != 0} {
        return 0
    }
    set lines [list "# written by tests/test_core_count.tcl from die/core.tcl instances" \
        "design     oscchain_core" "units      1000" \
        "core       0 0 960000 75600" "row_height 3780"]
    set index 0
    foreach line [split [string trim $output] \n] {
        lassign $line name cell
        if {$name eq $lost} {
            continue
        }
        set y [expr {[string match osc_* $cell] ? 7560 * ($index % 9) : 3780}]
        if {$name eq $odd} {
            set y 3780
        }
        lappend lines "inst $name $cell [expr {480 * $index}] $y R0 PLACED"
        incr index
    }
    lappend lines "end $index"
    write_file $path [join $lines \n]\n
    return $index
}

# the structure's own total, from the generator's counts
lassign [run_command [list [info nameofexecutable] $generator counts]] status output
set structure_total 0
foreach line [split [string trim $output] \n] {
    incr structure_total [lindex $line 1]
}

set full [file join $scratch full_routed.txt]
set full_count [full_dump $full]
record full_dump_written [expr {$structure_total > 0 && $full_count == $structure_total}] \
    "dump of $full_count instances, expected $structure_total"

set core_v [file join $root die core.v]
run_case committed_generator 0 [list \
    [table_row osc_footed_nand2_1   240 240 240] \
    [table_row osc_footless_aoi21_1   1   1   1] \
    [table_row osc_separator_1      245 245 245] \
    [table_row sg13g2_buf_4         271 271 271] \
    [table_row sg13g2_buf_8          35  35  35] \
    [table_row total               1844 1844 1844] \
    "Rows: 726 osc_* instances judged on even kit rows (7.560 um) from the core's lower edge" \
    "count: pass"] \
    [arguments_for committed_generator $generator $core_v $full]

# the AOI21 gate on an odd row, and lost from the routed core while the
# library lists it
set aoi21_odd [file join $scratch full_routed_aoi21_odd.txt]
full_dump $aoi21_odd aoi21_gate
run_case committed_aoi21_odd_row 1 [list \
    "error: routed core: aoi21_gate (osc_footless_aoi21_1) stands 3.780 um above the core's lower edge, not on an even kit row (7.560 um)" \
    "count: FAIL, 1 error"] \
    [arguments_for committed_aoi21_odd_row $generator $core_v $aoi21_odd]

set aoi21_lost [file join $scratch full_routed_aoi21_lost.txt]
full_dump $aoi21_lost "" aoi21_gate
run_case committed_aoi21_lost 1 [list \
    "error: routed core: instance aoi21_gate (osc_footless_aoi21_1) is lost" \
    "error: the routed core holds no osc_footless_aoi21_1 that the library lists" \
    [table_row osc_footless_aoi21_1 1 1 0] \
    "count: FAIL, 2 errors"] \
    [arguments_for committed_aoi21_lost $generator $core_v $aoi21_lost \
        [concat $lefs [list [case_path core_count_library_aoi21.lef]]]]

set copy [file join $scratch fault]
file mkdir [file join $copy die]
file copy -force $generator [file join $copy die core.tcl]
lassign [run_command [list patch -p1 -d $copy -i $fault]] status output
record fault_patch_applies [expr {$status == 0}] "patch exit $status: $output"

set patched [file join $copy die core.tcl]
lassign [run_command [list [info nameofexecutable] $patched instances]] status output
set patched_names [lmap line [split [string trim $output] \n] {lindex $line 0}]
lassign [run_command [list [info nameofexecutable] $generator instances]] status output
set committed_names [lmap line [split [string trim $output] \n] {lindex $line 0}]
set dropped [lmap name $committed_names {expr {$name in $patched_names ? [continue] : $name}}]
record fault_drops_one_load_gate \
    [expr {[llength $patched_names] == [llength $committed_names] - 1
           && $dropped eq "footed_fo8_load20_7"}] \
    "patched copy lists [llength $patched_names] instances, dropped: $dropped"

set patched_v [file join $copy core.v]
lassign [run_command [list [info nameofexecutable] $patched verilog $patched_v]] status output
record fault_netlist_written [expr {$status == 0 && [file isfile $patched_v]}] \
    "verilog of the patched copy: exit $status $output"

run_case fault_drop_load 1 [list \
    "error: generator: the structure sets 240 osc_footed_nand2_1, the netlist it emits holds 239" \
    "count: FAIL, 1 error"] \
    [arguments_for fault_drop_load $patched $patched_v $full]

# ----------------------------------------------------------------------------
# Inventory dump of a small database
# ----------------------------------------------------------------------------

# Build the database of tests/cases/core_count_block.def with the kit and
# project LEFs, then dump it.
set odb [file join $scratch core_count_block.odb]
set kit_lef [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/nokit"}] \
    ihp-sg13g2 libs.ref sg13g2_stdcell lef]
set build_script [file join $scratch make_block.tcl]
set commands [list "read_lef [file join $kit_lef sg13g2_tech.lef]" \
    "read_lef [file join $kit_lef sg13g2_stdcell.lef]" \
    "read_lef [file join $root views lef oscchain_site.lef]"]
foreach lef $views {
    lappend commands "read_lef $lef"
}
lappend commands "read_def [case_path core_count_block.def]" "write_db $odb"
write_file $build_script [join $commands \n]\n
lassign [run_command [list openroad -exit -no_init -no_splash $build_script]] status output
record block_database_built [expr {$status == 0 && [file isfile $odb]}] \
    "openroad exit $status: [lindex [split [string trim $output] \n] end]"

proc run_inventory {site output_path {odb ""}} {
    if {$odb eq ""} {
        set odb $::odb
    }
    return [run_command [list openroad -exit -no_init -no_splash $::inventory] \
        [list INVENTORY_ODB $odb INVENTORY_SITE $site INVENTORY_OUT $output_path]]
}

set dump [file join $scratch block_dump.txt]
lassign [run_inventory CoreSite $dump] status output
set expected [lsearch -all -inline -not -glob [split [read_file $routed] \n] "#*"]
set dumped   [expr {[file isfile $dump] ? [split [read_file $dump] \n] : {}}]
record inventory_nominal \
    [expr {$status == 0 && [lsearch -all -inline -not -glob $dumped "#*"] eq $expected
        && [lindex $dumped 0] eq "# inventory of core_count_block.odb, lengths in database units"}] \
    "exit $status, dump differs from core_count_routed.txt"

run_case inventory_then_count 0 [list "count: pass"] \
    [arguments_for inventory_then_count "" "" $dump]

set refused [file join $scratch refused_dump.txt]
foreach {name site odb_path pattern} [list \
    inventory_odb_missing CoreSite   [file join $scratch nokit.odb] {database not found} \
    inventory_site_nokit  nokit_site $odb                           {no site nokit_site} \
    inventory_site_empty  ""         $odb                           {INVENTORY_SITE is not set}] {
    file delete -force $refused
    lassign [run_inventory $site $refused $odb_path] status output
    record $name [expr {$status != 0 && ![file exists $refused]
        && [regexp "inventory: error: .*$pattern" $output]}] \
        "exit $status, dump [expr {[file exists $refused] ? "written" : "absent"}]:\
        [lindex [split [string trim $output] \n] end]"
}

finish
