.PHONY: review-dac dac-linearity dac-presetc1 cmp-decisions cmp-offset test-daccmp

review-dac: ; $(PYTHON) -m benches.dac --review
dac-linearity: ; $(PYTHON) -m benches.dac --linearity --corner tt
dac-presetc1: ; for corner in tt ss ff; do $(PYTHON) -m benches.dac --presetc1 --corner $$corner || exit 1; done
cmp-decisions: ; $(PYTHON) -m benches.cmp
cmp-offset: ; $(PYTHON) -m benches.cmp --corner tt --offset
test-daccmp: ; $(PYTHON) -m pytest -q tests/test_dac_measure.py
