# ==============================================================================
# Makefile  NISCAL simulation, tests and sign-off
# ==============================================================================

CONFIG  := signoff/niscal.toml
VENV    := $(CURDIR)/.venv
PYTHON  := $(VENV)/bin/python
CORNERS := tt ss_hot ss_cold ff_cold
comma   := ,

CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_cold_1v32,ff_hot_1v08,ss_bcs,ff_wcs
CROSSING_BENCHES := varactor dac copy comparator stability

export PATH := $(VENV)/bin:$(PATH)

.PHONY: setup sim-typ sim-corners crossings detuned mismatch-corners touchstone yield flow test powerup powerup-early reset-midway plots layout clean

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
sim-typ: setup layout
	signoff sim --samples 0 benches/first_look.toml reset_code --corner tt
	signoff sim --samples 0 $(CONFIG) calibrate --corner tt

sim-corners: setup layout
	for corner in $(CORNERS); do signoff sim --samples 0 $(CONFIG) calibrate --corner $$corner || exit 1; done

# Closed loop after a 10 ns supply ramp: the datasheet's wait, then an early release
powerup: setup layout
	signoff sim -j 4 --samples 0 --corner $(subst $(eval) ,$(comma),$(CORNERS)) --out build/powerup \
		benches/long_runs.toml powerup

powerup-early: setup layout
	signoff sim --samples 0 --corner ff_cold --out build/powerup_early benches/long_runs.toml powerup_early

reset-midway: setup layout
	signoff sim benches/long_runs.toml reset_midway --corner tt

# Shortest bench of each block at the crossing corners, outside CI
crossings: setup layout
	signoff sim -j 2 --samples 0 --corner $(CROSSING_CORNERS) --out build/crossings \
		$(CROSSINGS) $(CROSSING_BENCHES)

# Closed loops under the eight mismatch seeds at ss_cold and at ff, 1.08 V, 105 C
mismatch-corners: setup layout
	signoff sim -j $(shell nproc) --samples 8 --corner ss_cold,ff_hot_1v08 --out build/mismatch_corners \
		$(CROSSINGS) calibrate

detuned: setup layout
	signoff sim -j 2 --samples 0 --corner tt --out build/detuned \
		benches/detuned.toml calibrate_lg080 calibrate_lg120

# S-parameters at the held codes, committed under doc/touchstone
touchstone: setup layout
	signoff sim -j 4 --samples 0 --corner $(subst $(eval) ,$(comma),$(CORNERS)) --out build/touchstone \
		benches/touchstone.toml touchstone
	mkdir -p doc/touchstone
	for corner in $(CORNERS); do \
		cp build/touchstone/spec/touchstone/$$corner/niscal_$$corner.s2p doc/touchstone/ || exit 1; \
	done

# Model yield over 2000 comparator offset draws and 5% Lg and Ls spread
yield: setup layout
	signoff sim -j 2 --samples 0 --corner $(subst $(eval) ,$(comma),$(CORNERS)) --out build/yield \
		benches/yield.toml model_yield

plots: setup
	$(PYTHON) doc/plots.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (a Python with the klayout module) is not set"; exit 1; }
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/niscal_core.py

# ------------------------------------------------------------------------------
# Search logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
flow: setup
	$(PYTHON) flow/flow.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: setup layout
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run -j $(shell nproc) $$config || exit 1; \
	done

clean:
	rm -rf build sim_build
