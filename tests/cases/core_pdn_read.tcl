# ============================================================================
# core_pdn_read.tcl    load a fixture block, run pdn_clear, dump supplies
# ============================================================================
#
# PDN_DEF=FILE PDN_HOOK=FILE \
#     openroad -exit -no_init -no_splash tests/cases/core_pdn_read.tcl
#
# An empty PDN_DEF loads no block.

set root     [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2 lef]

# ----------------------------------------------------------------------------
# Libraries and block
# ----------------------------------------------------------------------------

read_lef [file join $platform sg13g2_tech.lef]
read_lef [file join $platform sg13g2_stdcell.lef]
read_lef [file join $root views lef oscchain_site.lef]
foreach lef [lsort [glob -directory [file join $root views lef] osc_*.lef]] {
    read_lef $lef
}
read_lef [file join $root tests cases core_pdn_probe.lef]
if {$env(PDN_DEF) ne ""} {
    read_def $env(PDN_DEF)
}

# ----------------------------------------------------------------------------
# Dump
# ----------------------------------------------------------------------------

# One line per supply shape: "TAG via NET NAME X Y" at the via origin, or
# "TAG wire NET LAYER SHAPE X0 Y0 X1 Y1".
proc dump {tag} {
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        return
    }
    foreach net [$block getNets] {
        if {[$net getSigType] ni {POWER GROUND}} {
            continue
        }
        foreach swire [$net getSWires] {
            foreach sbox [$swire getWires] {
                if {[$sbox isVia]} {
                    set via [$sbox getBlockVia]
                    if {$via eq "NULL"} {
                        set via [$sbox getTechVia]
                    }
                    puts "$tag via [$net getName] [$via getName] [join [$sbox getViaXY]]"
                } else {
                    puts "$tag wire [$net getName] [[$sbox getTechLayer] getName]\
                        [$sbox getWireShapeType] [$sbox xMin] [$sbox yMin]\
                        [$sbox xMax] [$sbox yMax]"
                }
            }
        }
    }
}

dump before
source $env(PDN_HOOK)
dump after
