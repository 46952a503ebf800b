# ============================================================================
# inventory.tcl    text dump of a placed block's instances
# ============================================================================
#
# INVENTORY_ODB=FILE INVENTORY_SITE=SITE INVENTORY_OUT=FILE \
#     openroad -exit -no_init -no_splash die/inventory.tcl

proc fail {message} {
    puts stderr "inventory: error: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

foreach name {INVENTORY_ODB INVENTORY_SITE INVENTORY_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set odb_path    $::env(INVENTORY_ODB)
set site_name   $::env(INVENTORY_SITE)
set output_path $::env(INVENTORY_OUT)

if {![file isfile $odb_path]} {
    fail "database not found: $odb_path"
}

# ----------------------------------------------------------------------------
# Database
# ----------------------------------------------------------------------------

if {[catch {read_db $odb_path} message]} {
    fail "cannot read $odb_path: $message"
}
set block [ord::get_db_block]
if {$block eq "NULL" || $block eq ""} {
    fail "no block in $odb_path"
}

# kit site
set row_height ""
foreach library [[ord::get_db] getLibs] {
    foreach site [$library getSites] {
        if {[$site getName] eq $site_name} {
            set row_height [$site getHeight]
        }
    }
}
if {$row_height eq ""} {
    fail "no site $site_name in the libraries of $odb_path"
}

set core [$block getCoreArea]
if {[$core xMax] <= [$core xMin] || [$core yMax] <= [$core yMin]} {
    fail "empty core area in $odb_path"
}

# ----------------------------------------------------------------------------
# Dump
# ----------------------------------------------------------------------------

# The location is the lower-left corner of the placed instance in any
# orientation, as in DEF.
set lines [list \
    "# inventory of [file tail $odb_path], lengths in database units" \
    "design     [$block getName]" \
    "units      [$block getDbUnitsPerMicron]" \
    "core       [$core xMin] [$core yMin] [$core xMax] [$core yMax]" \
    "row_height $row_height"]
set count 0
foreach inst [$block getInsts] {
    lassign [$inst getLocation] x y
    lappend lines [join [list inst [$inst getName] [[$inst getMaster] getName] $x $y \
        [$inst getOrient] [$inst getPlacementStatus]] " "]
    incr count
}
lappend lines "end $count"

# written whole or not at all
if {[catch {
    file mkdir [file dirname $output_path]
    set partial $output_path.partial
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $partial $output_path
} message]} {
    fail "cannot write $output_path: $message"
}
puts "inventory: $count instances of [$block getName] in $output_path"
