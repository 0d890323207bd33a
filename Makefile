SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

# nproc reads OMP_NUM_THREADS, which is 1 here, so it is left out of nproc's environment to count the cores.
CORES := $(shell env -u OMP_NUM_THREADS nproc)

VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
CONFIGS := primitives lna

.PHONY: all primitives lna sizing mc-full sweep crossings bias-study supply-lead decoupling picture node-caps rules antenna extraction loss-budget parasitics test check clean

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
	$(PYTHON) -m locwell.lna.layout

# Rewrites design/lna.toml; a test reruns it and compares.
sizing: $(SETUP)
	$(PYTHON) -m locwell.lna.sizing

# 500 mismatch samples of the yield bench at 1.08 V, on the extraction and then on the schematic with the same
# seeds; rewrites doc/yield_mc_full.rst from both. signoff sim exits 1 when the yield row is missed, so the other
# run and the report go ahead all the same, and the status says so at the end.
MC_SAMPLES := 500
MC_SIM := signoff sim signoff/lna.toml yield --corner tt --samples $(MC_SAMPLES) --at vdd=1.08 -j $(CORES)
mc-full: all
	@status=0; commit=$$(git describe --always --dirty); \
	rm -rf build/mc-full; mkdir -p build/mc-full; \
	$(MC_SIM) --out build/mc-full/layout > build/mc-full/layout.out 2>&1 || status=1; \
	tail -n 3 build/mc-full/layout.out; \
	$(MC_SIM) --schematic --out build/mc-full/schematic > build/mc-full/schematic.out 2>&1 || status=1; \
	tail -n 3 build/mc-full/schematic.out; \
	$(PYTHON) -m locwell.lna.mc_full --layout build/mc-full/layout/spec --schematic build/mc-full/schematic/spec \
	  --samples $(MC_SAMPLES) --commit $$commit --out doc/yield_mc_full.rst || status=1; \
	exit $$status

# The path-gain ratio study: rewrites doc/path_ratio_study.csv, then the report and its plot from it.
# A test reruns the sweep and compares the results file, and regenerates the report from it.
sweep: $(SETUP)
	$(PYTHON) -m locwell.lna.study sweep
	$(PYTHON) -m locwell.lna.study report

# The rf and headroom benches at each crossing of the operating range that the locked corners leave out, and the
# startup bench at the first two, on the extraction; rewrites doc/lna_crossings.rst.
crossings: all
	$(PYTHON) -m locwell.lna.crossings run

# The bias schemes over the locked corners and the crossings at 1.2 V, on the schematic with design/parasitics.toml,
# after make crossings, whose ss_cold run at 1.2 V gives the extraction's bandwidth that the study's capacitance
# budget aims at; rewrites doc/lna_bias_study.rst.
bias-study: $(SETUP)
	$(PYTHON) -m locwell.lna.bias_study

# The rf bench with 1 nH and 0.2 ohm in each supply lead, on the probed tile and with the ports on the board's ground,
# beside the rf bench without leads at the four corners, and the startup bench with and without the leads at tt and
# ss_hot, on the extraction; rewrites doc/lna_supply_lead.rst.
supply-lead: all
	$(PYTHON) -m locwell.lna.supply_lead run

# The probed tile with an ideal capacitor and series resistor across the supply, swept, and with the netlists of
# candidate decoupling arrays added, at tt and ss_hot on the extraction; rewrites doc/lna_decoupling.rst. The study
# sizes the array, so its committed report comes from the layout before the array was drawn (the report names it).
decoupling: all
	$(PYTHON) -m locwell.lna.decoupling run --commit $$(git describe --always --dirty)

# The layout's picture for the design notes.
picture: lna
	$(PYTHON) -m locwell.lna.picture --out doc/lna_layout.png

# Extracted capacitance on IN, X, G3 and OUT against the sizing's model of the layout; a node over it is printed,
# and only a netlist that can't be read fails. The logs go to a folder of their own, so that the last sign-off
# run's folder stays whole.
node-caps: lna
	signoff extract signoff/lna.toml lna --out build/node-caps
	$(PYTHON) -m locwell.lna.node_caps build/extracted/lna.spice

