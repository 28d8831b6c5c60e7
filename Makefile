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

.PHONY: all deps test loop loop-full loop-bringup blocks tuning check pending clean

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

# Run a bench at each corner of RUN_CORNERS and fail if any run failed.
SIM_EACH = status=0; for corner in $(RUN_CORNERS); do $(1) signoff sim $(CONFIG) $(2) --corner $$corner || status=1; done; exit $$status

# closed loop
loop: deps
	@$(call SIM_EACH,,loop)

# whole loop on transistors, 250 reference cycles
loop-full: deps
	@$(call SIM_EACH,TXCLK_LOOP_RUN=full,loop)

# behavioural loop, then each swap to transistors
loop-bringup: deps
	@$(call SIM_EACH,TXCLK_LOOP_RUN=bringup,loop)

# oscillator, divider, pump and model parameters
blocks: deps
	@status=0; for corner in $(RUN_CORNERS); do \
		signoff sim $(CONFIG) blocks --corner $$corner || status=1; \
		signoff sim $(CONFIG) pump --corner $$corner || status=1; \
	done; exit $$status

# tuning curves of all bands
# The bench exits non-zero while rows it does not print yet are unmeasured, and the plot fails without its data.
tuning: deps
	-signoff sim $(CONFIG) blocks --corner $(CORNER)
	$(PYTHON) bench/plot_tuning.py build/signoff/txclk.sim.blocks/spec/blocks/$(CORNER)/tuning.txt doc/tuning_$(CORNER).png \
		"ring tuning, 16 bands, $(CORNER), oscillator bench (schematic), commit $(shell git rev-parse --short HEAD)"

PRINT_PENDING := echo "signoff/pending, the items not met or not built yet:"; cat signoff/pending

pending:
	@$(PRINT_PENDING)

# everything CI runs
check: test
	signoff run $(CONFIG); status=$$?; $(PRINT_PENDING); exit $$status

clean:
	rm -rf build
