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
# an empty list means tcl/we.tcl could not run (e.g. tcllib missing): say so, build nothing silently
ifeq ($(strip $(CELLS)),)
ifneq ($(filter-out setup setup-reports help clean,$(or $(MAKECMDGOALS),all)),)
$(error weldry: no cells found: `tclsh tcl/we.tcl present` failed (run `make setup` first))
endif
endif

.PHONY: help all setup setup-reports cell cells check-lef test clean
all: cells
setup:
	@tests/setup.sh
# also what the design reports need (gnuplot for make kit-compare)
setup-reports:
	@tests/setup.sh reports
help:
	@echo "make cell C=CELL     build/CELL/: GDS, LEF, extracted SPICE with parasitics, DRC, LVS, report"
	@echo "make cells           every cell ($(words $(CELLS)) present), in parallel with -j"
	@echo "make check-lef       committed lef/CELL.lef equal to the regenerated ones"
	@echo "make test            every check and every damaged copy (what CI runs)"

# one cell; a bad name prints the known cells and exits 2 without touching build/
cell:
	@$(WE) require-cell "$(C)" || exit 2
	@$(MAKE) --no-print-directory build/$(C)/report.txt

# the cell flow's own sources (ring.tcl and array.tcl are sourced too but do not change a cell)
CELL_FLOW  := tcl/batch.tcl tcl/weldry.tcl tcl/cells.tcl tcl/util.tcl tcl/template.tcl tcl/harness.tcl \
              tcl/views.tcl $(wildcard klayout/*.py)
build/%/report.txt: cells/%.mag schematics/%.spice $(CELL_FLOW)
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
DAMAGE_KINDS := spacing contact lefpin kitcopy template
FLOW_SRC := $(CELL_FLOW) tests/damage.tcl
build/damage/spacing/%/verdict.txt: cells/%.mag $(FLOW_SRC)
	@tclsh tests/damage.tcl spacing $* || { rm -f $@; exit 1; }
build/damage/contact/%/verdict.txt: cells/%.mag $(FLOW_SRC)
	@tclsh tests/damage.tcl contact $* || { rm -f $@; exit 1; }
build/damage/lefpin/%/verdict.txt: build/%/report.txt tests/damage.tcl klayout/lef_check.py
	@tclsh tests/damage.tcl lefpin $* || { rm -f $@; exit 1; }
build/damage/kitcopy/%/verdict.txt: tests/damage.tcl klayout/xor_kit.py tcl/cells.tcl
	@tclsh tests/damage.tcl kitcopy $* || { rm -f $@; exit 1; }
build/damage/template/%/verdict.txt: cells/%.mag tests/damage.tcl tcl/template.tcl
	@tclsh tests/damage.tcl template $* || { rm -f $@; exit 1; }
damage: $(foreach k,$(DAMAGE_KINDS),$(CELLS:%=build/damage/$(k)/%/verdict.txt))
	@tclsh tests/report.tcl damage
.PHONY: damage

# ---- pin access (tests/pin_access.tcl): the OpenROAD detailed router on a tiny placed block of
# each cell (two mirrored rows, the cell beside itself, kit taps at the ends, every signal pin
# on a net): no DRT-0073/DRT-0085, 0 route violations.  pin-access also runs a damaged copy
# (a met1 obstruction over an input pin of we_inv_1's abstract), which must fail.
build/pin_access/%/result.txt: build/%/report.txt tests/pin_access.tcl
	@tclsh tests/pin_access.tcl $* || { touch -d @0 $@; exit 1; }
build/pin_access/damage/%/verdict.txt: build/%/report.txt tests/pin_access.tcl
	@tclsh tests/pin_access.tcl damage $* || { rm -f $@; exit 1; }
pin-access:
	@$(WE) require-tools openroad
	@$(MAKE) --no-print-directory -k $(CELLS:%=build/pin_access/%/result.txt) build/pin_access/damage/we_inv_1/verdict.txt; s=$$?; \
	 n=0; f=0; for c in $(CELLS); do n=$$((n+1)); grep -q '^result PASS' build/pin_access/$$c/result.txt 2>/dev/null || f=$$((f+1)); done; \
	 echo "pin-access: $$((n-f)) of $$n cells pass"; [ $$s = 0 ] && [ $$f = 0 ]
.PHONY: pin-access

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
# reports/ci_timing.md: .ci/run on a clean clone of HEAD on two cores (taskset -c 0,1)
ci-timing:
	@tests/ci_timing.sh
.PHONY: tools bad-input test ci-timing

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
# logic fault tests on every present cell (each writes NOTAPPLICABLE where it does not fit):
# two inputs whose swap changes the function swapped (tests/damage_swap.tcl), an inner
# series node cut (tests/damage_cut.tcl); LVS and the proof must both fail.  A missed
# damage keeps its verdict, dated back so the next run repeats it; reports/damage_logic.md
LOGIC_SRC  := $(CELL_FLOW) tcl/verify/verify.tcl verilog/weldry.v build/models/tt.spice build/models/ss.spice tests/cases/ff_sequence.txt
# flip-flops first (their proof is the long one), so make -j does not end on them
SEQ_CELLS  := $(shell tclsh tcl/we.tcl of-kind seq $(CELLS))
COMB_CELLS  = $(filter-out $(SEQ_CELLS),$(CELLS))
# the device-count check (tcl/cells.tcl "count": 17 / 8 p / 9 n / 5 clocked; 24 / 12 clocked)
# on damaged copies of the flip-flops' extracted netlists: a device removed, a clock gate on D
damage-count: $(SEQ_CELLS:%=build/%/report.txt) tests/damage_count.tcl
	@tclsh tests/damage_count.tcl
.PHONY: damage-count
LOGIC_DAMAGE = $(foreach k,swap cut,$(SEQ_CELLS:%=build/damage/$(k)/%/verdict.txt)) \
               $(foreach k,swap cut,$(COMB_CELLS:%=build/damage/$(k)/%/verdict.txt))
build/damage/swap/%/verdict.txt: cells/%.mag schematics/%.spice tests/damage_swap.tcl $(LOGIC_SRC)
	@tclsh tests/damage_swap.tcl $* > /dev/null || { [ -f $@ ] && touch -d @0 $@; exit 1; }
build/damage/cut/%/verdict.txt: cells/%.mag schematics/%.spice build/%/report.txt tests/damage_cut.tcl $(LOGIC_SRC)
	@tclsh tests/damage_cut.tcl $* > /dev/null || { [ -f $@ ] && touch -d @0 $@; exit 1; }
damage-logic:
	@$(MAKE) --no-print-directory -k $(LOGIC_DAMAGE); tclsh tests/report.tcl damage-logic $(CELLS)
.PHONY: verilog check-verilog verify damage-logic

# ---- sizing rule (bench/sizing.tcl): FO4 balance of x1 cells, x2/x1 drive
# (one tclsh each: the Makefile is read again by every recursive make)
SIZING_COMB := $(shell tclsh tcl/we.tcl of-kind comb $(CELLS))
SIZING_KIT  := $(sort $(shell tclsh tcl/we.tcl kitcell $(filter %_1,$(SIZING_COMB))))
build/sizing/tt_025C_1v80/we_%.txt: build/we_%/report.txt bench/sizing.tcl build/models/tt.spice
	@mkdir -p $(dir $@); tclsh bench/sizing.tcl tt_025C_1v80 we_$* > $@.tmp && mv $@.tmp $@
build/sizing/tt_025C_1v80/sky130_%.txt: bench/sizing.tcl build/models/tt.spice
	@mkdir -p $(dir $@); tclsh bench/sizing.tcl tt_025C_1v80 sky130_$* > $@.tmp && mv $@.tmp $@
sizing: $(SIZING_COMB:%=build/sizing/tt_025C_1v80/%.txt) $(SIZING_KIT:%=build/sizing/tt_025C_1v80/%.txt)
	@tclsh bench/sizing_report.tcl
.PHONY: sizing

# ---- Liberty (tcl/char/): characterisation, checks, leakage, kit comparison
# One make job per cell and corner (ngspice pipe sessions) on build/CELL/CELL.pex.spice
# (make -j runs cells in parallel); `make lib` assembles lib/weldry__CORNER.lib (commit
# it; rerun whenever a cell changes) and check-lib regenerates and compares.  check-arcs
# re-simulates one arc per cell in its own deck; sta-check has OpenSTA read both files;
# leak C=CELL writes build/leak/CELL.txt, leak-check runs it on every cell.
CORNERS    := tt_025C_1v80 ss_100C_1v60
CHAR_SRC   := tcl/char/lib.tcl tcl/char/measure.tcl tcl/char/char.tcl tcl/cells.tcl
LIBS       := $(CORNERS:%=lib/weldry__%.lib)
# released cells: present and not held back (tcl/cells.tcl "held"; `tclsh tcl/we.tcl held` says why)
LIB_CELLS  := $(shell tclsh tcl/we.tcl released 2>/dev/null)
SAY_HELD    = tclsh tcl/we.tcl held | sed 's/^/held back from the Liberty and blocks: /'
CHAR_TT    := $(LIB_CELLS:%=build/char/tt_025C_1v80/%.lib)
CHAR_SS    := $(LIB_CELLS:%=build/char/ss_100C_1v60/%.lib)
KIT_SPICE  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
build/char/tt_025C_1v80/%.lib: build/%/report.txt build/models/tt.spice $(CHAR_SRC)
	@tclsh tcl/char/char.tcl $* tt_025C_1v80 $@
build/char/ss_100C_1v60/%.lib: build/%/report.txt build/models/ss.spice $(CHAR_SRC)
	@tclsh tcl/char/char.tcl $* ss_100C_1v60 $@
# Every fragment is made (-k: a cell that fails is named, the others still come), then
# each corner is assembled from the fragments that exist; a present cell without one is
# named in the file's header and makes `make lib` and `make check-lib` fail.
CHAR_ALL   := $(CHAR_TT) $(CHAR_SS)
char-fragments:
	@$(MAKE) --no-print-directory -k $(CHAR_ALL) || true
build/char/weldry__%.lib: char-fragments tcl/char/assemble.tcl
	@tclsh tcl/char/assemble.tcl $* $@ $(LIB_CELLS:%=build/char/$*/%.lib)
