.PHONY: wake-bench wake-whole test-wake

WAKE_CORNER ?= tt
WAKE_TEMP ?= 125
# the held nodes and the preset at the nominal supply and 5% either way, and the start-up, 2 to 4 CPU minutes
wake-bench: ; $(PYTHON) -m benches.wake --corner $(WAKE_CORNER) --temp $(WAKE_TEMP)
# the whole IP's wake on transistors at the nominal supply, 13 to 19 CPU minutes
wake-whole: ; $(PYTHON) -m benches.wake --corner $(WAKE_CORNER) --temp $(WAKE_TEMP) --whole
test-wake: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_wake.py
