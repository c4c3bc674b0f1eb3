PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG = signoff/spalm.toml
CORE_CONFIG = signoff/spalm_core.toml
CROSSINGS = benches/crossings.toml
CORNERS = tt slow_cold fast_hot
CROSSING_CORNERS = ss_hot_low ff_hot_low ff_cold_high tt_rc_high tt_rc_low ss_cold_rc_low ff_hot_low_rc_high
GDS = build/layout/spalm_core.gds
EXTRACTED = build/extracted/spalm_core_joined.spice
OSDI = build/model/spalm.osdi

.PHONY: setup layout layout-png extract model tune startup noise core modes wake margins flatness check test signoff v2i-sweep crossings datasheet clean

setup:
	$(PYTHON) -m pip install --quiet numpy pytest klayout matplotlib

# the core's GDS, drawn by its script
layout: $(GDS)

$(GDS): layout/spalm_core.py
	$(LAYOUT_PYTHON) layout/spalm_core.py $@

# the committed picture of the drawn core
layout-png:
	$(LAYOUT_PYTHON) layout/spalm_core.py $(GDS) doc/spalm_core_layout.png

# Magic's extraction of the core, with each device's fingers joined, is the
# netlist that every row simulates
extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) spice/spalm_core.sp spalm/fingers.py
	signoff extract layout/extract.toml spalm_core
	$(PYTHON) -m spalm.fingers build/extracted/spalm_core.spice $@

# the Verilog-A model, compiled by OpenVAF; every simulation of
# signoff/spalm.toml loads it
model: $(OSDI)

$(OSDI): model/spalm.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# tune sweep at typical, extracted core
tune: setup extract model
	signoff sim $(CONFIG) tune --corner tt

startup: setup extract model
	signoff sim $(CONFIG) startup --corner tt --samples 0

# phase-noise estimate and its terms at typical mid-band
noise: setup extract model
	signoff sim $(CONFIG) model --corner tt

# power-down and standby current at typical
modes: setup extract model
	signoff sim $(CONFIG) modes --corner tt

# wake, power-up and enable step at typical
wake: setup extract model
	signoff sim $(CONFIG) wake --corner tt

# band ends and output in real use at typical, reference at 90 and 110 uA
margins: setup extract model
	signoff sim $(CONFIG) margins --corner tt --at ibias=90u,110u

# tuning-gain flatness of the tune path at typical
flatness: setup extract model
	signoff sim $(CONFIG) flatness --corner tt

# start-up of the drawn core alone at typical
core: setup extract
	signoff sim $(CORE_CONFIG) core --corner tt

# the measurement tests, then the whole sign-off run of both configurations
check: setup extract model test signoff

test:
	$(PYTHON) -m pytest -q

# The drawn core's configuration runs beside the whole IP's, whose long
# benches would otherwise leave cores idle at its end; its log follows.
signoff:
	@mkdir -p build; status=0; \
	signoff run -v $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run -v $(CONFIG) || status=$$?; \
	wait $$core || status=$$?; \
	cat build/signoff_core.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# spalm_v2i DC transfer at each CI corner
v2i-sweep: setup model
	for corner in $(CORNERS); do signoff sim $(CONFIG) v2i --corner $$corner || exit 1; done

# each block's shortest bench at the crossings, outside CI; every run's logs
# are kept in build/crossings/BENCH-CORNER. The benches are separate targets,
# so `make -j crossings` runs them side by side, each through its corners in
# turn, since two runs of one bench would share a folder.
CROSSING_BENCHES = v2i buffer tune startup modes wake flatness

crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

crossings-%: setup extract model
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) $* --corner $$corner --samples 0 || exit 1; \
	  mkdir -p build/crossings/$*-$$corner; \
	  cp build/signoff/crossings.sim.$*/spec/$*/$$corner/*.log build/crossings/$*-$$corner/; \
	done

# the datasheet and its plots from the sign-off run left in build/signoff
RUN ?= CI run of commit $(shell git rev-parse --short HEAD)

datasheet: setup
	$(PYTHON) -m spalm.datasheet --run "$(RUN)"

clean:
	rm -rf build .pytest_cache
