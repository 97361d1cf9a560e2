# SABLO build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
STUDIES := signoff/studies/sablo_studies.toml
PACKAGE := --at package_nh=1 --at package_ohm=0.5
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
comma := ,

# Let a failing signoff sim fail its target through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# Write which command, day and commit made a run folder
define stamp
	@mkdir -p $(1)
	@printf 'command: %s\ndate: %s\ncommit: %s%s\n' '$(2)' "$$(date -u +%Y-%m-%d)" \
	  "$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)" \
	  "$$(git diff --quiet HEAD -- . 2>/dev/null || echo ' with uncommitted changes')" > $(1)/run.txt
endef

# Run a study to its end, keep its log and exit status, and stamp its folder
define study
	set -o pipefail; $(2) 2>&1 | tee build/studies/$(1).log; echo $$? > build/studies/$(1).status
	$(call stamp,build/studies/$(1),$(2))
endef

# Fail after the studies named if any of them failed
define studies_passed
	@for run in $(1); do \
	  status=$$(cat build/studies/$$run.status 2>/dev/null); \
	  if [ "$$status" != 0 ]; then echo "$$run: signoff sim exited $${status:-without a status}, see build/studies/$$run.log"; failed=1; fi; \
	done; exit $${failed:-0}
endef

.PHONY: all gmid layout implants plots startup supply tank detector comparator crossings mismatch comparator-mismatch keying-mismatch sweeps sweep-tables datasheet-runs datasheet unit test clean

all: gmid layout

# Size tables of the 5 V devices
gmid: build/gmid/nfet_L0.5_ss_m40C.csv

build/gmid/nfet_L0.5_ss_m40C.csv: sablo/gmid.py
	$(PYTHON) -m sablo.gmid --out build/gmid

# Drawn cells and their LEF views, the floorplan of sablo_top and its route table
layout: build/gds/sablo_core.gds