lib: $(CORNERS:%=build/char/weldry__%.lib)
	@mkdir -p lib; for c in $(CORNERS); do cp build/char/weldry__$$c.lib lib/; done; echo "lib/: $(LIBS)"; \
	 tclsh tcl/char/check_lib.tcl -complete $(LIBS)
check-lib: $(CORNERS:%=build/char/weldry__%.lib)
	@$(SAY_HELD)
	@tclsh tcl/char/check_lib.tcl $(foreach c,$(CORNERS),lib/weldry__$(c).lib build/char/weldry__$(c).lib)
build/check_arcs/%.txt: lib/weldry__%.lib build/models/tt.spice build/models/ss.spice $(CELLS:%=build/%/report.txt) tcl/char/check_arcs.tcl
	@mkdir -p $(dir $@); tclsh tcl/char/check_arcs.tcl $< $* > $@.tmp; s=$$?; cat $@.tmp; [ $$s = 0 ] && mv $@.tmp $@
check-arcs: $(CORNERS:%=build/check_arcs/%.txt)
sta-check: $(LIBS)
	@tclsh tcl/char/sta_check.tcl $(LIBS)
leak:
	@$(WE) require-cell "$(C)" || exit 2
	@$(MAKE) --no-print-directory build/$(C)/report.txt build/models/tt.spice build/models/ss.spice
	@tclsh tcl/char/leak.tcl $(C)
