PYTHON ?= python3
BLOCKS = lif_neuron

.PHONY: all install build signoff unit test clean $(BLOCKS:%=build-%)

all: install build signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

build: $(BLOCKS:%=build-%)

# sized netlist, layout, extraction, then the prediction from the extracted netlist
$(BLOCKS:%=build-%): build-%: spec/%.toml
	$(PYTHON) -m dielectric_sizer.cli size $<
	$(PYTHON) -m dielectric_sizer.cli layout build/$*/sized.toml
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m dielectric_sizer.cli predict build/$*/sized.toml --netlist build/extracted/$*.spice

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
