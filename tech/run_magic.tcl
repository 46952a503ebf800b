# ============================================================================
# run_magic.tcl    batch driver for one cell layout script
# ============================================================================
#
# magic -dnull -noconsole -rcfile KIT_MAGICRC tech/run_magic.tcl
# with OSC_SCRIPT naming the cell's layout script. Magic itself exits 0 after
# a Tcl error, so the driver reports the error and exits 1.

if {![info exists env(OSC_SCRIPT)] || $env(OSC_SCRIPT) eq ""} {
    puts stderr "layout: OSC_SCRIPT does not name a layout script"
    exit 1
}
if {[catch {source $env(OSC_SCRIPT)} message]} {
    puts stderr "layout: $env(OSC_SCRIPT) failed in Magic: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