# CI: make leak on every present cell (make -j runs them in parallel); a failing cell's
# result is dated back so the next run repeats it; leak_check.tcl fails if any state of
# any cell leaks more than the pfet_01v8 variant (states equal by physics are reported)
build/leak/%.txt: build/%/report.txt build/models/tt.spice build/models/ss.spice tcl/char/leak.tcl tcl/char/lib.tcl tcl/char/measure.tcl
	@tclsh tcl/char/leak.tcl $* > /dev/null || { [ -f $@ ] && touch -d @0 $@; exit 1; }
# (released cells, as in the Liberty; a held cell is named with its reason on every run)
leak-check:
	@$(SAY_HELD)
	@$(MAKE) --no-print-directory -k $(LIB_CELLS:%=build/leak/%.txt); tclsh tcl/char/leak_check.tcl $(LIB_CELLS)
# damaged copies the leak check must catch (tests/damage_leak.tcl): we_inv_1 and we_nand2_1
# with every pull-up made pfet_01v8, and a result file with one verdict edited to a failure
damage-leak: build/we_inv_1/report.txt build/we_nand2_1/report.txt build/models/tt.spice build/models/ss.spice
	@tclsh tests/damage_leak.tcl
# the nearest kit cells through the same harness (kit netlists, no parasitics): every
# released cell beside the kit cell named in tcl/cells.tcl (WELDRY:KIT; a kit cell shared by
# two Weldry cells is measured once, with the first one's pins; the kit's buffers drive X)
KIT_PAIRS  := $(shell tclsh tcl/we.tcl kitpairs 2>/dev/null)
KIT_CELLS  := $(sort $(foreach p,$(KIT_PAIRS),$(lastword $(subst :, ,$(p)))))
build/kit_compare/sky130_fd_sc_hd__%.lib: build/models/tt.spice $(CHAR_SRC)
	@tclsh tcl/char/char.tcl $(firstword $(subst :, ,$(firstword $(filter %:$*,$(KIT_PAIRS))))) tt_025C_1v80 $@ \
	    -netlist $(KIT_SPICE) -subckt sky130_fd_sc_hd__$* -name sky130_fd_sc_hd__$* -kit 1 $(if $(filter buf_%,$*),-pinmap "X Y")
