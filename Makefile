MAGIC   = magic -dnull -noconsole -rcfile .magicrc
CONFIG  = signoff/mult4q.toml
BLOCKS  = sq sqc sqc_ring
CELLS   = sqA cpy prB mnC cp3 sqA_ring cpy_ring mnC_ring prB_ring sqA_2x2 prB_2x2 sqA_2x2_ring $(BLOCKS)
RINGED  = sqA_ring cpy_ring mnC_ring sqA_2x2_ring sqc_ring
CELL   ?= cpy
SOURCES = $(wildcard powcells/*.tcl)

.PHONY: all cells lvs pex lock size bench mc test test-own clean

all: cells
	signoff extract $(CONFIG) $(CELLS)

cells: $(CELLS:%=build/mag/%.mag)

build/mag/%.mag: cells/%.tcl $(SOURCES) .magicrc
	@mkdir -p build/mag
	POWCELLS_SCRIPTS=$< $(MAGIC) cells/make.tcl > build/mag/$*.out 2>&1 || { cat build/mag/$*.out; exit 1; }
	@grep '^built:' build/mag/$*.out

# a ringed cell holds the cell inside it as an instance
RINGS   = $(filter-out $(BLOCKS),$(filter %_ring,$(CELLS)))
$(RINGS:%=build/mag/%.mag): build/mag/%_ring.mag: build/mag/%.mag

# a block is drawn from its spec, and holds the blocks that the spec names
$(BLOCKS:%=build/mag/%.mag): build/mag/%.mag: spec/%.tcl
build/mag/sqc.mag: build/mag/sq.mag
build/mag/sqc_ring.mag: build/mag/sqc.mag

# an array holds copies of its cell as instances
build/mag/sqA_2x2.mag: build/mag/sqA.mag
build/mag/prB_2x2.mag: build/mag/prB.mag

# lvs and pex both run the signoff extraction: it matches the cell to its
# schematic and writes build/extracted/$(CELL).spice with the cell's parasitics.
# A mismatch prints signoff's own message and fails the target.
lvs pex: cells
	@signoff extract $(CONFIG) $(CELL) > build/extract.out 2>&1 || { cat build/extract.out; exit 1; }
	@echo "$(CELL): layout matches schematic, $$(grep -c '^X' build/extracted/$(CELL).spice) devices, build/extracted/$(CELL).spice"

# RING CHECK
# Exits non-zero on a failed cell, and also when the check ends without its
# count line.
.PHONY: ring
ring: cells
	@POWCELLS_RING="$(CELL:%=build/mag/%.mag)" $(MAGIC) powcells/ring_check_run.tcl < /dev/null > build/ring.out 2>&1; status=$$?; \
	sed '1,/^Loading "powcells\/ring_check_run.tcl"/d' build/ring.out; \
	grep -q '^ring check: ' build/ring.out || status=2; exit $$status

# PARASITIC BUDGET
# The extracted squarer cells against the budgets of the node study. A net
# over its budget fails unless signoff/pending holds it.
BUDGETED = sq sqc

.PHONY: budget
budget: cells
	@signoff extract $(CONFIG) $(BUDGETED) > build/budget.out 2>&1 || { cat build/budget.out; exit 1; }
	@for cell in $(BUDGETED); do echo "$$cell:"; tclsh check/budget.tcl -pending signoff/pending $$cell build/extracted/$$cell.spice check/$$cell.budget || exit 1; done

# BENCHES
# Every bench of mult4q at one corner, and the dc bench over mismatch samples,
# on the schematic until mult4q has a layout.
CORNER ?= tt
RUNS   ?= 200
BENCHES = dc ac rail startup psr

bench:
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) --schematic --samples 0 || exit 1; done

mc:
	signoff sim $(CONFIG) dc --corner tt --schematic --samples $(RUNS)

# SIZING
CORNERS = tt ss ff sf fs
SIZING  = $(wildcard sizing/*.tcl) lib/spice.tcl $(wildcard netlist/*.spice) bench/ac.sp bench/dc.sp bench/dc_figures.tcl bench/receiver_ibias.spice signoff/mult4q.toml signoff/mult4q.limits.toml

size: $(CORNERS:%=build/sizing/%/figures)
	tclsh sizing/size.tcl report

build/sizing/%/figures: $(SIZING)
	tclsh sizing/size.tcl corner $*

lock:
	rsync -rl --exclude pending ../shared/lock/ .

test-own:
	@mkdir -p build
	$(MAGIC) tests/run.tcl > build/test-own.out 2>&1; status=$$?; \
	sed '1,/^Loading "tests\/run.tcl"/d' build/test-own.out; exit $$status

test: cells
	$(MAKE) test-own
	$(MAKE) -s ring CELL="$(RINGED)"
	$(MAKE) -s budget
	$(MAKE) -j$$(nproc) size
	signoff run $(CONFIG)

clean:
	rm -rf build
