SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
CONFIGS := primitives lna

.PHONY: all primitives lna sizing test check clean

all: primitives lna

# SET-UP
$(SETUP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e .
	touch $@

primitives: $(SETUP)
	$(PYTHON) -m locwell.build

lna: $(SETUP)
	$(PYTHON) -m locwell.lna.design

# Rewrites design/lna.toml; a test reruns it and compares.
sizing: $(SETUP)
	$(PYTHON) -m locwell.lna.sizing

test: $(SETUP)
	$(PYTHON) -m pytest -q

# Sign-off runs side by side; the pending list is printed whatever they say.
check: all
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	for name in $(CONFIGS); do \
	  signoff run signoff/$$name.toml > build/signoff-$$name.out 2>&1 & \
	done; \
	for name in $(CONFIGS); do wait -n || status=1; done; \
	for name in $(CONFIGS); do cat build/signoff-$$name.out; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
