PYTHON ?= python3
CONFIG = signoff/spalm.toml
CORNERS = tt slow_cold fast_hot

.PHONY: setup tune startup check test signoff v2i-sweep noise clean

setup:
	$(PYTHON) -m pip install --quiet numpy pytest

# tune sweep at typical, schematic
tune: setup
	signoff sim $(CONFIG) tune --corner tt

startup: setup
	signoff sim $(CONFIG) startup --corner tt --samples 0

# the measurement tests, then the whole sign-off run
check: setup test signoff

test:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; signoff run -v $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# spalm_v2i DC transfer at each CI corner
v2i-sweep: setup
	for corner in $(CORNERS); do signoff sim $(CONFIG) v2i --corner $$corner || exit 1; done

# tune-path noise referred to vtune, at typical (outside CI)
noise:
	signoff sim $(CONFIG) tune_noise --corner tt

clean:
	rm -rf build .pytest_cache
