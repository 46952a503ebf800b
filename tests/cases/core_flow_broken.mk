# ============================================================================
# core_flow_broken.mk    the die core's configuration with a broken netlist
# ============================================================================

include $(dir $(lastword $(MAKEFILE_LIST)))../../die/config.mk

export VERILOG_FILES = $(OSC_ROOT)/tests/cases/core_flow_broken.v
