# usable-regfile: slices for IHP SG13G2
SHELL      := bash
CELLS      := urf_nand4_1
AREA_ROWS  := urf_nand4_1:nand4_area
TEMPLATE   := tech/slice_template.toml
LIMITS     := signoff/urf_cells.limits.toml
CONFIG     := signoff/urf_cells.toml
PYTHON     ?= .venv/bin/python
VENV       := .venv/installed
KIT_LEF    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
URFGEN     := target/release/urfgen
RLIMIT     ?= 500000000
SEED       ?= 1

GDS   := $(CELLS:%=build/gds/%.gds)
LEF   := $(CELLS:%=build/lef/%.lef)

# rustup finds its toolchains through RUSTUP_HOME or HOME. With an empty HOME we take the
# rustup home that sits beside the cargo home holding the cargo proxy, as rustup installs them.
ifeq ($(origin RUSTUP_HOME)$(wildcard $(HOME)/.rustup),undefined)
  RUSTUP_BESIDE_CARGO := $(wildcard $(abspath $(dir $(realpath $(shell command -v cargo)))../../.rustup))
  ifneq ($(RUSTUP_BESIDE_CARGO),)
    export RUSTUP_HOME := $(RUSTUP_BESIDE_CARGO)
  endif
endif

.PHONY: all views venv copy unit footprint lef-read signoff test clean
.DELETE_ON_ERROR:
.SECONDARY:

all: views

# Python venv, remade when requirements.txt is newer
venv: $(VENV)

$(VENV): requirements.txt
	rm -rf .venv
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: $(GDS) $(LEF)

$(URFGEN): $(wildcard gen/src/*.rs) gen/Cargo.toml Cargo.toml Cargo.lock
	cargo build --release --locked --bin urfgen

build/model/%.smt2: cells/%.toml $(TEMPLATE) $(URFGEN)
	$(URFGEN) model $< --template $(TEMPLATE) --out $@

build/model/%.answer: build/model/%.smt2 solver/solve.py | $(VENV)
	$(PYTHON) solver/solve.py $< $@ --rlimit $(RLIMIT) --seed $(SEED)

build/gds/%.gds build/lef/%.lef &: cells/%.toml build/model/%.smt2 build/model/%.answer
	$(URFGEN) draw $< --template $(TEMPLATE) --model build/model/$*.smt2 \
	  --answer build/model/$*.answer --gds build/gds/$*.gds --lef build/lef/$*.lef

# Committed copies of the small views
copy: $(LEF)
	mkdir -p lef
	cp $(LEF) lef/

unit: $(VENV)
	cargo test --release --locked
	cd solver && ../$(PYTHON) -m pytest -q
	cd checks && ../$(PYTHON) -m pytest -q

# Stands in for signoff's area rows, which measure the bounding box of every layer (see signoff/pending)
footprint: views $(VENV)
	@for pair in $(AREA_ROWS); do \
	  cell=$${pair%%:*}; row=$${pair#*:}; \
	  $(PYTHON) checks/footprint.py $(LIMITS) $$row --lef build/lef/$$cell.lef --gds build/gds/$$cell.gds \
	    --template $(TEMPLATE) || exit 1; \
	done

# OpenROAD reads every built and committed slice LEF after the kit's LEF
lef-read: views $(VENV)
	$(PYTHON) checks/lef_read.py --tech $(KIT_LEF)/sg13g2_tech.lef --stdcell $(KIT_LEF)/sg13g2_stdcell.lef \
	  $(LEF) $(wildcard lef/*.lef)

# The whole sign-off; only SIGNOFF PASS signs off, and SIGNOFF OPEN means every failure is pending
signoff: views
	@mkdir -p build
	@signoff run $(CONFIG) > build/signoff.txt 2>&1; status=$$?; cat build/signoff.txt; \
	last=$$(tail -n 1 build/signoff.txt); \
	case "$$last" in "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
	  *) echo "make: sign-off ended with: $$last"; exit 1;; esac; \
	if [ $$status -ne 0 ]; then echo "make: signoff exited $$status"; exit 1; fi

test: unit footprint lef-read signoff

clean:
	rm -rf build
