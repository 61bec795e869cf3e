# ------------------------------------------------------------------------------
# Makefile : build, benches and sign-off of the entropy macro
# ------------------------------------------------------------------------------

# A recipe that pipes a bench into grep fails when the bench does.
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

PYTHON  ?= python3
SEED    ?= 1
CORNER  ?= tt
CORNERS := tt slow_cold fast_hot
JOBS    ?= $(shell nproc)
RUNS    := build/runs
HARVESTS ?= 4000

.PHONY: all netlists rtl check-seed typ corners mc harvest entropy standby layout pex model records \
        datasheet test signoff pending clean rules access entropy-attempts crossings rewake balance \
        flow sequencer balance-check hold-split-attempts sense-offset

all: netlists rtl

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
netlists: circuits/array_core.spice circuits/entropy_array.spice benches/harvest.sp benches/rewake.sp

circuits/array_core.spice circuits/entropy_array.spice: scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py

benches/harvest.sp: scripts/gen_harvest.py rtl/harvest_sequencer.sv
	$(PYTHON) scripts/gen_harvest.py

benches/rewake.sp: scripts/gen_rewake.py
	$(PYTHON) scripts/gen_rewake.py

rtl: build/rtl/harvest_cosim.vvp

build/rtl/harvest_cosim.vvp: rtl/harvest_cosim.sv rtl/harvest_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -s harvest_cosim -o $@ rtl/harvest_cosim.sv rtl/harvest_sequencer.sv

# ------------------------------------------------------------------------------
# Benches outside CI
# ------------------------------------------------------------------------------
check-seed:
	@echo "$(SEED)" | grep -Eq '^[1-9][0-9]*$$' || { echo "error: SEED must be a whole number of 1 or more, not '$(SEED)'" >&2; exit 2; }

# the harvest simulates the extracted array, as sign-off does; the tests swap in
# a small deck, post script and netlist through the three variables
HARVEST_DECK ?= benches/harvest.sp
HARVEST_POST ?= $(PYTHON) benches/harvest_post.py
EXTRACTED    ?= build/extracted/array_core.spice

harvest: all check-seed pex
	$(PYTHON) benches/run_deck.py $(HARVEST_DECK) --corner $(CORNER) --seed $(SEED) \
	    --cell array_core=$(EXTRACTED) --out $(RUNS)/harvest/$(CORNER)_$(SEED) --post "$(HARVEST_POST)" \
	    | grep -E '^(bits row|bit_errors|read_errors|read_flips|enable_to_data_ns|energy_pj|model_error_pct) '
	$(PYTHON) benches/entropy.py --corner $(CORNER) --seed $(SEED) --out $(RUNS)/entropy/$(CORNER)_$(SEED) \
	    | grep -E '^(min_entropy_bits|ratio) |estimate'

entropy: check-seed
	$(PYTHON) benches/entropy.py --corner $(CORNER) --seed $(SEED) --out $(RUNS)/entropy/$(CORNER)_$(SEED)

standby:
	$(PYTHON) benches/run_deck.py benches/standby.sp --corner fast_hot --out $(RUNS)/standby/fast_hot

# remanence: cells forced to the complement of their power-up state, then to it
rewake: netlists check-seed
	$(PYTHON) benches/run_deck.py benches/rewake.sp --corner $(CORNER) --seed $(SEED) \
	    --out $(RUNS)/rewake/$(CORNER)_$(SEED) --post "$(PYTHON) benches/rewake_post.py" \
	    | grep -E '^(rewake_remanence_mv|rewake_remanence_start_mv|forced_repeats|state_dependent_cells|natural_changes|wake_changes|undecided_cells|vdda_at_wake_mv) '

typ: all
	$(MAKE) --no-print-directory harvest CORNER=tt SEED=$(SEED)
	$(MAKE) --no-print-directory standby

