# ============================================================================
# Makefile    oscchain cell library views, checks and sign-off
# ============================================================================

CELLS      := osc_footless_nand2_1 osc_separator_1 osc_footed_nand2_1
BUILD      := build
KIT         = $(PDK_ROOT)/ihp-sg13g2
MAGICRC     = $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF    := signoff/oscchain.toml
JOBS       ?= 2
TOOLS      := tclsh xschem magic klayout ngspice netgen signoff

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
        unit-tests signoff test clean
.SECONDEXPANSION:
.SECONDARY:

all: views

views: check-env netlists layouts $(LEF) $(LIB) $(VERILOG)

netlists: $(SPICE) $(CDL)

layouts: $(GDS)

check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(KIT)" || { echo "error: $(KIT) is not a folder" >&2; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE is not set (a Python with the klayout module)" >&2; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null || { echo "error: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }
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

$(BUILD)/views/lef/%.lef: $(BUILD)/lef/clean/%.lef tech/stamp.tcl
	tclsh tech/stamp.tcl "#" "Magic lef write and tech/lef_poly.tcl" cells/$*/$*.tcl $< $@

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
	tclsh char/char.tcl -jobs $(JOBS) -lef $(BUILD)/views/lef -out $(BUILD)/views/lib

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
# Checks
# ----------------------------------------------------------------------------

lvs-klayout: $(GDS) $(CDL)
	@for cell in $(CELLS); do \
	    tclsh tech/lvs_klayout.tcl $$cell $(BUILD)/gds/$$cell.gds $(BUILD)/lvs/$$cell.cdl \
	        $(BUILD)/lvs_klayout/$$cell || exit 1; \
	done

unit-tests: views
	tclsh tests/run.tcl

signoff: views
	signoff lock
	signoff run $(SIGNOFF)

test: views unit-tests lvs-klayout signoff

clean:
	rm -rf $(BUILD)
