#=======================================================================
# Makefile    build, extract and sign off the egal cells
#=======================================================================

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF  := signoff
STAGE    := scripts/stage
CONFIG   := signoff/egal.toml

CELLS    := egal_buf egal_and2 egal_or2 egal_xor2
GENERATOR := layout/build.tcl layout/template.tcl layout/devices.tcl layout/finish.tcl

export PDK_ROOT

.PHONY: all cells extract signoff capacitance sizing sizing-check unit test views clean

all: signoff

#-----------------------------------------------------------------------
# Cells
#-----------------------------------------------------------------------

cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds build/lef/%.lef: layout/%.tcl $(GENERATOR)
	@mkdir -p build/log
	$(MAGIC) layout/build.tcl $* build < /dev/null > build/log/$*.log 2>&1 || { cat build/log/$*.log; exit 1; }

# copy rebuilt abstracts over the committed ones
views: cells
	cp $(CELLS:%=build/lef/%.lef) lef/

#-----------------------------------------------------------------------
# Extraction and sign-off
#-----------------------------------------------------------------------

extract: cells
	$(SIGNOFF) extract $(CONFIG)

signoff: extract
	@$(SIGNOFF) run $(CONFIG); status=$$?; \
	 echo "signoff/pending:"; cat signoff/pending; exit $$status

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

# evaluation widths per network depth, from the schematics
sizing:
	tclsh char/sizing.tcl

#-----------------------------------------------------------------------
# Tests
#-----------------------------------------------------------------------

unit:
	tclsh tests/all.tcl

sizing-check:
	tclsh char/sizing.tcl -check

# Each stage prints its time; the last line of signoff run is the verdict.
test:
	@$(STAGE) unit $(MAKE) --no-print-directory unit
	@$(STAGE) sizing $(MAKE) --no-print-directory sizing-check
	@$(STAGE) cells $(MAKE) --no-print-directory -j2 cells
	@$(STAGE) extract $(MAKE) --no-print-directory extract
	@$(STAGE) capacitance $(MAKE) --no-print-directory capacitance
	@$(STAGE) signoff $(SIGNOFF) run $(CONFIG); status=$$?; \
	 echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