corners: all
	for corner in $(CORNERS); do \
	    $(MAKE) --no-print-directory harvest CORNER=$$corner SEED=$(SEED) || exit 1; \
	done

# each block's shortest bench at the corner crossings; writes doc/crossings.rst
crossings:
	$(PYTHON) scripts/crossings.py --out $(RUNS)/crossings --doc doc/crossings.rst

# the three recorded attempts at the entropy ratio, about 10 minutes on 2 cores
entropy-attempts:
	$(PYTHON) scripts/entropy_attempts.py --out $(RUNS)/entropy_attempts

# the entropy ratio at the settled wake rails and at the rails where the waking array
# decides, every corner and sample, about 13 core-minutes; writes
# doc/attempts/entropy_decision_rails.txt
.PHONY: entropy-decision
entropy-decision:
	$(PYTHON) scripts/decision_rails.py --out $(RUNS)/decision_rails --jobs 3

# the three recorded attempts at the hold split, about 45 core-minutes on the extracted array
hold-split-attempts: all pex
	$(PYTHON) scripts/hold_split_attempts.py --out $(RUNS)/hold_split_attempts --jobs $(JOBS)

mc: check-seed
	for seed in 1 2 3 4; do \
	    $(MAKE) --no-print-directory entropy CORNER=$(CORNER) SEED=$$seed || exit 1; \
	done

# offset sigma of the sense amplifier, 32 amplifiers at each corner and two samples
sense-offset:
	for corner in $(CORNERS); do for seed in 1 2; do \
	    $(PYTHON) benches/run_deck.py benches/sense_amp.sp --corner $$corner --seed $$seed \
	        --out $(RUNS)/sense_offset/$${corner}_$$seed | grep -E '^offset_(mean|sigma)_mv' \
	        | sed "s/^/$$corner sample $$seed: /" || exit 1; \
	done; done

# shortest wordline-to-SAE delay that reads, and a forced pulse on the next row
access:
	for corner in $(CORNERS); do \
	    $(PYTHON) benches/access_time.py --corner $$corner --start-ps 0 --stop-ps 400 --step-ps 20 \
	        $$( [ $$corner = fast_hot ] && echo --pulse ) --out $(RUNS)/access/$$corner || exit 1; \
	done

layout:
	rm -f build/layout/array_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/array_core.tcl </dev/null
	@test -s build/layout/array_core.gds || { echo "error: make layout: magic wrote no build/layout/array_core.gds" >&2; exit 1; }

pex: layout
	signoff extract signoff/array_core.toml array_core

# offset of every cell of the extracted array and its shift by the row neighbours, at one
# corner; writes that corner's row of the offsets table that the entropy bench reads
balance: pex
	$(PYTHON) benches/balance.py --corner $(CORNER) --netlist build/extracted/array_core.spice \
	    --out $(RUNS)/balance/$(CORNER) --table benches/balance_offsets.toml

# known answer of the balance bench: +2 mV planted on the gates of inner cell xr7c7 in a
# copy of the extraction, read back with its row neighbours at tt; about 3 core-minutes
balance-check: pex
	$(PYTHON) benches/balance.py --corner tt --netlist build/extracted/array_core.spice \
	    --plant xr7c7=2 --out $(RUNS)/balance_check/tt

# every rule runs even when an earlier one fails
rules:
	@test -f build/layout/array_core.gds || { echo "error: make rules: build/layout/array_core.gds is missing (make layout)" >&2; exit 1; }
	@status=0; \
	$(PYTHON) scripts/rule_lub.py build/layout/array_core.gds array_core || status=1; \
	$(PYTHON) scripts/rule_lua.py build/layout/array_core.gds array_core || status=1; \
	$(PYTHON) scripts/rule_wide_metal.py build/layout/array_core.gds array_core || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Model and logic
