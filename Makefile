# ============================================================================
# Makefile   Sakstripchannel simulation, tables and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim setup layout test pytest signoff crossings trains leakage scurves countrate tables clean

all: test

# main job: 50 pulses at 200 kHz, typical corner
sim:
	signoff sim signoff/channel.toml rate --corner tt

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# CSA core GDS from the kit's PCells, needed before sign-off
layout: setup
	$(PYTHON) layout/csa_core.py

# gm/ID tables from ngspice sweeps
tables:
	$(PYTHON) sizing/gmid.py --out build/gmid

# measurement code tests, then every sign-off configuration
test: setup layout pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them did
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# each block's bench at the crossings of the ranges, outside CI
crossings: setup layout
	signoff run crossings/crossings.toml --out build/crossings

# steady 200 kHz trains and overrange recovery at the five corners, outside CI
trains: setup layout
	signoff run trains/trains.toml --out build/trains

# 50 pulses at 200 kHz over the strip leakage, outside CI
# A point that fails is printed and the sweep goes on, because the range is what is sought.
leakage: setup layout
	-signoff sim signoff/channel.toml rate --corner tt --at leak=0,120p,250p,350p,420p --out build/leakage/tt
	-signoff sim signoff/channel.toml rate --corner ss_cold --at leak=0,30p,120p,250p --out build/leakage/ss_cold
	-signoff sim signoff/channel.toml rate --corner ff_hot --at leak=0,120p,250p --out build/leakage/ff_hot

# threshold scans on the model at tt, with noise sized from the noise bench
scurves: setup layout
	signoff sim signoff/channel.toml model --corner tt --out build/model/scurves_model
	signoff sim signoff/channel.toml noise --corner tt --out build/model/scurves_noise
	$(PYTHON) model/scurves.py build/model/scurves_model build/model/scurves_noise

# count-rate curve of the model under Poisson arrivals at tt
countrate: setup layout
	signoff sim signoff/channel.toml model --corner tt --out build/model/countrate_model
	$(PYTHON) model/countrate.py build/model/countrate_model

clean:
	rm -rf build
