SIZES := design/sizes.yaml
CELLS := comparator capdac dacsw rdac
CONFIGS := signoff/sar_adc.toml

VENV := .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
SIGNOFF ?= signoff
SOURCES := $(shell find src/gumsar_sizer -name "*.py")

# the tool runs from src, not from the editable install, so that a patched copy of the project builds from its own sources
SIZER = PYTHONPATH=src $(PYTHON) -m gumsar_sizer

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlist test unit signoff clean
.DELETE_ON_ERROR:

all: $(NETLISTS) $(LAYOUTS)

$(NETLISTS) &: $(SIZES) $(SOURCES)
	$(SIZER) netlist --sizes $(SIZES) --out build/netlist

build/gds/%.gds: $(SIZES) $(SOURCES)
	$(SIZER) layout $* --sizes $(SIZES) --out build

netlist:
	$(SIZER) netlist --sizes $(SIZES) --out netlist

# python environment
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# sign-off runs with the venv first on PATH, so that the post-processing of the benches finds its packages
test: $(VENV)/installed
	$(MAKE) unit PYTHON=$(VENV)/bin/python
	$(MAKE) all PYTHON=$(VENV)/bin/python
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(MAKE) signoff

# pytest exits with 5 when it collects no test, which must fail too
unit:
	$(PYTHON) -m pytest || { status=$$?; \
	  if [ $$status -eq 5 ]; then echo "pytest collected no tests" >&2; fi; exit $$status; }

# every configuration runs before the verdicts are judged, so that each verdict is in the log; signoff exits
# with 0 for PASS and OPEN, 1 for FAIL and 2 for ERROR
signoff:
	@mkdir -p build; rm -f build/signoff-*.txt build/signoff-*.status; failed=""; \
	for config in $(CONFIGS); do \
	  name=build/signoff-$$(basename $$config .toml); \
	  { $(SIGNOFF) run $$config 2>&1; echo $$? > $$name.status; } | tee $$name.txt; \
	  status=$$(cat $$name.status); \
	  if [ "$$status" != 0 ]; then echo "$$config: signoff exited with $$status" >&2; failed="$$failed $$config"; fi; \
	done; \
	test -z "$$failed"

clean:
	rm -rf build
