# ==============================================================================
# Makefile  novrail_ldo build, tests and sign-off
# ==============================================================================

SHELL     := bash
TCLSH     ?= tclsh
STAGE     := scripts/stage.sh
BUILD     := build
JOBS      ?= $(shell nproc)

CELLS     := ldo_enable ldo_bias ldo_ota ldo_pass ldo_cc ldo_divider
DEVICES   := nfet_01v8_lvt pfet_01v8
PROCESSES := tt ss ff
TEMP_tt   := 27
TEMP_ss   := 0
TEMP_ff   := 85

DRAWN     := ldo_enable ldo_bias ldo_ota ldo_pass ldo_cc ldo_divider
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

TABLES    := $(foreach d,$(DEVICES),$(foreach p,$(PROCESSES),$(BUILD)/gmid/$(d)_$(p).tbl))
SIM       := $(CELLS:%=$(BUILD)/netlist/sim/%.spice)
LVS       := $(CELLS:%=$(BUILD)/netlist/lvs/%.spice)

.PHONY: all tables netlist layout sizing model report test signoff pending check crossings plots clean

all: tables netlist sizing model

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------

tables: $(TABLES)

define table_rule
$(BUILD)/gmid/%_$(1).tbl: gmid/sweep.tcl gmid/lookup.tcl
	@mkdir -p $$(@D)
	$(TCLSH) gmid/sweep.tcl -device $$* -process $(1) -temp $(TEMP_$(1)) -out $$@
endef
$(foreach p,$(PROCESSES),$(eval $(call table_rule,$(p))))

# ------------------------------------------------------------------------------
# Netlists from xschem
# ------------------------------------------------------------------------------

netlist: $(SIM) $(LVS)

$(BUILD)/netlist/sim/%.spice: cells/%.sch cells/%.sym cells/netlist.sh
	cells/netlist.sh sim $(@D) $*

$(BUILD)/netlist/lvs/%.spice: cells/%.sch cells/%.sym cells/netlist.sh
	cells/netlist.sh lvs $(@D) $*

# ------------------------------------------------------------------------------
# Layout from Magic Tcl
# ------------------------------------------------------------------------------

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

# Each script draws one cell from the kit's device generators and writes
# build/layout/CELL.gds; Magic runs in that folder so its scratch files stay there.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "no GDS written for $*"; exit 1; }

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

sizing: $(BUILD)/sizing/report.txt

# The committed copies in sizing/ are held to these by signoff's rebuilt check.
report: $(BUILD)/sizing/report.txt
	cp $(BUILD)/sizing/report.txt $(BUILD)/sizing/sizes.txt sizing/

$(BUILD)/sizing/report.txt: sizing/size.tcl benches/loop.sp spice/ldo.spice spice/ldo_amp.spice $(TABLES) $(SIM)
	$(TCLSH) sizing/size.tcl -tables $(BUILD)/gmid -netlists $(BUILD)/netlist/sim -out $(BUILD)/sizing > /dev/null

# ------------------------------------------------------------------------------
# SystemVerilog model and its testbench
# ------------------------------------------------------------------------------

model: $(BUILD)/model/ldo_tb.log

$(BUILD)/model/ldo_tb.log: model/ldo.sv model/ldo_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $(BUILD)/model/ldo_tb.vvp model/ldo.sv model/ldo_tb.sv
	vvp -n $(BUILD)/model/ldo_tb.vvp > $@.run 2>&1 || { cat $@.run; exit 1; }
	@grep -q '^ldo_tb: all checks passed' $@.run || { cat $@.run; exit 1; }
	@mv $@.run $@
	@cat $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(TABLES) $(SIM) $(LVS) $(BUILD)/sizing/report.txt
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/ldo.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Every configuration in signoff/ is run whole, each as a stage of its own.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check:
	@rm -f $(BUILD)/cpu_seconds.txt
	$(STAGE) tables $(MAKE) --no-print-directory -j$(JOBS) tables
	$(STAGE) netlist $(MAKE) --no-print-directory netlist
	$(STAGE) layout $(MAKE) --no-print-directory -j$(JOBS) layout
	$(STAGE) sizing $(MAKE) --no-print-directory sizing
	$(STAGE) tests $(TCLSH) tests/all.tcl
	$(STAGE) model $(MAKE) --no-print-directory model
	@failed=""; for config in $(CONFIGS); do \
		$(STAGE) $$(basename $$config .toml) signoff run $$config || failed="$$failed $$config"; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "CPU seconds by stage:"; \
	cat $(BUILD)/cpu_seconds.txt; \
	awk '{ total += $$2 } END { printf "%-12s %8.1f\n", "total", total }' $(BUILD)/cpu_seconds.txt; \
	if [ -n "$$failed" ]; then echo "signoff failed on:$$failed"; exit 1; fi

# Outside CI: the shortest benches at every corner crossing, into doc/crossings.rst
crossings: all
	$(TCLSH) scripts/crossings.tcl -out doc/crossings.rst

# Datasheet plots, outside CI
plots: all layout
	command -v gnuplot >/dev/null || apt-get install -y gnuplot-nox || { apt-get update && apt-get install -y gnuplot-nox; }
	$(TCLSH) scripts/plots.tcl -out doc/plots

clean:
	rm -rf $(BUILD)
