# ==============================================================================
# Makefile  PAMSAC build, tests and corners
# ==============================================================================
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
VENV       := build/venv
VPY        := $(VENV)/bin/python
CONFIG     := signoff/pamsac.toml

.PHONY: all venv logic generated layout test check typical slow fast crossings model-long temperature model-accept cal-shifted signoff clean

all: logic generated layout

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------
logic:
	$(PYTHON) flow/synth.py
	@for cell in $$(cat build/logic/cells.txt); do \
	    grep -q "\"$$cell\"" $(CONFIG) || { echo "$$cell is not a cell of $(CONFIG)"; exit 1; }; \
	done

# the committed netlists and decks must equal what their scripts type
generated:
	mkdir -p build/generated
	$(PYTHON) design/cap_dac.py --output build/generated/cap_dac.spice
	$(PYTHON) design/dac_driver.py --output build/generated/dac_driver.spice
	$(PYTHON) sim/sequence/sequence.py --output build/generated/sequence.spi \
	    --measures build/generated/sequence.meas
	$(PYTHON) sim/edges/edges.py --output build/generated/edges.spi
	cmp build/generated/cap_dac.spice design/cap_dac.spice
	cmp build/generated/dac_driver.spice design/dac_driver.spice
	cmp build/generated/sequence.spi sim/sequence/tran.spi
	cmp build/generated/sequence.meas sim/sequence/tran.meas
	cmp build/generated/edges.spi sim/edges/tran.spi

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/comparator.py
	$(PYTHON_EXE) layout/cap_dac.py
	$(PYTHON_EXE) layout/dac_driver.py
	$(PYTHON_EXE) layout/sample_switch.py
	$(PYTHON_EXE) layout/tgate.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: venv
	$(VPY) -m pytest -q tests

check: all test

typical slow fast: all
	$(MAKE) -C sim $@

crossings: all
	$(MAKE) -C sim $@

# block runs of the model at the corners and at the ENOB condition, then
# the 2^16-point records of each
model-long: all venv
	rm -rf build/model_long build/model_long_hot
	signoff sim $(CONFIG) model --corner tt,ss,ff --samples 0 --out build/model_long
	signoff sim $(CONFIG) model --corner ss --at temp=85 --samples 0 --out build/model_long_hot
	$(VPY) model/long.py build/model_long/spec/model/* build/model_long_hot/spec/model/*

# the slow corner at 27 C, between the two temperatures that CI runs, for
# the datasheet's sampled error and ENOB against temperature
temperature: all venv
	signoff sim $(CONFIG) track model --corner ss --at temp=27 --out build/temperature

# the model bench's thresholds against a 10 ps reference of the same die,
# three samples at each end of the slow corner
model-accept: all venv
	rm -rf build/model_accept
	signoff sim $(CONFIG) model --corner ss --at temp=85 --samples 3 --out build/model_accept/hot
	signoff sim $(CONFIG) model --corner ss --at temp=-40 --samples 3 --out build/model_accept/cold
	$(VPY) sim/model/accept.py -j 6 build/model_accept/*/spec/model/*sample_*

# the cal deck's trim words on the converter bench's +-10 mV shifted dies
cal-shifted: all venv
	signoff sim $(CONFIG) cal --corner tt --samples 0 --out build/cal_shifted
	$(VPY) sim/cal/shifted.py build/cal_shifted/spec/cal/tt

signoff: check
	signoff run $(CONFIG)

clean:
	rm -rf build/logic build/signoff build/flow
