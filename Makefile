# ============================================================================
# Makefile    oscchain cell library views, checks and sign-off
# ============================================================================

CELLS      := osc_footless_nand2_1 osc_separator_1 osc_footed_nand2_1 osc_footless_aoi21_1
BUILD      := build
KIT         = $(PDK_ROOT)/ihp-sg13g2
MAGICRC     = $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF    := signoff/oscchain.toml
JOBS       ?= 2
TOOLS      := tclsh xschem magic klayout ngspice netgen signoff openroad yosys
CORES      ?= $(shell nproc)

export OSC_ROOT  := $(CURDIR)
export OSC_BUILD := $(CURDIR)/$(BUILD)

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

SPICE      := $(CELLS:%=$(BUILD)/spice/%.spice)
CDL        := $(CELLS:%=$(BUILD)/lvs/%.cdl)
GDS        := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF        := $(CELLS:%=$(BUILD)/views/lef/%.lef) $(BUILD)/views/lef/oscchain_site.lef
VERILOG    := $(CELLS:%=$(BUILD)/views/verilog/%.v)
EXTRACTED  := $(CELLS:%=$(BUILD)/extracted/%.spice)
CORNERS    := tt ss
LIB        := $(CORNERS:%=$(BUILD)/views/lib/oscchain_%.lib)
CHAR       := $(wildcard char/*.tcl)

.PHONY: all views check-env netlists layouts extracted update-views lvs-klayout \
        rail-bands unit-tests core core-verilog core-checks signoff test clean
.SECONDEXPANSION:
.SECONDARY:

all: views core

views: check-env netlists layouts $(LEF) $(LIB) $(VERILOG)

netlists: $(SPICE) $(CDL)

layouts: $(GDS)

check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(KIT)" || { echo "error: $(KIT) is not a folder" >&2; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE is not set (a Python with the klayout module)" >&2; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null || { echo "error: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "error: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool not found on PATH" >&2; exit 1; }; \
	done

$(BUILD)/spice/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym tech/netlist.tcl tech/xschemrc | check-env
	tclsh tech/netlist.tcl $* $(BUILD)/spice

$(BUILD)/lvs/%.cdl: cells/$$*/$$*.sch cells/$$*/$$*.sym tech/netlist.tcl tech/xschemrc | check-env
	tclsh tech/netlist.tcl --lvs $* $(BUILD)/lvs

# Magic writes the layout, its raw GDS and its LEF in one run
$(BUILD)/gds/raw/%.gds $(BUILD)/lef/%.lef: cells/$$*/$$*.tcl tech/template.tcl tech/run_magic.tcl | check-env
	@mkdir -p $(BUILD)/log
	OSC_SCRIPT=cells/$*/$*.tcl magic -dnull -noconsole -rcfile $(MAGICRC) tech/run_magic.tcl \
	    > $(BUILD)/log/magic_$*.log 2>&1 || { tail -20 $(BUILD)/log/magic_$*.log >&2; exit 1; }
	@test -s $(BUILD)/gds/raw/$*.gds || { echo "error: Magic wrote no GDS for $*" >&2; exit 1; }
	@test -s $(BUILD)/lef/$*.lef || { echo "error: Magic wrote no LEF for $*" >&2; exit 1; }

# the template's pSD bands, which Magic cannot draw on their own
$(BUILD)/gds/%.gds: $(BUILD)/gds/raw/%.gds tech/implants.py
	$(PYTHON_EXE) tech/implants.py $< $@ $*

$(BUILD)/views/lef/oscchain_site.lef: tech/oscchain_site.lef
	@mkdir -p $(@D)
	cp $< $@

# the kit's LEF carries no poly, and poly in pins slows the router's pin access
$(BUILD)/lef/clean/%.lef: $(BUILD)/lef/%.lef tech/lef_poly.tcl
	@mkdir -p $(@D)
	tclsh tech/lef_poly.tcl $< $@

# Magic leaves the Via1 cuts out, and a router that cannot see them drops its
# own cuts over them
$(BUILD)/lef/vias/%.lef: $(BUILD)/lef/clean/%.lef $(BUILD)/gds/%.gds tech/lef_vias.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) tech/lef_vias.py $< $(BUILD)/gds/$*.gds $@

$(BUILD)/views/lef/%.lef: $(BUILD)/lef/vias/%.lef tech/stamp.tcl
	tclsh tech/stamp.tcl "#" "Magic lef write, tech/lef_poly.tcl and tech/lef_vias.py" cells/$*/$*.tcl $< $@

# signoff extract writes the netlists that every simulation of the cells uses
extracted: $(BUILD)/extracted/.done

