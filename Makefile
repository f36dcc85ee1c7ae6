PYTHON ?= python3
JOBS ?= $(shell nproc)
BLOCKS = lif_neuron brownout

# corners of the neuron's crossings study, beyond the five locked ones
CROSSINGS = sf_cold sf_hot fs_cold fs_hot ss_cold_rclow ss_hot_rclow ff_cold_rchigh ff_hot_rchigh sf_cold_rclow \
	tt_cold_038 tt_cold_042 tt_hot_038 tt_hot_042 ss_cold_038 ss_cold_042 ss_hot_038 ss_hot_042 \
	ff_cold_038 ff_cold_042 ff_hot_038 ff_hot_042 sf_cold_038 sf_cold_042 sf_hot_038 sf_hot_042 \
	fs_cold_038 fs_cold_042 fs_hot_038 fs_hot_042
# the monitor's matched groups: the comparator pair, the divider's halves, the core's resistor pair and its pnp pair
BROWNOUT_CENTROIDS = --pair M_c1=M_c2 --pair R_top=R_bot,R_sw --pair R_2a=R_2b --pair Q_1=Q_2
comma = ,
empty =
space = $(empty) $(empty)

.PHONY: all install build signoff unit test clean crossings crossings-brownout $(BLOCKS:%=build-%)

all: install build signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

build: $(BLOCKS:%=build-%)

# sized netlist, layout, the capm.10 check, extraction, then the prediction from the extracted netlist;
# the check fails on any marker, and a run that leaves no count in its report fails too
build-lif_neuron: spec/lif_neuron.toml
	$(PYTHON) -m dielectric_sizer.cli size $<
	$(PYTHON) -m dielectric_sizer.cli layout build/lif_neuron/sized.toml
	rm -f build/capm/lif_neuron.txt
	$(PYTHON) -m dielectric_sizer.capm build/gds/lif_neuron.gds --report build/capm/lif_neuron.txt
	grep -qx 'markers 0' build/capm/lif_neuron.txt
	signoff extract signoff/lif_neuron.toml lif_neuron
	$(PYTHON) -m dielectric_sizer.cli predict build/lif_neuron/sized.toml --netlist build/extracted/lif_neuron.spice \
		--corners signoff/lif_neuron_crossings.toml

# sized netlist, layout, the capm.10 check of C_top, the common-centroid check of the matched groups, then
# extraction
build-brownout: spec/brownout.toml
	$(PYTHON) -m dielectric_sizer.cli size $<
	$(PYTHON) -m dielectric_sizer.cli layout build/brownout/sized.toml
	rm -f build/capm/brownout.txt
	$(PYTHON) -m dielectric_sizer.capm build/gds/brownout.gds --report build/capm/brownout.txt
	grep -qx 'markers 0' build/capm/brownout.txt
	rm -f build/centroid/brownout.txt
	$(PYTHON) -m dielectric_sizer.centroid build/gds/brownout.gds $(BROWNOUT_CENTROIDS) --report build/centroid/brownout.txt
	grep -qx 'violations 0' build/centroid/brownout.txt
	signoff extract signoff/brownout.toml brownout

# the blocks are signed off at once, so that one's single-threaded steps leave no core idle; each run's output is
# printed whole after both end, every block is judged even after one fails, and the pending list is printed
# either way
define run_signoff
status=0; \
for block in $(BLOCKS); do \
	( signoff run signoff/$$block.toml > build/signoff-$$block.out 2>&1; echo $$? > build/signoff-$$block.status ) & \
done; \
wait; \
for block in $(BLOCKS); do \
	cat build/signoff-$$block.out; \
	test "$$(cat build/signoff-$$block.status 2>/dev/null)" = 0 || status=1; \
done; \
echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending; \
exit $$status
endef

signoff: build
	@$(run_signoff)

# the crossings study, outside CI: every row at each crossing, the mismatch rows with 30 samples there
crossings: build-lif_neuron
	signoff sim signoff/lif_neuron_crossings.toml idle rate --samples 30 --corner $(subst $(space),$(comma),$(CROSSINGS)) \
		--out build/crossings

# the monitor's crossings study on its extracted layout, outside CI: the trip bench with 30 mismatch samples at
# each crossing, the supply transients nominally but for the mismatch rows of the slew bench
BROWNOUT_CROSSINGS = sf_cold sf_hot fs_cold fs_hot ss_cold_rclow ss_hot_rclow ff_cold_rchigh ff_hot_rchigh
crossings-brownout: build-brownout
	signoff sim signoff/brownout_crossings.toml trip --samples 30 \
		--corner $(subst $(space),$(comma),$(BROWNOUT_CROSSINGS)) --out build/crossings-brownout
	signoff sim signoff/brownout_crossings.toml slew fast powerup powerup_slow recover \
		--corner $(subst $(space),$(comma),$(BROWNOUT_CROSSINGS)) --out build/crossings-brownout-transients

unit:
	$(PYTHON) -m pytest -q

# the unit tests run beside the builds, which are single-threaded; each target's output is printed whole
test: install
	$(MAKE) --no-print-directory -j$(JOBS) --output-sync=target unit build
	@$(run_signoff)

clean:
	rm -rf build
