PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
BENCHES := calibration isolation loop headroom power noise demodulator comparator injector model band

export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all rtl flow layout model model-sweep model-calibration magic-drc picture plots substrate typical crossings test signoff check clean

all: rtl layout model

# LOGIC
rtl: build/rtl/cal_sar_cosim.vvp

build/rtl/cal_sar_cosim.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -s cal_sar_cosim -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# Stock OpenROAD flow on sg13g2_stdcell, slow and fast corners, under build/flow (a few minutes).
flow:
	$(PYTHON) flow/run_flow.py

# MODEL
model: build/model/tether_guard.osdi

build/model/tether_guard.osdi: models/tether_guard.va
	mkdir -p $(@D)
	openvaf $< -o $@
	sha256sum $< > $@.source

# MODEL RECORDS
# The fitted model's improvement at every code from 1 to 500 MHz at tt, slow and fast (a few
# minutes); the tables go to doc/records and the summary to doc/model_records.md, failures too.
model-sweep: rtl layout model
	$(PYTHON) tools/model_sweep.py

# The calibration over 200 draws of the demodulator's and comparator's offsets, with their sigmas
# from ten seeds of the block benches (about 15 minutes); the record goes to doc/model_calibration.md.
model-calibration: rtl layout model
	$(PYTHON) tools/model_calibration.py

# LAYOUT
layout: build/layout/guard_core.gds

build/layout/guard_core.gds: layout/guard_core.py
	klayout -zz -r layout/guard_core.py

magic-drc: layout
	$(PYTHON) tools/magic_drc.py build/layout/guard_core.gds guard_core

picture: build/layout/guard_core.gds
	klayout -zz -r layout/render.py -rd gds=build/layout/guard_core.gds -rd png=doc/guard_core.png

# DATASHEET PLOTS
# Improvement and loop gain at three corners and the calibration transient at tt, guard_core
# extracted (about 10 minutes on two cores); only the PNGs are kept.
PLOT_SIM := signoff sim doc/plots/plots.toml

plots: rtl layout
	$(PLOT_SIM) improvement --corner tt,slow,fast -j 2 --out build/plots/improvement
	$(PLOT_SIM) loop_gain --corner tt,slow,fast -j 2 --out build/plots/loop_gain
	$(PLOT_SIM) calibration --corner tt --samples 0 -j 1 --out build/plots/calibration
	$(PYTHON) tools/plots.py build/plots doc

# SUBSTRATE NETWORK
# Rewrites the committed bench network from its geometry (about a minute).
substrate:
	OMP_NUM_THREADS=1 $(PYTHON) tools/substrate.py substrate/geometry.toml --rho 50 --spice benches/substrate.spice

# TYPICAL-CORNER RESULTS
# Figures of every bench at tt (guard_core extracted); a missed row is marked, a bench that can't run fails.
typical: rtl layout model
	@tools/typical.sh $(BENCHES)

# CROSSINGS
# Shortest bench of each block at the crossings of the ranges, once, outside CI.
crossings: rtl layout
	-signoff run crossings/tether_guard_crossings.toml

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout model
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== $$config"; signoff run $$config || exit 1; \
	done

check: test magic-drc signoff

clean:
	rm -rf build
