# ============================================================================
# Makefile : set-up, unit tests, lane and sign-off
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/fanburst.toml
CORNER  ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: setup build layout layout-plot test channels plots eye trace lane lane-20db lane-behav bench logic flow train crossed thermal-check signoff check pending clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest cocotb klayout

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

# Training trace of one burst from the last model bench run at CORNER
trace:
	$(PYTHON) -m fanburst.plots --trace build/signoff/fanburst.sim.model/spec/model/$(CORNER)/characterisation_long.json \
	    doc/training_trace.png --title "Training, long channel, $(CORNER) (model run)"

# The committed channel subcircuits must agree with new fits, number by number.
build: layout
	$(PYTHON) -m fanburst.channel --check channels

# Interpolator layout, drawn with KLayout's Python module, and its extraction
# with the small couplings grounded
layout:
	$(PYTHON) layout/pi.py
	signoff extract signoff/pi.toml pi -D extracted=
	$(PYTHON) layout/reduce.py

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/pi.gds doc/pi_layout.png

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

lane-behav:
	$(PYTHON) benches/lane.py --behavioural

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

# The lane over the 20 dB stretch channel at the typical corner, outside CI
lane-20db:
	signoff sim benches/lane_20db.toml lane_20db --corner tt --samples 0 -j 1 --out build/runs/lane_20db

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt

# The logic through the stock OpenROAD flow, from synthesis to the final
# report, in build/flow
FLOW_WORK ?= $(CURDIR)/build/flow
flow:
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) finish

# CTLE and interpolator codes that the RTL finds on the model, from a
# characterisation file (CHAR) written by the lane or model bench
CHANNEL ?= long
train:
	$(PYTHON) tb/train.py $(CHAR) --channel $(CHANNEL) --out build/train/codes.json

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------
CROSSED         := benches/crossed.toml
CROSSED_DOC     := doc/crossed_corners.md
CROSSED_CORNERS := slow_cold fast_hot slow_rcfast fast_rcslow
CROSSED_BENCHES := term ctle laff pi bias divider demux c2c deser stress

# Each run gets its own folder, because signoff empties its output folder
# first. The table is written even when runs fail, and then the target fails.
crossed:
	@rm -rf build/crossed; mkdir -p build/crossed; date -u +%Y-%m-%d > build/crossed/date
	@git rev-parse --short HEAD > build/crossed/commit; git status --porcelain > build/crossed/changes
	@for bench in $(CROSSED_BENCHES); do \
	    for corner in $(CROSSED_CORNERS); do \
	        run=build/crossed/$$bench/$$corner; mkdir -p $$run; \
	        echo "=== $$bench at $$corner"; \
	        signoff sim $(CROSSED) $$bench --corner $$corner --samples 0 --out $$run/signoff \
	            > $$run/sim.log 2>&1; echo $$? > $$run/exit; \
	        grep '^row ' $$run/sim.log || tail -n 2 $$run/sim.log; \
	    done; \
	done
	$(PYTHON) -m fanburst.crossed build/crossed $(CROSSED) $(CROSSED_DOC) --benches $(CROSSED_BENCHES) --notes doc/notes

# ----------------------------------------------------------------------------
# Frozen thermal state against full self-heating, outside CI
# ----------------------------------------------------------------------------
# The CTLE into the LA on a short pattern at ff, with every HBT frozen and
# with full self-heating, and the dtemp route checked on one device.
thermal-check:
	signoff sim benches/thermal.toml thermal --corner ff --out build/runs/thermal_check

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
