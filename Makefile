# gaiter-bitline

CONFIG := signoff/gaiter_bitline.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup generate pattern bench test check tables plots clean records nodeset

# Python environment
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/done

# Generated netlists and stimulus
generate: setup
	$(PYTHON) tools/make_macro.py
	$(PYTHON) -m gaiter.stimulus

# Typical-corner pattern run on the whole macro, at 100 MHz
# Every target that simulates depends on layout, since each bench simulates the drawn
# bitcell (build/layout/bitcell.gds); the layout script takes under a second.
# benches/typical.toml holds the one row that this run stands for, function_typical.
PATTERN_OUT := build/pattern
pattern: layout
	@echo "== pattern bench at tt, 100 MHz (one run, about 25 minutes of one core)"
	@echo "== progress: tail -f $(PATTERN_OUT)/spec/pattern/tt/run.log"
	signoff sim benches/typical.toml pattern --corner tt --out $(PATTERN_OUT)

# One bench at one corner: make bench BENCH=write CORNER=ss_cold
BENCH ?= write
CORNER ?= tt
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Unit tests of the measurement code
test: setup
	$(PYTHON) -m pytest -q tests

# Everything that CI runs
# The two drawn blocks are signed off first, since they take a minute and the macro's
# configuration simulates the same extracted tile.
CONFIGS := signoff/bitcell.toml signoff/gaiter_array.toml $(CONFIG)
check: test layout rules
	status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# The far slice's operating-point guess, from the ewm bench's nominal run at tt
# Run it after a change to the far slice's netlist; benches/ewm.sp includes the guess.
nodeset: layout
	signoff sim $(CONFIG) ewm --corner tt --samples 0 --out build/nodeset
	$(PYTHON) tools/make_nodeset.py build/nodeset/spec/ewm

tables: setup
	$(PYTHON) tools/sizing_tables.py

clean:
	rm -rf build

# Sequencer through the OpenROAD flow, under build/flow
.PHONY: flow
flow: setup
	$(PYTHON) flow/run.py

# Datasheet plots, committed under doc/plots
plots: layout
	$(PYTHON) tools/plot_datasheet.py

# Bitcell tile and array layout, under build/layout
.PHONY: layout layout-plots
layout: setup
	$(PYTHON) layout/array.py

# Layout plots, committed under doc/plots
layout-plots: layout
	$(PYTHON) layout/plot_layout.py

# Shortest benches at the crossings of the corners, outside CI
.PHONY: crossings
crossings: layout
	$(PYTHON) tools/crossings.py

# Latch-up and wide-metal spacing on the array layout
.PHONY: rules
rules: layout
	$(PYTHON) layout/rules.py build/layout/gaiter_array.gds

# Model records at every corner, written to doc/model_records.rst
.PHONY: model-records
model-records: layout
	$(PYTHON) -m model.records

# Standby leakage by block, for the datasheet
.PHONY: leak-blocks
leak-blocks: layout
	signoff sim benches/records.toml leak_blocks --corner ff_hot --out build/leak_blocks

# Pooled mismatch records outside CI, written to doc/records.rst
# Three fresh draws of 30 samples at the worst write point, ss_cold and sf_cold, and the read
# SNM at its worst point, about 7 CPU hours; CORES sets the cores of each run.
CORES ?= 6
records: layout
	$(PYTHON) tools/records.py -j $(CORES)
