# ----------------------------------------------------------------------
# Makefile    Build, sign-off and tests of the sense amplifier
# ----------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
CELLS    := sa_latch

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG   := signoff/sense_amp.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlist gds signoff test test-benches pending topology clean

# ----------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------

all: netlist gds signoff

netlist: $(NETLISTS)

gds: $(LAYOUTS)

.SECONDEXPANSION:

build/netlist/%.spice: design/$$*/$$*.sch design/$$*/$$*.sizes.tcl
	@mkdir -p build/netlist build/xschem/$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_subckt 1; source design/$*/$*.sizes.tcl' \
	  -o build/xschem/$* design/$*/$*.sch
	test -s build/xschem/$*/$*.spice
	cp build/xschem/$*/$*.spice $@

build/gds/%.gds: design/$$*/$$*_layout.tcl design/$$*/$$*.sizes.tcl layout/sa_layout.tcl
	@mkdir -p build/gds build/magic/$*
	cd build/magic/$* && CELL=$* ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/design/$*/$*_layout.tcl < /dev/null > layout.out 2>&1 \
	  || { tail -40 layout.out; exit 1; }
	test -s $@

# The specification table is printed whatever the verdict, and a run
# that left no table fails.
TABLE := build/signoff/sense_amp/spec/table.md

signoff: netlist gds
	@status=0; signoff run $(CONFIG) || status=$$?; \
	  echo; echo "Specification table ($(TABLE)):"; \
	  cat $(TABLE) || status=1; exit $$status

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: netlist gds test-benches
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

test-benches: netlist gds
	tclsh tests/run.tcl tests/table.test tests/benches.test tests/offset.test

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || true

topology:
	tclsh design/sa_latch/candidates/candidates.tcl
	tclsh design/sa_latch/candidates/table.tcl

clean:
	rm -rf build