build/gds/sablo_core.gds: layout/sablo_layout.py $(wildcard cells/*.spice)
	$(PYTHON) layout/sablo_layout.py

# Thick-oxide and N-tip implants of every drawn gate
implants: layout
	$(PYTHON) layout/check_implants.py

# Pictures of the drawn cells and the floorplan for the documents
plots: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py

# Whole-circuit start-up at the typical corner
startup:
	$(SIGNOFF) sim signoff/sablo.toml startup --corner tt

# Start-up and keying with VDD through a 1 nH, 0.5 ohm package
SUPPLY = $(SIGNOFF) sim signoff/sablo.toml startup keying --corner slow,fast --at temp=-40,105 $(PACKAGE) --samples 0 -j 4 --out build/studies/supply

# signoff sim also judges the rows that the specification sets at tt alone
# (amplitude_typical, idd_enabled) at slow and fast, and exits 1 on them, so
# the run is stamped whatever its status and the datasheet reads only the
# rows that apply at these corners.
supply: SHELL := /bin/bash
supply: layout
	@mkdir -p build/studies
	$(call study,supply,$(SUPPLY))

# Tank codes at the slow corner, both supply ends
tank:
	$(SIGNOFF) sim signoff/sablo.toml tank --corner slow --at vdd=2.7,5.25

# Detector threshold and comparator charge, at every corner
detector:
	$(SIGNOFF) sim signoff/sablo.toml detector --corner tt,slow,fast --at vdd=2.7,5.25

comparator:
	$(SIGNOFF) sim signoff/sablo.toml comparator --corner tt --at vdd=3.3 --at temp=27
	$(SIGNOFF) sim signoff/sablo.toml comparator --corner slow --at vdd=2.7 --at temp=-40
	$(SIGNOFF) sim signoff/sablo.toml comparator --corner fast --at vdd=5.25 --at temp=105

# Crossings of the ranges, outside sign-off
CROSSINGS_JOBS ?= 8
CROSSINGS_SKEWED = $(SIGNOFF) sim $(STUDIES) startup keying --corner sf,fs,slow_passives_low,fast_passives_high --at vdd=2.7,5.25 --at temp=-40,105 --samples 0 -j $(CROSSINGS_JOBS) --out build/studies/crossings_skewed
CROSSINGS_SUPPLY = $(SIGNOFF) sim $(STUDIES) startup keying --corner fast_low_supply,slow_high_supply --at temp=-40,105 --samples 0 -j $(CROSSINGS_JOBS) --out build/studies/crossings_supply
CROSSINGS_BLOCKS = $(SIGNOFF) sim $(STUDIES) tank detector comparator --corner sf,fs,slow_passives_low,fast_passives_high --at vdd=2.7,5.25 --at temp=-40,105 --samples 0 -j $(CROSSINGS_JOBS) --out build/studies/crossings_blocks
CROSSINGS_LINK_FAULT = $(SIGNOFF) sim $(STUDIES) link_fault --corner sf,fs,slow_passives_low,fast_passives_high --at vdd=2.7,5.25 --at primary=0,1 --at temp=-40,105 --samples 0 -j $(CROSSINGS_JOBS) --out build/studies/crossings_link_fault

crossings: SHELL := /bin/bash
crossings: layout
	@mkdir -p build/studies
	$(call study,crossings_skewed,$(CROSSINGS_SKEWED))
	$(call study,crossings_supply,$(CROSSINGS_SUPPLY))
	$(call study,crossings_blocks,$(CROSSINGS_BLOCKS))
	$(call study,crossings_link_fault,$(CROSSINGS_LINK_FAULT))
	$(call studies_passed,crossings_skewed crossings_supply crossings_blocks crossings_link_fault)

# Thirty mismatch samples of keying, the comparator offset and its low-input decisions
MISMATCH_JOBS ?= 8
MISMATCH_KEYING = $(SIGNOFF) sim $(STUDIES) keying --corner slow,fast --samples 30 -j $(MISMATCH_JOBS) --out build/studies/mismatch_keying
MISMATCH_OFFSET = $(SIGNOFF) sim $(STUDIES) offset --corner tt,slow,fast --samples 30 -j $(MISMATCH_JOBS) --out build/studies/mismatch_offset
MISMATCH_LOW_INPUT = $(SIGNOFF) sim $(STUDIES) low_input --corner slow --samples 30 -j $(MISMATCH_JOBS) --out build/studies/mismatch_low_input

mismatch: comparator-mismatch keying-mismatch

keying-mismatch: SHELL := /bin/bash
keying-mismatch: layout
	@mkdir -p build/studies
	$(call study,mismatch_keying,$(MISMATCH_KEYING))
	$(call studies_passed,mismatch_keying)

comparator-mismatch: SHELL := /bin/bash
comparator-mismatch: layout
	@mkdir -p build/studies
	$(call study,mismatch_offset,$(MISMATCH_OFFSET))
	$(call study,mismatch_low_input,$(MISMATCH_LOW_INPUT))
	$(call studies_passed,mismatch_offset mismatch_low_input)

# Supply, trim and mismatch sweeps, outside sign-off
SWEEPS := signoff/studies/sablo_sweeps.toml
SWEEP_JOBS ?= 4
SWEEP_SUPPLY = $(SIGNOFF) sim $(SWEEPS) startup model --samples 0 -j $(SWEEP_JOBS) --out build/studies/sweeps_supply
SWEEP_TRIM = $(SIGNOFF) sim $(SWEEPS) startup_trim model_trim --samples 0 -j $(SWEEP_JOBS) --out build/studies/sweeps_trim
SWEEP_MISMATCH = $(SIGNOFF) sim $(SWEEPS) startup_mismatch --samples 30 -j $(SWEEP_JOBS) --out build/studies/sweeps_mismatch

# Each sweep runs to its end and is stamped even when a point fails, so that
# its failures are kept, and the target fails afterwards.
sweeps: SHELL := /bin/bash
sweeps: layout
	@mkdir -p build/studies
	$(call study,sweeps_supply,$(SWEEP_SUPPLY))
	$(call study,sweeps_trim,$(SWEEP_TRIM))
	$(call study,sweeps_mismatch,$(SWEEP_MISMATCH))
	$(call studies_passed,sweeps_supply sweeps_trim sweeps_mismatch)

# The recorded sweeps' tables for doc/verification.rst, no simulation
sweep-tables:
	$(PYTHON) -m sablo.sweep_tables

# Flag threshold, comparator charge and noise, power-up and the shorted secondary for the datasheet
DATASHEET_JOBS ?= 2
DATASHEET_DETECTOR = $(SIGNOFF) sim $(STUDIES) detector --corner tt,slow,fast --at vdd=2.7,3.3,4.2,5.25 --at temp=-40,105 --samples 0 -j $(DATASHEET_JOBS) --out build/studies/datasheet_detector
# The noise bench names each device's noise, which only the schematic keeps
DATASHEET_NOISE = $(SIGNOFF) sim $(STUDIES) comparator_noise --corner tt,slow,fast --schematic --samples 0 -j $(DATASHEET_JOBS) --out build/studies/datasheet_noise
DATASHEET_POWERUP = $(SIGNOFF) sim $(STUDIES) powerup --corner tt,slow,fast --at ramp_us=1,10 --samples 0 -j $(DATASHEET_JOBS) --out build/studies/datasheet_powerup
DATASHEET_COMPARATOR = $(SIGNOFF) sim $(STUDIES) comparator --corner tt,slow,fast --samples 0 -j $(DATASHEET_JOBS) --out build/studies/datasheet_comparator
DATASHEET_SECONDARY = $(SIGNOFF) sim $(STUDIES) link_fault --corner tt,slow,fast --at primary=2 --samples 0 -j $(DATASHEET_JOBS) --out build/studies/datasheet_secondary

datasheet-runs: SHELL := /bin/bash
datasheet-runs: layout
	@mkdir -p build/studies
	set -o pipefail; $(DATASHEET_DETECTOR) 2>&1 | tee build/studies/datasheet_detector.log
	$(call stamp,build/studies/datasheet_detector,$(DATASHEET_DETECTOR))
	set -o pipefail; $(DATASHEET_NOISE) 2>&1 | tee build/studies/datasheet_noise.log
	$(call stamp,build/studies/datasheet_noise,$(DATASHEET_NOISE))
	set -o pipefail; $(DATASHEET_POWERUP) 2>&1 | tee build/studies/datasheet_powerup.log
	$(call stamp,build/studies/datasheet_powerup,$(DATASHEET_POWERUP))
	set -o pipefail; $(DATASHEET_COMPARATOR) 2>&1 | tee build/studies/datasheet_comparator.log
	$(call stamp,build/studies/datasheet_comparator,$(DATASHEET_COMPARATOR))
	set -o pipefail; $(DATASHEET_SECONDARY) 2>&1 | tee build/studies/datasheet_secondary.log
	$(call stamp,build/studies/datasheet_secondary,$(DATASHEET_SECONDARY))

# Datasheet and the README results from the recorded runs, no simulation
datasheet:
	$(PYTHON) -m sablo.datasheet

unit:
	$(PYTHON) -m pytest -v tests

# Unit tests, then every sign-off configuration in full
test: all implants unit
	@set -e; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	  name=$$(basename $$config .toml); \
	  printf 'command: signoff run %s\ndate: %s\ncommit: %s%s\n' "$$config" "$$(date -u +%Y-%m-%d)" \
	    "$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)" \
	    "$$(git diff --quiet HEAD -- . 2>/dev/null || echo ' with uncommitted changes')" > build/signoff/$$name/run.txt; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
