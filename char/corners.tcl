# ============================================================================
# corners.tcl    model sections, supply and temperature of each corner
# ============================================================================

namespace eval osc::corners {
    variable corners {
        tt {name tt vdd 1.20 temp 25  mos mos_tt res res_typ cap cap_typ hbt hbt_typ dio dio_tt}
        ss {name ss vdd 1.08 temp 125 mos mos_ss res res_wcs cap cap_wcs hbt hbt_typ dio dio_ss}
        ff {name ff vdd 1.32 temp -40 mos mos_ff res res_bcs cap cap_bcs hbt hbt_typ dio dio_ff}
    }
}

proc osc::corners::get {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Model lines of a deck at a corner, with the sections sign-off uses.
proc osc::corners::header {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {![file isdirectory $models]} {
        error "no ngspice models under $models"
    }
    set text ""
    append text ".lib [file join $models cornerMOSlv.lib] [dict get $corner mos]\n"
    append text ".lib [file join $models cornerMOShv.lib] [dict get $corner mos]\n"
    append text ".lib [file join $models cornerRES.lib] [dict get $corner res]\n"
    append text ".lib [file join $models cornerCAP.lib] [dict get $corner cap]\n"
    append text ".lib [file join $models cornerHBT.lib] [dict get $corner hbt]\n"
    append text ".lib [file join $models cornerDIO.lib] [dict get $corner dio]\n"
    append text ".include [file join $models sg13g2_bondpad.lib]\n"
    append text ".option seed = 1\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd = [dict get $corner vdd]\n"
    return $text
}
