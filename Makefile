# ============================================================================
# Makefile : set-up, unit tests, lane and sign-off
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/fanburst.toml
CORNER  ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: setup build test channels plots eye lane lane-behav bench signoff check pending clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest cocotb

# ----------------------------------------------------------------------------
# Generated channels and plots
# ----------------------------------------------------------------------------
channels:
	$(PYTHON) -m fanburst.channel

plots:
	$(PYTHON) -m fanburst.channel --plot

# Eye plot from the last `make lane` run at CORNER
eye:
	$(PYTHON) -m fanburst.plots build/signoff/fanburst.sim.lane/spec/lane/$(CORNER) doc/lane_eye_$(CORNER).png \
	    --title "CTLE output eye, $(CORNER), long channel (lane run)"

# The committed channel subcircuits must agree with new fits, number by number.
build:
	$(PYTHON) -m fanburst.channel --check channels

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

lane-behav:
	$(PYTHON) benches/lane.py --behavioural

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
# Every configuration in signoff/ runs whole; the pending list is printed
# whatever the verdict, and a FAIL or ERROR fails the target.
signoff:
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "=== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "=== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

check: setup build test signoff

clean:
	rm -rf build
