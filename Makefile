# Wadtile: build every view from source, test and sign off

BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/library.toml signoff/v2i.toml signoff/interpolator.toml
SIZING := designs/interpolator/sizing.py
GENERATED := v2i_currents.csv sizing_tables.rst

.PHONY: all views test pytest ring-check sizing sizing-check signoff mc40 clean

all: views

# Make a venv that sees the kit tools' Python packages and adds the project's
$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

views: $(VENV)/installed
	$(PYTHON) -m wadtile.build build

test: pytest ring-check sizing-check signoff

pytest: views
	$(PYTHON) -m pytest -v

# Size the interpolator by hand analysis and write its generated files
sizing: $(VENV)/installed
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) $(SIZING)

# Run the sizing script into build/sizing and compare with the committed files
sizing-check: $(VENV)/installed
	rm -rf build/sizing
	mkdir -p build/sizing
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) $(SIZING) --output build/sizing
	@for file in $(GENERATED) $$(cd build/sizing && ls operating_points/*.spice); do \
		cmp -s build/sizing/$$file designs/interpolator/$$file \
			|| { echo "designs/interpolator/$$file differs from what make sizing writes"; exit 1; }; \
	done
	@for file in $$(cd designs/interpolator && ls operating_points/*.spice); do \
		[ -f build/sizing/$$file ] \
			|| { echo "designs/interpolator/$$file is not written by make sizing"; exit 1; }; \
	done
	@echo "generated sizing files match"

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
