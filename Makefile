# ----------------------------------------------------------------------
# Makefile    Build, sign-off and tests of the sense amplifier
# ----------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
CELLS    := sa_latch sram_6t sa_precharge sa_colmux sa_column

# The slice holds the other cells, from their own schematics and GDS
CHILDREN := sa_latch sram_6t sa_precharge sa_colmux

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG   := signoff/sense_amp.toml
PYTHON_EXE ?= python3

SIZES    := $(foreach cell,$(CELLS),design/$(cell)/$(cell).sizes.tcl)
CHECKED  := $(CELLS:%=build/checks/%.sizes)
RAW      := $(CELLS:%=build/xschem/%.spice)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
RULES    := checks/device_rules.tcl

# xschem needs a writable HOME with a .xschem folder, and Magic, also
# when signoff runs it, crashes without a HOME, so every recipe runs with
# a private one under build/.
export HOME := $(CURDIR)/build/home

# Outputs of one cell, removed whenever an input of it is refused
outputs = build/checks/$(1).sizes build/xschem/$(1).spice build/netlist/$(1).spice build/gds/$(1).gds

.PHONY: all size compare netlist gds signoff test test-benches test-sizing symmetry guard_rings mutants pending topology views clean

# ----------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------

all: size netlist gds signoff

# The sizing tool prints its sizes, hand figures and trade-off table.  It
# exits 1 when no point meets every target, which stands as a listed miss
# while its row is in signoff/pending; any other failure stops the job.
SIZING_ROW := release1:tool:sizing

size:
	@status=0; tclsh sizing/elmsense size spec/sense_amp.spec || status=$$?; \
	  if [ $$status -eq 1 ] && grep -q '^$(SIZING_ROW) ' signoff/pending; then \
	    echo "size: listed miss ($(SIZING_ROW) in signoff/pending)"; status=0; fi; \
	  exit $$status

# Hand figures of the drawn block against the extracted ones; a ratio
# outside 1.5 is printed as a miss and does not fail
compare:
	tclsh sizing/elmsense compare

netlist: $(NETLISTS)

gds: $(LAYOUTS)

# ----------------------------------------------------------------------
# Guarded inputs
# ----------------------------------------------------------------------

# These rules run only for a missing sizes file or kit file, which would
# otherwise let make keep a stale build.  The existence test keeps make -B
# from firing them on files that are present.
$(SIZES):
	@test -f $@ || { echo "make: sizes file $@ is missing, so $(notdir $(@D)) is not built and its stale netlist and GDS are removed" >&2; \
	  rm -f $(call outputs,$(notdir $(@D))); exit 1; }

$(XSCHEMRC) $(MAGICRC):
	@test -f $@ || { echo "make: kit $(PDK) is not installed under $(PDK_ROOT) (no $@), so no cell is built and the stale netlists and GDS are removed; set PDK_ROOT and PDK" >&2; \
	  rm -f $(foreach cell,$(CELLS),$(call outputs,$(cell))); exit 1; }

.SECONDEXPANSION:

# Sizes against the schematic and the kit minimums
$(filter-out build/checks/sa_column.sizes,$(CHECKED)): build/checks/%.sizes: design/$$*/$$*.sizes.tcl design/$$*/$$*.sch checks/check_sizes.tcl $(RULES)
	@rm -f $@
	@mkdir -p $(@D)
	tclsh checks/check_sizes.tcl design/$*/$*.sizes.tcl design/$*/$*.sch \
	  || { rm -f $(call outputs,$*); exit 1; }
	@touch $@

# The slice has no devices of its own: its cells are checked each on its
# own, and its sizes file must source theirs
build/checks/sa_column.sizes: design/sa_column/sa_column.sizes.tcl $(CHILDREN:%=build/checks/%.sizes)
	@rm -f $@
	@mkdir -p $(@D)
	echo 'source design/sa_column/sa_column.sizes.tcl' | tclsh \
	  || { rm -f $(call outputs,sa_column); exit 1; }
	@touch $@

# ----------------------------------------------------------------------
# Netlist and layout
# ----------------------------------------------------------------------

# Raw xschem netlist
$(RAW): build/xschem/%.spice: design/$$*/$$*.sch design/$$*/$$*.sizes.tcl build/checks/%.sizes | $(XSCHEMRC)
	@rm -f $@ build/netlist/$*.spice
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/design xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_subckt 1; source design/$*/$*.sizes.tcl' \
	  -o $(@D) design/$*/$*.sch
	@test -s $@ || { echo "make: xschem wrote no $@" >&2; exit 1; }

