# nestring-txclk

CORNERS := $(shell awk '/^\[\[corner\]\]/ {inside = 1; next} inside && /^name/ {gsub(/"/, "", $$3); print $$3; inside = 0}' signoff/txclk.limits.toml)
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/txclk.toml

# ss and ff stand for both slow or both fast corners
RUN_CORNERS := $(if $(filter ss ff,$(CORNER)),$(filter $(CORNER)_%,$(CORNERS)),$(CORNER))
ifneq ($(words $(CORNER)),1)
$(error CORNER must name one corner, one of: $(CORNERS), or ss or ff for both slow or both fast)
endif
ifeq ($(filter $(RUN_CORNERS),$(CORNERS)),)
$(error unknown CORNER '$(CORNER)', the corners are: $(CORNERS), or ss or ff for both slow or both fast)
endif

# Check RATE at parse time, so that a wrong rate stops make before it writes anything.
# Only make bringup reads it, so a RATE in the environment cannot stop another target.
RATES := 6G 7G 8G 9G
RATE ?= 8G
ifneq ($(filter bringup,$(MAKECMDGOALS)),)
ifneq ($(words $(RATE)),1)
$(error RATE must name one line rate, one of: $(RATES))
endif
ifeq ($(filter $(RATE),$(RATES)),)
$(error unknown RATE '$(RATE)', the rates are: $(RATES))
endif
endif

.PHONY: all deps test tracking loop loop-step-check loop-full loop-bringup blocks noise isf-check tuning wireload rtl-lint rtl-synth rtl-table model bringup record datasheet flow flow-picture check pending clean

all: check

# Python environment
$(VENV)/installed: requirements.txt
	@echo "installing the Python packages of requirements.txt into $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

deps: $(VENV)/installed
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }

# own tests
test: deps
	$(PYTHON) -m pytest -q tests

# the folder of a bench's corners in a signoff sim run without --out
BENCH_DIR = build/signoff/txclk.sim.$(1)/spec/$(1)
BLOCKS_DIR := $(call BENCH_DIR,blocks)

empty :=
space := $(empty) $(empty)
comma := ,

# Run bench $(2) with the environment $(1) at every corner of RUN_CORNERS in one signoff call.
# Separate calls would empty the output folder each time and keep only the last corner. signoff prints a bench's
# output only when it ends, so each corner's live log is named first for you to follow.
SIM_CORNERS = for corner in $(RUN_CORNERS); do echo "$(2) at $$corner logs to $(call BENCH_DIR,$(2))/$$corner/command.log"; done; \
	$(1) signoff sim $(CONFIG) $(2) --corner $(subst $(space),$(comma),$(RUN_CORNERS))

# drift tracker, far-end points and the model's temperature ramps
tracking: deps model
	@$(call SIM_CORNERS,,tracking)

# closed loop
loop: deps model
	@$(call SIM_CORNERS,,loop)

# closed loop with the settling run repeated at a 5 ps cap over 110 cycles, about 160 CPU-seconds more at tt
# The bench fails when the two runs' phase errors differ by 1 ps or more in any cycle.
loop-step-check: deps model
	@status=0; $(call SIM_CORNERS,TXCLK_LOOP_RUN=step-check,loop) || status=1; \
	for corner in $(RUN_CORNERS); do \
		echo "loop at $$corner:"; grep -h "^settling_step_error_ps = " $(call BENCH_DIR,loop)/$$corner/command.log || status=1; \
	done; exit $$status

# whole loop on transistors, 250 reference cycles
loop-full: deps model
	@$(call SIM_CORNERS,TXCLK_LOOP_RUN=full,loop)

# behavioural loop, then each swap to transistors
loop-bringup: deps model
	@$(call SIM_CORNERS,TXCLK_LOOP_RUN=bringup,loop)

# oscillator, divider, pump and model parameters, and the model's loop rows
blocks: deps model
	@status=0; \
	$(call SIM_CORNERS,,blocks) || status=1; \
	$(call SIM_CORNERS,,pump) || status=1; \
	$(call SIM_CORNERS,,model) || status=1; \
	exit $$status

