#=======================================================================
# Makefile    build, extract and sign off the egal cells
#=======================================================================

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF  := signoff
OPENROAD := openroad -exit -no_init
FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= python3
STAGE    := scripts/stage
CONFIG   := signoff/egal.toml

CELLS    := egal_buf egal_and2 egal_or2 egal_xor2 egal_nand3
KIT_CELLS := sg13g2_buf_1 sg13g2_and2_1 sg13g2_or2_1 sg13g2_xor2_1 sg13g2_nand3_1
GENERATOR := layout/build.tcl layout/template.tcl layout/devices.tcl layout/crossbar.tcl layout/routes.tcl \
             layout/finish.tcl

export PDK_ROOT FLOW_HOME

# a failed flow leaves no result behind for the next make
.DELETE_ON_ERROR:

.PHONY: all cells extract block block-bench block-bench-short pairs characterise protocol signoff capacitance crosscheck sensitivity sizing sizing-check balance corners corners-ci report unit test views clean

all: signoff

#-----------------------------------------------------------------------
# Cells
#-----------------------------------------------------------------------

cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds build/lef/%.lef: layout/%.tcl $(GENERATOR)
	@mkdir -p build/log
	$(MAGIC) layout/build.tcl $* build < /dev/null > build/log/$*.log 2>&1 || { cat build/log/$*.log; exit 1; }

# Copy rebuilt abstracts, Liberty and models over the committed ones. The
# models are made after the Liberty is copied, because they are written
# from the committed typical library, which a new cell is not yet in.
views: cells $(LIBERTY:%=build/lib/%.lib)
	cp $(CELLS:%=build/lef/%.lef) lef/
	mkdir -p lib
	cp $(LIBERTY:%=build/lib/%.lib) lib/
	$(MAKE) --no-print-directory $(CELLS:%=build/verilog/%.v)
	cp $(CELLS:%=build/verilog/%.v) cells/

#-----------------------------------------------------------------------
# Extraction and sign-off
#-----------------------------------------------------------------------

extract: cells
	$(SIGNOFF) extract $(CONFIG)

signoff: extract block characterise build/block/loads.txt
	@$(SIGNOFF) run $(CONFIG); status=$$?; \
	 echo "signoff/pending:"; cat signoff/pending; exit $$status

#-----------------------------------------------------------------------
# Liberty and Verilog
#-----------------------------------------------------------------------

LIBERTY := egal_tt_1p20V_27C egal_ss_1p08V_125C
CHARACTERISER := char/liberty.tcl char/spice.tcl char/cells.tcl

characterise: $(LIBERTY:%=build/lib/%.lib) $(CELLS:%=build/verilog/%.v)

build/char/tt/%.dict: build/extracted/%.spice lef/%.lef $(CHARACTERISER)
	tclsh char/liberty.tcl measure $* tt $@

build/char/ss/%.dict: build/extracted/%.spice lef/%.lef $(CHARACTERISER)
	tclsh char/liberty.tcl measure $* ss $@

build/lib/egal_tt_1p20V_27C.lib: $(CELLS:%=build/char/tt/%.dict)
	tclsh char/liberty.tcl write tt $@ $^

build/lib/egal_ss_1p08V_125C.lib: $(CELLS:%=build/char/ss/%.dict)
	tclsh char/liberty.tcl write ss $@ $^

# own checks of what signoff does not simulate, on the committed Liberty
protocol:
	tclsh char/protocol.tcl -lib lib
	tclsh tests/built/all.tcl

# models take their delays from the committed typical library
build/verilog/%.v: lib/egal_tt_1p20V_27C.lib char/verilog.tcl
	@mkdir -p build/verilog
	tclsh char/verilog.tcl $< $* $@

#-----------------------------------------------------------------------
# Processing element
#-----------------------------------------------------------------------

BLOCK_SOURCES := block/pe.v block/flow.tcl block/settings.tcl block/floorplan.tcl block/supplies.tcl \
                 block/power_clock.tcl block/routing.tcl block/checks.tcl block/pc_wiring.tcl block/route.tcl $(CELLS:%=lef/%.lef)

block: build/block/pe.gds

build/block/pe.odb build/block/pe.def build/block/shapes.txt &: $(BLOCK_SOURCES)
	@mkdir -p build/block
	$(OPENROAD) block/flow.tcl > build/block/flow.log 2>&1 || { tail -20 build/block/flow.log; exit 1; }
	@grep '^flow:' build/block/flow.log

build/block/pe.gds: build/block/pe.odb block/stream.py $(CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) block/stream.py

