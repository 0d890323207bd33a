SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIGS := primitives lna

.PHONY: all primitives test check clean

all: primitives

primitives:
	$(PYTHON) -m locwell.build

test:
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