# ------------------------------------------------------------------------------
# block decks at one corner and sample (schematic cells), then the model with the sequencer
model: check-seed
	$(PYTHON) model/params.py --corner $(CORNER) --seed $(SEED) --out build/model/$(CORNER)_$(SEED)
	$(PYTHON) model/run_model.py --params build/model/$(CORNER)_$(SEED)/params.txt --seed $(SEED) \
	    --out build/model/$(CORNER)_$(SEED)/icarus

# HARVESTS harvests of the model, written to build/records/, and their estimates after
# Recommendation for the Entropy Sources Used for Random Bit Generation, section 6.3.1
records: check-seed
	$(PYTHON) model/params.py --corner $(CORNER) --seed $(SEED) --out build/model/$(CORNER)_$(SEED)
	$(PYTHON) model/run_model.py --params build/model/$(CORNER)_$(SEED)/params.txt --seed $(SEED) \
	    --harvests $(HARVESTS) --records build/records/$(CORNER)_$(SEED).txt --out build/model/$(CORNER)_$(SEED)/records
	OPENBLAS_NUM_THREADS=1 $(PYTHON) model/records_entropy.py build/records/$(CORNER)_$(SEED).txt

# the parameter file of the logic bench, typical corner, sample 1
model/params_tt_seed1.txt: model/params.py model/decks/ramp.sp model/decks/wake.sp model/decks/gated.sp model/decks/read.sp
	$(PYTHON) model/params.py --corner tt --seed 1 --out build/model/tt_1
	cp build/model/tt_1/params.txt $@

# self-checking bench and reset test of the sequencer around the model
sequencer:
	$(PYTHON) benches/sequencer.py

# stock OpenROAD flow of the sequencer, about 2 CPU-minutes on one thread
flow:
	$(PYTHON) flow/run_flow.py

# ------------------------------------------------------------------------------
# Pictures of the documents
# ------------------------------------------------------------------------------
# Only this target writes doc/*.png. Every picture comes from one finished run of
# signoff/entropy_array.toml and names it in its footer, for example
#   make datasheet RUN_NAME="CI run of commit 2a0e0b6" RUN_DIR=build/ci_run/entropy_array
RUN_NAME ?=
RUN_DIR  ?= build/signoff/entropy_array
FLOW_GDS  = $(RUN_DIR)/spec/flow/tt/results/ihp-sg13g2/harvest_sequencer/base/6_final.gds

datasheet:
	@test -n "$(strip $(RUN_NAME))" || { echo "error: make datasheet: RUN_NAME must name the run, for example RUN_NAME=\"CI run of commit 2a0e0b6\"" >&2; exit 2; }
	$(PYTHON) scripts/datasheet_plots.py --runs $(RUN_DIR) --run "$(RUN_NAME)" --out doc
	$(PYTHON) scripts/plot_layout.py $(RUN_DIR)/cells/array_core/flat.gds doc/array_core_layout.png --run "$(RUN_NAME)"
	$(PYTHON) scripts/plot_layout.py $(FLOW_GDS) doc/sequencer_layout.png --run "$(RUN_NAME)"

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: all pex
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

# Both configurations run side by side; the array's few short runs take two jobs.
signoff: all layout
	@mkdir -p build/logs; \
	array_jobs=$$( [ $(JOBS) -ge 4 ] && echo 2 || echo 1 ); \
	macro_jobs=$$(( $(JOBS) - array_jobs )); [ $$macro_jobs -ge 1 ] || macro_jobs=1; \
	signoff run -j $$macro_jobs signoff/entropy_array.toml > build/logs/entropy_array.log 2>&1 & macro=$$!; \
	signoff run -j $$array_jobs signoff/array_core.toml > build/logs/array_core.log 2>&1 & array=$$!; \
	wait $$macro && macro_status=0 || macro_status=$$?; wait $$array && array_status=0 || array_status=$$?; \
	cat build/logs/entropy_array.log build/logs/array_core.log; \
	[ $$macro_status -eq 0 ] && [ $$array_status -eq 0 ]

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