KIT_CMP    := $(foreach p,$(KIT_PAIRS),$(firstword $(subst :, ,$(p))))
# (-k: a Weldry cell whose characterisation fails is named in the report as such)
KIT_FRAGS  := $(filter $(KIT_CMP:%=build/char/tt_025C_1v80/%.lib),$(CHAR_TT)) \
              $(KIT_CELLS:%=build/kit_compare/sky130_fd_sc_hd__%.lib)
kit-compare: tcl/char/kit_compare.tcl
	@$(MAKE) --no-print-directory -k $(KIT_FRAGS) || true; tclsh tcl/char/kit_compare.tcl reports/kit_compare.md reports/kit_leakage.png
# Liberty copies, one per corner and cell, with one delay table of the checked arc halved
# (cell_rise at tt, cell_fall at ss; tests/damage_liberty.tcl): check-arcs on the copy, that
# cell alone, must fail naming the table; the clean result is build/check_arcs/CORNER.txt.
# reports/damage_liberty.md
# (corners interleaved: tests/damage_liberty.tcl runs one check-arcs per corner at a time)
LIB_DAMAGE := $(foreach x,$(CELLS),$(CORNERS:%=build/damage/liberty/%/$(x)/verdict.txt))
LIB_DAMAGE_SRC := tests/damage_liberty.tcl tcl/char/check_arcs.tcl
build/damage/liberty/tt_025C_1v80/%/verdict.txt: lib/weldry__tt_025C_1v80.lib build/check_arcs/tt_025C_1v80.txt $(LIB_DAMAGE_SRC)
	@tclsh tests/damage_liberty.tcl tt_025C_1v80 $* > /dev/null || { [ -f $@ ] && touch -d @0 $@; exit 1; }
build/damage/liberty/ss_100C_1v60/%/verdict.txt: lib/weldry__ss_100C_1v60.lib build/check_arcs/ss_100C_1v60.txt $(LIB_DAMAGE_SRC)
	@tclsh tests/damage_liberty.tcl ss_100C_1v60 $* > /dev/null || { [ -f $@ ] && touch -d @0 $@; exit 1; }
damage-liberty:
	@$(MAKE) --no-print-directory -k $(LIB_DAMAGE); tclsh tests/report.tcl damage-liberty $(CELLS)
# wall time of the whole characterisation, both corners, at -j2 and -j8 (a report, not a test)
char-timing: build/models/tt.spice build/models/ss.spice
	@$(MAKE) --no-print-directory -k $(CELLS:%=build/%/report.txt) || true; tclsh tcl/char/timing.tcl reports/char_timing.md 2 8
.PHONY: lib check-lib check-arcs sta-check leak leak-check damage-leak kit-compare damage-liberty char-timing char-fragments

