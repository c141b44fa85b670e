# usable-regfile: slices for IHP SG13G2
CELLS      := urf_nand4_1
TEMPLATE   := tech/slice_template.toml
PYTHON     ?= .venv/bin/python
URFGEN     := target/release/urfgen
RLIMIT     ?= 500000000
SEED       ?= 1

GDS   := $(CELLS:%=build/gds/%.gds)
LEF   := $(CELLS:%=build/lef/%.lef)

.PHONY: all views copy unit test signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: views

views: $(GDS) $(LEF)

$(URFGEN): $(wildcard gen/src/*.rs) gen/Cargo.toml Cargo.toml Cargo.lock
	cargo build --release --locked --bin urfgen

build/model/%.smt2: cells/%.toml $(TEMPLATE) $(URFGEN)
	$(URFGEN) model $< --template $(TEMPLATE) --out $@

build/model/%.answer: build/model/%.smt2 solver/solve.py
	$(PYTHON) solver/solve.py $< $@ --rlimit $(RLIMIT) --seed $(SEED)

build/gds/%.gds build/lef/%.lef &: cells/%.toml build/model/%.smt2 build/model/%.answer
	$(URFGEN) draw $< --template $(TEMPLATE) --model build/model/$*.smt2 \
	  --answer build/model/$*.answer --gds build/gds/$*.gds --lef build/lef/$*.lef

# Committed copies of the small views
copy: $(LEF)
	mkdir -p lef
	cp $(LEF) lef/

unit:
	cargo test --release --locked
	$(PYTHON) -m pytest -q solver

signoff: views
	signoff run signoff/urf_cells.toml

test: unit signoff

clean:
	rm -rf build
