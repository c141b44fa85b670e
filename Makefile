# usable-regfile: slices for IHP SG13G2
SHELL      := bash
.SHELLFLAGS := -o pipefail -c
CELLS      := urf_nand4_1 urf_tgmux2_1 urf_latch_1
# Slices that char/ characterises, and so with specify delays in their Verilog models
LIB_CELLS  := urf_nand4_1 urf_tgmux2_1 urf_latch_1
PLAIN_CELLS := $(filter-out $(LIB_CELLS),$(CELLS))
AREA_ROWS  := urf_nand4_1:nand4_area
# The slices of one bit column of the macro
COLUMN     := urf_latch_1 urf_tgmux2_1
TEMPLATE   := tech/slice_template.toml
LIMITS     := signoff/urf_cells.limits.toml
CONFIG     := signoff/urf_cells.toml
CASES      := tests/cases/expressions.txt
CASE_GATES := $(shell awk '!/^ *\#/ && NF {print $$1}' $(CASES))
# Width sweep: case-list gates and our own schematics at other device widths
SWEEP      := tests/cases/sweep.txt
SWEEP_GATES := $(shell awk '!/^ *\#/ && NF {print $$1}' $(SWEEP))
SWEEP_DRAWN := $(shell awk '!/^ *\#/ && NF && $$2 ~ /\.cdl$$/ {print $$1}' $(SWEEP))
SWEEP_BASES := $(sort $(shell awk '!/^ *\#/ && NF {print $$2}' $(SWEEP)))
GATES      := $(CASE_GATES) $(SWEEP_GATES)
GATES_CONFIG := signoff/urf_gates.toml
GATE_CHECKS  := drc,lvs,lef,original,abutment,logic
PYTHON     ?= .venv/bin/python
VENV       := .venv/installed
KIT_LEF    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
GATE_TABLE := --gates $(CASE_GATES) --sources build/gates/cells --built build/gates --schematics tests/cases/gates \
              --template $(TEMPLATE)
URFGEN     := target/release/urfgen
LIMIT      ?= 20
JOBS       ?= $(shell nproc)
SEED       ?= 1

CORNERS    := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
KIT_CELLS  := sg13g2_nand4_1 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_dlhq_1
# The specify delays are the typical tables' entry at the second slew and the second load
SPECIFY_LIB   := build/lib/urf_typ_1p20V_25C.lib
SPECIFY_ENTRY := 2,2
CHAR_SOURCES  := char/characterise.py char/cell.py char/measure.py char/ngspice.py char/liberty.py char/latch.py