# every net of the routed block, PC nets included, by Magic
build/block/pe.spice: build/block/pe.gds build/block/pe.def block/extract.tcl
	$(MAGIC) block/extract.tcl < /dev/null > build/block/extract.log 2>&1 || { tail -20 build/block/extract.log; exit 1; }
	@grep '^extract.tcl:' build/block/extract.log

# the kit's capture inverter, also the hand calculation's, and the
# nearest kit cells of the corner report
build/extracted/sg13g2_inv_1.spice $(KIT_CELLS:%=build/extracted/%.spice):
	$(SIGNOFF) extract $(CONFIG) $(basename $(notdir $@))

PAIR_INPUTS := build/block/pe.spice build/block/shapes.txt block/pe.v char/pairs.tcl char/shapes.tcl char/capacitance.tcl \
               $(CELLS:%=build/extracted/%.spice) build/extracted/sg13g2_inv_1.spice \
               lib/egal_tt_1p20V_27C.lib build/sensitivity/sensitivity.txt

# rail capacitance of every dual-rail pair, and the gates' bench loads
build/block/pairs.txt build/block/loads.txt &: $(PAIR_INPUTS)
	tclsh char/pairs.tcl

pairs: build/block/pairs.txt

#-----------------------------------------------------------------------
# Reports
#-----------------------------------------------------------------------

build/extracted/%.spice: build/gds/%.gds
	$(SIGNOFF) extract $(CONFIG) $*

capacitance: $(CELLS:%=build/extracted/%.spice)
	@mkdir -p build/report
	tclsh char/capacitance.tcl $(CELLS:%=build/extracted/%.spice) > build/report/capacitance.txt \
	 || { rm -f build/report/capacitance.txt; exit 1; }
	@cat build/report/capacitance.txt

# Magic's block rails against a second extraction by OpenRCX
# second extraction by OpenRCX, and three pairs against Magic's
build/block/pe.spef: build/block/pe.odb block/rcx.tcl
	$(OPENROAD) block/rcx.tcl > build/block/rcx.log 2>&1 || { tail -20 build/block/rcx.log; exit 1; }
	@grep '^rcx:' build/block/rcx.log

CROSSCHECK_INPUTS := build/block/pe.spice build/block/pe.spef char/crosscheck.tcl char/pairs.tcl \
                     $(CELLS:%=build/extracted/%.spice) build/extracted/sg13g2_inv_1.spice

CROSSCHECK := tclsh char/crosscheck.tcl -report build/block/crosscheck.txt

crosscheck: $(CROSSCHECK_INPUTS)
	$(CROSSCHECK)

# energy sensitivities to output loads, tt at 10 MHz
sensitivity: build/sensitivity/sensitivity.txt

BENCH := char/energy.tcl char/bench.tcl char/stimulus.tcl char/figures.tcl char/spice.tcl char/cells.tcl

build/sensitivity/sensitivity.txt: $(CELLS:%=build/extracted/%.spice) char/sensitivity.tcl $(BENCH)
	tclsh char/sensitivity.tcl -out $@ $(CELLS)

# switch-level balance rules of every schematic
balance:
	tclsh char/balance.tcl

# evaluation widths per network depth, from the schematics, with every
# input pair driven by the extracted egal_buf
sizing: build/extracted/egal_buf.spice
	tclsh char/sizing.tcl

#-----------------------------------------------------------------------
# Corners and the kit comparison
#-----------------------------------------------------------------------

CORNER_INPUTS := $(CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice) \
                 char/corners.tcl char/kit_cell.tcl signoff/egal.limits.toml $(BENCH)

# every cell and its kit cell over 84 points, and mismatch; about 13
# minutes on 8 cores
corners: $(CORNER_INPUTS)
	tclsh char/corners.tcl -set all

# the specification's nominal corners, and the hand calculation
corners-ci: $(CORNER_INPUTS) build/extracted/sg13g2_inv_1.spice
	tclsh char/kit_cell.tcl hand
	tclsh char/corners.tcl -set ci

build/signoff/egal/report.json:
	$(MAKE) --no-print-directory signoff

# doc/results.rst and doc/transitions.svg
report: corners build/signoff/egal/report.json
	tclsh char/report.tcl

#-----------------------------------------------------------------------
# Block energy bench
#-----------------------------------------------------------------------

# A report of about 36 minutes on 8 cores, not a CI gate.
YOSYS       := yosys
BLOCK_BENCH := char/block_bench.tcl char/pairs.tcl char/shapes.tcl char/capacitance.tcl \
               block/pe.v block/pe_model.tcl $(BENCH)

