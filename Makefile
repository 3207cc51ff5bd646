# Wadtile: build every view from source, test and sign off

BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/library.toml signoff/interpolator.toml

.PHONY: all views test pytest ring-check signoff mc40 clean

all: views

# Make a venv that sees the kit tools' Python packages and adds the project's
$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

views: $(VENV)/installed
	$(PYTHON) -m wadtile.build build

test: pytest ring-check signoff

pytest: views
	$(PYTHON) -m pytest -v

# Find a closed tap ring around every matched array in the built GDS
ring-check: views
	$(PYTHON) -m wadtile.checks.rings build/gds

# Run every configuration whole, print each verdict, then the pending list
signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		log=build/$$(basename $$config .toml).signoff.txt; \
		signoff run $$config > $$log 2>&1; \
		code=$$?; \
		cat $$log; \
		echo "verdict of $$config: $$(tail -n 1 $$log) (exit $$code)"; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

mc40: views
	signoff run signoff/interpolator_mc.toml

clean:
	rm -rf build
