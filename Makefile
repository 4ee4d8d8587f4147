# ----------------------------------------------------------------------
# Makefile  netlists, main run, tests and sign-off of rostank
# ----------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
NETLIST := build/netlist

CELLS   := rostank_vco rostank_ldo rostank_bias rostank_cml_div2 \
           rostank_cml2cmos rostank_tspc_div2

.PHONY: all netlist layout extract layout-png main bank-unit model-tables logic flow check test signoff plots clean

all: main

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

netlist: $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))

$(NETLIST)/%.leaf.spice: xschem/%.sch scripts/netlist.sh
	sh scripts/netlist.sh $< $@

# the drawn cell carries its three children
$(NETLIST)/rostank_vco.spice: $(NETLIST)/rostank_core.leaf.spice \
        $(NETLIST)/rostank_bank.leaf.spice $(NETLIST)/rostank_varactor.leaf.spice \
        spice/rostank_vco.spice
	cat $^ >$@

$(NETLIST)/%.spice: $(NETLIST)/%.leaf.spice
	cp $< $@

.SECONDARY:

# ----------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------

LAYOUT := build/layout
MAGIC  := magic -dnull -noconsole \
          -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# every block is drawn by one Magic script, layout/NAME.tcl
DRAWN := rostank_vco rostank_ldo rostank_bias rostank_cml_div2 \
         rostank_cml2cmos rostank_tspc_div2

.PHONY: $(addprefix layout-,$(DRAWN)) $(addprefix extract-,$(DRAWN)) \
        $(addprefix png-,$(DRAWN))

layout: $(addprefix layout-,$(DRAWN))
extract: $(addprefix extract-,$(DRAWN))
layout-png: $(addprefix png-,$(DRAWN))

# static pattern rules, since make looks up no implicit rule for a phony
# target; always redrawn: a script takes seconds and a fault patches it in place
$(addprefix layout-,$(DRAWN)): layout-%:
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/$*.gds
	$(MAGIC) layout/$*.tcl >$(LAYOUT)/$*.log 2>&1
	test -s $(LAYOUT)/$*.gds

# flat capacitance extraction, then the parallel fingers merged into one
# device each, as the schematic has them, which halves the simulation
# time of every bench on the drawn blocks
$(addprefix extract-,$(filter-out rostank_vco,$(DRAWN))): extract-%: layout-% $(NETLIST)/%.spice
	CELL=$* $(MAGIC) layout/extract.tcl >$(LAYOUT)/$*_extract.log 2>&1
	$(PYTHON) scripts/merge_fingers.py $(LAYOUT)/$*.flat.spice \
	    $(NETLIST)/$*.spice $* $(LAYOUT)/$*.pex.spice

# the two tank sides of the core must agree within 1 % in extracted
# capacitance
extract-rostank_vco: layout-rostank_vco $(NETLIST)/rostank_vco.spice
	CELL=rostank_vco $(MAGIC) layout/extract.tcl >$(LAYOUT)/rostank_vco_extract.log 2>&1
	$(PYTHON) scripts/merge_fingers.py $(LAYOUT)/rostank_vco.flat.spice \
	    $(NETLIST)/rostank_vco.spice rostank_vco $(LAYOUT)/rostank_vco.pex.spice
	$(PYTHON) scripts/tank_balance.py $(LAYOUT)/rostank_vco.pex.spice \
	    tankp,bankp tankn,bankn 1

$(addprefix png-,$(DRAWN)): png-%: layout-%
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT)/$*.gds doc/$*_layout.png

# ----------------------------------------------------------------------
# Band select
# ----------------------------------------------------------------------

# Icarus bench around the model at three corners, and the reset test
logic:
	sh scripts/logic.sh

# stock OpenROAD flow on sky130hd, in build/flow
flow:
	sh flow/run.sh

# ----------------------------------------------------------------------
# Main run, tests and sign-off
# ----------------------------------------------------------------------

# design runs through the sign-off's own kit header, at the typical corner,
# with the drawn core extracted
main: netlist extract
	signoff sim signoff/rostank.toml main --corner tt

bank-unit: netlist $(NETLIST)/rostank_bank.leaf.spice
	signoff sim signoff/rostank.toml bank_unit --corner tt

# the model and push benches at the three corners, then the fresh
# coefficient tables with the push bench's supply terms and the typical
# band table copied into the committed files. The copy checks the runs'
# own outputs, so a failed row of the run does not stop it, and the rows
# that compare the committed tables only hold once it is done.
MODEL_RUN  := build/model_tables
MODEL_JOBS ?= 2

model-tables: netlist extract
	-signoff sim signoff/rostank.toml model push --corner tt,ss_cold,ff_hot -j $(MODEL_JOBS) --out $(MODEL_RUN)
	$(PYTHON) scripts/model_bench.py install $(MODEL_RUN)

test:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, so that the drawn blocks' short
# runs use the cores that the long push runs leave idle; each log is
# printed whole once all are done
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist extract
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config, log in build/$$name.signoff.log"; \
	    signoff run $$config >build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

check: test signoff

# ----------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------

# from the logs of a finished run, for example
# make plots RUN=build/signoff/rostank LABEL="CI run of commit 1234abc"
RUN   ?= build/signoff/rostank
LABEL ?= run $(RUN)
ONLY  ?=

plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) --out doc --label "$(LABEL)" \
	    $(addprefix --only ,$(ONLY))

clean:
	rm -rf build
