# ============================================================================
# magic_script_error.tcl    layout script that raises a Tcl error
# ============================================================================

error "layout case raised this error on purpose"
