# gaiter-bitline

CONFIG := signoff/gaiter_bitline.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup generate pattern bench test check tables plots clean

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

# Typical-corner pattern run on the whole macro
pattern: setup
	signoff sim $(CONFIG) pattern --corner tt

# One bench at one corner: make bench BENCH=write CORNER=ss_cold
BENCH ?= write
CORNER ?= tt
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Unit tests of the measurement code
test: setup
	$(PYTHON) -m pytest -q tests

# Everything that CI runs
check: test
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

tables: setup
	$(PYTHON) tools/sizing_tables.py

clean:
	rm -rf build

# Datasheet plots, committed under doc/plots
plots: setup
	$(PYTHON) tools/plot_datasheet.py
