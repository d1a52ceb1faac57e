PYTHON ?= python3
CONFIG := signoff/midstep_sar.toml
GENERATED := ip/cap_array.spice ip/dac_side.spice ip/midstep_sar.spice

.PHONY: all setup netlists test conversion crossings records signoff pending clean

all: netlists logic layout

include mk/logic.mk
include mk/layout.mk

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

netlists: $(GENERATED)

ip/cap_array.spice: ip/gen_cap_array.py
	$(PYTHON) ip/gen_cap_array.py

ip/dac_side.spice ip/midstep_sar.spice &: ip/gen_top.py
	$(PYTHON) ip/gen_top.py

test: setup all
	$(PYTHON) -m pytest -q tests

conversion: setup all
	signoff sim $(CONFIG) conversion --corner typ

# each block's shortest bench at the crossings of the ranges, mid-scale codes at fast and hot, the staircase
# at the slowest loop (ss, 85 C, 1.08 V), and every node of the other blocks against their rails
CROSSINGS := ss_cold_high,ff_hot_low,ff_cold_high,ss_hot_low,sf_cold_low,fs_cold_low,ss_bcs,ff_wcs
# the generator with its thick-oxide devices at the opposite process, at the ss and ff crossings
OPPOSED := ss_cold_high,ff_hot_low,ff_cold_high,ss_hot_low,ss_bcs,ff_wcs
CROSSING_CONFIG := signoff/crossings/crossings.toml

# every run goes ahead when one misses a row, and the target fails at the end if any did
crossings: setup all
	status=0; \
	signoff sim $(CROSSING_CONFIG) sampling loop generator steps --corner $(CROSSINGS) -j 4 || status=1; \
	signoff sim $(CROSSING_CONFIG) offset --corner $(CROSSINGS) --samples 4 -j 4 || status=1; \
	signoff sim $(CROSSING_CONFIG) midscale --corner fast || status=1; \
	signoff sim $(CROSSING_CONFIG) staircase --corner ss_hot_low || status=1; \
	signoff sim $(CROSSING_CONFIG) rails --corner typ,slow,fast -j 3 || status=1; \
	signoff sim $(CROSSING_CONFIG) generator_opposed --corner $(OPPOSED) -j 4 || status=1; \
	exit $$status

# linearity over every code and a 65536-point spectrum from the model, with its block runs at typ
RECORDS_CONFIG := signoff/records/records.toml

records: setup all
	signoff sim $(RECORDS_CONFIG) records --corner typ

signoff: setup all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
