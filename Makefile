PYTHON ?= python3
CONFIG := signoff/prism_lanes.toml

.PHONY: setup unit test loop loop-corners settle tuning lockpoint pump storage vring drift charge headroom bias drift-ring powerup logic plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: setup
	$(PYTHON) -m pytest -q tests

# The project's test command: unit tests, then the whole sign-off run.
test: unit
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# The whole transistor loop at tt at both references, outside CI (1 to 2 CPU hours in all).
loop: setup
	signoff sim $(CONFIG) loop --corner tt --at fref=250e6,375e6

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

# One band search a corner, then from its picks the pump's Kp and kicks, the storage window and
# step, vring's stretch and fit, and the drift holds, three runs at a time (about 40 CPU minutes a
# corner). The corners run one after another.
lockpoint: setup
	signoff sim $(CONFIG) lockpoint --corner tt
	signoff sim $(CONFIG) lockpoint --corner ss
	signoff sim $(CONFIG) lockpoint --corner ff

pump storage vring drift: lockpoint

# Net pump charge per reference cycle at zero error (about 25 CPU s a case)
charge: setup
	signoff sim $(CONFIG) charge --corner tt,ss,ff

# Pump headroom sweep at the top band, slow corner; it sets the pump_headroom row.
headroom: setup
	signoff sim $(CONFIG) headroom --corner ss

bias: setup
	signoff sim $(CONFIG) bias --corner tt

# The lock-point bench's band search and drift holds alone, with iref held fixed at its value at
# the corner's own temperature and supply, for the reference's trim (about 10 CPU minutes a corner).
drift-ring: setup
	for corner in tt ss ff; do DRIFT_SOURCE=ideal signoff sim $(CONFIG) lockpoint --corner $$corner || exit 1; done

# Supply ramp from 0 with the whole top level, then ring, divider and preset checks (4 to 7.5 CPU minutes a corner).
powerup: setup
	signoff sim $(CONFIG) powerup --corner tt,ss,ff

# The logic bench on its own, outside signoff: it exits non-zero on a missed check or an unknown output.
# `signoff sim $(CONFIG) logic` judges its rows, and exits 1 while the selftest row has no monitor.
logic: setup
	$(PYTHON) benches/logic.py --strict

plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