# ---- ring oscillators (tcl/ring.tcl builds, tcl/ring_check.tcl proves)
# make ro G=GATE N=N [ENABLE=PIN] [INPUT=PIN] [K=K] [FLOP=CELL]: we::ring in batch Magic ->
# build/ro/GATE_N/: layout on rows, GDS, extraction with parasitics, LVS netlist, Magic
# drc(full) and KLayout DRC, netgen LVS.  ENABLE: the NAND input taking EN (default A);
# INPUT: the gate input in the ring (default A/A1); the output path divides by 2^K
# (default 3; K=0 leaves the divider out).
# make ro-check: one ring per gate at N=31 (the divider simulated in we_inv_1's), ngspice at
# tt and ss against 2N x the mean Liberty stage delay, and the bad arguments of `make ro`;
# the CI stage.  make ro-sweep: we_inv_1 at N=11, 31, 101 (those two without the divider).
# Both write reports/rings.md (every ring built so far) and fail if any ring fails.
# RO_LIBDIR: where weldry__CORNER.lib is read (default lib/; RO_LIBDIR=build/char for the
# Liberty of `make lib` before it is committed).
RO_GATES := we_inv_1 we_buf_1 we_nand2_1 we_nand3_1 we_nor2_1 we_nor3_1 \
            we_aoi21_1 we_aoi22_1 we_aoi211_1 we_oai21_1 we_oai22_1 we_oai211_1
