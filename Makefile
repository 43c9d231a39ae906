# nisla-front make targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nisla_front.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TONE ?= -10dBm
BENCHES := sp noise p1db
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RUN ?= build/signoff/nisla_front
CORE_RUN ?= build/signoff/lna_core
JOBS ?=

.PHONY: typ corners mc testmode testmode-conditions testmode-terms p1db-settling crossings test deps pytest signoff layout density spacing leads-check core model-build model model-records model-fault board datasheet

# Main job: S-parameters, noise and compression at typical
typ: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt

# The same at one corner
corners: layout
	@$(PYTHON) -m nisla.cli corner $(CORNER) > /dev/null
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNER)

# Fixed-seed mismatch run of the test-mode bench
mc: layout
	$(SIGNOFF) sim $(CONFIG) testmode

# Detector voltage and implied gain for one tone power, at typical
testmode: layout
	@tone=$$($(PYTHON) -m nisla.cli tone $(TONE)) && \
	  $(SIGNOFF) sim $(CONFIG) testmode --corner tt --samples 0 --at tone_dbm=$$tone

# The test mode away from 27 C, 10 GHz and -10 dBm, written to doc/testmode_conditions.md
# It runs tt, ss at 1.9 V and ff at 2.1 V at -40, 27 and 85 C, the same three at 27 C
# at both edges of the tone's 100 MHz tolerance, and tt at -12 and -8 dBm, two at a time.
testmode-conditions: layout
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt,slow,fast --samples 0 --at temp=-40,27,85 \
	  --out build/testmode_conditions/temperature -j $(or $(JOBS),2)
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt,slow,fast --samples 0 --at temp=27 \
	  --at tone_hz=9.9e9,10.1e9 --out build/testmode_conditions/frequency -j $(or $(JOBS),2)
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt --samples 0 --at tone_dbm=-12,-8 \
	  --out build/testmode_conditions/power -j $(or $(JOBS),2)
	$(PYTHON) doc/testmode_conditions.py

# The p1db bench with its own step lengths and with 25 ns steps, written to doc/p1db_settling.md
SETTLING_CORNERS := tt,slow,slow_hot,fast
p1db-settling: layout
	$(SIGNOFF) sim $(CONFIG) p1db --corner $(SETTLING_CORNERS) --samples 0 \
	  --out build/p1db_settling/short $(if $(JOBS),-j $(JOBS))
	$(SIGNOFF) sim $(CONFIG) p1db --corner $(SETTLING_CORNERS) --samples 0 \
	  --at low_ns=25 --at near_ns=25 --at top_ns=25 --out build/p1db_settling/long $(if $(JOBS),-j $(JOBS))
	$(PYTHON) doc/p1db_settling.py

# The small-signal ratio with one group of devices moved at a time, the test-mode error's terms
TERMS := tt,res_wcs,res_bcs,cap_wcs,cap_bcs,hbt_wcs,hbt_bcs,mos_ss,mos_ff,supply_low,supply_high
testmode-terms: layout
	$(SIGNOFF) sim signoff/crossings/testmode_terms.toml ratio --corner $(TERMS) --samples 0 \
	  --out build/testmode_terms -j $(or $(JOBS),2)

# The test mode with RFIN also terminated in 50 ohm on the board, at typical
board: layout
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt --samples 0 --at rfin_board=1 --out build/board

# Each bench once at the crossings of the ranges, outside CI
CROSSINGS := fast_hot_low,slow_cold_high,rc_wcs_hbt_bcs,rc_bcs_hbt_wcs
CROSSING_BENCHES := sp noise p1db tran startup vddl_absent testmode
# A missed row there still gets its table, and the target then fails
crossings: layout
	@status=0; \
	  $(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 2 --out build/crossings || status=$$?; \
	  $(PYTHON) doc/crossings_table.py "make crossings" && exit $$status

# Draw the core's layout into build/layout/lna_core.gds
layout:
	$(LAYOUT_PYTHON) layout/lna_core.py

# Current density of the drawn core's stages and listed paths, with the pinned Python for scipy
density: layout
	$(PYTHON) layout/density.py

# The kit's wide-line spacing rules on both drawings, which the kit's deck in signoff misses
# between two wide lines
spacing: layout
	$(LAYOUT_PYTHON) layout/spacing.py

# The committed lead model against the one the drawn core gives
leads-check: layout
	$(LAYOUT_PYTHON) layout/leads.py --model build/layout/lna_core_leads.sp
	diff -u models/lna_core_leads.sp build/layout/lna_core_leads.sp

# Draw the core, extract it, and run the front end's benches on it at typical
core: layout
	$(SIGNOFF) extract signoff/lna_core.toml lna_core
	$(SIGNOFF) sim signoff/lna_core.toml sp --corner tt
	$(SIGNOFF) sim $(CONFIG) sp noise p1db tran startup testmode --corner tt --samples 0

# Compile the two-stage model
OSDI := build/model/nisla_front.osdi
$(OSDI): models/nisla_front.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

model-build: $(OSDI)

# Fit the model at one corner and print its parameters
model: model-build layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	@cat build/model/$(CORNER)/spec/model/$(CORNER)/model_card.sp

# Power sweep and two-tone spectrum from the model at tt, slow and fast
RECORD_CORNERS := tt slow fast
model-records:
	@for corner in $(RECORD_CORNERS); do $(MAKE) --no-print-directory model CORNER=$$corner || exit 1; done
	$(PYTHON) doc/model_records.py $(RECORD_CORNERS)

# The model bench at tt on a copy with the planted output block slip
MODEL_FAULT := tests/faults/output_block_dropped_digit.patch
model-fault: model-build layout
	rm -rf build/model_fault && mkdir -p build/model_fault/copy/build
	git ls-files -z | xargs -0 cp --parents -t build/model_fault/copy
	mkdir -p build/model_fault/copy/build/model && cp -r build/layout build/model_fault/copy/build/ && cp $(OSDI) build/model_fault/copy/build/model/
	cd build/model_fault/copy && patch -p1 < $(MODEL_FAULT) && \
	  $(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out ../run

# Datasheet from one signoff run of each configuration, made first where it is missing.
# A run that ends in SIGNOFF FAIL still gets its datasheet, which names the verdict.
datasheet: model-build
	@if [ ! -f $(RUN)/report.json ] || [ ! -f $(CORE_RUN)/report.json ]; then $(MAKE) layout; fi
	@if [ ! -f $(RUN)/report.json ]; then \
	  $(SIGNOFF) run $(CONFIG) --out $(RUN) $(if $(JOBS),-j $(JOBS)) || true; fi
	@if [ ! -f $(CORE_RUN)/report.json ]; then \
	  $(SIGNOFF) run signoff/lna_core.toml --out $(CORE_RUN) $(if $(JOBS),-j $(JOBS)) || true; fi
	$(PYTHON) doc/datasheet.py --run $(RUN) --core-run $(CORE_RUN) \
	  --command "make datasheet RUN=$(RUN) CORE_RUN=$(CORE_RUN)"

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; SIGNOFF FAIL exits non-zero
signoff: layout model-build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest density spacing leads-check signoff
