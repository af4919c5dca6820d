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

# ---- Verilog models and the functional proof (tcl/verilog.tcl, tcl/verify/)
# verilog/weldry.v is generated from tcl/cells.tcl and, once it exists, the tt Liberty
# (commit the output); check-verilog compiles it in Icarus and compares it with a
# fresh generation.  verify: ngspice on each cell's extracted netlist with parasitics
# against Icarus on the same vectors, tt and ss, one result file per cell.
VERILOG_LIB := $(wildcard lib/weldry__tt_025C_1v80.lib)
verilog/weldry.v: tcl/verilog.tcl tcl/cells.tcl tcl/verify/liberty.tcl $(VERILOG_LIB)
	@tclsh tcl/verilog.tcl
verilog: verilog/weldry.v
check-verilog: verilog/weldry.v
	@tclsh tcl/verify/check_verilog.tcl
tests/cases/ff_sequence.txt: tcl/verify/ff_sequence.tcl
	@tclsh tcl/verify/ff_sequence.tcl $@
# a failed proof keeps its result file but dates it back, so the next run repeats it
build/verify/%.txt: build/%/report.txt verilog/weldry.v build/models/tt.spice build/models/ss.spice \
                    tests/cases/ff_sequence.txt tcl/verify/verify.tcl tcl/cells.tcl
	@tclsh tcl/verify/verify.tcl $* > /dev/null || { touch -d @0 $@; exit 1; }
verify:
	@$(MAKE) --no-print-directory -k $(CELLS:%=build/verify/%.txt); tclsh tcl/verify/summary.tcl $(CELLS)
# fault tests: swapped A1/B1 of we_aoi21_1, cut nfet stack node of we_nand3_1 (LVS and proof must fail)
build/damage/swap/%/verdict.txt: cells/%.mag schematics/%.spice tests/damage_swap.tcl tcl/verify/verify.tcl verilog/weldry.v build/models/tt.spice build/models/ss.spice
	@tclsh tests/damage_swap.tcl $* || { rm -f $@; exit 1; }
build/damage/cut/%/verdict.txt: cells/%.mag schematics/%.spice tests/damage_cut.tcl tcl/verify/verify.tcl verilog/weldry.v build/models/tt.spice build/models/ss.spice
	@tclsh tests/damage_cut.tcl $* || { rm -f $@; exit 1; }
damage-logic: build/damage/swap/we_aoi21_1/verdict.txt build/damage/cut/we_nand3_1/verdict.txt
.PHONY: verilog check-verilog verify damage-logic
