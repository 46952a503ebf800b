# ============================================================================
# xschemrc    project xschem set-up over the kit's rc
# ============================================================================

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. cells]]
