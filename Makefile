# ----------------------------------------------------------------------
# Makefile  netlists, main run, tests and sign-off of rostank
# ----------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
NETLIST := build/netlist

LEAVES  := rostank_core rostank_bank rostank_varactor rostank_ldo rostank_bias \
           rostank_cml_div2 rostank_cml2cmos rostank_tspc_div2
CELLS   := rostank_vco rostank_ldo rostank_bias rostank_cml_div2 \
           rostank_cml2cmos rostank_tspc_div2

.PHONY: all netlist main bank-unit check test signoff clean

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

# leaf schematics, each written by its device list
.PHONY: schematics
schematics:
	set -e; for cell in $(LEAVES); do $(PYTHON) xschem/source/$$cell.py; done

# ----------------------------------------------------------------------
# Main run, tests and sign-off
# ----------------------------------------------------------------------

main: netlist
	mkdir -p build/main
	cd benches && ngspice -b main.sp >../build/main/main.log 2>&1 || \
	    { tail -20 ../build/main/main.log; exit 1; }
	grep -E "^(point|settled|code 5)" build/main/main.log

bank-unit: $(NETLIST)/rostank_bank.leaf.spice
	ngspice -b benches/bank_unit.sp 2>&1 | grep -E "^(unit|bank)_"

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    signoff run $$config; \
	done

check: test signoff

clean:
	rm -rf build
