# ============================================================================
# core_count_generator_crash.tcl    stand-in generator that raises an error
# ============================================================================

error "generator case raised this error on purpose"
