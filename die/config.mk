# ============================================================================
# config.mk    ORFS configuration of the die core
# ============================================================================

OSC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OSC_CELLS = osc_footless_nand2_1 osc_separator_1 osc_footed_nand2_1 osc_footless_aoi21_1

export DESIGN_NAME     = oscchain_core
export DESIGN_NICKNAME = oscchain_core
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(OSC_ROOT)/die/core.v
export SDC_FILE      = $(OSC_ROOT)/die/core.sdc

# oscchain views
export ADDITIONAL_LEFS      = $(OSC_ROOT)/views/lef/oscchain_site.lef \
                              $(foreach cell,$(OSC_CELLS),$(OSC_ROOT)/views/lef/$(cell).lef)
export ADDITIONAL_LIBS      = $(OSC_ROOT)/views/lib/oscchain_tt.lib
export ADDITIONAL_TYP_LIBS  = $(OSC_ROOT)/views/lib/oscchain_tt.lib
export ADDITIONAL_SLOW_LIBS = $(OSC_ROOT)/views/lib/oscchain_ss.lib
export ADDITIONAL_GDS       = $(foreach cell,$(OSC_CELLS),$(OSC_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_SITES     = DoubleSite

# floorplan and placement
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export GPL_TIMING_DRIVEN = 0

# Metal3 ports on the left and right edges can fall on a rail line beside the
# ring's supply via stacks, where the router cleared the spacing fault only
# after twenty iterations, so the ports go on the top and bottom edges
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# every generator instance and net keeps its cell and its wiring
export PRE_FLOORPLAN_TCL = $(OSC_ROOT)/die/dont_touch.tcl
