# ============================================================================
# Makefile   Sakstripchannel simulation, tables and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS     := build/layout/csa_core.gds

.PHONY: all sim setup layout test pytest signoff crossings trains leakage noisyrate baseline_noise power startup_samples plots scurves countrate tables clean

all: test

# main job: 50 pulses at 200 kHz, typical corner
sim: $(GDS)
	signoff sim signoff/channel.toml rate --corner tt

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# CSA core GDS from the kit's PCells, needed before sign-off
# The layout fault patches the script and runs `make layout`, so this target
# always draws again. The file target below draws only when the GDS is missing
# or older than its sources.
layout: setup
	$(PYTHON) layout/csa_core.py

$(GDS): layout/csa_core.py cells/csa_core.spice | setup
	$(PYTHON) layout/csa_core.py

# gm/ID tables from ngspice sweeps
tables:
	$(PYTHON) sizing/gmid.py --out build/gmid

# measurement code tests, then every sign-off configuration
test: setup $(GDS) pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them did
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# each block's bench at the crossings of the ranges, outside CI
crossings: setup $(GDS)
	signoff run crossings/crossings.toml --out build/crossings

# steady 200 kHz trains and overrange recovery at the five corners, outside CI
trains: setup $(GDS)
	signoff run trains/trains.toml --out build/trains

# 50 pulses at 200 kHz over the strip leakage, outside CI
# A point that fails is printed and the sweep goes on, because the range is what is sought.
leakage: $(GDS)
	-signoff sim signoff/channel.toml rate --corner tt --at leak=0,120p,250p,350p,420p --out build/leakage/tt
	-signoff sim signoff/channel.toml rate --corner ss_cold --at leak=0,30p,120p,250p --out build/leakage/ss_cold
	-signoff sim signoff/channel.toml rate --corner ff_hot --at leak=0,120p,250p --out build/leakage/ff_hot

# idle current of each block at tt, outside CI
power: $(GDS)
	signoff run power/power.toml --out build/power

# start-up with 20 mismatch samples at the two corners of slowest and fastest
# settling, outside CI
# A corner whose samples miss is printed and the other still runs, because
# every sample's figure is recorded.
startup_samples: $(GDS)
	-signoff sim signoff/channel.toml startup --corner ss_cold --samples 20 -j 2 --out build/startup_samples/ss_cold
	-signoff sim signoff/channel.toml startup --corner ff_hot --samples 20 -j 2 --out build/startup_samples/ff_hot

# threshold scans on the model at tt, with noise sized from the noise bench
scurves: setup $(GDS)
	signoff sim signoff/channel.toml model --corner tt --out build/model/scurves_model
	signoff sim signoff/channel.toml noise --corner tt --out build/model/scurves_noise
	$(PYTHON) model/scurves.py build/model/scurves_model build/model/scurves_noise

# count-rate curve of the model under Poisson arrivals at tt
countrate: setup $(GDS)
	signoff sim signoff/channel.toml model --corner tt --out build/model/countrate_model
	$(PYTHON) model/countrate.py build/model/countrate_model

# 50 pulses at 200 kHz with the channel's noise, tt and ss_hot, outside CI
noisyrate: setup $(GDS)
	signoff run noisy/noisy.toml -j 2 --out build/noisy

# baseline in quiet, under a steady train and after a Poisson burst, with the
# channel's noise, at tt, ss_hot and ff_hot, outside CI
baseline_noise: setup $(GDS)
	signoff run noisy/baseline.toml -j 3 --out build/baseline_noise

# datasheet plots from the channel's pulse and noise benches
# ENC above about 1.7 pF misses the 140 e row, so signoff sim fails on the
# sweep by design. Its status is ignored, and enc_cdet.py fails instead when
# any of the four settings has no value.
plots: setup $(GDS)
	signoff sim signoff/channel.toml pulse --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/plots/pulse
	-signoff sim signoff/channel.toml noise --corner tt --at cdet=0.6p,1.2p,2.4p,3.6p -j 2 --out build/plots/enc_cdet
	$(PYTHON) doc/plots/pulses.py build/plots/pulse doc/pulses.png
	$(PYTHON) doc/plots/enc_cdet.py build/plots/enc_cdet doc/enc_cdet.png

clean:
	rm -rf build