build/xschem/sa_column.spice: $(foreach cell,$(CHILDREN),design/$(cell)/$(cell).sch design/$(cell)/$(cell).sym build/checks/$(cell).sizes)

# Checked netlist
$(NETLISTS): build/netlist/%.spice: build/xschem/%.spice checks/check_netlist.tcl $(RULES)
	@rm -f $@
	@mkdir -p $(@D)
	tclsh checks/check_netlist.tcl $<
	cp $< $@

# Layout, whose device sizes tu::strip checks as it draws them
$(LAYOUTS): build/gds/%.gds: design/$$*/$$*_layout.tcl design/$$*/$$*.sizes.tcl build/checks/%.sizes \
		layout/turned.tcl $(RULES) | $(MAGICRC)
	@rm -f $@
	@mkdir -p build/gds build/magic/$* $(HOME)
	cd build/magic/$* && CELL=$* ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/design/$*/$*_layout.tcl < /dev/null > layout.out 2>&1 \
	  || { tail -40 layout.out; exit 1; }
	test -s $@

build/gds/sa_column.gds: $(CHILDREN:%=build/gds/%.gds)

# The specification table is printed whatever the verdict, and a run
# that left no table fails.
TABLE := build/signoff/sense_amp/spec/table.md

signoff: netlist gds
	@mkdir -p $(HOME)
	@status=0; signoff run $(CONFIG) || status=$$?; \
	  echo; echo "Specification table ($(TABLE)):"; \
	  cat $(TABLE) || status=1; exit $$status

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: netlist gds test-sizing test-benches symmetry guard_rings
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory size
	@$(MAKE) --no-print-directory compare
	@$(MAKE) --no-print-directory pending

test-sizing:
	@mkdir -p $(HOME)
	tclsh tests/run.tcl $(sort $(wildcard sizing/tests/*.test))

test-benches: netlist gds
	@mkdir -p $(HOME)
	tclsh tests/run.tcl tests/table.test tests/benches.test tests/offset.test tests/build.test \
	  tests/symmetry.test tests/points.test tests/turned.test tests/butterfly.test

# Matched pairs of the RC-extracted amplifier, alone and in the slice,
# with the offset bench run with mismatch off beside them as the nominal
# offset.  In the slice the amplifier's nets carry the instance's prefix,
# its inputs are the muxed pair, and the column lines pair up about the
# slice's axis.
SLICE_PAIRS := xl_q xl_qb xl_x1 xl_x2 xl_g1 xl_g2 dout doutb mbl mblb bl0 blb1 blb0 bl1

symmetry: netlist gds
	@mkdir -p $(HOME)
	signoff extract $(CONFIG) sa_latch
	tclsh layout/check_symmetry.tcl build/extracted/sa_latch.spice
	signoff extract $(CONFIG) sa_column
	tclsh layout/check_symmetry.tcl build/extracted/sa_column.spice "$(SLICE_PAIRS)"
	@signoff sim $(CONFIG) offset --corner tt --samples 0 -j 1 --out build/nominal \
	  | grep '^offset tt:' | sed 's/^offset tt:/nominal offset, mismatch off:/'

# Guard rings of every built cell against layout/guard_rings.txt, then
# the check's own tests
guard_rings: gds
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON_EXE) layout/check_guard_ring.py build/gds/$$cell.gds || status=1; \
	done; exit $$status
	tclsh tests/run.tcl tests/guard_ring.test

mutants: netlist gds
	@mkdir -p $(HOME)
	tclsh tests/mutants/run.tcl

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || true

# PNG views of the built cells, committed under doc/

views: gds
	$(PYTHON_EXE) layout/render.py build/gds/sa_latch.gds doc/sa_latch.png 180 1400
	$(PYTHON_EXE) layout/render.py build/gds/sram_6t.gds doc/sram_6t.png 300 800
	$(PYTHON_EXE) layout/render.py build/gds/sa_precharge.gds doc/sa_precharge.png 300 720
	$(PYTHON_EXE) layout/render.py build/gds/sa_colmux.gds doc/sa_colmux.png 250 900
	$(PYTHON_EXE) layout/render.py build/gds/sa_column.gds doc/sa_column.png 160 2400

topology:
	tclsh design/sa_latch/candidates/candidates.tcl
	tclsh design/sa_latch/candidates/table.tcl

clean:
	rm -rf build
