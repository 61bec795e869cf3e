# ------------------------------------------------------------------------------
# Makefile : build, benches and sign-off of the entropy macro
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SEED    ?= 1
CORNER  ?= tt
CORNERS := tt slow_cold fast_hot
JOBS    ?= $(shell nproc)
RUNS    := build/runs

.PHONY: all netlists rtl check-seed typ corners mc harvest entropy standby layout pex model \
        datasheet test signoff pending clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
netlists: circuits/array_core.spice circuits/entropy_array.spice benches/harvest.sp benches/rewake.sp

circuits/array_core.spice circuits/entropy_array.spice: scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py

benches/harvest.sp: scripts/gen_harvest.py
	$(PYTHON) scripts/gen_harvest.py

benches/rewake.sp: scripts/gen_rewake.py
	$(PYTHON) scripts/gen_rewake.py

rtl: build/rtl/harvest_cosim.vvp

build/rtl/harvest_cosim.vvp: rtl/harvest_cosim.sv rtl/harvest_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -s harvest_cosim -o $@ rtl/harvest_cosim.sv rtl/harvest_sequencer.sv

# ------------------------------------------------------------------------------
# Benches by hand
# ------------------------------------------------------------------------------
check-seed:
	@echo "$(SEED)" | grep -Eq '^[1-9][0-9]*$$' || { echo "error: SEED must be a whole number of 1 or more, not '$(SEED)'" >&2; exit 2; }

harvest: all check-seed
	$(PYTHON) benches/run_deck.py benches/harvest.sp --corner $(CORNER) --seed $(SEED) \
	    --out $(RUNS)/harvest/$(CORNER)_$(SEED) --post "$(PYTHON) benches/harvest_post.py" \
	    | grep -E '^(bits row|bit_errors|read_errors|read_flips|enable_to_data_ns|energy_pj) '
	$(PYTHON) benches/entropy.py --corner $(CORNER) --seed $(SEED) --out $(RUNS)/entropy/$(CORNER)_$(SEED) \
	    | grep -E '^(min_entropy_bits|ratio) |estimate'

entropy: check-seed
	$(PYTHON) benches/entropy.py --corner $(CORNER) --seed $(SEED) --out $(RUNS)/entropy/$(CORNER)_$(SEED)

standby:
	$(PYTHON) benches/run_deck.py benches/standby.sp --corner fast_hot --out $(RUNS)/standby/fast_hot

typ: all
	$(MAKE) --no-print-directory harvest CORNER=tt SEED=$(SEED)
	$(MAKE) --no-print-directory standby

corners: all
	for corner in $(CORNERS); do \
	    $(MAKE) --no-print-directory harvest CORNER=$$corner SEED=$(SEED) || exit 1; \
	done

mc: check-seed
	for seed in 1 2 3 4; do \
	    $(MAKE) --no-print-directory entropy CORNER=$(CORNER) SEED=$$seed || exit 1; \
	done

layout pex:
	@echo "error: make $@: the array layout (Magic Tcl from the kit's generators) is not built yet; see signoff/pending" >&2; exit 1

model:
	@echo "error: make model: the real-number model of the macro is not built yet; see signoff/pending" >&2; exit 1

datasheet:
	@echo "error: make datasheet: the datasheet is not built yet; see signoff/pending" >&2; exit 1

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

signoff: all
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
	    signoff run -j $(JOBS) $$config; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