GDS   := $(CELLS:%=build/gds/%.gds)
LEF   := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB_EXTRACTED := $(LIB_CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
LIBS  := $(CORNERS:%=build/lib/urf_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
GATE_SOURCES := $(CASE_GATES:%=build/gates/cells/%.toml)
SWEEP_FILES  := $(SWEEP_GATES:%=build/gates/cells/%.toml) $(SWEEP_GATES:%=build/gates/cdl/%.cdl) \
                $(SWEEP_GATES:%=build/gates/verilog/%.v)
# The CDL and Verilog of every base: a gate's in tests/cases/gates, a schematic's beside it or in verilog/
SWEEP_INPUTS := $(wildcard $(foreach base,$(SWEEP_BASES),$(if $(filter %.cdl,$(base)),\
                  $(base) $(base:.cdl=.v) $(dir $(base))../verilog/$(notdir $(base:.cdl=.v)),\
                  tests/cases/gates/$(base).cdl tests/cases/gates/$(base).v)))
GATE_VIEWS   := $(GATES:%=build/gates/gds/%.gds) $(GATES:%=build/gates/lef/%.lef)

# rustup finds its toolchains through RUSTUP_HOME or HOME. With an empty HOME we take the
# rustup home that sits beside the cargo home holding the cargo proxy, as rustup installs them.
ifeq ($(origin RUSTUP_HOME)$(wildcard $(HOME)/.rustup),undefined)
  RUSTUP_BESIDE_CARGO := $(wildcard $(abspath $(dir $(realpath $(shell command -v cargo)))../../.rustup))
  ifneq ($(RUSTUP_BESIDE_CARGO),)
    export RUSTUP_HOME := $(RUSTUP_BESIDE_CARGO)
  endif
endif

.PHONY: all views gate-views gates gate-widths venv copy datasheet unit models footprint lef-read lef-tracks signoff test clean
.DELETE_ON_ERROR:
# No target is intermediate, so make keeps the models and answers and, unlike a bare .SECONDARY:, remakes
# the extraction and Liberty of a slice drawn again
.NOTINTERMEDIATE:

all: views

# Python venv, remade when requirements.txt is newer
venv: $(VENV)

$(VENV): requirements.txt
	rm -rf .venv
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: $(GDS) $(LEF) $(LIBS) $(VERILOG)
	@cat $(CELLS:%=build/model/%.solve)

# Model, answer and drawing of one slice: $(1) holds the sources, $(2) is the build folder.
# The model folder holds one model for each gate order with the fewest runs, listed in orders.txt;
# solve.py keeps the narrowest answer (then the least wire), and the answer names its model.
# The old views are removed before drawing, because .DELETE_ON_ERROR keeps a target that a failed
# recipe left unchanged, and signoff would judge the old layout of a slice that no longer solves.
define SLICE_RULES
$(2)/model/%/orders.txt: $(1)/%.toml $(TEMPLATE) $(URFGEN)
	$(URFGEN) model $$< --template $(TEMPLATE) --out $(2)/model/$$*

$(2)/model/%.answer $(2)/model/%.solve &: $(2)/model/%/orders.txt solver/solve.py | $(VENV)
	$(PYTHON) solver/solve.py $(2)/model/$$* $(2)/model/$$*.answer --limit $(LIMIT) --seed $(SEED) --later-lp \
	  | tee $(2)/model/$$*.solve

$(2)/gds/%.gds $(2)/lef/%.lef &: $(1)/%.toml $(2)/model/%/orders.txt $(2)/model/%.answer
	rm -f $(2)/gds/$$*.gds $(2)/lef/$$*.lef
	$(URFGEN) draw $$< --template $(TEMPLATE) --model $(2)/model/$$* \
	  --answer $(2)/model/$$*.answer --gds $(2)/gds/$$*.gds --lef $(2)/lef/$$*.lef
endef

$(URFGEN): $(wildcard gen/src/*.rs) gen/Cargo.toml Cargo.toml Cargo.lock
	cargo build --release --locked --bin urfgen

$(eval $(call SLICE_RULES,cells,build))

# A slice drawn from its schematic is modelled again when the schematic changes
$(CELLS:%=build/model/%/orders.txt): build/model/%/orders.txt: cdl/%.cdl
$(eval $(call SLICE_RULES,build/gates/cells,build/gates))

# Netlists with wire resistance and capacitance, as signoff simulates them; kit cells for the benches
$(EXTRACTED): build/extracted/%.spice: build/gds/%.gds cdl/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

$(KIT_EXTRACTED): build/extracted/%.spice: $(CONFIG)
	signoff extract $(CONFIG) $*

# Liberty at every corner of the specification, one ngspice thread a worker
$(LIBS) &: $(LIB_EXTRACTED) $(LIB_CELLS:%=cells/%.toml) $(LIB_CELLS:%=build/lef/%.lef) $(CHAR_SOURCES) $(LIMITS) | $(VENV)
	$(PYTHON) char/characterise.py --cells $(LIB_CELLS) --corners $(CORNERS) --limits $(LIMITS) \
	  --sources cells --netlists build/extracted --lef build/lef --out build/lib --work build/char --jobs $(JOBS)

# Verilog models: the hand-written model with specify delays from the typical Liberty
$(LIB_CELLS:%=build/verilog/%.v): build/verilog/%.v: verilog/%.v $(SPECIFY_LIB) char/specify.py char/libread.py | $(VENV)
	@mkdir -p build/verilog
	$(PYTHON) char/specify.py --cell $* --liberty $(SPECIFY_LIB) --source $< --entry $(SPECIFY_ENTRY) --out $@

# A slice without Liberty yet keeps its hand-written model as it is
ifneq ($(PLAIN_CELLS),)
$(PLAIN_CELLS:%=build/verilog/%.v): build/verilog/%.v: verilog/%.v
	@mkdir -p build/verilog
	cp $< $@
endif

# Gate sources from the case list
$(GATE_SOURCES) &: $(CASES) $(URFGEN)
	$(URFGEN) sources $(CASES) --out build/gates/cells

# Sources, schematics and models of the sweep. sweep.py writes only the files whose text changes, so
# an edited base remakes its own cases alone.
$(SWEEP_FILES) &: $(SWEEP) $(CASES) checks/sweep.py $(SWEEP_INPUTS) | $(VENV)
	$(PYTHON) checks/sweep.py $(SWEEP) --cases $(CASES) --gates tests/cases/gates --out build/gates

# A sweep case drawn from a schematic is modelled again when its CDL changes
$(SWEEP_DRAWN:%=build/gates/model/%/orders.txt): build/gates/model/%/orders.txt: build/gates/cdl/%.cdl

gate-views: $(GATE_VIEWS) $(SWEEP_FILES)

# The case list's gates and the sweep, signed off in part, built side by side with one solver thread each.
# A gate that can't be drawn is left missing, so that signoff fails its items and signoff/pending must name it.
# The solve table lists the library's slices too, so they are drawn with the gates.
gates: $(VENV) $(SWEEP_FILES)
	@mkdir -p build/gates && date +%s > build/gates/start
	-$(MAKE) -k -j $(JOBS) gate-views $(LEF)
	@for gate in $(GATES); do cat build/gates/model/$$gate.solve 2>/dev/null || echo "make: $$gate has no answer"; done
	$(PYTHON) checks/lef_read.py --tech $(KIT_LEF)/sg13g2_tech.lef --stdcell $(KIT_LEF)/sg13g2_stdcell.lef \
	  $$(ls build/gates/lef/*.lef)
	@signoff run $(GATES_CONFIG) --only $(GATE_CHECKS) > build/gates/signoff.txt 2>&1; status=$$?; \
	cat build/gates/signoff.txt; last=$$(tail -n 1 build/gates/signoff.txt); \
	case "$$last" in "SIGNOFF PARTIAL"*) ;; *) echo "make: gate sign-off ended with: $$last"; exit 1;; esac; \
	if [ $$status -ne 0 ]; then echo "make: signoff exited $$status"; exit 1; fi
	$(PYTHON) checks/gate_table.py solve $(GATE_TABLE) --also urf_nand4_1:build:cdl --also urf_tgmux2_1:build:cdl \
	  $(foreach case,$(SWEEP_GATES),--also $(case):build/gates:build/gates/cdl) --limit $(LIMIT) --out build/gates/solve.md
	@cat build/gates/solve.md
	@$(MAKE) --no-print-directory gate-widths
	@echo "make: gates took $$(( $$(date +%s) - $$(cat build/gates/start) )) s"

# Widths of the gates beside the kit cells that Yosys maps them to; the committed table must be current
gate-widths: $(VENV)
	$(PYTHON) checks/gate_table.py widths $(GATE_TABLE) --kit-lef $(KIT_LEF)/sg13g2_stdcell.lef \
	  --liberty $(KIT_LIB) --out build/gates/widths.md
	@diff -u doc/gate_widths.md build/gates/widths.md || \
	  { echo "make: doc/gate_widths.md is not what the gates give; make copy updates it"; exit 1; }

# Datasheets: our Liberty beside the kit cell simulated through the same decks, and the bench figures
DATASHEET_CELLS := urf_nand4_1 urf_tgmux2_1 urf_latch_1
KIT_urf_nand4_1 := sg13g2_nand4_1
BENCH_urf_nand4_1 := cmp_nand4
ROWS_urf_nand4_1 := nand4_delay nand4_energy
ABOUT_urf_nand4_1 := word decoder of the register file, a four-input NAND whose input A, next to the output, \
  takes the write enable
BENCH_ABOUT_urf_nand4_1 := Bench cmp_nand4 drives both cells from an sg13g2_inv_1 into four sg13g2_inv_1 inputs, \
  over every input and both edges, and gives the worst delay (nand4_delay) and the mean energy (nand4_energy) of ours \
  over the kit's.
MAXCAP_urf_nand4_1 := It is the largest load of the Liberty tables.
KIT_urf_tgmux2_1 := sg13g2_mux2_1
BENCH_urf_tgmux2_1 := cmp_tgmux
ROWS_urf_tgmux2_1 := tgmux_delay
# The kit's mux has an output buffer and ours has none, so the bench runs again at the tables' largest load
LARGE_urf_tgmux2_1 := 300f
ABOUT_urf_tgmux2_1 := read mux leaf of the register file, two transmission gates and a select inverter with no \
  output buffer, so that Y is driven through the selected input by that input's own driver
BENCH_ABOUT_urf_tgmux2_1 := Bench cmp_tgmux drives each switching input of both cells from its own sg13g2_inv_1 \
  into 10 fF, over every data and select edge, and gives the worst delay of ours over the worst of the kit's \
  (tgmux_delay). \
  It runs again with 300 fF, the largest load of our tables. The kit's mux buffers its output, while ours passes \
  the current of its input's driver, so ours falls behind as the load grows. The row is set at 10 fF.
MAXCAP_urf_tgmux2_1 := Y passes the current of the selected input's driver, and in the register file a leaf that \
  turns on shares its load with the latch behind it. Until the latch and its disturb bench exist, the limit is the \
  largest load of the Liberty tables. It will become the latch's disturb limit over the two unbuffered leaf levels.
NOTE_urf_tgmux2_1 := The tables come from an ideal ramp on the input pin. A real driver adds delay, because the \
  leaf passes the driver's resistance through to Y. The design review puts the tables about 25% optimistic behind \
  a minimum inverter into 10 fF at the slow corner (row 8 of its table). In the register file's own read path, \
  where urf_latch_1 drives the leaf and a second leaf follows, the summed slice arcs fall further short of a \
  whole-path simulation, so such a path must be timed on its whole netlist and not from these tables. Bench \
  cmp_tgmux below includes the driver.

KIT_urf_latch_1 := sg13g2_dlhq_1
# The storage node of the kit latch's netlist, which the Liberty does not name; the leakage decks set it
KIT_STORED_urf_latch_1 := qint
BENCH_urf_latch_1 := disturb
ROWS_urf_latch_1 := latch_disturb latch_disturb_mismatch
BENCH_TITLE_urf_latch_1 := Read disturb
ABOUT_urf_latch_1 := storage bit of the register file. A transmission gate writes D to the stored node S while WL \
  is high and WLB low, a clocked inverter feeds QN back to S while WL is low, and the forward inverter drives QN \
  from S. Every NMOS is 0.46 um and every PMOS 0.58 um wide. The latch has no clock inverter of its own, because \
  WL and WLB come as a complementary pair from the word-line driver
BENCH_ABOUT_urf_latch_1 := Bench disturb writes a level into the latch, closes it and then turns on an \
  urf_tgmux2_1 whose output rests at the opposite level on a capacitor, and bisects on that capacitor for the \
  largest that QN holds against, with QN high and with QN low. It gives the lesser of the two (latch_disturb), \
  and the same with mismatch (latch_disturb_mismatch). The search stops at 3,000 fF, so that figure means \
  3,000 fF or more.
MAXCAP_urf_latch_1 := It is the largest load of the Liberty tables. The setup and pulse width below hold only for \
  a lightly loaded QN, and a node that a leaf joins to QN at the opposite level must stay within the read disturb \
  figures at the end of this page.
NOTE_urf_latch_1 := Our D reaches the stored node through the transmission gate, so D's driver charges S and the \
  forward inverter's gates. That charge shows in D's capacitance and not in the energy. The kit cell takes D into \
  an inverter of its own, whose energy is counted.
SLEW_NOTE_urf_latch_1 := WL and WLB drive the write transmission gate directly, so the gate closes only when WL is \
  close to VSS and WLB close to VDD, near the end of their ramps. A straight ramp takes 1/0.6 of its 20% to 80% \
  slew, so the gate stays open for about 0.8 slews after WL has passed 50%, and the setup grows by about as much. \
  The latch relies on the sharp edges of the word-line driver and must not be driven from a slow WL.

datasheet: $(DATASHEET_CELLS:%=build/datasheets/%.md)

build/datasheets/%.md: $(LIBS) build/gds/%.gds build/lef/%.lef build/extracted/%.spice $(KIT_EXTRACTED) \
                       char/datasheet.py $(CHAR_SOURCES) char/libread.py $(LIMITS) | $(VENV)
	@mkdir -p build/datasheets
	signoff sim $(CONFIG) $(BENCH_$*) -j $(JOBS) > build/datasheets/$(BENCH_$*).txt 2>&1 || \
	  { cat build/datasheets/$(BENCH_$*).txt; exit 1; }
	@# At the larger load the row may be missed, which signoff sim reports with exit 1; datasheet.py then
	@# fails on any figure that the run did not leave
	$(if $(LARGE_$*),signoff sim $(CONFIG) $(BENCH_$*) --at cload=$(LARGE_$*) -j $(JOBS) \
	  --out build/signoff/urf_cells.sim.$(BENCH_$*).large > build/datasheets/$(BENCH_$*).large.txt 2>&1; \
	  status=$$?; if [ $$status -gt 1 ]; then cat build/datasheets/$(BENCH_$*).large.txt; exit 1; fi)
	$(PYTHON) char/datasheet.py --cell $* --kit $(KIT_$*) --about "$(ABOUT_$*)" --corners $(CORNERS) \
	  --limits $(LIMITS) --lef build/lef/$*.lef --gds build/gds/$*.gds --kit-liberty $(KIT_LIB) \
	  --netlist build/extracted/$*.spice --kit-netlist build/extracted/$(KIT_$*).spice \
	  $(if $(KIT_STORED_$*),--kit-stored $(KIT_STORED_$*)) --bench-values build/signoff/urf_cells.sim.$(BENCH_$*)/spec/values.csv \
	  --bench-command "signoff sim $(CONFIG) $(BENCH_$*)" --bench-rows $(ROWS_$*) --bench-about "$(BENCH_ABOUT_$*)" \
	  $(if $(BENCH_TITLE_$*),--bench-title "$(BENCH_TITLE_$*)") \
	  $(if $(LARGE_$*),--large-values build/signoff/urf_cells.sim.$(BENCH_$*).large/spec/values.csv \
	    --large-load "$(LARGE_$*:f=) fF" --large-at cload=$(LARGE_$*) --large-command "signoff sim $(CONFIG) $(BENCH_$*) --at cload=$(LARGE_$*)") \
	  --max-capacitance-reason "$(MAXCAP_$*)" --note "$(NOTE_$*)" \
	  $(if $(SLEW_NOTE_$*),--slew-note "$(SLEW_NOTE_$*)") \
	  --entry $(SPECIFY_ENTRY) --jobs $(JOBS) --work build/datasheets/work/$* --out $@

# Committed copies of the small views and of the gates' width table
copy: $(LEF) $(LIBS) $(VERILOG)
	mkdir -p lef lib verilog
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	if [ -f build/gates/widths.md ]; then cp build/gates/widths.md doc/gate_widths.md; fi
	if [ -d build/datasheets ]; then mkdir -p doc/datasheets && cp build/datasheets/*.md build/datasheets/*.png doc/datasheets/; fi

# Each test target prints the seconds it took, for doc/budget.md
unit: $(VENV)
	@SECONDS=0; set -x; cargo test --release --locked && (cd solver && ../$(PYTHON) -m pytest -q) \
	  && (cd checks && ../$(PYTHON) -m pytest -q); status=$$?; { set +x; } 2>/dev/null; \
	echo "make: unit took $$SECONDS s"; exit $$status

# The characteriser's and the benches' own tests, which simulate the extracted netlists
models: views $(KIT_EXTRACTED) $(VENV)
	@SECONDS=0; set -x; (cd char && ../$(PYTHON) -m pytest -q) && (cd benches && ../$(PYTHON) -m pytest -q); \
	status=$$?; { set +x; } 2>/dev/null; echo "make: models took $$SECONDS s"; exit $$status

# Stands in for signoff's area rows, which measure the bounding box of every layer (see signoff/pending),
# and holds the latch and the leaf to the macro's bit column
footprint: views $(VENV)
	@SECONDS=0; for pair in $(AREA_ROWS); do \
	  cell=$${pair%%:*}; row=$${pair#*:}; \
	  $(PYTHON) checks/footprint.py $(LIMITS) $$row --lef build/lef/$$cell.lef --gds build/gds/$$cell.gds \
	    --template $(TEMPLATE) || exit 1; \
	done; \
	$(PYTHON) checks/column.py $(COLUMN:%=build/lef/%.lef) --template $(TEMPLATE) || exit 1; \
	echo "make: footprint took $$SECONDS s"

# Metal2 of every built and committed slice LEF against the edge, reserved and pin access tracks. The gates'
# LEF files are those that make gates left, so a gate that can't be drawn has none.
lef-tracks: views $(VENV)
	@SECONDS=0; $(PYTHON) checks/lef_tracks.py --template $(TEMPLATE) --sources cells --sources build/gates/cells \
	  $(LEF) $$(ls build/gates/lef/*.lef 2>/dev/null) $(wildcard lef/*.lef) && echo "make: lef-tracks took $$SECONDS s"

# OpenROAD reads every built and committed slice LEF after the kit's LEF
lef-read: views $(VENV)
	@SECONDS=0; $(PYTHON) checks/lef_read.py --tech $(KIT_LEF)/sg13g2_tech.lef --stdcell $(KIT_LEF)/sg13g2_stdcell.lef \
	  $(LEF) $(wildcard lef/*.lef) && echo "make: lef-read took $$SECONDS s"

# The whole sign-off; only SIGNOFF PASS signs off, and SIGNOFF OPEN means every failure is pending
signoff: views
	@mkdir -p build
	@SECONDS=0; signoff run $(CONFIG) > build/signoff.txt 2>&1; status=$$?; cat build/signoff.txt; \
	last=$$(tail -n 1 build/signoff.txt); \
	case "$$last" in "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
	  *) echo "make: sign-off ended with: $$last"; exit 1;; esac; \
	if [ $$status -ne 0 ]; then echo "make: signoff exited $$status"; exit 1; fi; \
	echo "make: signoff took $$SECONDS s"

test: unit models footprint lef-read signoff gates lef-tracks

clean:
	rm -rf build
