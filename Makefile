# SABLO build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
STUDIES := signoff/studies/sablo_studies.toml
PACKAGE := --at package_nh=1 --at package_ohm=0.5
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid layout plots startup supply tank detector comparator crossings mismatch unit test clean

all: gmid layout

# Size tables of the 5 V devices
gmid: build/gmid/nfet_L0.5_ss_m40C.csv

build/gmid/nfet_L0.5_ss_m40C.csv: sablo/gmid.py
	$(PYTHON) -m sablo.gmid --out build/gmid

# Drawn core, header and tank
layout: build/gds/sablo_core.gds

build/gds/sablo_core.gds: layout/sablo_layout.py
	$(PYTHON) layout/sablo_layout.py

# Pictures of the drawn cells for the documents
plots: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py

# Whole-circuit start-up at the typical corner
startup:
	$(SIGNOFF) sim signoff/sablo.toml startup --corner tt

# Start-up and keying with VDD through a 1 nH, 0.5 ohm package
supply:
	$(SIGNOFF) sim signoff/sablo.toml startup keying --corner slow,fast --at temp=-40,105 $(PACKAGE) --samples 0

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
crossings:
	@mkdir -p build/studies
	$(SIGNOFF) sim $(STUDIES) startup keying --corner sf,fs,slow_passives_low,fast_passives_high --at vdd=2.7,5.25 --at temp=-40,105 --samples 0 --out build/studies/crossings_skewed | tee build/studies/crossings_skewed.log
	$(SIGNOFF) sim $(STUDIES) startup keying --corner fast_low_supply,slow_high_supply --at temp=-40,105 --samples 0 --out build/studies/crossings_supply | tee build/studies/crossings_supply.log
	$(SIGNOFF) sim $(STUDIES) tank detector comparator --corner sf,fs,slow_passives_low,fast_passives_high --at vdd=2.7,5.25 --at temp=-40,105 --samples 0 --out build/studies/crossings_blocks | tee build/studies/crossings_blocks.log

# Thirty mismatch samples of keying, the comparator offset and its low-input decisions
mismatch:
	@mkdir -p build/studies
	$(SIGNOFF) sim $(STUDIES) keying --corner slow,fast --samples 30 --out build/studies/mismatch_keying | tee build/studies/mismatch_keying.log
	$(SIGNOFF) sim $(STUDIES) offset --corner tt,slow,fast --samples 30 --out build/studies/mismatch_offset | tee build/studies/mismatch_offset.log
	$(SIGNOFF) sim $(STUDIES) low_input --corner slow --samples 30 --out build/studies/mismatch_low_input | tee build/studies/mismatch_low_input.log

unit:
	$(PYTHON) -m pytest -v tests

# Unit tests, then every sign-off configuration in full
test: all unit
	@set -e; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
