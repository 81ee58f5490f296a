# ==============================================================================
# Makefile  PAMSAC build, tests and corners
# ==============================================================================
PYTHON  ?= python3
VENV    := build/venv
VPY     := $(VENV)/bin/python
CONFIG  := signoff/pamsac.toml

.PHONY: all venv logic dac test check typical slow fast signoff clean

all: logic dac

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

dac: venv
	$(VPY) design/cap_dac.py --check

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: venv
	$(VPY) -m pytest -q tests

check: all test

typical slow fast: all
	$(MAKE) -C sim $@

signoff: check
	signoff run $(CONFIG)

clean:
	rm -rf build/logic build/signoff build/flow