# jitter estimate from the blocks bench, with the phase noise plot at tt
# The budget is read from each corner's own noise_budget.json, which the bench writes only when every source ran,
# so stale files from an earlier run are removed first. The bench exits non-zero while any of its rows is unmet,
# so its status is not used.
noise: deps model
	@status=0; \
	for corner in $(RUN_CORNERS); do rm -f $(BLOCKS_DIR)/$$corner/noise_budget.json; done; \
	{ $(call SIM_CORNERS,,blocks); } 2>&1 | tee build/noise.log; \
	for corner in $(RUN_CORNERS); do \
		if [ ! -f $(BLOCKS_DIR)/$$corner/noise_budget.json ]; then \
			echo "no noise budget at $$corner"; grep -h "bench failed" $(BLOCKS_DIR)/$$corner/command.log 2>/dev/null; \
			grep -h "^blocks $$corner:" build/noise.log; status=1; continue; fi; \
		echo "noise budget at $$corner:"; sed -n '/^jitter budget/,/^jitter_ps/p' $(BLOCKS_DIR)/$$corner/command.log; \
		if [ $$corner = tt ]; then $(PYTHON) -m bench.docs.plot_noise $(BLOCKS_DIR)/tt/noise_budget.json doc/phase_noise_tt.png || status=1; fi; \
	done; exit $$status

# ISF of the ring against a seeded noise current, about 15 CPU-minutes, not part of CI
# The lock point comes from the corner's last blocks run, or from BAND and VCTRL.
isf-check: deps
	$(PYTHON) -m bench.noise.isf_check $(CORNER) $(if $(BAND),--band $(BAND) --vctrl $(VCTRL))

# tuning curves of all bands
# The bench exits non-zero while rows it does not print yet are unmeasured, and the plot fails without its data.
tuning: deps model
	-signoff sim $(CONFIG) blocks --corner $(CORNER)
	$(PYTHON) -m bench.docs.plot_tuning $(BLOCKS_DIR)/$(CORNER)/tuning.txt doc/tuning_$(CORNER).png \
		"ring tuning, 16 bands, $(CORNER), oscillator bench (schematic), commit $(shell git rev-parse --short HEAD)"

# every bench at wire_scale 1 and 2, then doc/wireload.md
# signoff sim exits non-zero for a missed row too, so the table decides that a run failed when it left no figures.
# Loop runs go first because they take longest. Without CORNER on the command line it runs every corner.
WIRELOAD_DIR := build/wireload
WIRELOAD_CORNERS := $(if $(filter command line,$(origin CORNER)),$(RUN_CORNERS),$(CORNERS))

wireload: deps model
	@rm -rf $(WIRELOAD_DIR) && mkdir -p $(WIRELOAD_DIR)
	@for bench in loop blocks pump model; do for corner in $(WIRELOAD_CORNERS); do for scale in 1 2; do \
		echo $$bench $$corner $$scale; \
	done; done; done | xargs -P $$(nproc) -L 1 sh -c ' \
		at=""; [ "$$3" = 1 ] || at="--at wire_scale=$$3"; \
		echo "running $$1 at $$2, wire_scale $$3"; \
		signoff sim $(CONFIG) $$1 --corner $$2 $$at -j 1 --out $(WIRELOAD_DIR)/$$1_$$2_$$3 > $(WIRELOAD_DIR)/$$1_$$2_$$3.log 2>&1; \
		echo "finished $$1 at $$2, wire_scale $$3, signoff sim exit $$?, see $(WIRELOAD_DIR)/$$1_$$2_$$3.log"' run
	$(PYTHON) -m bench.docs.wireload_table --limits signoff/txclk.limits.toml --runs $(WIRELOAD_DIR) \
		--corners $(WIRELOAD_CORNERS) --commit $(shell git describe --always --dirty) --out doc/wireload.md

# the small files of the signoff run folder DIR (build/signoff/txclk of a clean clone's CI run) into doc/results/:
# values, verdict and row status, each corner's noise budget and model parameters, and the run's commit, command
# and date
# It writes nothing if a corner, file or section is missing. COMMAND names the command that made the run where it
# was not the plain signoff run, for example COMMAND=.ci/run.
RESULTS_DIR := doc/results

record: $(VENV)/installed
	@if [ -z "$(RUN)" ]; then echo "make record needs RUN=DIR, a signoff run folder such as build/signoff/txclk"; exit 1; fi
	$(PYTHON) -m bench.docs.record_run $(RUN) --out $(RESULTS_DIR) $(if $(COMMAND),--command "$(COMMAND)")