$(BUILD)/extracted/.done: $(GDS) $(SPICE)
	@mkdir -p $(BUILD)/log
	signoff extract $(SIGNOFF) > $(BUILD)/log/extract.log 2>&1 || { tail -20 $(BUILD)/log/extract.log >&2; exit 1; }
	@for cell in $(CELLS); do \
	    test -s $(BUILD)/extracted/$$cell.spice || { echo "error: no extracted netlist of $$cell" >&2; exit 1; }; \
	done
	touch $@

# one characteriser run writes the Liberty of every corner
$(LIB) &: $(BUILD)/extracted/.done $(CHAR) $(LEF)
	tclsh char/char.tcl -jobs $(JOBS) -netlists $(BUILD)/extracted -schematics $(BUILD)/spice \
	    -work $(BUILD)/char -lef $(BUILD)/views/lef -out $(BUILD)/views/lib

$(BUILD)/views/verilog/%.v: cells/$$*/$$*.v tech/verilog_view.tcl char/libread.tcl char/liberty.tcl \
        $(BUILD)/views/lib/oscchain_tt.lib
	tclsh tech/verilog_view.tcl $* $@ $(BUILD)/views/lib/oscchain_tt.lib

# copy the views just built over the committed ones
update-views: views
	cp $(LEF) views/lef/
	cp $(VERILOG) views/verilog/
	mkdir -p views/lib
	cp $(LIB) views/lib/

# ----------------------------------------------------------------------------
# Die core
# ----------------------------------------------------------------------------

CORE_WORK    := $(BUILD)/core
CORE_RESULTS := $(CORE_WORK)/results/ihp-sg13g2/oscchain_core/base
CORE_ODB     := $(CORE_RESULTS)/6_final.odb
CORE_FLOW    := die/core.v die/config.mk die/core.sdc die/dont_touch.tcl die/flow.tcl

# the generator's netlist, which sign-off compares with the committed one
core-verilog: $(BUILD)/die/core.v

$(BUILD)/die/core.v: die/core.tcl
	@mkdir -p $(@D)
	tclsh die/core.tcl verilog $@

# ORFS places and routes the committed netlist in one run folder
core: $(CORE_ODB)

$(CORE_ODB): $(CORE_FLOW) $(GDS) $(LEF) $(LIB) $(wildcard views/lef/*.lef views/lib/*.lib)
	tclsh die/flow.tcl die/config.mk $(CORE_WORK) $(CORES)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

CORE_CHECKS := $(BUILD)/core_checks
KIT_LIB     := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
KIT_LEF     := $(FLOW_HOME)/platforms/ihp-sg13g2/lef

# the routed core against its generator, the library and the footless limits
core-checks: core
	@mkdir -p $(CORE_CHECKS)/count
	INVENTORY_ODB=$(CORE_ODB) INVENTORY_SITE=CoreSite INVENTORY_OUT=$(CORE_CHECKS)/count/routed.txt \
	    openroad -exit -no_init -no_splash die/inventory.tcl > $(CORE_CHECKS)/count/inventory.log 2>&1 \
	    || { tail -20 $(CORE_CHECKS)/count/inventory.log >&2; exit 1; }
	tclsh die/count.tcl -generator die/core.tcl -netlist $(CORE_RESULTS)/1_2_yosys.v \
	    -inventory $(CORE_CHECKS)/count/routed.txt -report $(CORE_CHECKS)/count \
	    $(wildcard views/lef/osc_*.lef)
	tclsh die/connect.tcl -netlist $(CORE_RESULTS)/6_final.v -report $(CORE_CHECKS)/connect
	tclsh die/limits_judge.tcl -odb $(CORE_ODB) -spef $(CORE_RESULTS)/6_final.spef \
	    -sdc die/core.sdc -out $(CORE_CHECKS)/limits \
	    -corner tt -lib $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib -lib views/lib/oscchain_tt.lib \
	    -corner ss -lib $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib -lib views/lib/oscchain_ss.lib
	tclsh die/wires_judge.tcl -spef $(CORE_RESULTS)/6_final.spef -lef $(KIT_LEF)/sg13g2_tech.lef \
	    -odb $(CORE_ODB) -out $(CORE_CHECKS)/wires

lvs-klayout: $(GDS) $(CDL)
	@for cell in $(CELLS); do \
	    tclsh tech/lvs_klayout.tcl $$cell $(BUILD)/gds/$$cell.gds $(BUILD)/lvs/$$cell.cdl \
	        $(BUILD)/lvs_klayout/$$cell || exit 1; \
	done

# no cell metal where the platform's supply via stacks land
rail-bands: $(GDS)
	$(PYTHON_EXE) tech/rail_bands.py $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds $(cell))

unit-tests: views
	tclsh tests/run.tcl

signoff: views core core-verilog
	signoff lock
	signoff run $(SIGNOFF)

test: views core unit-tests lvs-klayout rail-bands core-checks signoff

clean:
	rm -rf $(BUILD)
