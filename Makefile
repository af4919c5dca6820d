# Weldry: the flow's table of contents.  `make help` lists the targets.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
export PDK_ROOT PDK
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
WE         := tclsh tcl/we.tcl
# cells whose layout and schematic are committed
CELLS      := $(shell tclsh tcl/we.tcl present 2>/dev/null)

.PHONY: help all setup cell cells check-lef test clean
all: cells
setup:
	@tests/setup.sh
help:
	@echo "make cell C=CELL     build/CELL/: GDS, LEF, extracted SPICE with parasitics, DRC, LVS, report"
	@echo "make cells           every cell ($(words $(CELLS)) present), in parallel with -j"
	@echo "make check-lef       committed lef/CELL.lef equal to the regenerated ones"
	@echo "make test            every check and every damaged copy (what CI runs)"

# one cell; a bad name prints the known cells and exits 2 without touching build/
cell:
	@$(WE) require-cell "$(C)" || exit 2
	@$(MAKE) --no-print-directory build/$(C)/report.txt

build/%/report.txt: cells/%.mag schematics/%.spice $(wildcard tcl/*.tcl klayout/*.py)
	@$(WE) require-tools magic klayout netgen
	@mkdir -p build
	@WE_CMD="views $*" $(MAGIC) tcl/batch.tcl > build/$*.log 2>&1 || { tail -3 build/$*.log; exit 1; }
	@sed -n '1,14p' $@ | tr '\n' ' ' | sed 's/$$/\n/'

cells: $(CELLS:%=build/%/report.txt)

# committed abstracts equal the regenerated ones
check-lef: $(CELLS:%=build/%/report.txt)
	@$(WE) check-lef $(CELLS)

clean:
	rm -rf build

# model decks, one per kit corner, generated from the kit
build/models/%.spice: tcl/models.tcl
	@tclsh tcl/models.tcl $* $@
models: build/models/tt.spice build/models/ss.spice build/models/ff.spice
.PHONY: models

# ---- damaged copies (tests/damage.tcl): each must be caught
DAMAGE_KINDS := spacing contact lefpin
FLOW_SRC := $(wildcard tcl/*.tcl klayout/*.py) tests/damage.tcl
build/damage/spacing/%/verdict.txt: cells/%.mag $(FLOW_SRC)
	@tclsh tests/damage.tcl spacing $* || { rm -f $@; exit 1; }
build/damage/contact/%/verdict.txt: cells/%.mag $(FLOW_SRC)
	@tclsh tests/damage.tcl contact $* || { rm -f $@; exit 1; }
build/damage/lefpin/%/verdict.txt: build/%/report.txt tests/damage.tcl klayout/lef_check.py
	@tclsh tests/damage.tcl lefpin $* || { rm -f $@; exit 1; }
damage: $(foreach k,$(DAMAGE_KINDS),$(CELLS:%=build/damage/$(k)/%/verdict.txt))
	@tclsh tests/report.tcl damage
.PHONY: damage

# ---- reports
report-cells: cells
	@tclsh tests/report.tcl buildtime 5 we_inv_1
	@tclsh tests/report.tcl cells
.PHONY: report-cells

# copy regenerated abstracts into lef/ (commit them; check-lef compares)
update-lef: $(CELLS:%=build/%/report.txt)
	@for c in $(CELLS); do cp build/$$c/$$c.lef lef/$$c.lef; done; echo "lef/: $(words $(CELLS)) abstracts"
.PHONY: update-lef

# ---- tests
tools:
	@$(WE) require-tools magic netgen klayout ngspice openroad sta yosys iverilog
	@echo "tools: all on PATH, PDK_ROOT=$(PDK_ROOT)"
bad-input:
	@tests/bad_input.sh
test:
	@tclsh tests/run.tcl
.PHONY: tools bad-input test
