# ============================================================================
# magic_script_trivial.tcl    layout script that only reads the technology
# ============================================================================

if {[tech name] ne "ihp-sg13g2"} {
    error "technology [tech name] loaded instead of ihp-sg13g2"
}
puts "technology [tech name]"
