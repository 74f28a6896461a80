.PHONY: wake-bench test-wake

WAKE_CORNER ?= tt
WAKE_TEMP ?= 125
# the held nodes and the wake at the nominal supply and 5% either way, 13 to 19 CPU minutes a wake
wake-bench: ; $(PYTHON) -m benches.wake --corner $(WAKE_CORNER) --temp $(WAKE_TEMP) --supply 1 --supply 0.95 --supply 1.05
test-wake: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_wake.py