# Our own measurement of LU.b and the wide-line spacing rules, and the kit's antenna deck, which signoff does not
# run, on every cell in build/gds as make all leaves it. The deck's runs are kept in build/antenna/<cell>.
rules: $(SETUP)
	$(PYTHON) -m locwell.checks.rules --build build

antenna: $(SETUP)
	$(PYTHON) -m locwell.checks.antenna --build build

# Closure on the extraction, after signoff run: the rf bench on the extracted netlist with its wiring taken out or
# halved (rewrites doc/lna_loss_budget.rst), and the lumped parasitics that the sizing search simulates (rewrites
# design/parasitics.toml). JOBS caps the budget's simulations, which take every core otherwise.
#
# FIRST names the folder of a signoff sim of the first layout, and the budget then rewrites
# doc/lna_loss_budget_first.rst from its netlists/lna.spice and spec/values.csv in place of the current budget.
# The folder comes from a worktree at FIRST_COMMIT:
#   git worktree add --detach ../wt-first 6b4471d && cd ../wt-first && make all
#   signoff sim signoff/lna.toml rf --corner tt,ss_hot -j 3 --out build/first-rf
# Copy build/first-rf/netlists and build/first-rf/spec into build/first here, then
#   make loss-budget FIRST=build/first JOBS=3
SIGNED := build/signoff/lna
FIRST :=
FIRST_COMMIT := 6b4471d
JOBS :=
BUDGET := $(PYTHON) -m locwell.lna.loss_budget $(if $(JOBS),--jobs $(JOBS))
loss-budget: $(SETUP)
ifeq ($(FIRST),)
	$(BUDGET) $(SIGNED)/netlists/lna.spice $(SIGNED)/spec/values.csv
else
	$(BUDGET) $(FIRST)/netlists/lna.spice $(FIRST)/spec/values.csv --out doc/lna_loss_budget_first.rst \
	  --commit $(FIRST_COMMIT) --command "make loss-budget FIRST=$(FIRST)" --runs build/runs/loss_budget_first
endif

parasitics: $(SETUP)
	$(PYTHON) -m locwell.lna.parasitics $(SIGNED)/netlists/lna.spice

# Every row per corner, extracted beside schematic: reads the values of the last signoff run of the LNA and runs
# the five benches of the rows on the schematic. Rewrites doc/lna_extracted.rst. signoff sim exits 1 on a missed row,
# so its status is left aside, and the table fails on any values file that a run did not write.
extraction: lna
	rm -rf build/schematic
	signoff sim signoff/lna.toml rf --schematic -j $(CORES) --out build/schematic/rf > build/schematic-rf.out 2>&1 || true
	signoff sim signoff/lna.toml yield --schematic --corner tt --samples 40 --at vdd=1.08 -j $(CORES) \
	  --out build/schematic/yield > build/schematic-yield.out 2>&1 || true
	signoff sim signoff/lna.toml startup --schematic -j $(CORES) --out build/schematic/startup \
	  > build/schematic-startup.out 2>&1 || true
	signoff sim signoff/lna.toml twotone compression --schematic --corner tt -j $(CORES) \
	  --out build/schematic/large_signal > build/schematic-large_signal.out 2>&1 || true
	$(PYTHON) -m locwell.lna.extraction build/signoff/lna/spec/values.csv build/schematic/rf/spec/values.csv \
	  build/schematic/yield/spec/values.csv build/schematic/startup/spec/values.csv \
	  build/schematic/large_signal/spec/values.csv --out doc/lna_extracted.rst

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
	echo "== node capacitance of the extracted LNA"; \
	$(MAKE) --no-print-directory node-caps || status=1; \
	echo "== LU.b and wide-line spacing"; \
	$(MAKE) --no-print-directory rules || status=1; \
	echo "== antenna rules"; \
	$(MAKE) --no-print-directory antenna || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
