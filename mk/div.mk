.PHONY: div-release test-div

div-release: ; for corner in tt ss ff; do $(PYTHON) -m benches.div --corner $$corner --parts release || exit 1; done
test-div: ; $(PYTHON) -m pytest -q tests/test_digital_measure.py
