.PHONY: wire-study test-wire

# every sign-off point of the ring, model, loop and spur benches with cwire at 1x and doubled in the ring, divider
# and detector, in two copies under build/wire; about two CPU hours a scale
WIRE_JOBS ?= 4
wire-study: ; $(PYTHON) -m benches.wire --jobs $(WIRE_JOBS)
test-wire: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_wire.py