# the lock transient plot doc/lock_transient_tt.png from the model with the recorded tt parameters, and
# doc/datasheet.md from doc/results/ and the committed documents
# Both read nothing else and carry no date of their own, so a clean clone gives the same bytes.
datasheet: $(VENV)/installed model
	$(PYTHON) -m bench.docs.plot_lock $(RESULTS_DIR)/model_parameters_tt.json doc/lock_transient_tt.png
	$(PYTHON) -m bench.docs.datasheet --results $(RESULTS_DIR) --out doc/datasheet.md

# control logic
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
SYNTH_DIR := build/rtl
ASAP7_LIB_DIR ?= $(FLOW_HOME)/platforms/asap7/lib/NLDM
SYNTH_CELL_GROUPS := SEQ SIMPLE INVBUF AO OA
SYNTH_LIBS := $(foreach group,$(SYNTH_CELL_GROUPS),$(SYNTH_DIR)/lib/$(group)_LVT_SS.lib)

rtl-lint:
	verilator --lint-only -Wall --top-module txclk_ctrl $(RTL_SOURCES)

# The slow Liberty (SS) of the low-threshold cells, unpacked where the kit ships it compressed
$(SYNTH_DIR)/lib/%_LVT_SS.lib:
	@mkdir -p $(@D)
	@source=$$(ls $(ASAP7_LIB_DIR)/asap7sc7p5t_$*_LVT_SS_nldm_*.lib* 2>/dev/null | head -n 1); \
	if [ -z "$$source" ]; then echo "no $* LVT SS Liberty in $(ASAP7_LIB_DIR)"; exit 1; fi; \
	echo "unpacking $$source"; \
	case "$$source" in *.gz) gunzip -c "$$source" > $@.part ;; *) cp "$$source" $@.part ;; esac; \
	mv $@.part $@

rtl-synth: $(SYNTH_LIBS)
	TMPDIR=/tmp SYNTH_DIR=$(SYNTH_DIR) SYNTH_LIBS="$(SYNTH_LIBS)" yosys -q -l $(SYNTH_DIR)/synth.log -c rtl/txclk_synth.tcl

# trim table from its generator
rtl-table:
	python3 rtl/gen_trim_table.py rtl/txclk_trim_table.sv

# real-number model around the logic's RTL, built by Verilator
MODEL_DIR := build/model

model: $(MODEL_DIR)/txclk_model

$(MODEL_DIR)/txclk_model: $(VENV)/installed $(wildcard model/*.sv rtl/*.sv) model/run_model.py
	$(PYTHON) -m model.run_model --build $(MODEL_DIR)

# C bring-up code on the model at RATE, with the recorded run's parameters at CORNER unless PARAMETERS names a file
PARAMETERS ?= doc/results/model_parameters_$(CORNER).json
BRINGUP_DIR := build/bringup

bringup: $(VENV)/installed
	$(PYTHON) -m sw.run_bringup --rate $(RATE) --parameters $(PARAMETERS) --build $(BRINGUP_DIR)

PRINT_PENDING := echo "signoff/pending, the items not met or not built yet:"; cat signoff/pending

pending:
	@$(PRINT_PENDING)

# everything CI runs
# the logic's layout through the stock flow, with the bench's own log shown while it runs
FLOW_RUN := build/signoff/txclk.sim.flow/spec/flow/tt
flow: deps
	@command -v openroad >/dev/null || { echo "openroad is not on PATH"; exit 1; }
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	@rm -f $(FLOW_RUN)/command.log
	@signoff sim $(CONFIG) flow --corner tt & sim=$$!; shown=0; \
	while kill -0 $$sim 2>/dev/null; do sleep 20; \
		if [ -f $(FLOW_RUN)/command.log ]; then lines=$$(wc -l < $(FLOW_RUN)/command.log); \
			if [ $$lines -gt $$shown ]; then tail -n +$$((shown + 1)) $(FLOW_RUN)/command.log | grep -v ' = '; shown=$$lines; fi; fi; \
	done; wait $$sim

# routed layout picture from the last flow run
flow-picture: deps
	$(PYTHON) -m bench.docs.plot_layout $(FLOW_RUN)/orfs/reports/asap7/txclk_ctrl/base/final_routing.webp.png doc/flow_layout.png \
		"txclk_ctrl routed, flow bench, commit $(shell git rev-parse --short HEAD)"

check: test model
	signoff run $(CONFIG); status=$$?; $(PRINT_PENDING); exit $$status

clean:
	rm -rf build
