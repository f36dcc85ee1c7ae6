PYTHON ?= python3
BLOCKS = lif_neuron

NETLISTS = $(BLOCKS:%=build/netlist/%.spice)
LAYOUTS = $(BLOCKS:%=build/gds/%.gds)

.PHONY: all install build signoff unit test clean

all: install build signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

build: $(NETLISTS) $(LAYOUTS)

build/netlist/%.spice: spec/%.toml dielectric_sizer/*.py dielectric_sizer/templates/*
	$(PYTHON) -m dielectric_sizer.cli netlist $<

build/gds/%.gds: spec/%.toml dielectric_sizer/*.py dielectric_sizer/layout/*.py
	$(PYTHON) -m dielectric_sizer.cli layout $<

# every block is signed off even after one fails, and the pending list is printed either way
signoff: build
	@status=0; \
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || status=1; done; \
	echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q

test: install unit build signoff

clean:
	rm -rf build
