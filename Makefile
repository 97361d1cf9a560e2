# SABLO build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid startup tank detector comparator unit test clean

all: gmid

# Size tables of the 5 V devices
gmid: build/gmid/nfet_L0.5_ss_m40C.csv

build/gmid/nfet_L0.5_ss_m40C.csv: sablo/gmid.py
	$(PYTHON) -m sablo.gmid --out build/gmid

# Whole-circuit start-up at the typical corner
startup:
	$(SIGNOFF) sim signoff/sablo.toml startup --corner tt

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