block-bench: build/block/bench/figures.txt build/block/bench_planted/figures.txt \
             build/block/bench/compare.txt build/kit/bench/figures.txt
	@tclsh char/block_bench.tcl raised build/block/bench/figures.txt \
	 build/block/bench_planted/figures.txt pc0
	tclsh char/plot_bench.tcl build/block/bench/periods.txt 3 build/kit/bench/periods.txt \
	 doc/block_bench.svg "make block-bench of $$(date +%F)"
	@cat build/block/bench/figures.txt build/block/bench/compare.txt build/kit/bench/figures.txt

build/block/bench/figures.txt: build/block/pe.spice $(BLOCK_BENCH)
	tclsh char/block_bench.tcl -dir build/block/bench

# planted case on a copy
build/block/bench_planted/figures.txt: build/block/pe.spice tests/faults/block_extra_load.patch $(BLOCK_BENCH)
	@mkdir -p build/block/bench_planted
	cp build/block/pe.spice build/block/bench_planted/pe.spice
	patch -F0 build/block/bench_planted/pe.spice < tests/faults/block_extra_load.patch
	tclsh char/block_bench.tcl -netlist build/block/bench_planted/pe.spice -dir build/block/bench_planted

# second measurement
build/block/bench/gates/gates.txt: build/block/loads.txt $(CELLS:%=build/extracted/%.spice) char/block_gates.tcl $(BENCH)
	tclsh char/block_gates.tcl -dir build/block/bench/gates

# PC3 is a listed miss: its gates drive the kit capture row, which the
# per-gate bench takes as linear loads (datasheet, section 7.10).
build/block/bench/compare.txt: build/block/bench/figures.txt build/block/bench/gates/gates.txt
	tclsh char/block_bench.tcl compare build/block/bench/figures.txt build/block/bench/gates/gates.txt PC3 > $@ \
	 || { cat $@; rm -f $@; exit 1; }

build/kit/pe_kit.v: block/pe_function.v block/kit_synth.tcl
	@mkdir -p build/kit
	$(YOSYS) -q -c block/kit_synth.tcl -l build/kit/synth.log

# kit cells of the netlist
build/kit/cells.stamp: build/kit/pe_kit.v
	for cell in $$(grep -o 'sg13g2_[a-z0-9_]*' $< | sort -u); do \
	    $(SIGNOFF) extract $(CONFIG) $$cell || exit 1; done
	touch $@

build/kit/bench/figures.txt: build/kit/pe_kit.v build/kit/cells.stamp char/kit_bench.tcl $(BLOCK_BENCH)
	tclsh char/kit_bench.tcl -dir build/kit/bench

# two chunks of two vectors, for CI
block-bench-short: build/block/pe.spice build/kit/pe_kit.v build/kit/cells.stamp
	tclsh char/block_bench.tcl -vectors 4 -chunks 2 -dir build/block/bench_short
	tclsh char/kit_bench.tcl -vectors 4 -chunks 2 -dir build/kit/bench_short

#-----------------------------------------------------------------------
# Tests
#-----------------------------------------------------------------------

unit:
	tclsh tests/all.tcl

sizing-check: build/extracted/egal_buf.spice
	tclsh char/sizing.tcl -check

# Each stage prints its time; the last line of signoff run is the verdict.
test:
	@$(STAGE) unit $(MAKE) --no-print-directory unit
	@$(STAGE) balance $(MAKE) --no-print-directory balance
	@$(STAGE) cells $(MAKE) --no-print-directory -j2 cells
	@$(STAGE) extract $(MAKE) --no-print-directory extract
	@$(STAGE) sizing $(MAKE) --no-print-directory sizing-check
	@$(STAGE) capacitance $(MAKE) --no-print-directory capacitance
	@$(STAGE) block $(MAKE) --no-print-directory block
	@$(STAGE) block-extract $(MAKE) --no-print-directory build/block/pe.spice build/extracted/sg13g2_inv_1.spice
	@$(STAGE) block-bench $(MAKE) --no-print-directory block-bench-short
	@$(STAGE) corners $(MAKE) --no-print-directory corners-ci
	@$(STAGE) sensitivity $(MAKE) --no-print-directory build/sensitivity/sensitivity.txt
	@$(STAGE) pairs $(MAKE) --no-print-directory pairs
	@$(STAGE) crosscheck sh -c '$(MAKE) --no-print-directory $(CROSSCHECK_INPUTS) && \
	 { $(CROSSCHECK); status=$$?; \
	   [ $$status -ne 3 ] || echo "crosscheck: listed miss, the extractions disagree (datasheet, section 7.6)"; \
	   [ $$status -eq 0 ] || [ $$status -eq 3 ]; }'
	@$(STAGE) characterise $(MAKE) --no-print-directory -j$$(nproc) characterise
	@$(STAGE) protocol $(MAKE) --no-print-directory protocol
	@$(STAGE) signoff $(SIGNOFF) run $(CONFIG); status=$$?; \
	 echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