RO_CI    := $(RO_GATES:%=%_31)
RO_SWEEP := we_inv_1_11 we_inv_1_31 we_inv_1_101
RO_RINGS := $(RO_CI) we_inv_1_11 we_inv_1_101
RO_LIBDIR ?= lib
RO_SRC   := tcl/ring.tcl tcl/util.tcl tcl/views.tcl tcl/harness.tcl tcl/cells.tcl tcl/char/lib.tcl \
            $(wildcard cells/*.mag schematics/*.spice)
N        ?= 31
ro_n      = $(lastword $(subst _, ,$(1)))
ro_gate   = $(patsubst %_$(call ro_n,$(1)),%,$(1))
# the Magic log goes beside the ring (or its .failed folder); bad arguments leave build/ alone
ro:
	@test -n "$(G)" || { echo "weldry: give a gate: make ro G=GATE N=N (e.g. G=we_oai22_1 N=31)" >&2; exit 2; }
	@$(WE) require-tools magic klayout netgen openroad
	@log=$$(mktemp); d=build/ro/$(G)_$(N); \
	 WE_CMD="ring $(G) -stages $(N)$(if $(ENABLE), -enable $(ENABLE))$(if $(INPUT), -input $(INPUT))$(if $(K), -divide $(K))$(if $(FLOP), -ff $(FLOP))" $(MAGIC) tcl/batch.tcl > $$log 2>&1 < /dev/null; s=$$?; \
	 grep '^weldry:' $$log >&2; \
	 if [ -d $$d.failed ]; then mv $$log $$d.failed/magic.log; elif [ $$s = 0 ]; then mv $$log $$d/magic.log; else rm -f $$log; fi; \
	 [ $$s = 0 ] && awk '{v[$$1]=$$2} END {printf "%s: %s  %s x %s um, drc magic %s klayout %s, lvs %s, %.1f s\n", v["ring"], v["result"], v["width_um"], v["height_um"], v["drc_magic"], v["drc_klayout"], v["lvs"], v["build_ms"]/1000}' $$d/report.txt; \
	 exit $$s
build/ro/%/report.txt: $(RO_SRC)
	@$(MAKE) --no-print-directory ro G=$(call ro_gate,$*) N=$(call ro_n,$*) $(if $(RO_K),K=$(RO_K))
# the N sweep is about the ring: built without the divider (its simulation would be long)
build/ro/we_inv_1_11/report.txt build/ro/we_inv_1_101/report.txt: RO_K := 0
# the divider is the same in every ring: simulated (2^(K+1) ring cycles) in the fastest one
RO_DIVIDER := we_inv_1_31
build/ro/%/sim_tt.txt: build/ro/%/report.txt build/models/tt.spice tcl/ring_check.tcl $(wildcard $(RO_LIBDIR)/weldry__tt_025C_1v80.lib)
	@WE_LIBDIR=$(RO_LIBDIR) tclsh tcl/ring_check.tcl sim build/ro/$* tt -divider $(if $(filter $*,$(RO_DIVIDER)),1,0) || { touch -d @0 $@; exit 1; }
build/ro/%/sim_ss.txt: build/ro/%/report.txt build/models/ss.spice tcl/ring_check.tcl $(wildcard $(RO_LIBDIR)/weldry__ss_100C_1v60.lib)
	@WE_LIBDIR=$(RO_LIBDIR) tclsh tcl/ring_check.tcl sim build/ro/$* ss -divider $(if $(filter $*,$(RO_DIVIDER)),1,0) || { touch -d @0 $@; exit 1; }
# a ring's report is an intermediate of its simulations: make would delete it
.PRECIOUS: build/ro/%/report.txt
# the report covers the rings asked for and any other of RO_RINGS already built
ro_report = tclsh tcl/ring_check.tcl report $(sort $(1:%=build/ro/%) $(patsubst %/report.txt,%,$(wildcard $(RO_RINGS:%=build/ro/%/report.txt))))
# then the period check on a damaged Liberty (the gate's delays halved) against each
# ring's simulated period, which must fail (ring_check.tcl damage; no new simulation)
ro-check: build/models/tt.spice build/models/ss.spice
	@s=0; tclsh tcl/ring_check.tcl badinput || s=1; \
	 $(MAKE) --no-print-directory -k $(foreach r,$(RO_CI),build/ro/$(r)/sim_tt.txt build/ro/$(r)/sim_ss.txt) || s=1; \
	 n=0; c=0; for r in $(RO_CI); do for k in tt ss; do n=$$((n+1)); \
	   WE_LIBDIR=$(RO_LIBDIR) tclsh tcl/ring_check.tcl damage build/ro/$$r $$k && c=$$((c+1)); done; done; \
	 echo "ro-check damage: caught $$c of $$n (Liberty delays of the ring's gate halved)"; [ $$c = $$n ] || s=1; \
	 $(call ro_report,$(RO_CI)) || s=1; exit $$s
ro-sweep: build/models/tt.spice build/models/ss.spice
	@s=0; $(MAKE) --no-print-directory -k $(foreach r,$(RO_SWEEP),build/ro/$(r)/sim_tt.txt build/ro/$(r)/sim_ss.txt) || s=1; \
	 $(call ro_report,$(RO_SWEEP)) || s=1; exit $$s
.PHONY: ro ro-check ro-sweep

# ---- flip-flop comparison (bench/ff/ffbench.tcl): we_tspcff_1, we_tgff_1 (extracted, with
# parasitics) and the kit's dfxtp_1 on one bench at tt and ss; writes reports/ff_compare.md
FF_CELLS := $(filter we_tspcff_1 we_tgff_1,$(CELLS))
ffbench: $(FF_CELLS:%=build/%/report.txt) build/models/tt.spice build/models/ss.spice
	@tclsh bench/ff/ffbench.tcl
# the sizing sweep around the drawn we_tspcff_1 (schematic level, one make job per point):
# robustness decks, capture and power at tt and ss, static hold; reports/tspcff_sweep.md
TSPC_POINTS := $(shell tclsh bench/ff/tspc_robust_sweep.tcl names 2>/dev/null)
TSPC_SWEEP_SRC := bench/ff/tspc_robust_sweep.tcl bench/ff/tspc_robust.tcl bench/ff/tspc_bench.tcl schematics/we_tspcff_1.spice
build/tspc_robust/point_%.txt: $(TSPC_SWEEP_SRC) build/models/tt.spice build/models/ss.spice
	@tclsh bench/ff/tspc_robust_sweep.tcl point $*
tspc-sweep: $(TSPC_POINTS:%=build/tspc_robust/point_%.txt)
	@tclsh bench/ff/tspc_robust_sweep.tcl report reports/tspcff_sweep.md > /dev/null && echo "reports/tspcff_sweep.md"
.PHONY: ffbench tspc-sweep

# ---- blocks placed and routed by OpenROAD-flow-scripts, signed off (blocks/, blocks/flow.tcl)
# make sr MODE=1x32|4x8 [FF=tspc|tg|dfxtp]  build/sr/MODE[_FF]/: ORFS, Magic+KLayout DRC,
#      netgen LVS, OpenSTA tt/ss, report.txt, PNG (a bad MODE/FF: the allowed ones, exit 2)
# make sr-sim MODE=.. [CORNER=tt|ss] [ACT=0|12.5|100] [FF=..]  ngspice on the extracted
#      register (default: both corners, all three activities)
# make sr-power      reports/sr_power.md: tspc, tg and the kit's dfxtp_1, both modes, tt and ss
# make block         build/every/: one of every present row cell, routed and signed off
#      (CI runs it on every landing); make block-report writes reports/block_timing.md
FF        ?= tspc
SR_FF_tspc  := we_tspcff_1
SR_FF_tg    := we_tgff_1
SR_FF_dfxtp :=
sr_work    = build/sr/$(if $(filter tspc,$(2)),$(1),$(1)_$(2))
SR_CORNERS := $(if $(CORNER),$(CORNER),tt ss)
SR_ACTS    := $(if $(ACT),$(ACT),0 12.5 100)
sr:
	@tclsh blocks/sr/sr.tcl check "$(MODE)" "$(FF)" || exit 2
	@$(WE) require-tools openroad magic klayout netgen sta
	@for c in we_buf_2 $(SR_FF_$(FF)); do $(WE) require-cell $$c || exit 2; done
	@$(MAKE) --no-print-directory build/we_buf_2/report.txt $(if $(SR_FF_$(FF)),build/$(SR_FF_$(FF))/report.txt)
	@tclsh blocks/sr/sr.tcl "$(MODE)" "$(FF)"
tests/cases/lfsr_%.txt: blocks/sr/lfsr.tcl
	@tclsh blocks/sr/lfsr.tcl $* $@
# the arguments are checked before anything is made (a bad one leaves build/ as it was)
sr-sim:
	@for c in $(SR_CORNERS); do for a in $(SR_ACTS); do tclsh blocks/sr/sim.tcl check "$(MODE)" $$c $$a "$(FF)" || exit 2; done; done
	@$(MAKE) --no-print-directory build/models/tt.spice build/models/ss.spice $(SR_ACTS:%=tests/cases/lfsr_%.txt)
	@test -f $(call sr_work,$(MODE),$(FF))/report.txt || $(MAKE) --no-print-directory sr MODE=$(MODE) FF=$(FF)
	@s=0; for c in $(SR_CORNERS); do for a in $(SR_ACTS); do tclsh blocks/sr/sim.tcl $(MODE) $$c $$a $(FF) || s=1; done; done; exit $$s
sr-power: build/models/tt.spice build/models/ss.spice tests/cases/lfsr_0.txt tests/cases/lfsr_12.5.txt tests/cases/lfsr_100.txt
	@for f in tspc tg dfxtp; do for m in 1x32 4x8; do \
	   test -f $$(tclsh blocks/sr/sr.tcl workdir $$m $$f)/report.txt || $(MAKE) --no-print-directory sr MODE=$$m FF=$$f || true; \
	   for c in tt ss; do for a in 0 12.5 100; do test -f $$(tclsh blocks/sr/sr.tcl workdir $$m $$f)/sim/$${c}_$$a.txt || tclsh blocks/sr/sim.tcl $$m $$c $$a $$f || true; done; done; \
	 done; done
	@tclsh blocks/sr/power.tcl reports/sr_power.md
# CI: the register with we_tspcff_1 in both modes, routed and signed off, each simulated at
# one corner and activity (1x32 at tt and 100%, where the neighbour hold race once failed;
# 4x8 at ss and 12.5%), the two side by side on one ORFS core each.  The rest of the matrix
# (both corners, three activities, tg and dfxtp): make sr-power.
sr-check: build/models/tt.spice build/models/ss.spice tests/cases/lfsr_12.5.txt tests/cases/lfsr_100.txt
	@mkdir -p build; s=0; \
	 ( $(MAKE) --no-print-directory sr MODE=1x32 NUM_CORES=1 && $(MAKE) --no-print-directory sr-sim MODE=1x32 CORNER=tt ACT=100 ) > build/sr_check_1x32.log 2>&1 & p1=$$!; \
	 ( $(MAKE) --no-print-directory sr MODE=4x8 NUM_CORES=1 && $(MAKE) --no-print-directory sr-sim MODE=4x8 CORNER=ss ACT=12.5 ) > build/sr_check_4x8.log 2>&1 & p2=$$!; \
	 wait $$p1 || s=1; wait $$p2 || s=1; \
	 for m in 1x32 4x8; do grep -h '^sr-sim\|^result\|^weldry:\|Error' build/sr_check_$$m.log | sed "s/^/sr-check $$m: /"; done; exit $$s
block: $(LIB_CELLS:%=build/%/report.txt)
	@$(WE) require-tools openroad magic klayout netgen sta
	@$(SAY_HELD)
	@tclsh blocks/every/every.tcl
block-report:
	@tclsh blocks/every/timing.tcl reports/block_timing.md
.PHONY: sr sr-sim sr-power sr-check block block-report

# ---- DUT array (tcl/array.tcl builds, tcl/array_check.tcl proves)
# make array [DUTS="CELL ..."] [ROWS=1..8] [COLS=1..8] [OUT=DIR]: we::array in batch
#      Magic -> build/array/ (OUT): DUT sites under 3-to-8 row/column select made of
#      Weldry gates, SENSE = the selected DUT's output, the DUTs on VPWR_DUT (met4);
#      routed by OpenROAD, Magic drc(full) + KLayout DRC + netgen LVS.  Default DUTS:
#      the x1 gates and the flip-flops that are present (report.txt: default_absent).
#      A bad argument names itself, exits non-zero and leaves build/ alone.
# make array-check: the default 8x8 array (build + sign-off) and a timing probe of its
#      address walk (the first 2 steps in ngspice, the whole walk extrapolated: too slow
#      for CI, see README); the walk itself on a WALK_ROWS x WALK_COLS sub-array of the
#      same mix (build/array_walk/, ngspice with R and C); an array of ARRAY_LEAK only
#      (build/array_leak/, LEAK_ROWS x LEAK_COLS) + its leakage read on VPWR_DUT against
#      make leak within 10%; reports/array.md with the wall times.
ARRAY_LEAK ?= we_aoi22_1
WALK_ROWS  ?= 4
WALK_COLS  ?= 4
LEAK_ROWS  ?= 4
LEAK_COLS  ?= 4
ARRAY_ARGS  = $(if $(filter command line,$(origin DUTS)), -cells {$(DUTS)})$(if $(filter command line,$(origin ROWS)), -rows {$(ROWS)})$(if $(filter command line,$(origin COLS)), -cols {$(COLS)})$(if $(filter command line,$(origin OUT)), -out {$(OUT)})
array:
	@$(WE) require-tools magic klayout netgen openroad
	@log=$$(mktemp); d=$(if $(OUT),$(OUT),build/array); d=$${d%/}; \
	 WE_CMD="array$(ARRAY_ARGS)" $(MAGIC) tcl/batch.tcl > $$log 2>&1 < /dev/null; s=$$?; \
	 grep '^weldry:' $$log >&2; \
	 if [ -d $$d.failed ]; then mv $$log $$d.failed/magic.log; elif [ $$s = 0 ]; then mv $$log $$d/magic.log; else rm -f $$log; fi; \
	 [ $$s = 0 ] && awk '{v[$$1]=$$2} END {printf "%s: %s  %s x %s um, %s DUTs, drc magic %s klayout %s, lvs %s, route violations %s, %.0f s\n", v["array"], v["result"], v["width_um"], v["height_um"], v["duts"], v["drc_magic"], v["drc_klayout"], v["lvs"], v["route_violations"], v["build_ms"]/1000}' $$d/report.txt; \
	 exit $$s
array-check: build/models/tt.spice
	@t0=$$(date +%s); s=0; \
	 $(MAKE) --no-print-directory array || s=1; \
	 for d in build/array build/array.failed; do test -f $$d/plan.tcl && { tclsh tcl/array_check.tcl probe $$d 2 > /dev/null || s=1; break; }; done; \
	 $(MAKE) --no-print-directory array ROWS=$(WALK_ROWS) COLS=$(WALK_COLS) OUT=build/array_walk && tclsh tcl/array_check.tcl walk build/array_walk > /dev/null || s=1; \
	 $(MAKE) --no-print-directory array DUTS=$(ARRAY_LEAK) ROWS=$(LEAK_ROWS) COLS=$(LEAK_COLS) OUT=build/array_leak || s=1; \
	 test -f build/leak/$(ARRAY_LEAK).txt || $(MAKE) --no-print-directory leak C=$(ARRAY_LEAK) > /dev/null || true; \
	 tclsh tcl/array_check.tcl leak build/array_leak build/leak/$(ARRAY_LEAK).txt > /dev/null || s=1; \
	 tclsh tcl/array_check.tcl report reports/array.md build/array build/array_walk build/array_leak $$(( $$(date +%s) - t0 )); \
	 for f in build/array_walk/walk.txt build/array_leak/leak.txt; do test -f $$f && grep '^result' $$f | sed "s|^|$$f: |"; done; \
	 echo "reports/array.md"; exit $$s
.PHONY: array array-check
