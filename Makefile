PYTHON ?= python3
CONFIG := signoff/prism_lanes.toml

.PHONY: setup unit test loop loop-corners settle tuning pump charge headroom bias drift drift-ring powerup vring logic plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: setup
	$(PYTHON) -m pytest -q tests

# The project's test command: unit tests, then the whole sign-off run.
test: unit
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

loop: setup
	signoff sim $(CONFIG) loop --corner tt

# The whole transistor loop at the slow and fast corners, outside CI (about 30 CPU minutes a run).
# Each run's figures and log are kept in build/loop-corners/.
loop-corners: setup
	mkdir -p build/loop-corners
	for corner in ss ff; do for fref in 250e6 375e6; do \
	  signoff sim $(CONFIG) loop --corner $$corner --at fref=$$fref 2>&1 | tee build/loop-corners/$${corner}_$${fref}.log; \
	done; done

settle: setup
	signoff sim $(CONFIG) settle --corner tt

tuning: setup
	signoff sim $(CONFIG) tuning --corner tt

pump: setup
	signoff sim $(CONFIG) pump --corner tt
	signoff sim $(CONFIG) pump --corner ss
	signoff sim $(CONFIG) pump --corner ff

# Net pump charge per reference cycle at zero error (about 25 CPU s a case)
charge: setup
	signoff sim $(CONFIG) charge --corner tt,ss,ff

# Pump headroom sweep at the top band, slow corner; it sets the pump_headroom row.
headroom: setup
	signoff sim $(CONFIG) headroom --corner ss

bias: setup
	signoff sim $(CONFIG) bias --corner tt

# Lock at each corner's own temperature and supply, then hold band and code at the four ends
# (about 5 CPU minutes a corner). drift-ring holds iref fixed instead, for the reference's trim.
drift: setup
	signoff sim $(CONFIG) drift --corner tt,ss,ff

drift-ring: setup
	DRIFT_SOURCE=ideal signoff sim $(CONFIG) drift --corner tt,ss,ff

# Supply ramp from 0 with the whole top level, then ring, divider and preset checks (4 to 7.5 CPU minutes a corner).
powerup: setup
	signoff sim $(CONFIG) powerup --corner tt,ss,ff

# The top level against the ring alone at the 4.5 and 3.0 GHz lock points, band and code held.
vring: setup
	signoff sim $(CONFIG) vring --corner tt,ss,ff

logic: setup
	signoff sim $(CONFIG) logic

plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
